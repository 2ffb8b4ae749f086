"""The characteriser's own logic, without ngspice: arcs from a function,
the measurement file's checks, the grids, and the mapping of one deck's
figures into tables (nodomainleak.char.simulate.assemble).

assemble is fed figures made here from formulas of the run's point and
edge, with unequal values for rise and fall and along both axes, so a
swapped edge, a swapped axis or a wrong sign of a charge shows as a wrong
number in a named table cell.
"""

import copy
import json
import math
import re
from pathlib import Path

import pytest

from nodomainleak import sizetable
from nodomainleak.char import arcs, deck, grid, measurements, simulate

ROOT = Path(__file__).resolve().parents[1]
# the library grid's shape (char.grid): 15 slews, 9 loads
SLEWS = [0.01, 0.015, 0.022, 0.033, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.1, 1.5]
LOADS = [0.0005, 0.001, 0.002, 0.004, 0.009, 0.018, 0.04, 0.08, 0.17]
VDD = 1.8
CORNER = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": VDD}


# -- arcs ----------------------------------------------------------------------

def test_clamp_arcs_and_senses():
    lo = {a.key(): a for a in arcs.arcs("A & !SLEEP", ["A", "SLEEP"], "X")}
    assert lo["A->X"].sense == "positive_unate" and lo["A->X"].sides == ((("SLEEP", 0),),)
    assert lo["SLEEP->X"].sense == "negative_unate" and lo["SLEEP->X"].sides == ((("A", 1),),)
    hi = {a.key(): a for a in arcs.arcs("A | SLEEP", ["A", "SLEEP"], "X")}
    assert hi["SLEEP->X"].sense == "positive_unate" and hi["SLEEP->X"].sides == ((("A", 0),),)


def test_xor_is_non_unate_with_both_side_states():
    (a, b) = arcs.arcs("A ^ B", ["A", "B"], "X")
    assert a.sense == b.sense == "non_unate" and len(a.sides) == 2
    with pytest.raises(ValueError, match="non_unate"):
        arcs.output_edge(a, a.sides[0], "rise")


def test_nand3_arc_has_one_side_state_and_output_edges():
    found = {x.key(): x for x in arcs.arcs("!A | !B | !C", ["A", "B", "C"], "Y")}
    assert found["A->Y"].sides == ((("B", 1), ("C", 1)),)
    edge = arcs.output_edge(found["A->Y"], found["A->Y"].sides[0], "rise")
    assert edge == "fall", f"A's rise moves a NAND3's Y to '{edge}', not 'fall'"


def test_held_states_and_when():
    assert arcs.held_states("A & !SLEEP", ["A", "SLEEP"], "A") == [(("SLEEP", 1),)]
    assert arcs.held_states("A | SLEEP", ["A", "SLEEP"], "SLEEP") == [(("A", 1),)]
    assert arcs.when({"A": 0, "SLEEP": 1}) == "!A&SLEEP"
    with pytest.raises(ValueError):
        arcs.when({})


def test_a_function_of_no_input_fails():
    with pytest.raises(ValueError, match="depends on none"):
        arcs.arcs("A | !A", ["A"], "X")


# -- grids ---------------------------------------------------------------------

def test_spread_keeps_the_kit_middle_and_ends():
    """Four geometric steps of 0.122474 / 0.01 up to the middle, ten of
    1.5 / 0.122474 above it: 15 slews, the middle at index 4."""
    kit = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    got = grid.spread(kit, 10)
    assert len(got) == 15 and (got[0], got[4], got[14]) == (0.01, 0.122474, 1.5)
    assert got[2] == pytest.approx(math.sqrt(0.01 * 0.122474))
    assert got[9] == pytest.approx(math.sqrt(0.122474 * 1.5))
    assert all(b > a for a, b in zip(got, got[1:]))
    assert grid.spread(kit, 4)[8] == 1.5 and len(grid.spread(kit, 4)) == 9


def test_spread_refuses_an_index_with_no_middle():
    with pytest.raises(grid.GridError, match="no middle"):
        grid.spread([0.01, 0.1, 1.0, 1.5], 10)


def test_unknown_cell_has_no_grid():
    with pytest.raises(grid.GridError, match="nearest kit cell"):
        grid.grid("ndl__nokit_1", "tt_025C_1v80")


def test_grid_of_a_corner_the_kit_lacks_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(grid.GridError, match="no Liberty for corner nokit_025C_1v80"):
        grid.grid("ndl__clamplo_1", "nokit_025C_1v80")


# -- assemble: figures of a made-up deck -------------------------------------

def table(name="ndl__clamplo_1"):
    return sizetable.load(ROOT / "cells" / f"{name}.toml")


