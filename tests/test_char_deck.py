"""The characteriser's deck by its numbers, and one table point against a
second, plain simulation.

The deck's numbers: each run's PULSE on the related pin ramps in slew / 0.6
(the slew is 20-80% of a straight ramp), `alter CLOAD` is the load in pF
times 1e-12, and the transient is long enough for both edges to settle at a
step of 10 ps at most.  The grid is (slews, loads), as the kit's Liberty
index_1 and index_2.

The second simulation: ndl__clamplo_1 A->X at ss_100C_1v60, the largest slew
(5 ns) and load (0.16862 pF, lpflow_isobufsrc_1's), where a wrong ramp or
load shows most (on the schematic, a ramp of the slew itself gives a
cell_fall of 1.929 ns, not 2.335 ns: the plain deck with its ramp cut to
5 ns, run once with ngspice-45).  The
characteriser's own deck for that one run and the plain deck
tests/cases/char/clamplo_a_x_ss_largest.sp both run on the schematic
netlist cells/ndl__clamplo_1.spice, one ngspice run each; the four figures
must agree within 2%.
"""

import os
import re
import shutil
from pathlib import Path

import pytest

from nodomainleak import libertyfile, sizetable
from nodomainleak.views import schematic
from nodomainleak.char import arcs, deck, grid, kitlib, ngspice, simulate

ROOT = Path(__file__).resolve().parents[1]
CELL = "ndl__clamplo_1"
SS = "ss_100C_1v60"
PLAIN = ROOT / "tests/cases/char/clamplo_a_x_ss_largest.sp"
KIT_CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MAX_STEP = 10e-12  # s, the deck's coarsest tran step
MAX_POINTS = 20000  # tran points of one run
# times and capacitances are 1e-15 to 1e-7 in s and F: compare them with
# abs=0, as pytest.approx's default abs of 1e-12 would pass a load in fF


def corner():
    return simulate.corners(ROOT)[SS]


def clamplo_deck(slews, loads):
    """(runs, deck text) of every run of ndl__clamplo_1 at ss on a grid."""
    t = sizetable.load(ROOT / "cells" / f"{CELL}.toml")
    c = corner()
    runs = simulate.plan(t, slews, loads)
    text = deck.write(CELL, ROOT / "cells" / f"{CELL}.spice", {"inputs": t["pins"]["inputs"], "output": "X"},
                      simulate.supplies(t, c), (c["process"], c["temp"]), runs,
                      arcs.states(t["pins"]["inputs"]), c["vdd"])
    return runs, text


def transients(text):
    """Per `tran` of a deck, in order: {"pulse": {pin: [v1 v2 td tr tf pw per]},
    "cload": F, "step": s, "stop": s}."""
    found, current = [], {"pulse": {}}
    for line in text.splitlines():
        pulse = re.fullmatch(r"alter @VIN_(\w+)\[pulse\] = \[(.*)\]", line)
        if pulse:
            current["pulse"][pulse[1]] = [float(v) for v in pulse[2].split()]
        elif line.startswith("alter CLOAD "):
            current["cload"] = float(line.split()[2])
        elif line.startswith("tran ") and "$" not in line:  # a refined run's tran names its step
            words = line.split()
            current["step"], current["stop"] = float(words[1]), float(words[2])
            found.append(current)
            current = {"pulse": {}}
    return found


@pytest.fixture(scope="module")
def ss_deck():
    slews, loads = grid.grid(CELL, SS)
    runs, text = clamplo_deck(slews, loads)
    found = transients(text)
    assert len(found) == len(runs), f"{len(found)} tran in the deck for {len(runs)} runs"
    return runs, found


# -- the deck's numbers ----------------------------------------------------------

def test_deck_ramp_is_the_slew_over_0p6(ss_deck):
    runs, found = ss_deck
    wrong = []
    for run, tran in zip(runs, found):
        v1, v2, td, tr, tf, pw, per = tran["pulse"][run.pin]
        want = run.slew_ns * 1e-9 / 0.6
        if tr != pytest.approx(want, rel=1e-9, abs=0) or tf != pytest.approx(want, rel=1e-9, abs=0):
            wrong.append(f"{run.name} {run.pin} at slew {run.slew_ns:.6g} ns: PULSE rise {tr:.6g} s, "
                         f"fall {tf:.6g} s; slew / 0.6 is {want:.6g} s")
        if (v1, v2) != (0.0, corner()["vdd"]) or td <= 0:
            wrong.append(f"{run.name} {run.pin}: PULSE from {v1:g} V to {v2:g} V at {td:g} s")
    assert not wrong, "the related pin's ramp is not slew / 0.6:\n" + "\n".join(wrong[:6])


