"""The kit_comparison bench against second sources, and its report's inputs.

signoff runs benches/kit_comparison.sp on the Magic-extracted netlists of our
cells and of the kit's.  Here the same deck runs on the generated schematics
of our cells (cells/*.spice) and on the kit's own spice netlists of
sky130_fd_sc_hd__lpflow_inputiso0p_1 and _inputiso1p_1
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),
after `deck_header` of each locked corner of signoff/nodomainleak.limits.toml:
one ngspice run per corner (about 20 s each), with this file's second
measurement in the same run.  The deck reads no `.param lowvdd`, so none is
added.

Second sources:
- Delay: the kit's inputiso1p_1 A -> X at tt_025C_1v80 against the kit's
  own Liberty at the same point (index_1 0.1224745 ns, index_2 0.0090776
  pF: 154 ps rise, 269 ps fall, read from the file), within 15% each edge.
  The kit characterised its extracted cell; this run has the kit's spice
  netlist without parasitics (seen: 139 ps and 234 ps, -10% and -13%; on
  the extracted netlists under `signoff sim`, 163 ps and 295 ps).  The
  Liberty's rise and fall part by more than twice the tolerance, so a
  swapped edge fails (tests/faults/kit_comparison_edges_swapped.patch).
- Energy per cycle, by hand: a separate ndl__clamphi_1 with its own input
  source (the same ramps, 0.25 ns later, written here), its own VPWR and VPB sources and its
  own 9.0776 fF load; its supply currents are written by `wrdata` and
  integrated here by the trapezoid rule over the whole run.  The deck's
  definition applied to that charge: E = vdd Q - C vdd^2 - leakage (the
  bench's .op leakage of A = 0 and A = 1 times the time in each state; it
  is about 1e-6 fJ).  At this load C vdd^2 is 29.4 fJ at tt and 23.2 fJ at
  ss against a cell energy of 14.3 and 11.4 fJ (seen), so a missing C vdd^2
  (44 fJ), a doubled one (-15 fJ) or a factor of 2 on the figure is far
  outside the 2% the two must agree within (seen: equal to 4 digits).  The bench integrates from 0.5 ns, the hand
  calculation from 0: what flows in between is leakage, 1e-21 J.
- Leakage: each cell's figure with SLEEP = 1 and A = 0 against the iso_hold
  bench's current from VPWR and VPB in the same state (run here on the same
  netlists, one .op per corner) times vdd, within 10%.

tests/fixtures/kit_comparison_values.csv is the spec/values.csv of
`signoff sim signoff/nodomainleak.toml kit_comparison` (signoff sim, not
signoff run: no report.json; the extracted netlists of both corners), at
commit aadb1af with this bench, its rows and this file uncommitted.  The
report writer's run folder is made here from it: report.json's figure of
each row is its tt_025C_1v80 value, the area figures those of
tests/fixtures/signoff_report.json.
"""

import csv
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from nodomainleak.char import ngspice
from nodomainleak.report import kitcompare
from nodomainleak.report.cli import ReportError
from nodomainleak.views import liberty
from benchtools import locked_corners, once_per_corner, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"
VALUES = FIXTURES / "kit_comparison_values.csv"
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
BENCH = ROOT / "benches/kit_comparison.sp"
ISO_HOLD = ROOT / "benches/iso_hold.sp"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_LIB_TT = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OURS = ("ndl__clamplo_1", "ndl__clamphi_1")
KIT_CELLS = ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1")
PREFIXES = ("lo", "kit0", "hi", "kit1")
EXPECT = [f for p in PREFIXES for f, _, _ in kitcompare.figures_of(p)]
TT = "tt_025C_1v80"

SLEW = 0.1224745e-9  # 20-80%, the kit's middle index_1
TR = SLEW / 0.6  # the straight ramp's 0-100% time
KIT1_LOAD_PF = 0.0090776  # the kit's inputiso1p_1 middle index_2 at tt
LIBERTY_TOLERANCE = 0.15
ENERGY_TOLERANCE = 0.02
LEAKAGE_TOLERANCE = 0.10