def made_figures(runs, states, leak_a=1e-12):
    """Figures of every run: delays and transitions distinct per point and
    edge (ns-scale, in s), supply charges giving 5 fJ on a rise window and
    3 fJ on a fall window above the load's C V^2, input charges of 2 fF x vdd
    (rise) and 1.5 fF x vdd (fall), and a settled output."""
    figs = {}
    for run in runs:
        base = 1e-10 * (1 + run.slew_ns) * (1 + 10 * run.load_pf)
        r = run.name
        if run.out_first is not None:
            edges = {1: run.out_first, 2: "fall" if run.out_first == "rise" else "rise"}
            figs[f"{r}_h"] = base * 0.5 / 20  # the fall's transition over 20 steps
            for k, edge in edges.items():
                figs[f"{r}_d{k}"] = base * (2.0 if edge == "rise" else 1.0)
                figs[f"{r}_t{k}"] = base * (3.0 if edge == "rise" else 0.5)
                load_e = run.load_pf * 1e-12 * VDD ** 2 if edge == "rise" else 0.0
                own = 5e-15 if edge == "rise" else 3e-15
                figs[f"{r}_q{k}_vpwr"] = -(own + load_e) / VDD
                figs[f"{r}_v{k}"] = VDD if edge == "rise" else 0.0
        else:
            for k in (1, 2):
                figs[f"{r}_q{k}_vpwr"] = -(1e-15 if k == 1 else 4e-15) / VDD
                figs[f"{r}_v{k}"] = 0.0  # clamplo holds X at 0 in A's and SLEEP's held states
        for k in (1, 2):
            figs[f"{r}_q{k}_vpb"] = 0.0
        figs[f"{r}_qin1"] = -2e-15 * VDD
        figs[f"{r}_qin2"] = 1.5e-15 * VDD
    for k, state in enumerate(states):
        figs[f"s{k}_i_vpwr"] = -(leak_a * (1 + k))
        figs[f"s{k}_i_vpb"] = 0.0
        figs[f"s{k}_v"] = VDD if (state["A"] and not state["SLEEP"]) else 0.0
    return figs


@pytest.fixture
def clamplo():
    t = table()
    runs = simulate.plan(t, SLEWS, LOADS)
    states = arcs.states(t["pins"]["inputs"])
    vdd_text = deck.write(t["name"], ROOT / "cells/ndl__clamplo_1.spice",
                          {"inputs": t["pins"]["inputs"], "output": "X"},
                          simulate.supplies(t, CORNER), ("tt", 25), runs, states, VDD)
    return t, runs, states, vdd_text


def assemble(t, runs, states, figs):
    return simulate.assemble(t, CORNER, ROOT / "cells/ndl__clamplo_1.spice", SLEWS, LOADS, runs, states, figs)


def test_tables_take_each_edge_and_axis(clamplo):
    t, runs, states, _ = clamplo
    data = assemble(t, runs, states, made_figures(runs, states))
    for key in ("A->X", "SLEEP->X"):
        arc = data["arcs"][key]
        i, j = 14, 2  # slew 1.5, load 0.002: unequal along the two axes
        base = 0.1 * (1 + SLEWS[i]) * (1 + 10 * LOADS[j])
        assert arc["cell_rise"][i][j] == pytest.approx(2 * base), key
        assert arc["cell_fall"][i][j] == pytest.approx(base), key
        assert arc["rise_transition"][i][j] == pytest.approx(3 * base), key
        assert arc["fall_transition"][i][j] == pytest.approx(0.5 * base), key
        assert arc["cell_rise"][1][4] != pytest.approx(arc["cell_rise"][4][1])
    # SLEEP->X of clamplo is negative unate: SLEEP's rise is X's fall
    assert data["arcs"]["SLEEP->X"]["sense"] == "negative_unate"


def test_energy_less_leakage_and_load(clamplo):
    t, runs, states, _ = clamplo
    data = assemble(t, runs, states, made_figures(runs, states, leak_a=0.0))
    arc = data["arcs"]["A->X"]
    rise, fall = arc["rise_energy"][2][3], arc["fall_energy"][2][3]
    assert rise == pytest.approx(5e-3), f"rise energy {rise:.4g} pJ, not 5 fJ: the load's C V^2 is not taken off"
    assert fall == pytest.approx(3e-3), f"fall energy {fall:.4g} pJ, not 3 fJ"
    held = data["input_energy"]["A"]
    assert held["rise"][0] == pytest.approx(1e-3) and held["fall"][0] == pytest.approx(4e-3)


def test_leakage_is_vdd_times_the_supplies_current(clamplo):
    t, runs, states, _ = clamplo
    data = assemble(t, runs, states, made_figures(runs, states, leak_a=1e-12))
    got = {arcs.when(e["state"]): e["value"] for e in data["leakage"]}
    # state k draws (k + 1) pA: 1.8 pW = 0.0018 nW for the first
    assert got["!A&!SLEEP"] == pytest.approx(1.8e-3)
    assert got["A&SLEEP"] == pytest.approx(4 * 1.8e-3)


def test_pin_capacitance_signs_and_edges(clamplo):
    t, runs, states, _ = clamplo
    data = assemble(t, runs, states, made_figures(runs, states))
    assert data["pin_capacitance"]["A"] == {"rise": pytest.approx(2e-3), "fall": pytest.approx(1.5e-3)}