def test_deck_side_inputs_are_held(ss_deck):
    runs, found = ss_deck
    vdd = corner()["vdd"]
    for run, tran in zip(runs, found):
        for pin, bit in run.side.items():
            v1, v2 = tran["pulse"][pin][:2]
            assert v1 == v2 == (vdd if bit else 0.0), f"{run.name}: side input {pin} = {bit} is {v1} to {v2} V"


def test_deck_load_is_pf(ss_deck):
    runs, found = ss_deck
    wrong = [f"{run.name} at load {run.load_pf:.6g} pF: alter CLOAD {tran['cload']:.6g} F, "
             f"load_pf x 1e-12 is {run.load_pf * 1e-12:.6g} F"
             for run, tran in zip(runs, found) if tran["cload"] != pytest.approx(run.load_pf * 1e-12, rel=1e-9, abs=0)]
    assert not wrong, "the load capacitor is not the load in pF:\n" + "\n".join(wrong[:6])


def test_deck_transient_stop_and_step(ss_deck):
    """Both edges inside the transient, each followed by at least the settling
    time (deck.SETTLE_S + deck.SETTLE_OHM x load); a step of 10 ps at most
    and no more than MAX_POINTS points."""
    runs, found = ss_deck
    wrong = []
    for run, tran in zip(runs, found):
        v1, v2, td, tr, tf, pw, per = tran["pulse"][run.pin]
        settle = deck.SETTLE_S + deck.SETTLE_OHM * tran["cload"]
        fall_end = td + tr + pw + tf
        step, stop = tran["step"], tran["stop"]
        if pw < settle or stop - fall_end < settle:
            wrong.append(f"{run.name}: {pw:.4g} s after the rise and {stop - fall_end:.4g} s after the fall, "
                         f"the settling time is {settle:.4g} s")
        if not 0 < step <= MAX_STEP or stop / step > MAX_POINTS:
            wrong.append(f"{run.name}: tran step {step:.4g} s to {stop:.4g} s")
        if per <= stop:
            wrong.append(f"{run.name}: the PULSE repeats at {per:g} s, within the transient")
    assert not wrong, "\n".join(wrong[:6])


def _kit_index(lib_path, cell, related_pin, kind):
    """index_1, index_2 and the template's variable_1 of cell's `kind`
    table of the arc from related_pin, read with liberty-parser."""
    lib = kitlib.library(lib_path, [cell])
    index_1, index_2, _ = libertyfile.table(lib, lib_path, cell, related_pin, "X", kind)
    (timing,) = [g for g in libertyfile.cell(lib, lib_path, cell).get_group("pin", "X").get_groups("timing")
                 if libertyfile.text_of(g["related_pin"]) == related_pin]
    template = libertyfile.text_of(timing.get_group(kind).args[0])
    variable_1 = libertyfile.text_of(lib.get_group("lu_table_template", template)["variable_1"])
    return index_1, index_2, variable_1


def test_grid_is_slews_then_loads():
    kit_lib = kitlib.path(SS)
    index_1, index_2, variable_1 = _kit_index(kit_lib, KIT_CELL, "A", "cell_rise")
    assert variable_1 == "input_net_transition", f"{kit_lib}: index_1 of cell_rise is {variable_1}"
    first, second = grid.grid(CELL, SS)
    assert (first[0], first[grid.MIDDLE], first[-1]) == (index_1[0], index_1[3], index_1[-1]) and first[-1] == 5.0, \
        f"grid's first list {first} is not the kit's slews {index_1}"
    assert (second[0], second[grid.MIDDLE], second[-1]) == pytest.approx((index_2[0], index_2[3], index_2[-1]), rel=1e-6) \
        and second[-1] == pytest.approx(0.16862, rel=1e-6), \
        f"grid's second list {second} is not the kit's loads {index_2}"


# -- one table point against a second simulation -------------------------------