CORNERS = locked_corners()
NAMES = tuple(c[0] for c in CORNERS)


def cells():
    kit_text = KIT_SPICE.read_text()
    return ([(ROOT / "cells" / f"{c}.spice").read_text() for c in OURS]
            + [subckt(kit_text, c, KIT_SPICE) for c in KIT_CELLS])


def body(path):
    lines = path.read_text().splitlines()
    return [l for l in lines[1:] if l.strip().lower() != ".end"]  # its title line and .end go


# The energy's second measurement: this file's own instance, source and load;
# its currents written for the integration here.  A second .control block runs
# after the bench's, on its last analysis (the transient).  Its ramps are the
# bench's, 0.25 ns later: breakpoints of two sources 1e-17 s apart (the
# bench's {1n+tr} and this one's 9 digits) stop ngspice with "timestep too
# small" (seen), and a settled cell's energy per cycle does not depend on when
# the cycle starts.
SUPPLIES_FILE = "second_supplies.txt"


def second_measurement(vdd):
    return [
        "* second measurement (tests/test_kit_comparison.py): ndl__clamphi_1, A arc",
        f"V2IN in2 0 PWL(0 0 1.25n 0 {1.25e-9 + TR:.9g} {vdd:g} 6.25n {vdd:g} {6.25e-9 + TR:.9g} 0)",
        "V2S s2 0 0",
        f"V2PWR pwr2 0 {vdd:g}",
        f"V2PB pb2 0 {vdd:g}",
        "X2 in2 s2 VGND VNB pb2 pwr2 x2 ndl__clamphi_1",
        f"C2L x2 0 {KIT1_LOAD_PF}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SUPPLIES_FILE} i(v2pwr) i(v2pb)",
        ".endc",
    ]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """run(corner) -> (vdd, figures, workdir): one ngspice run of the bench per corner, kept."""
    def simulate(process, temp, vdd, workdir):
        deck = "\n".join(ngspice.deck_header(process, temp, vdd) + cells() + body(BENCH)
                         + second_measurement(vdd) + [".end", ""])
        return vdd, ngspice.run(deck, workdir, expect=EXPECT, name="kit_comparison"), workdir
    return once_per_corner(tmp_path_factory, "kit_comparison", simulate)


@pytest.fixture(scope="module")
def iso_hold_runs(tmp_path_factory):
    """run(corner) -> figures of the iso_hold bench on the same netlists."""
    def simulate(process, temp, vdd, workdir):
        deck = "\n".join(ngspice.deck_header(process, temp, vdd) + cells() + body(ISO_HOLD) + [".end", ""])
        return ngspice.run(deck, workdir, expect=[f"{p}_a0_ivdd_pa" for p in PREFIXES], name="iso_hold")
    return once_per_corner(tmp_path_factory, "iso_hold", simulate)


def test_locked_corners_are_read():
    assert NAMES == ("tt_025C_1v80", "ss_100C_1v60")
    assert TT in NAMES


# -- delay: the kit's own Liberty -----------------------------------------------

def kit_liberty_point(kind):
    """The kit's inputiso1p_1 A -> X `kind` table at slew 0.1224745 ns, load 0.0090776 pF, in ps."""
    lib = liberty.read(KIT_LIB_TT)
    assert lib.attrs.get("time_unit") == "1ns", f"{KIT_LIB_TT}: time_unit {lib.attrs.get('time_unit')!r}"
    index_1, index_2, rows = liberty.table_of(lib, KIT_LIB_TT, KIT_CELLS[1], "A", "X", kind)
    i = [k for k, s in enumerate(index_1) if math.isclose(s, SLEW * 1e9, rel_tol=1e-4)]
    j = [k for k, c in enumerate(index_2) if math.isclose(c, KIT1_LOAD_PF, rel_tol=1e-4)]
    assert len(i) == 1 and len(j) == 1, \
        f"{KIT_LIB_TT}: {kind} has no point at {SLEW * 1e9} ns, {KIT1_LOAD_PF} pF: {index_1}, {index_2}"
    return rows[i[0]][j[0]] * 1e3