def test_greatest_side_state_wins_in_both_orders():
    for order in (0, 1):
        t = {"a": [[None] * 5 for _ in range(5)]}
        values = (0.2, 0.3) if order == 0 else (0.3, 0.2)
        for v in values:
            simulate._keep_greatest(t["a"], 1, 2, v)
        assert t["a"][1][2] == 0.3


def test_unsettled_window_fails_just_past_the_limit(clamplo):
    t, runs, states, _ = clamplo
    figs = made_figures(runs, states)
    rising = next(r for r in runs if r.out_first == "rise")
    figs[f"{rising.name}_v1"] = VDD * (1 - simulate.SETTLED) - 1e-6
    with pytest.raises(simulate.CharError, match="too short"):
        assemble(t, runs, states, figs)
    figs[f"{rising.name}_v1"] = VDD * (1 - simulate.SETTLED) + 1e-6
    assemble(t, runs, states, figs)


def test_step_that_does_not_resolve_the_edge_fails_just_past_the_limit(clamplo):
    """The fall's transition is 0.5 x base: a step of a fifth of it
    (MIN_EDGE_STEPS) stands, a step just longer fails."""
    t, runs, states, _ = clamplo
    figs = made_figures(runs, states)
    run = next(r for r in runs if r.out_first is not None)
    edge = min(figs[f"{run.name}_t1"], figs[f"{run.name}_t2"])
    figs[f"{run.name}_h"] = edge / simulate.MIN_EDGE_STEPS
    assemble(t, runs, states, figs)
    figs[f"{run.name}_h"] = edge / simulate.MIN_EDGE_STEPS * 1.001
    with pytest.raises(simulate.CharError, match="does not resolve the faster output edge"):
        assemble(t, runs, states, figs)
    del figs[f"{run.name}_h"]
    with pytest.raises(KeyError):
        assemble(t, runs, states, figs)