def point_pair(tmp_path_factory, cell, corner_name, key, plain_path, netlist_text):
    """{figure: (characteriser, plain deck)} in ns at one run of cell's plan
    (key: ("arc", "A->X", slew index, load index)), both decks on the
    netlist text given, written as NAME.spice in each run's folder."""
    c = simulate.corners(ROOT)[corner_name]
    t = sizetable.load(ROOT / "cells" / f"{cell}.toml")
    slews, loads = grid.grid(cell, corner_name)
    (run,) = [r for r in simulate.plan(t, slews, loads) if r.key == key]
    volts = simulate.supplies(t, c)
    ours_dir = tmp_path_factory.mktemp("char_point")
    netlist = ours_dir / f"{cell}.spice"
    netlist.write_text(netlist_text)
    text = deck.write(cell, netlist, {"inputs": t["pins"]["inputs"], "output": "X"},
                      volts, (c["process"], c["temp"]), [run], [], c["vdd"],
                      levels=simulate.input_levels(t, volts))
    figs = ngspice.run(text, ours_dir, expect=simulate._expected([run], [], volts), name=f"{cell}_{corner_name}_point")
    # the edges as simulate.assemble reads them: d1/t1 on the input's rise
    edges = {1: run.out_first, 2: "fall" if run.out_first == "rise" else "rise"}
    ours = {}
    for k, edge in edges.items():
        ours[f"cell_{edge}"] = figs[f"{run.name}_d{k}"] * 1e9
        ours[f"{edge}_transition"] = figs[f"{run.name}_t{k}"] * 1e9
    settled = (figs[f"{run.name}_v1"], figs[f"{run.name}_v2"])
    assert abs(settled[0] - c["vdd"]) < 0.02 * c["vdd"] and abs(settled[1]) < 0.02 * c["vdd"], settled

    plain_text = plain_path.read_text()
    lib = re.search(r'^\.lib "([^"]+)" (\w+)$', plain_text, flags=re.M)
    models = lib[1].replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    assert (models, lib[2]) == (str(ngspice.MODELS), c["process"]), \
        f"{plain_path}: models {models} {lib[2]}, the characteriser's are {ngspice.MODELS} {c['process']}"
    assert f".temp {c['temp']:g}\n" in plain_text and f"VPWR vpwr 0 {c['vdd']:g}\n" in plain_text, \
        f"{plain_path} is not at {corner_name}"
    if "LOWVDD" in volts:
        assert f"VLOWVDD lowvdd 0 {volts['LOWVDD']:g}\n" in plain_text, f"{plain_path}: LOWVDD is not {volts['LOWVDD']} V"
    work = tmp_path_factory.mktemp("plain_point")
    (work / f"{cell}.spice").write_text(netlist_text)
    plain = ngspice.run(plain_text, work, expect=FIGURES + ("x_high", "x_low"), name=plain_path.stem)
    assert abs(plain["x_high"] - c["vdd"]) < 0.02 * c["vdd"] and abs(plain["x_low"]) < 0.02 * c["vdd"], plain
    return run, {f: (ours[f], plain[f] * 1e9) for f in FIGURES}


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """ndl__clamplo_1 A->X at ss, the largest slew (5 ns) and load (0.16862 pF)."""
    run, pair = point_pair(tmp_path_factory, CELL, SS, ("arc", "A->X", grid.SLEW_POINTS - 1, grid.LOAD_POINTS - 1), PLAIN,
                           (ROOT / "cells" / f"{CELL}.spice").read_text())
    assert (run.slew_ns, run.load_pf) == (5.0, pytest.approx(0.16862, rel=1e-6)) and run.side == {"SLEEP": 0}
    return pair


@pytest.mark.parametrize("figure", FIGURES)
def test_largest_point_equals_a_plain_simulation(both, figure):
    ours, plain = both[figure]
    assert ours == pytest.approx(plain, rel=0.02), \
        f"{CELL} A->X {figure} at {SS}, slew 5 ns, load 0.16862 pF: characteriser {ours:.4f} ns, " \
        f"plain deck {plain:.4f} ns"


# The level shifter: A swings 0 to lowvdd (1.08 V at ss) and its delay runs
# from A at lowvdd / 2.  At the largest slew (a ramp of 8.33 ns) a trigger at
# vdd / 2 would add 2.0 ns to both delays, and a ramp to vdd would move them
# by about 1.6 ns; on the schematic, so the two decks alone differ.
SHIFTER = "ndl__lsbuflh_1"
SHIFTER_PLAIN = ROOT / "tests/cases/char/lsbuflh_a_x_ss_slowest.sp"


@pytest.fixture(scope="module")
def shifter_both(tmp_path_factory):
    t = sizetable.load(ROOT / "cells" / f"{SHIFTER}.toml")
    run, pair = point_pair(tmp_path_factory, SHIFTER, SS, ("arc", "A->X", grid.SLEW_POINTS - 1, grid.MIDDLE), SHIFTER_PLAIN,
                           schematic.write(t))
    assert (run.slew_ns, run.load_pf) == (5.0, pytest.approx(0.0116373, rel=1e-6)) and run.side == {}
    return pair


@pytest.mark.parametrize("figure", FIGURES)
def test_shifter_point_equals_a_plain_simulation(shifter_both, figure):
    ours, plain = shifter_both[figure]
    assert ours == pytest.approx(plain, rel=0.02), \
        f"{SHIFTER} A->X {figure} at {SS}, slew 5 ns, load 0.0116373 pF: characteriser {ours:.4f} ns, " \
        f"plain deck {plain:.4f} ns"