def test_kit_cell_a_arc_against_the_kits_liberty(runs):
    _, figures, _ = runs(TT)
    lib = {edge: kit_liberty_point(f"cell_{edge}") for edge in ("rise", "fall")}
    # a swapped edge must miss: the Liberty's two edges part by more than 2 tolerances
    assert abs(lib["fall"] / lib["rise"] - 1) > 2 * LIBERTY_TOLERANCE, lib
    misses = []
    for edge in ("rise", "fall"):
        bench = figures[f"kit1_a_{edge}_ps"]
        print(f"\n{TT} {KIT_CELLS[1]} A->X cell_{edge}: bench {bench:.1f} ps, kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT_CELLS[1]} A->X cell_{edge}: bench kit1_a_{edge}_ps {bench:.1f} ps, "
                          f"kit Liberty {lib[edge]:.1f} ps: not within {LIBERTY_TOLERANCE:.0%}")
    assert not misses, "; ".join(misses)


def test_kit_cell_a_arc_on_extracted_netlists_against_the_kits_liberty():
    """The delays as signoff printed them on the kit's extracted netlist (the
    fixture, from `signoff sim signoff/nodomainleak.toml kit_comparison`)
    against the kit's Liberty point, within the same 15%."""
    values = kitcompare.read(VALUES, NAMES)
    misses = []
    for edge in ("rise", "fall"):
        bench, lib = values[(f"kit1_a_{edge}_ps", TT)], kit_liberty_point(f"cell_{edge}")
        if not abs(bench / lib - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"cell_{edge}: {bench:.1f} ps against the Liberty's {lib:.1f} ps")
    assert not misses, "; ".join(misses)


TRANSITION_MISS = ("listed miss (signoff/pending, kit_comparison:transition_vs_kit_liberty): the "
                   "bench's transitions of the kit's inputiso1p_1 A->X part from the kit's Liberty by more "
                   "than 15% on one edge: fall 65.5 against 78.4 ps (-16.5%) on the kit's spice netlist, "
                   "rise 113.1 against 96.7 ps (+17%) on signoff's extracted netlist")


def transition_misses(figures):
    """The bench's kit1 A->X transitions against the kit's Liberty point."""
    lib = {edge: kit_liberty_point(f"{edge}_transition") for edge in ("rise", "fall")}
    # the two edges part by only 23% here: a swap must still miss, as paired
    swapped = [abs(figures[f"kit1_a_{a}_tr_ps"] / lib[b] - 1) for a, b in (("rise", "fall"), ("fall", "rise"))]
    assert max(swapped) > LIBERTY_TOLERANCE, f"swapped edges would pass too: {swapped}, {lib}"
    misses = []
    for edge in ("rise", "fall"):
        bench = figures[f"kit1_a_{edge}_tr_ps"]
        print(f"\n{TT} {KIT_CELLS[1]} A->X {edge}_transition: bench {bench:.1f} ps, kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT_CELLS[1]} A->X {edge}_transition: bench kit1_a_{edge}_tr_ps {bench:.1f} ps, "
                          f"kit Liberty {lib[edge]:.1f} ps: not within {LIBERTY_TOLERANCE:.0%}")
    return misses


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=TRANSITION_MISS)
def test_kit_cell_a_transition_against_the_kits_liberty(runs):
    """The transitions, a figure kind signoff does not simulate again for the
    bench, held to the same second source as the delays, on the kit's spice."""
    _, figures, _ = runs(TT)
    misses = transition_misses(figures)
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=TRANSITION_MISS)
def test_kit_cell_a_transition_on_extracted_netlists_against_the_kits_liberty():
    """The same on signoff's figures of the extracted netlist (the fixture,
    from `signoff sim signoff/nodomainleak.toml kit_comparison`)."""
    values = kitcompare.read(VALUES, NAMES)
    figures = {f"kit1_a_{e}_tr_ps": values[(f"kit1_a_{e}_tr_ps", TT)] for e in ("rise", "fall")}
    misses = transition_misses(figures)
    assert not misses, "; ".join(misses)