@pytest.mark.parametrize("lines", [0, 40], ids=["no-netlist", "netlist"])
def test_cost_of_a_job_is_transients_times_netlist_lines(tmp_path, lines):
    """ndl__clamplo_1 at tt: 2 arcs x 15 x 9 points and 2 held inputs x 15
    slews, 300 transients, times the netlist's lines (none: 0)."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/ndl__clamplo_1.toml").write_text((ROOT / "cells/ndl__clamplo_1.toml").read_text())
    if lines:
        (tmp_path / "build/extracted").mkdir(parents=True)
        (tmp_path / "build/extracted/ndl__clamplo_1.spice").write_text("*\n" * lines)
    assert simulate.cost_of("ndl__clamplo_1", "tt_025C_1v80", tmp_path) == 300 * lines


def test_missing_figure_fails(clamplo):
    t, runs, states, _ = clamplo
    figs = made_figures(runs, states)
    del figs["s2_i_vpwr"]
    with pytest.raises(KeyError):
        assemble(t, runs, states, figs)


def test_deck_names_every_expected_figure(clamplo):
    t, runs, states, text = clamplo
    for name in simulate._expected(runs, states, simulate.supplies(t, CORNER)):
        assert f" {name} " in text or f"print {name}" in text or f'echo "{name} = ' in text, name


def test_deck_ports_must_be_the_size_tables(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt ndl__clamplo_1 A SLEEP VGND VNB VPB VPWR Y\n.ends\n")
    t = table()
    with pytest.raises(ValueError, match="has ports"):
        deck.write(t["name"], netlist, {"inputs": ["A", "SLEEP"], "output": "X"},
                   simulate.supplies(t, CORNER), ("tt", 25), [], [], VDD)


def test_window_grows_with_load():
    small = deck.Run(0, "A", {}, 0.1, 0.001)
    big = deck.Run(1, "A", {}, 0.1, 0.1)
    assert deck.timing(big)[1] - deck.timing(small)[1] == pytest.approx(deck.SETTLE_OHM * 0.099e-12)


# -- the measurement file's checks --------------------------------------------

@pytest.fixture
def good(clamplo):
    t, runs, states, _ = clamplo
    return json.loads(json.dumps(assemble(t, runs, states, made_figures(runs, states))))


def test_good_file_passes(good):
    measurements.validate(copy.deepcopy(good))


@pytest.mark.parametrize("damage, message", [
    (lambda d: d["arcs"].pop("SLEEP->X"), r"arcs\.SLEEP->X: missing"),
    (lambda d: d["arcs"]["A->X"]["cell_rise"][1].__setitem__(2, "0.3"), r"cell_rise\[1\]\[2\]: '0.3' is not a finite number"),
    (lambda d: d["arcs"]["A->X"]["fall_energy"][0].__setitem__(0, float("nan")), r"fall_energy\[0\]\[0\]"),
    (lambda d: d["leakage"].pop(), r"no value for the states \['A&SLEEP'\]"),
    (lambda d: d["leakage"].append(copy.deepcopy(d["leakage"][0])), "twice"),
    (lambda d: d.__setitem__("load_pf", d["load_pf"][::-1]), "does not rise"),
    (lambda d: d["arcs"]["SLEEP->X"].__setitem__("sense", "positive_unate"), "the function gives 'negative_unate'"),
    (lambda d: d["input_energy"].pop("A"), r"input_energy\.A: missing"),
    (lambda d: d["pin_capacitance"]["SLEEP"].__setitem__("fall", 0), "not positive"),
    (lambda d: d.__setitem__("format", "nokit-char-0"), "format"),
], ids=["missing-arc", "string-number", "nan", "missing-state", "state-twice", "falling-axis",
        "wrong-sense", "missing-input-energy", "zero-cap", "format"])
def test_damaged_file_fails(good, damage, message):
    damage(good)
    with pytest.raises(measurements.MeasurementError, match=message):
        measurements.validate(good)


def test_input_energy_of_a_pin_with_no_held_state_fails(good):
    good["input_energy"]["B"] = copy.deepcopy(good["input_energy"]["A"])
    with pytest.raises(measurements.MeasurementError, match=r"input_energy: \['B'\] have no held state"):
        measurements.validate(good)


def test_load_of_no_file_or_no_json(tmp_path):
    with pytest.raises(measurements.MeasurementError, match="no such measurement file"):
        measurements.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(measurements.MeasurementError, match="not JSON"):
        measurements.load(tmp_path / "bad.json")


# -- VPB in the leakage --------------------------------------------------------

# per state (A, SLEEP) in the order of arcs.states: VPWR and VPB currents, pA
# (unequal, and VPB's share unlike at each state, as at ss_100C_1v60 where
# VPB carries 25-70% of a state's leakage)
SUPPLY_PA = {"!A&!SLEEP": (1.0, 0.5), "!A&SLEEP": (2.0, 3.0), "A&!SLEEP": (3.0, 0.25), "A&SLEEP": (4.0, 6.0)}
LEAK_NW = {  # vdd x (I_vpwr + I_vpb), by hand: 1.8 V x pA = 1e-3 nW
    "!A&!SLEEP": 1.8 * 1.5e-3,    # 0.0027
    "!A&SLEEP": 1.8 * 5.0e-3,     # 0.009
    "A&!SLEEP": 1.8 * 3.25e-3,    # 0.00585
    "A&SLEEP": 1.8 * 10.0e-3,     # 0.018
}


def test_leakage_sums_vpwr_and_vpb(clamplo):
    t, runs, states, _ = clamplo
    figs = made_figures(runs, states)
    for k, state in enumerate(states):
        vpwr, vpb = SUPPLY_PA[arcs.when(state)]
        figs[f"s{k}_i_vpwr"], figs[f"s{k}_i_vpb"] = -vpwr * 1e-12, -vpb * 1e-12
    data = assemble(t, runs, states, figs)
    got = {arcs.when(e["state"]): e["value"] for e in data["leakage"]}
    wrong = [f"{w}: {got[w]:.6g} nW, vdd x (I_vpwr + I_vpb) is {LEAK_NW[w]:.6g} nW "
             f"(vdd x I_vpwr alone {VDD * SUPPLY_PA[w][0] * 1e-3:.6g})"
             for w in LEAK_NW if got[w] != pytest.approx(LEAK_NW[w], rel=1e-9, abs=0)]
    assert not wrong, "leakage is not the sum over VPWR and VPB:\n" + "\n".join(wrong)


def test_energy_sums_vpwr_and_vpb(clamplo):
    """VPB gives 2 fJ more on every rise window and 1 fJ on every fall
    window: A->X's energies are 5 + 2 and 3 + 1 fJ (made_figures gives VPWR
    5 and 3 fJ above the load's C V^2), by hand."""
    t, runs, states, _ = clamplo
    figs = made_figures(runs, states, leak_a=0.0)
    for run in runs:
        if run.out_first is not None:
            edges = {1: run.out_first, 2: "fall" if run.out_first == "rise" else "rise"}
            for k, edge in edges.items():
                figs[f"{run.name}_q{k}_vpb"] = -(2e-15 if edge == "rise" else 1e-15) / VDD
    data = assemble(t, runs, states, figs)
    arc = data["arcs"]["A->X"]
    rise, fall = arc["rise_energy"][2][3], arc["fall_energy"][2][3]
    assert (rise, fall) == (pytest.approx(7e-3, rel=1e-9), pytest.approx(4e-3, rel=1e-9)), \
        f"rise and fall energy {rise:.4g} and {fall:.4g} pJ, by hand 0.007 and 0.004 pJ: VPB's charge is not counted"


# -- garbled fields and limits of the measurement file -------------------------

def loaded(tmp_path, data):
    """measurements.load of data written to a file; the file's path."""
    path = tmp_path / "ndl__clamplo_1.json"
    path.write_text(json.dumps(data))
    return path


def _set(data, field, value):
    *parents, last = field.split(".")
    for name in parents:
        data = data[int(name)] if name.isdigit() else data[name]
    data[int(last) if last.isdigit() else last] = value


FIELDS = ["corner.temp", "corner.vdd", "thresholds_pct.delay", "thresholds_pct.slew_low",
          "thresholds_pct.slew_high", "pin_capacitance.A.rise", "pin_capacitance.SLEEP.fall",
          "leakage.2.value"]


@pytest.mark.parametrize("value", [None, "1.8"], ids=["null", "string"])
@pytest.mark.parametrize("field", FIELDS)
def test_garbled_field_names_file_and_field(tmp_path, good, field, value):
    _set(good, field, value)
    path = loaded(tmp_path, good)
    with pytest.raises(measurements.MeasurementError) as e:
        measurements.load(path)
    msg, named = str(e.value), re.sub(r"\.(\d+)\.", r"[\1].", field)  # leakage.2.value -> leakage[2].value
    assert str(path) in msg and f": {named}: " in msg, f"{field} = {value!r}: the error does not name the file and field: {msg}"


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_negative_transition_fails(tmp_path, good, table):
    good["arcs"]["A->X"][table][4][0] = 0.0
    measurements.load(loaded(tmp_path, good))
    good["arcs"]["A->X"][table][4][0] = -1e-6
    with pytest.raises(measurements.MeasurementError, match=rf"arcs\.A->X\.{table}\[4\]\[0\]: -1e-06 is negative"):
        measurements.load(loaded(tmp_path, good))


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("row", [0, 4])
def test_delay_below_half_the_input_ramp_fails(tmp_path, good, table, row):
    """A delay may lead the input's 50% point by half its ramp (slew / 0.6 / 2)
    at most: at the bound it is kept, 1 fs under it refused."""
    least = -good["slew_ns"][row] / 0.6 / 2
    good["arcs"]["A->X"][table][row][0] = least
    assert measurements.load(loaded(tmp_path, good))["arcs"]["A->X"][table][row][0] == least
    good["arcs"]["A->X"][table][row][0] = least - 1e-6
    with pytest.raises(measurements.MeasurementError,
                       match=rf"arcs\.A->X\.{table}\[{row}\]\[0\]: .* is below minus half the input ramp"):
        measurements.load(loaded(tmp_path, good))


def test_negative_energy_is_kept(tmp_path, good):
    for table in ("rise_energy", "fall_energy"):
        good["arcs"]["SLEEP->X"][table][0][0] = -1e-6
    good["input_energy"]["A"]["fall"][0] = -1e-6
    data = measurements.load(loaded(tmp_path, good))
    assert data["arcs"]["SLEEP->X"]["rise_energy"][0][0] == -1e-6


def test_negative_leakage_fails(tmp_path, good):
    good["leakage"][1]["value"] = 0
    measurements.load(loaded(tmp_path, good))
    good["leakage"][1]["value"] = -1e-9
    path = loaded(tmp_path, good)
    with pytest.raises(measurements.MeasurementError, match=r"leakage\[1\]\.value: -1e-09 is negative"):
        measurements.load(path)


@pytest.mark.parametrize("supply", ["VPWR", "VPB"])
def test_powered_supply_at_0v_fails(tmp_path, good, supply):
    good["supplies"][supply] = 0
    path = loaded(tmp_path, good)
    with pytest.raises(measurements.MeasurementError) as e:
        measurements.load(path)
    assert str(path) in str(e.value) and f"supplies.{supply}: 0 is not positive" in str(e.value), str(e.value)


# -- level shifters: LOWVDD, A's swing, arcs and side states -------------------

LOWVDD = 1.2
SHIFTER_CORNER = {**CORNER, "params": {"lowvdd": LOWVDD}}


def shifter_table(name="ndl__lsbuflhen_1"):
    return sizetable.load(ROOT / "cells" / f"{name}.toml")


def shifter_figures(t, runs, states, charges, currents):
    """Figures of every run of a shifter: on every window each supply gives
    charges[edge][supply] coulombs (edge: the output's, or "held"), the
    input's source 2 fC (rise) and 1.5 fC (fall); state k draws
    currents[k][supply] amperes; the output settled at its rail."""
    figs = {}
    inputs = t["pins"]["inputs"]
    for run in runs:
        r = run.name
        if run.out_first is not None:
            edges = {1: run.out_first, 2: "fall" if run.out_first == "rise" else "rise"}
            figs[f"{r}_h"] = 1e-10 * 0.5 / 20  # the fall's transition over 20 steps
        else:
            edges = {1: "held", 2: "held"}
        for k, edge in edges.items():
            if edge != "held":
                figs[f"{r}_d{k}"] = 1e-10 * (2.0 if edge == "rise" else 1.0)
                figs[f"{r}_t{k}"] = 1e-10 * (3.0 if edge == "rise" else 0.5)
            for supply, q in charges[edge].items():
                load_q = run.load_pf * 1e-12 * VDD if (edge == "rise" and supply == "VPWR") else 0.0
                figs[f"{r}_q{k}_{supply.lower()}"] = -(q + load_q)
            state = {**run.side, run.pin: 1 if k == 1 else 0}
            high = edge == "rise" or (edge == "held" and logic_value(t, state))
            figs[f"{r}_v{k}"] = VDD if high else 0.0
        figs[f"{r}_qin1"] = -2e-15
        figs[f"{r}_qin2"] = 1.5e-15
    for k, state in enumerate(states):
        for supply, i in currents[k].items():
            figs[f"s{k}_i_{supply.lower()}"] = -i
        figs[f"s{k}_v"] = VDD if logic_value(t, state) else 0.0
    assert set(inputs) == set(states[0])
    return figs