# -- energy per cycle: by hand, from a separate measurement ---------------------

def read_supplies(path):
    """(time, current delivered by VPWR and VPB) of the second measurement's wrdata file."""
    lines = path.read_text().split("\n")
    head = lines[0].split()
    assert head == ["time", "i(v2pwr)", "i(v2pb)"], f"{path}: header {head}"
    t, i = [], []
    for line in lines[1:]:
        if line.strip():
            w = [float(x) for x in line.split()]
            t.append(w[0])
            i.append(-(w[1] + w[2]))  # a source's current is positive into its + node
    assert len(t) > 100 and t[0] == 0, f"{path}: {len(t)} points from {t[:1]}"
    return t, i


def hand_energy_fj(vdd, t, i, leak_low_pw, leak_high_pw, load_f):
    """The deck's definition applied by hand: vdd Q - C vdd^2 - leakage, in fJ."""
    q = sum((t[k + 1] - t[k]) * (i[k + 1] + i[k]) / 2 for k in range(len(t) - 1))
    t_high = 5e-9  # between the 50% crossings of the ramps, which start 5 ns apart
    leak = (leak_low_pw * (t[-1] - t_high) + leak_high_pw * t_high) * 1e-12
    return (vdd * q - load_f * vdd ** 2 - leak) * 1e15


@pytest.mark.parametrize("corner", NAMES)
def test_energy_per_cycle_by_hand(runs, corner):
    vdd, figures, workdir = runs(corner)
    t, i = read_supplies(workdir / SUPPLIES_FILE)
    load = KIT1_LOAD_PF * 1e-12
    hand = hand_energy_fj(vdd, t, i, figures["hi_leak_a0s0_pw"], figures["hi_leak_a1s0_pw"], load)
    bench = figures["hi_a_cycle_fj"]
    print(f"\n{corner} ndl__clamphi_1 A->X energy per cycle: bench {bench:.4g} fJ, by hand {hand:.4g} fJ "
          f"(C vdd^2 {load * vdd ** 2 * 1e15:.4g} fJ)")
    assert 0 < hand < load * vdd ** 2 * 1e15, f"{corner}: the hand figure {hand} fJ is no cell energy"
    assert bench == pytest.approx(hand, rel=ENERGY_TOLERANCE), \
        f"{corner} hi_a_cycle_fj: bench {bench:.4g} fJ, by hand {hand:.4g} fJ"


def test_hand_energy_of_a_case():
    """Made-up numbers: 5 mA flat over 1 ns is 5 pC, 10 pJ at 2 V; less 1 pF x (2 V)^2 = 4 pJ;
    no leakage: 6 pJ, 6000 fJ."""
    t = [0.0, 0.5e-9, 1e-9]
    i = [5e-3, 5e-3, 5e-3]
    assert hand_energy_fj(2.0, t, i, 0.0, 0.0, 1e-12) == pytest.approx(10e3 - 4e3)


# -- leakage: the iso_hold bench's figure of the same state --------------------

@pytest.mark.parametrize("corner", NAMES)
@pytest.mark.parametrize("prefix", PREFIXES)
def test_leakage_sleep_a0_equals_iso_hold(runs, iso_hold_runs, corner, prefix):
    vdd, figures, _ = runs(corner)
    iso = iso_hold_runs(corner)[f"{prefix}_a0_ivdd_pa"] * vdd  # pA x V = pW
    bench = figures[f"{prefix}_leak_a0s1_pw"]
    print(f"\n{corner} {prefix} SLEEP=1 A=0: bench {bench:.4g} pW, iso_hold x vdd {iso:.4g} pW")
    assert bench > 0 and iso > 0 and abs(bench / iso - 1) <= LEAKAGE_TOLERANCE, \
        f"{corner} {prefix}_leak_a0s1_pw: bench {bench!r} pW, iso_hold {iso!r} pW"


# -- the report writer ----------------------------------------------------------