def logic_value(t, state):
    from nodomainleak import logic
    return logic.value(t["function"], state)


def shifter_run(t, charges, currents):
    runs, _ = shifter_deck(t)  # the deck sets each run's windows
    states = arcs.states(t["pins"]["inputs"])
    figs = shifter_figures(t, runs, states, charges, currents)
    data = simulate.assemble(t, SHIFTER_CORNER, ROOT / "cells/ndl__clamplo_1.spice", SLEWS, LOADS, runs, states, figs)
    return runs, data


NO_CURRENT = {"VPWR": 0.0, "VPB": 0.0, "LOWVDD": 0.0}


def test_shifter_supplies_and_levels():
    t = shifter_table()
    volts = simulate.supplies(t, SHIFTER_CORNER)
    assert volts == {"VPWR": VDD, "VGND": 0.0, "VPB": VDD, "VNB": 0.0, "LOWVDD": LOWVDD}
    assert simulate.input_levels(t, volts) == {"A": LOWVDD, "EN": VDD}
    assert simulate.input_levels(table(), simulate.supplies(table(), CORNER)) == {"A": VDD, "SLEEP": VDD}


@pytest.mark.parametrize("params", [{}, {"lowvdd": 0}, {"lowvdd": -1e-9}, {"lowvdd": "1.2"}],
                         ids=["none", "zero", "negative", "string"])
def test_shifter_supplies_need_a_lowvdd_above_0v(params):
    with pytest.raises(simulate.CharError, match="LOWVDD no level"):
        simulate.supplies(shifter_table(), {**CORNER, "params": params})


def test_lowvdd_just_above_0v_is_a_level():
    assert simulate.supplies(shifter_table(), {**CORNER, "params": {"lowvdd": 1e-9}})["LOWVDD"] == 1e-9


def test_shifter_arcs_and_side_states():
    """lsbuflhen: A->X with EN = 1, EN->X with A = 1 (its one side state,
    and so its slowest), both positive unate; A's held state EN = 0, EN's
    A = 0.  lsbuflh: A->X with no side input."""
    t = shifter_table()
    found = {a.key(): a for a in arcs.arcs(t["function"], t["pins"]["inputs"], "X")}
    assert sorted(found) == ["A->X", "EN->X"]
    assert found["A->X"].sense == "positive_unate" and found["A->X"].sides == ((("EN", 1),),)
    assert found["EN->X"].sense == "positive_unate" and found["EN->X"].sides == ((("A", 1),),)
    assert arcs.held_states(t["function"], t["pins"]["inputs"], "A") == [(("EN", 0),)]
    assert arcs.held_states(t["function"], t["pins"]["inputs"], "EN") == [(("A", 0),)]
    runs = simulate.plan(t, SLEWS, LOADS)
    assert {(r.pin, tuple(r.side.items()), r.out_first) for r in runs if r.key[0] == "arc"} == \
        {("A", (("EN", 1),), "rise"), ("EN", (("A", 1),), "rise")}
    one = shifter_table("ndl__lsbuflh_1")
    (a,) = arcs.arcs(one["function"], one["pins"]["inputs"], "X")
    assert a.sides == ((),) and a.sense == "positive_unate"
    assert all(r.settle_s == deck.SETTLE_SHIFTER_S for r in simulate.plan(one, SLEWS, LOADS))
    assert all(r.settle_s == deck.SETTLE_S for r in simulate.plan(table(), SLEWS, LOADS))


def shifter_deck(t):
    runs = simulate.plan(t, SLEWS, LOADS)
    volts = simulate.supplies(t, SHIFTER_CORNER)
    text = deck.write(t["name"], _netlist(t), {"inputs": t["pins"]["inputs"], "output": "X"}, volts, ("tt", 25),
                      runs, arcs.states(t["pins"]["inputs"]), VDD, levels=simulate.input_levels(t, volts))
    return runs, text


def _netlist(t, cache={}):
    """The schematic netlist of a size table, written once to a temporary file."""
    import tempfile
    from nodomainleak.views import schematic
    if t["name"] not in cache:
        path = Path(tempfile.mkdtemp(prefix="char_netlist")) / f"{t['name']}.spice"
        path.write_text(schematic.write(t))
        cache[t["name"]] = path
    return cache[t["name"]]