def test_report_rows_are_the_benchs_figures():
    """Every report row is a figure the bench prints, and every one of the deck's
    PREFIX_ figures in pW, ps and fJ has a row."""
    printed = set(re.findall(r"^print (.*)$", BENCH.read_text(), re.M))
    printed = {w for line in printed for w in line.split()}
    assert set(kitcompare.ROWS.values()) == printed
    config = tomllib.loads((ROOT / "signoff/nodomainleak.toml").read_text())
    rows = {s["name"]: s for s in config["spec"]}
    for row, figure in kitcompare.ROWS.items():
        assert rows[row]["figure"] == f"kit_comparison.{figure}", row
        assert rows[row].get("stretch") is True and "min" not in rows[row] and "max" not in rows[row], row


def test_report_reads_every_row_and_corner():
    values = kitcompare.read(VALUES, NAMES)
    assert len(values) == 56 * 2
    assert values[("kit1_a_rise_ps", TT)] == 162.837
    assert values[("lo_leak_a0s1_pw", "ss_100C_1v60")] == 9.0375373851


def test_report_table():
    values = kitcompare.read(VALUES, NAMES)
    text = kitcompare.render(values, {"ndl__clamplo_1": (7.5072, 7.5072), "ndl__clamphi_1": (6.256, 6.256)},
                             "abc1234", NAMES)
    assert "`signoff run signoff/nodomainleak.toml` at commit abc1234." in text
    assert "### ndl__clamphi_1 beside lpflow_inputiso1p_1, tt_025C_1v80" in text
    # 166.5334 / 162.837 = 1.0227; 204.0674 / 294.8399 = 0.6921
    assert "| A -> X delay, X rise | ps | 166.5 | 162.8 | 1.02 |" in text
    assert "| A -> X delay, X fall | ps | 204.1 | 294.8 | 0.692 |" in text
    # the mean of our four states over the mean of the kit's four
    ours = sum(values[(f"lo_leak_{s}_pw", TT)] for s in ("a0s0", "a0s1", "a1s0", "a1s1")) / 4
    kit = sum(values[(f"kit0_leak_{s}_pw", TT)] for s in ("a0s0", "a0s1", "a1s0", "a1s1")) / 4
    assert f"| leakage, mean of the states | pW | {ours:.3f} | {kit:.3f} | {ours / kit:#.3g} |" in text
    assert text.count("| area | um2 |") == 4


@pytest.mark.parametrize("ours, kit, want", [(2.0, 1.0, 2.0), (1.0, 2.0, 0.5), (3.0, 3.0, 1.0)],
                         ids=["ours-greater", "kit-greater", "equal"])
def test_ratio_is_ours_over_the_kits(ours, kit, want):
    assert kitcompare.ratio(ours, kit) == want


@pytest.mark.parametrize("values, want", [([1.0, 3.0], 2.0), ([3.0, 1.0], 2.0), ([1.0, 2.0, 3.0, 6.0], 3.0)])
def test_mean_in_either_order(values, want):
    assert kitcompare.mean(values) == want


def test_mean_of_nothing_fails():
    with pytest.raises(ReportError, match="the mean of no values"):
        kitcompare.mean([])


def edited(tmp_path, edit):
    p = tmp_path / "values.csv"
    p.write_text(edit(VALUES.read_text()))
    return p


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="no spec values"):
        kitcompare.read(tmp_path / "none.csv", NAMES)


def test_missing_row_fails(tmp_path):
    p = edited(tmp_path, lambda t: "".join(l for l in t.splitlines(True)
                                           if not l.startswith("kitcmp_kit0_sleep_cycle_fj,")))
    with pytest.raises(ReportError, match="no value of kitcmp_kit0_sleep_cycle_fj at tt_025C_1v80"):
        kitcompare.read(p, NAMES)


def test_missing_corner_fails(tmp_path):
    p = edited(tmp_path, lambda t: "".join(l for l in t.splitlines(True)
                                           if not l.startswith("kitcmp_hi_a_fall_tr_ps,ss_100C_1v60,")))
    with pytest.raises(ReportError, match="no value of kitcmp_hi_a_fall_tr_ps at ss_100C_1v60"):
        kitcompare.read(p, NAMES)


def test_a_third_locked_corner_needs_its_values():
    with pytest.raises(ReportError, match="no value of kitcmp_lo_leak_a0s0_pw at ff_n40C_1v95"):
        kitcompare.read(VALUES, NAMES + ("ff_n40C_1v95",))


def test_rows_of_the_schematic_fail(tmp_path):
    """signoff sim --schematic writes netlist=schematic rows: not the extracted netlists."""
    p = edited(tmp_path, lambda t: t.replace(",layout\n", ",schematic\n"))
    assert p.read_text().count(",schematic\n") == 112
    with pytest.raises(ReportError, match="netlist 'schematic', not the extracted one"):
        values = kitcompare.read(p, NAMES)
        pytest.fail(f"rows of netlist=schematic were read as the extracted netlists' ({len(values)} values)")


def test_one_row_of_another_netlist_fails(tmp_path):
    p = edited(tmp_path, lambda t: re.sub(r"^(kitcmp_kit1_a_rise_ps,ss_100C_1v60,[^,]*,ps),layout$", r"\1,",
                                          t, flags=re.M))
    with pytest.raises(ReportError, match="kitcmp_kit1_a_rise_ps at ss_100C_1v60 .* netlist '', not the extracted"):
        kitcompare.read(p, NAMES)


def test_values_without_netlist_column_fail(tmp_path):
    p = edited(tmp_path, lambda t: re.sub(r",netlist$|,layout$", "", t, flags=re.M))
    with pytest.raises(ReportError, match="no netlist column"):
        kitcompare.read(p, NAMES)


@pytest.mark.parametrize("value, message", [
    ("nan?", "is not a number"), ("", "is not a number"), ("nan", "is not a positive figure"),
    ("inf", "is not a positive figure"), ("0", "is not a positive figure"), ("-12.4", "is not a positive figure"),
], ids=["garbled", "empty", "nan", "inf", "zero", "negative"])
def test_garbled_number_fails(tmp_path, value, message):
    p = edited(tmp_path, lambda t: re.sub(r"^(kitcmp_lo_a_cycle_fj,tt_025C_1v80,)[^,]*", rf"\g<1>{value}",
                                          t, flags=re.M))
    with pytest.raises(ReportError, match=f"kitcmp_lo_a_cycle_fj at tt_025C_1v80: .*{message}"):
        kitcompare.read(p, NAMES)


def test_row_standing_twice_fails(tmp_path):
    p = edited(tmp_path, lambda t: t + "kitcmp_lo_a_rise_ps,tt_025C_1v80,1.0,ps,layout\n")
    with pytest.raises(ReportError, match="kitcmp_lo_a_rise_ps at tt_025C_1v80 stands twice"):
        kitcompare.read(p, NAMES)


# -- values.csv against report.json; areas; the command line --------------------

def report_of_values(values_path=VALUES):
    """A report.json of the fixture's run: each row's tt value as its figure, the areas of
    tests/fixtures/signoff_report.json, and made-up inputs."""
    with open(values_path, newline="") as f:
        figures = {f"spec.{r['row']}": float(r["value"]) for r in csv.DictReader(f) if r["where"] == TT}
    base = json.loads((FIXTURES / "signoff_report.json").read_text())
    figures.update({k: v for k, v in base["figures"].items() if k.endswith(".area_um2")})
    return {"version": base["version"], "name": base["name"], "figures": figures,
            "inputs": {"benches/kit_comparison.sp": None}}


def test_values_of_the_reports_run_pass():
    kitcompare.same_run(report_of_values(), kitcompare.read(VALUES, NAMES), NAMES)


@pytest.mark.parametrize("figure, message", [
    (None, "no figure spec.kitcmp_hi_a_cycle_fj"),
    ("21.832368644", "no figure spec.kitcmp_hi_a_cycle_fj"),
    (21.832368644 * (1 + 1e-6), "is not of the run of report.json: its spec.kitcmp_hi_a_cycle_fj"),
    (14.27, "is not of the run of report.json: its spec.kitcmp_hi_a_cycle_fj"),
], ids=["missing", "a-string", "just-past", "another-run"])
def test_values_of_another_run_fail(figure, message):
    report = report_of_values()
    assert report["figures"]["spec.kitcmp_hi_a_cycle_fj"] == 21.832368644
    if figure is None:
        del report["figures"]["spec.kitcmp_hi_a_cycle_fj"]
    else:
        report["figures"]["spec.kitcmp_hi_a_cycle_fj"] = figure
    with pytest.raises(ReportError, match=message):
        kitcompare.same_run(report, kitcompare.read(VALUES, NAMES), NAMES)
        pytest.fail("values of another run were taken as the report's")