def test_shifter_deck_swings_and_thresholds():
    """A swings 0 to lowvdd (1.2 V) and triggers at 0.6 V; EN swings 0 to vdd
    and triggers at 0.9 V; a held A is at 1.2 V, a held EN at 1.8 V; LOWVDD's
    source is 1.2 V and its charge is measured on every window."""
    t = shifter_table()
    runs, text = shifter_deck(t)
    assert "VLOWVDD LOWVDD 0 1.2\n" in text
    blocks = re.split(r"\ntran (?=\d)", text)  # a run's first transient; a refined one names its step $rN_step
    for run in runs:
        block = blocks[run.index]
        pulses = dict(re.findall(r"alter @VIN_(\w+)\[pulse\] = \[ (\S+ \S+)", block))
        level = {"A": LOWVDD, "EN": VDD}
        assert pulses[run.pin] == f"0 {level[run.pin]:g}", f"{run.name}: {run.pin} pulses {pulses[run.pin]}"
        for pin, bit in run.side.items():
            held = level[pin] if bit else 0
            assert pulses[pin] == f"{held:g} {held:g}", f"{run.name}: side {pin} = {bit} is {pulses[pin]}"
        after = blocks[run.index + 1]
        for k in (1, 2):
            assert f"meas tran {run.name}_q{k}_lowvdd integ i(VLOWVDD)" in after
            if run.out_first is not None:
                trig = re.search(rf"meas tran {run.name}_d{k} trig v\(in_{run.pin}\) val=(\S+) ", after)
                assert trig and float(trig[1]) == level[run.pin] / 2, \
                    f"{run.name}: {run.pin}'s delay threshold {trig and trig[1]} V, not half its swing"
                targ = re.search(rf"meas tran {run.name}_d{k} .* targ v\(out\) val=(\S+) ", after)
                assert float(targ[1]) == VDD / 2
    states = re.findall(r"alter @VIN_A\[pulse\] = \[ (\S+) \S+ 0 1e-12[^\n]*\nalter @VIN_EN\[pulse\] = \[ (\S+) \S+ 0 1e-12[^\n]*\nop",
                        text)
    assert states == [("0", "0"), ("0", "1.8"), ("1.2", "0"), ("1.2", "1.8")], states


def test_shifter_pin_capacitance_is_over_its_own_swing():
    t = shifter_table()
    charges = {e: {"VPWR": 1e-15, "VPB": 0.0, "LOWVDD": 0.0} for e in ("rise", "fall", "held")}
    _, data = shifter_run(t, charges, [NO_CURRENT] * 4)
    # 2 fC and 1.5 fC: over 1.2 V for A, over 1.8 V for EN
    assert data["pin_capacitance"]["A"] == {"rise": pytest.approx(2e-3 / 1.2, rel=1e-9),
                                            "fall": pytest.approx(1.5e-3 / 1.2, rel=1e-9)}
    assert data["pin_capacitance"]["EN"] == {"rise": pytest.approx(2e-3 / 1.8, rel=1e-9),
                                             "fall": pytest.approx(1.5e-3 / 1.8, rel=1e-9)}
    assert data["input_levels"] == {"A": LOWVDD, "EN": VDD}
    assert data["supplies"]["LOWVDD"] == LOWVDD


# charges in C over a window; in both orders LOWVDD's and VPWR's are swapped
ORDERS = {
    "vpwr-more": {"VPWR": 3e-15, "VPB": 0.5e-15, "LOWVDD": 1e-15},
    "lowvdd-more": {"VPWR": 1e-15, "VPB": 0.5e-15, "LOWVDD": 3e-15},
}
HAND_FJ = {  # 1.8 x VPWR + 1.8 x VPB + 1.2 x LOWVDD, fJ
    "vpwr-more": 1.8 * 3 + 1.8 * 0.5 + 1.2 * 1,    # 7.5
    "lowvdd-more": 1.8 * 1 + 1.8 * 0.5 + 1.2 * 3,  # 6.3
}


@pytest.mark.parametrize("order", list(ORDERS))
def test_shifter_energy_counts_each_supply_once(order):
    """Every window: the supplies give ORDERS[order] beyond the load (rise
    windows: 1.3x that on the fall); no leakage.  The energy is each
    supply's volts times its own charge, LOWVDD at 1.2 V, by hand."""
    t = shifter_table()
    q = ORDERS[order]
    charges = {"rise": q, "fall": {s: 1.3 * v for s, v in q.items()}, "held": {s: 0.5 * v for s, v in q.items()}}
    _, data = shifter_run(t, charges, [NO_CURRENT] * 4)
    hand = HAND_FJ[order] * 1e-3  # pJ
    wrong = []
    for key in ("A->X", "EN->X"):
        arc = data["arcs"][key]
        for name, want in (("rise_energy", hand), ("fall_energy", 1.3 * hand)):
            got = arc[name][3][1]
            if got != pytest.approx(want, rel=1e-9, abs=0):
                wrong.append(f"{key} {name}: {got:.6g} pJ, by hand {want:.6g} pJ")
    for pin in ("A", "EN"):
        got = data["input_energy"][pin]["rise"][2]
        if got != pytest.approx(0.5 * hand, rel=1e-9, abs=0):
            wrong.append(f"{pin} held rise energy {got:.6g} pJ, by hand {0.5 * hand:.6g} pJ")
    assert not wrong, f"{order}: each supply's charge is not counted once at its own volts:\n" + "\n".join(wrong)