def test_areas_are_the_runs_and_the_kits_lef():
    got = kitcompare.areas(report_of_values())
    assert got["ndl__clamplo_1"] == (7.5072, pytest.approx(2.76 * 2.72, rel=1e-9))
    assert got["ndl__clamphi_1"] == (6.256, pytest.approx(2.30 * 2.72, rel=1e-9))


@pytest.mark.parametrize("area", [None, "7.5", 0, -1.0, math.nan], ids=["missing", "string", "zero", "negative", "nan"])
def test_bad_area_fails(area):
    report = report_of_values()
    if area is None:
        del report["figures"]["ndl__clamplo_1.area_um2"]
    else:
        report["figures"]["ndl__clamplo_1.area_um2"] = area
    with pytest.raises(ReportError, match="ndl__clamplo_1.area_um2 = .* is not an area"):
        kitcompare.areas(report)


def git(repo, *args):
    return subprocess.run(["git", "-C", str(repo), "-c", "user.name=test", "-c", "user.email=test@invalid",
                           "-c", "commit.gpgsign=false", *args],
                          check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A repository with the locked limits, the bench and a run folder of the fixture, committed
    but for build/; cwd is its root."""
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    r = tmp_path / "repo"
    (r / "signoff").mkdir(parents=True)
    (r / "benches").mkdir()
    shutil.copy(LIMITS, r / "signoff")
    shutil.copy(BENCH, r / "benches")
    (r / ".gitignore").write_text("/build/\n")
    report = report_of_values()
    report["inputs"] = {"benches/kit_comparison.sp": hashlib.sha256((r / "benches/kit_comparison.sp")
                                                                     .read_bytes()).hexdigest()}
    run_dir = r / "build/signoff/nodomainleak"
    (run_dir / "spec").mkdir(parents=True)
    (run_dir / "report.json").write_text(json.dumps(report))
    shutil.copy(VALUES, run_dir / "spec/values.csv")
    git(r, "init", "-q")
    git(r, "add", ".")
    git(r, "commit", "-q", "-m", "inputs")
    monkeypatch.chdir(r)
    return r


def test_good_run_writes_the_table(project):
    rev = git(project, "rev-parse", "--short", "HEAD")
    assert kitcompare.main(["--run", "build/signoff/nodomainleak", "--out", "reports/kit_comparison.md"]) == 0
    text = (project / "reports/kit_comparison.md").read_text()
    assert f"`signoff run signoff/nodomainleak.toml` at commit {rev}." in text
    assert "| area | um2 | 7.507 | 7.507 | 1.00 |" in text


def test_changed_input_exits_1_and_writes_nothing(project, capsys):
    (project / "benches/kit_comparison.sp").write_text("* edited after the run\n")
    assert kitcompare.main(["--run", "build/signoff/nodomainleak", "--out", "reports/new.md"]) == 1
    assert not (project / "reports/new.md").exists()
    assert "benches/kit_comparison.sp: changed since the run" in capsys.readouterr().err


def test_values_rewritten_by_a_later_sim_exit_1(project, capsys):
    values = project / "build/signoff/nodomainleak/spec/values.csv"
    values.write_text(values.read_text().replace("kitcmp_hi_a_cycle_fj,tt_025C_1v80,21.832368644",
                                                 "kitcmp_hi_a_cycle_fj,tt_025C_1v80,14.27"))
    assert kitcompare.main(["--run", "build/signoff/nodomainleak", "--out", "reports/new.md"]) == 1
    assert "is not of the run of report.json" in capsys.readouterr().err