@pytest.mark.parametrize("order", list(ORDERS))
def test_shifter_leakage_counts_each_supply_once(order):
    """State k draws (k + 1) x ORDERS[order] in pA: leakage (k + 1) x
    HAND_FJ in pW, LOWVDD's current at 1.2 V."""
    t = shifter_table()
    charges = {e: {"VPWR": 0.0, "VPB": 0.0, "LOWVDD": 0.0} for e in ("rise", "fall", "held")}
    currents = [{s: (k + 1) * v * 1e3 for s, v in ORDERS[order].items()} for k in range(4)]  # 1e-15 -> 1e-12 A
    _, data = shifter_run(t, charges, currents)
    got = [e["value"] for e in data["leakage"]]
    want = [(k + 1) * HAND_FJ[order] * 1e-3 for k in range(4)]  # pW -> nW
    assert got == pytest.approx(want, rel=1e-9, abs=0), \
        f"{order}: leakage {got} nW, by hand {want} nW: a supply is not counted once at its own volts"


def test_shifter_energy_takes_leakage_of_every_supply_off():
    """With LOWVDD alone drawing 10 pA in every state and giving 10 pA x the
    window on every window, the edge energies are 0 (the load's C V^2 is
    taken off on the rise)."""
    t = shifter_table()
    runs = simulate.plan(t, SLEWS, LOADS)
    states = arcs.states(t["pins"]["inputs"])
    figs = shifter_figures(t, runs, states, {e: {"VPWR": 0.0, "VPB": 0.0, "LOWVDD": 0.0}
                                             for e in ("rise", "fall", "held")},
                           [{"VPWR": 0.0, "VPB": 0.0, "LOWVDD": 10e-12}] * 4)
    deck.write(t["name"], _netlist(t), {"inputs": t["pins"]["inputs"], "output": "X"},
               simulate.supplies(t, SHIFTER_CORNER), ("tt", 25), runs, states, VDD,
               levels=simulate.input_levels(t, simulate.supplies(t, SHIFTER_CORNER)))  # sets the windows
    for run in runs:
        for k, (start, end) in enumerate(run.windows, 1):
            figs[f"{run.name}_q{k}_lowvdd"] -= 10e-12 * (end - start)
    data = simulate.assemble(t, SHIFTER_CORNER, ROOT / "cells/ndl__clamplo_1.spice", SLEWS, LOADS, runs, states, figs)
    for key in ("A->X", "EN->X"):
        for name in ("rise_energy", "fall_energy"):
            assert data["arcs"][key][name][2][2] == pytest.approx(0, abs=1e-12), (key, name)


@pytest.mark.parametrize("volts, ok", [(1e-9, True), (0, False), (-1e-9, False)], ids=["just-above", "zero", "below"])
def test_measurement_lowvdd_must_be_above_0v(tmp_path, volts, ok):
    t = shifter_table()
    charges = {e: {"VPWR": 1e-15, "VPB": 0.0, "LOWVDD": 0.0} for e in ("rise", "fall", "held")}
    _, data = shifter_run(t, charges, [NO_CURRENT] * 4)
    data = json.loads(json.dumps(data))
    data["supplies"]["LOWVDD"] = volts
    path = loaded(tmp_path, data)
    if ok:
        measurements.load(path)
    else:
        with pytest.raises(measurements.MeasurementError, match=rf"supplies\.LOWVDD: {volts!r} is not positive"):
            measurements.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda d: d.pop("input_levels"), "input_levels: missing"),
    (lambda d: d["input_levels"].pop("EN"), r"input_levels\.EN: missing"),
    (lambda d: d["input_levels"].__setitem__("A", 0), r"input_levels\.A: 0 is not positive"),
    (lambda d: d["input_levels"].__setitem__("A", None), r"input_levels\.A: None is not a number"),
    (lambda d: d["input_levels"].__setitem__("B", 1.8), r"input_levels: \['B'\] are no inputs"),
], ids=["missing", "missing-pin", "zero", "null", "stray"])
def test_garbled_input_levels_fail(tmp_path, damage, message):
    t = shifter_table()
    charges = {e: {"VPWR": 1e-15, "VPB": 0.0, "LOWVDD": 0.0} for e in ("rise", "fall", "held")}
    _, data = shifter_run(t, charges, [NO_CURRENT] * 4)
    data = json.loads(json.dumps(data))
    damage(data)
    with pytest.raises(measurements.MeasurementError, match=message):
        measurements.load(loaded(tmp_path, data))


def test_shifter_grid_is_the_kit_shifters():
    """Both shifters take the index of the kit's lpflow_lsbuf_lh_isowell_tap_1
    A->X cell_rise (its tt Liberty: slews 0.01 .. 0.122474 .. 1.5 ns, loads
    0.0005 .. 0.00800574 .. 0.128184 pF), ends and middle exact."""
    for cell in ("ndl__lsbuflh_1", "ndl__lsbuflhen_1"):
        slews, loads = grid.grid(cell, "tt_025C_1v80")
        assert (slews[0], slews[grid.MIDDLE], slews[-1]) == (0.01, 0.122474, 1.5), (cell, slews)
        assert (loads[0], loads[grid.MIDDLE], loads[-1]) == (0.0005, 0.00800574, 0.128184), (cell, loads)
        assert (len(slews), len(loads)) == (grid.SLEW_POINTS, grid.LOAD_POINTS) == (15, 9)
