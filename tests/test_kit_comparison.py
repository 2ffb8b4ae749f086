"""The kit_comparison bench against second sources, and its report's inputs.

signoff runs benches/kit_comparison.sp on the Magic-extracted netlists of our
cells and of the kit's.  Here the same deck runs on the generated schematics
of our cells (cells/*.spice) and on the kit's own spice netlists of
sky130_fd_sc_hd__lpflow_inputiso0p_1 and _inputiso1p_1
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),
after `deck_header` of each locked corner of signoff/nodomainleak.limits.toml:
one ngspice run per corner (about 37 s each), with this file's second
measurement in the same run.  The deck reads no `.param lowvdd`, so none is
added.

Second sources:
- Delay at the middle load: the kit's inputiso1p_1 A -> X at tt_025C_1v80
  against the kit's own Liberty at the same point (index_1 0.1224745 ns,
  index_2 0.0090776 pF: 154 ps rise, 269 ps fall, read from the file),
  within 15% each edge.  The kit characterised its extracted cell; this run
  has the kit's spice netlist without parasitics (seen: 139 ps and 234 ps,
  -10% and -13%; on the extracted netlists under signoff, 163 ps and
  295 ps).  The Liberty's rise and fall part by more than twice the
  tolerance, so a swapped edge fails
  (tests/faults/kit_comparison_edges_swapped.patch).
- Delay at 30 fF: the same arc against the kit's Liberty interpolated
  linearly in load between index_2 0.0238581 and 0.0627052 pF on the row
  index_1 0.1224745 ns (288 ps rise, 354 ps fall), within 15%.  The two
  edges part by 23% only, so a swap is caught as paired: one edge of the
  swapped pair must miss.
- Pin capacitance, by hand: the deck's own lines of kit1's A pin (its meas
  and let lines, its input source, .params and tran) applied to a plain
  2 fF capacitor must give 2 fF within 2%; and the kit cells' figures on
  the extracted netlists against the kit's Liberty `capacitance`, within
  20% (seen: +10% to +16%; the kit's characterisation netlist is not the
  extraction here).
- Energy per cycle, by hand: a separate ndl__clamphi_1 with its own input
  source (the same ramps, 0.25 ns later, written here), its own VPWR and VPB sources and its
  own 9.0776 fF load; its supply currents are written by `wrdata` and
  integrated here by the trapezoid rule over the whole run.  The deck's
  definition applied to that charge: E = vdd Q - C vdd^2 - leakage (the
  bench's .op leakage of A = 0 and A = 1 times the time in each state; it
  is about 1e-6 fJ).  At this load C vdd^2 is 29.4 fJ at tt and 23.2 fJ at
  ss against a cell energy of 14.3 and 11.4 fJ (seen), so a missing C vdd^2
  (44 fJ), a doubled one (-15 fJ) or a factor of 2 on the figure is far
  outside the 2% the two must agree within.  The bench integrates from
  0.5 ns, the hand calculation from 0: what flows in between is leakage,
  1e-21 J.
- Leakage: each cell's figure with SLEEP = 1 and A = 0 against the iso_hold
  bench's current from VPWR and VPB in the same state (run here on the same
  netlists, one .op per corner) times vdd, within 10%.

tests/fixtures/kit_comparison_values.csv is the kitcmp_ rows of the
spec/values.csv of `signoff run signoff/nodomainleak.toml --only spec`
(the extracted netlists of both corners) at commit ffc3e66, with the
old (pre-redraw) clamps.  Only the kit cells' figures are pinned here: our
cells' change when the lead redraws them.  The report writer's run folder is
made here from it: report.json's figure of each row is its tt_025C_1v80
value, the area figures those of tests/fixtures/signoff_report.json.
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
from nodomainleak.report import kitcompare, kitdeck
from nodomainleak.report.cli import ReportError
from nodomainleak import libertyfile
import benchtools
from benchtools import locked_corners, once_per_corner, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"
VALUES = FIXTURES / "kit_comparison_values.csv"
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
CONFIG = ROOT / "signoff/nodomainleak.toml"
ROWS_FILE = ROOT / kitcompare.ROWS_FILE
BENCH = ROOT / "benches/kit_comparison.sp"
ISO_HOLD = ROOT / "benches/iso_hold.sp"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_LIB_TT = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OURS = ("ndl__clamplo_1", "ndl__clamphi_1")
KIT_CELLS = ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1")
PREFIXES = ("lo", "kit0", "hi", "kit1")
EXPECT = [f.name for p in PREFIXES for f in kitcompare.figures_of(p)]
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"

SLEW = 0.1224745e-9  # 20-80%, the kit's middle index_1
TR = SLEW / 0.6  # the straight ramp's 0-100% time
KIT1_LOAD_PF = 0.0090776  # the kit's inputiso1p_1 middle index_2 at tt
FAR_LOAD_PF = 0.030  # the bench's c30
LIBERTY_TOLERANCE = 0.15
PIN_LIBERTY_TOLERANCE = 0.20
PIN_TOLERANCE = 0.02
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
    assert NAMES == (TT, SS)


# -- delay: the kit's own Liberty -----------------------------------------------

def interpolate(index_1, index_2, rows, x, y):
    """A Liberty table's value at (x, y), bilinear between the index points around
    it; a point outside the indices is an error (no extrapolation)."""
    def around(index, v, name):
        for k in range(len(index) - 1):
            if index[k] <= v <= index[k + 1]:
                return k, (v - index[k]) / (index[k + 1] - index[k])
        raise ValueError(f"{name} {v} is outside the index {index[0]} .. {index[-1]}")
    i, u = around(index_1, x, "index_1")
    j, w = around(index_2, y, "index_2")
    return ((1 - u) * (1 - w) * rows[i][j] + (1 - u) * w * rows[i][j + 1]
            + u * (1 - w) * rows[i + 1][j] + u * w * rows[i + 1][j + 1])


def test_interpolation_of_a_case():
    """Made-up table: exact at an index point, the mean midway in either index, linear in load."""
    index_1, index_2 = [0.1, 0.3], [0.01, 0.03, 0.05]
    rows = [[1.0, 2.0, 6.0], [3.0, 4.0, 8.0]]
    assert interpolate(index_1, index_2, rows, 0.1, 0.03) == 2.0
    assert interpolate(index_1, index_2, rows, 0.3, 0.05) == 8.0
    assert interpolate(index_1, index_2, rows, 0.1, 0.02) == pytest.approx(1.5)
    assert interpolate(index_1, index_2, rows, 0.1, 0.045) == pytest.approx(5.0)
    assert interpolate(index_1, index_2, rows, 0.2, 0.01) == pytest.approx(2.0)
    assert interpolate(index_1, index_2, rows, 0.2, 0.02) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="index_2 0.06 is outside"):
        interpolate(index_1, index_2, rows, 0.1, 0.06)
    with pytest.raises(ValueError, match="index_1 0.05 is outside"):
        interpolate(index_1, index_2, rows, 0.05, 0.03)


def kit_lib():
    """The kit's tt Liberty, the two kit cells of the bench only (libertyfile
    parses each file and cell set once per process)."""
    return libertyfile.read(KIT_LIB_TT, KIT_CELLS)


def kit_liberty_at(kind, load_pf, cell=KIT_CELLS[1], related_pin="A"):
    """The kit cell's related_pin -> X `kind` table at slew 0.1224745 ns and load_pf, in ps."""
    lib = kit_lib()
    unit = libertyfile.text_of(libertyfile.attribute(lib, "time_unit", KIT_LIB_TT, "the library"))
    assert unit == "1ns", f"{KIT_LIB_TT}: time_unit {unit!r}"
    index_1, index_2, rows = libertyfile.table(lib, KIT_LIB_TT, cell, related_pin, "X", kind)
    i = [k for k, s in enumerate(index_1) if math.isclose(s, SLEW * 1e9, rel_tol=1e-4)]
    assert len(i) == 1, f"{KIT_LIB_TT}: {kind} has no index_1 point at {SLEW * 1e9} ns: {index_1}"
    return interpolate(index_1, index_2, rows, index_1[i[0]], load_pf) * 1e3


def kit_liberty_point(kind):
    """The kit's inputiso1p_1 A -> X `kind` table at its own point 0.1224745 ns, 0.0090776 pF, in ps."""
    lib = kit_lib()
    _, index_2, _ = libertyfile.table(lib, KIT_LIB_TT, KIT_CELLS[1], "A", "X", kind)
    assert sum(math.isclose(c, KIT1_LOAD_PF, rel_tol=1e-4) for c in index_2) == 1, \
        f"{KIT_LIB_TT}: {kind} has no index_2 point at {KIT1_LOAD_PF} pF: {index_2}"
    return kit_liberty_at(kind, KIT1_LOAD_PF)


def test_kit_liberty_points_as_read():
    """The kit's Liberty as the docstring quotes it (tt, inputiso1p_1 A -> X)."""
    assert kit_liberty_point("cell_rise") == pytest.approx(154.4, abs=0.1)
    assert kit_liberty_point("cell_fall") == pytest.approx(269.0, abs=0.1)
    assert kit_liberty_at("cell_rise", FAR_LOAD_PF) == pytest.approx(287.6, abs=0.1)
    assert kit_liberty_at("cell_fall", FAR_LOAD_PF) == pytest.approx(354.3, abs=0.1)


def delay_misses(figures, load, lib):
    """The bench's kit1 A->X delays at `load` against the Liberty's {edge: ps}."""
    misses = []
    for edge in ("rise", "fall"):
        bench = figures[f"kit1_a_{edge}_{load}_ps"]
        print(f"\n{TT} {KIT_CELLS[1]} A->X cell_{edge} at {load}: bench {bench:.1f} ps, "
              f"kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT_CELLS[1]} A->X cell_{edge}: bench kit1_a_{edge}_{load}_ps {bench:.1f} ps, "
                          f"kit Liberty {lib[edge]:.1f} ps: not within {LIBERTY_TOLERANCE:.0%}")
    return misses


def test_kit_cell_a_arc_against_the_kits_liberty(runs):
    _, figures, _ = runs(TT)
    lib = {edge: kit_liberty_point(f"cell_{edge}") for edge in ("rise", "fall")}
    # a swapped edge must miss: the Liberty's two edges part by more than 2 tolerances
    assert abs(lib["fall"] / lib["rise"] - 1) > 2 * LIBERTY_TOLERANCE, lib
    misses = delay_misses(figures, "c9", lib)
    assert not misses, "; ".join(misses)


def tt_figures_of_the_fixture(names):
    values = kitcompare.read(VALUES, NAMES)
    return {n: values[(n, TT)] for n in names}


def test_kit_cell_a_arc_on_extracted_netlists_against_the_kits_liberty():
    """The delays as signoff printed them on the kit's extracted netlist (the
    fixture, from `signoff run signoff/nodomainleak.toml --only spec`)
    against the kit's Liberty point, within the same 15%."""
    figures = tt_figures_of_the_fixture([f"kit1_a_{e}_c9_ps" for e in ("rise", "fall")])
    misses = delay_misses(figures, "c9", {edge: kit_liberty_point(f"cell_{edge}") for edge in ("rise", "fall")})
    assert not misses, "; ".join(misses)


def far_load_misses(figures):
    lib = {edge: kit_liberty_at(f"cell_{edge}", FAR_LOAD_PF) for edge in ("rise", "fall")}
    # the two edges part by 23% only: a swap must still miss, as paired
    swapped = [abs(figures[f"kit1_a_{a}_c30_ps"] / lib[b] - 1) for a, b in (("rise", "fall"), ("fall", "rise"))]
    assert max(swapped) > LIBERTY_TOLERANCE, f"swapped edges would pass too: {swapped}, {lib}"
    return delay_misses(figures, "c30", lib)


def test_kit_cell_a_arc_at_30ff_against_the_kits_liberty(runs):
    """The delays at c30 (30 fF, between the kit's index_2 points 23.9 and 62.7 fF)
    against the kit's Liberty interpolated there, on the kit's spice netlist."""
    _, figures, _ = runs(TT)
    misses = far_load_misses(figures)
    assert not misses, "; ".join(misses)


def test_kit_cell_a_arc_at_30ff_on_extracted_netlists_against_the_kits_liberty():
    figures = tt_figures_of_the_fixture([f"kit1_a_{e}_c30_ps" for e in ("rise", "fall")])
    misses = far_load_misses(figures)
    assert not misses, "; ".join(misses)


TRANSITION_MISS = ("listed miss (signoff/pending, kit_comparison:transition_vs_kit_liberty): the "
                   "bench's transitions of the kit's inputiso1p_1 A->X part from the kit's Liberty by more "
                   "than 15% on one edge: fall 65.5 against 78.4 ps (-16.5%) on the kit's spice netlist, "
                   "rise 113.0 against 96.7 ps (+17%) on signoff's extracted netlist")


def transition_misses(figures):
    """The bench's kit1 A->X transitions at the middle load against the kit's Liberty point."""
    lib = {edge: kit_liberty_point(f"{edge}_transition") for edge in ("rise", "fall")}
    # the two edges part by only 23% here: a swap must still miss, as paired
    swapped = [abs(figures[f"kit1_a_{a}_tr_c9_ps"] / lib[b] - 1) for a, b in (("rise", "fall"), ("fall", "rise"))]
    assert max(swapped) > LIBERTY_TOLERANCE, f"swapped edges would pass too: {swapped}, {lib}"
    misses = []
    for edge in ("rise", "fall"):
        bench = figures[f"kit1_a_{edge}_tr_c9_ps"]
        print(f"\n{TT} {KIT_CELLS[1]} A->X {edge}_transition: bench {bench:.1f} ps, kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT_CELLS[1]} A->X {edge}_transition: bench kit1_a_{edge}_tr_c9_ps {bench:.1f} ps, "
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
    """The same on signoff's figures of the extracted netlist (the fixture)."""
    figures = tt_figures_of_the_fixture([f"kit1_a_{e}_tr_c9_ps" for e in ("rise", "fall")])
    misses = transition_misses(figures)
    assert not misses, "; ".join(misses)


# -- pin capacitance: a plain capacitor, and the kit's Liberty --------------------

PIN = "kit1_a"  # the deck's lines of this pin are applied to the capacitor
CAP_F = 2e-15


def bench_lines(pattern, count):
    """The bench's lines that match `pattern`, which must be `count` lines."""
    return benchtools.bench_lines(BENCH, pattern, count)


def capacitor_deck(vdd, cap_f):
    """The bench's pin capacitance lines of PIN, renamed `cap`, on a plain capacitor."""
    measure = [l.replace(PIN, "cap") for l in bench_lines(rf"^(meas tran|let) {PIN}_(qrise|qfall|pin_ff) ", 3)]
    assert f"i(vq_cap)" in measure[0], f"{BENCH}: the charge of {PIN} is not read from VQ_{PIN.upper()}"
    return benchtools.capacitor_deck(BENCH, measure, cap_f, "vdd", vdd, "VREF", "vsup")


@pytest.mark.parametrize("corner", NAMES)
def test_pin_capacitance_of_a_plain_capacitor(tmp_path, corner):
    vdd = next(c[3] for c in CORNERS if c[0] == corner)
    figures = ngspice.run("\n".join(capacitor_deck(vdd, CAP_F)), tmp_path, expect=["cap_pin_ff"], name="pincap")
    got = figures["cap_pin_ff"]
    print(f"\n{corner}: the bench's pin capacitance of a {CAP_F * 1e15:g} fF capacitor: {got:.4f} fF")
    assert got == pytest.approx(CAP_F * 1e15, rel=PIN_TOLERANCE), \
        f"{corner}: the bench's lines give {got} fF for a {CAP_F * 1e15:g} fF capacitor"


def test_a_missing_pin_line_fails():
    with pytest.raises(AssertionError, match="lines match"):
        bench_lines(r"\bkit1_a_pin_nf\b", 1)


def kit_pin_capacitance_pf(cell, pin):
    lib = kit_lib()
    unit = [[libertyfile.text_of(v) for v in u] for u in lib.get_attributes("capacitive_load_unit")]
    assert unit and [float(unit[0][0]), unit[0][1]] == [1.0, "pf"], f"{KIT_LIB_TT}: capacitive_load_unit {unit}"
    pins = libertyfile.cell(lib, KIT_LIB_TT, cell).get_groups("pin", pin)
    assert len(pins) == 1, f"{KIT_LIB_TT}: {cell} has no pin {pin}"
    capacitance = libertyfile.attribute(pins[0], "capacitance", KIT_LIB_TT, f"{cell} pin {pin}")
    return libertyfile.number(KIT_LIB_TT, f"{cell} pin {pin} capacitance", capacitance)


@pytest.mark.parametrize("prefix, cell", [("kit0", KIT_CELLS[0]), ("kit1", KIT_CELLS[1])])
@pytest.mark.parametrize("arc, pin", [("a", "A"), ("sleep", "SLEEP")])
def test_kit_pin_capacitance_on_extracted_netlists_against_the_kits_liberty(prefix, cell, arc, pin):
    bench = tt_figures_of_the_fixture([f"{prefix}_{arc}_pin_ff"])[f"{prefix}_{arc}_pin_ff"]
    lib = kit_pin_capacitance_pf(cell, pin) * 1e3
    print(f"\n{TT} {cell} {pin}: bench {bench:.3f} fF, kit Liberty {lib:.3f} fF")
    assert abs(bench / lib - 1) <= PIN_LIBERTY_TOLERANCE, \
        f"{cell} {pin}: bench {prefix}_{arc}_pin_ff {bench:.3f} fF, kit Liberty {lib:.3f} fF"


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
    bench = figures["hi_a_cycle_c9_fj"]
    print(f"\n{corner} ndl__clamphi_1 A->X energy per cycle: bench {bench:.4g} fJ, by hand {hand:.4g} fJ "
          f"(C vdd^2 {load * vdd ** 2 * 1e15:.4g} fJ)")
    assert 0 < hand < load * vdd ** 2 * 1e15, f"{corner}: the hand figure {hand} fJ is no cell energy"
    assert bench == pytest.approx(hand, rel=ENERGY_TOLERANCE), \
        f"{corner} hi_a_cycle_c9_fj: bench {bench:.4g} fJ, by hand {hand:.4g} fJ"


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


# -- the deck and the rows: generated, included, the deck's figures -------------

def test_committed_deck_is_the_generators():
    assert BENCH.read_text() == kitdeck.text(kitcompare.PAIRS), \
        f"{kitdeck.DECK} differs from `{kitdeck.DECK_COMMAND}`'s output: run it again"


def test_deck_command_writes_the_deck(tmp_path, capsys):
    out = tmp_path / "deck.sp"
    assert kitcompare.main(["--deck", "--out", str(out)]) == 0
    assert out.read_text() == kitdeck.text(kitcompare.PAIRS)
    assert f"{len(kitcompare.PREFIXES)} cells, {len(kitcompare.ROWS)} figures" in capsys.readouterr().out


def test_committed_rows_are_the_generators():
    assert ROWS_FILE.read_text() == kitcompare.rows_text(), \
        f"{kitcompare.ROWS_FILE} differs from `{kitcompare.ROWS_COMMAND}`'s output: run it again"


def test_rows_command_writes_the_rows(tmp_path, capsys):
    out = tmp_path / "rows.toml"
    assert kitcompare.main(["--rows", "--out", str(out)]) == 0
    assert out.read_text() == kitcompare.rows_text()
    assert "128 rows" in capsys.readouterr().out


def test_rows_file_is_included():
    include = tomllib.loads(CONFIG.read_text())["include"]
    assert include == ["signoff/nodomainleak.limits.toml", kitcompare.ROWS_FILE], include


def test_rows_are_the_benchs_figures():
    """Every row is a figure the bench prints, once, and every one of the deck's
    printed figures has a row: limitless, stretch, in the generated file only."""
    printed = [w for line in re.findall(r"^print (.*)$", BENCH.read_text(), re.M) for w in line.split()]
    assert len(printed) == len(set(printed)) == 128, f"{len(printed)} printed, {len(set(printed))} names"
    assert set(kitcompare.ROWS.values()) == set(printed)
    rows = {s["name"]: s for s in tomllib.loads(ROWS_FILE.read_text())["spec"]
            if s["figure"].startswith("kit_comparison.")}  # the shifters' bench shares the file
    assert set(rows) == set(kitcompare.ROWS)
    for row, figure in kitcompare.ROWS.items():
        assert rows[row]["figure"] == f"kit_comparison.{figure}", row
        assert rows[row].get("stretch") is True and "min" not in rows[row] and "max" not in rows[row], row
    main_rows = {s["name"] for s in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    assert not main_rows & set(kitcompare.ROWS), "kit_comparison rows stand in the main configuration too"


def test_figure_names_carry_the_load():
    names = [f.name for f in kitcompare.figures_of("lo")]
    timing = [n for n in names if n.endswith("_ps")]
    assert len(timing) == 24
    for load in kitcompare.LOADS:
        assert sum(n.endswith(f"_{load}_ps") for n in timing) == 8, load
    assert "lo_a_rise_c2_ps" in names and "lo_a_rise_tr_c30_ps" in names and "lo_sleep_fall_tr_c9_ps" in names
    assert {n for n in names if n.endswith("_pin_ff")} == {"lo_a_pin_ff", "lo_sleep_pin_ff"}


# -- the report writer ----------------------------------------------------------

KIT1_ENERGY_TT = 19.3760  # kit1_a_cycle_c9_fj at tt in the fixture (to the digits here)


def fixture_values():
    return kitcompare.read(VALUES, NAMES)


def test_report_reads_every_row_and_corner():
    values = fixture_values()
    assert len(values) == 128 * 2
    assert values[("kit1_a_rise_c9_ps", TT)] == pytest.approx(162.81, abs=0.01)
    assert values[("kit1_a_cycle_c9_fj", TT)] == pytest.approx(KIT1_ENERGY_TT, abs=1e-4)
    assert values[("kit0_leak_a0s1_pw", SS)] == pytest.approx(8.163, abs=0.001)


AREAS = {"ndl__clamplo_1": (7.5072, 7.5072), "ndl__clamphi_1": (6.256, 6.256)}


def test_report_table():
    values = fixture_values()
    text = kitcompare.render(values, AREAS, "abc1234", NAMES)
    assert "`signoff run signoff/nodomainleak.toml` at commit abc1234." in text
    for corner in NAMES:
        assert f"### ndl__clamphi_1 beside lpflow_inputiso1p_1, {corner}" in text
        assert f"### ndl__clamplo_1 beside lpflow_inputiso0p_1, {corner}" in text
    # one line per judged figure: area, 4 states and their mean, 24 timing, 2 pins, 2 energies
    assert text.count("| area | um2 | 7.507 | 7.507 | 1.000 | ≤ 1 | met |") == 2
    assert text.count("| area | um2 | 6.256 | 6.256 | 1.000 | ≤ 1 | met |") == 2
    assert len(re.findall(r"^\| leakage, A = \d, SLEEP = \d \| pW \|.* \| ≤ 1\.5 \|", text, re.M)) == 16
    assert len(re.findall(r"^\| leakage, mean of the states \| pW \|.* \| ≤ 1 \|", text, re.M)) == 4
    assert len(re.findall(r"^\| (A|SLEEP) -> X (delay|transition), X (rise|fall), [\d.]+ fF \| ps \|.* \| ≤ 1\.1 \|",
                          text, re.M)) == 96
    assert len(re.findall(r"^\| (A|SLEEP) pin capacitance \| fF \|.* \| ≤ 1\.2 \|", text, re.M)) == 8
    assert len(re.findall(r"^\| (A|SLEEP) -> X energy per cycle, 9\.\d+ fF \| fJ \|.* \| none \| printed \|",
                          text, re.M)) == 8
    # the kit's column, and the ratio of whatever ours is
    ours = values[("hi_a_fall_c30_ps", TT)]
    kit = values[("kit1_a_fall_c30_ps", TT)]
    assert f"| A -> X delay, X fall, 30 fF | ps | {ours:.1f} | {kit:.1f} | {ours / kit:.3f} |" in text
    assert f"| SLEEP pin capacitance | fF | {values[('lo_sleep_pin_ff', SS)]:.3f} | 1.759 |" in text
    assert "| A -> X delay, X rise, 2 fF |" in text and "| SLEEP -> X transition, X fall, 9.0776 fF |" in text
    # the mean of our four states over the mean of the kit's four
    ours = sum(values[(f"lo_leak_{s}_pw", TT)] for s in ("a0s0", "a0s1", "a1s0", "a1s1")) / 4
    kit = sum(values[(f"kit0_leak_{s}_pw", TT)] for s in ("a0s0", "a0s1", "a1s0", "a1s1")) / 4
    assert f"| leakage, mean of the states | pW | {ours:.3f} | {kit:.3f} | {ours / kit:.3f} | ≤ 1 |" in text
    assert "## Summary" in text and "## Misses" in text


def scaled(values, prefix_ours, prefix_kit, names, factor, corner=TT):
    """values with ours = factor x the kit's for the named figures (names without the prefix)."""
    out = dict(values)
    for n in names:
        out[(f"{prefix_ours}_{n}", corner)] = factor * values[(f"{prefix_kit}_{n}", corner)]
    return out


def table_line(text, cell, corner, words):
    """The line of `words` in the table of one cell and corner."""
    table = text.split(f"### {cell} beside {kitcompare.kit_of(cell)}, {corner}\n", 1)[1].split("\n\n#", 1)[0]
    found = [l for l in table.splitlines() if l.startswith(f"| {words} |")]
    assert len(found) == 1, f"{cell}, {corner}: {len(found)} lines of {words!r}"
    return found[0]


def misses_of(values, areas=AREAS):
    text = kitcompare.render(values, areas, "abc1234", NAMES)
    return text.split("## Misses", 1)[1]


def miss_line(words, corner=TT, cell="ndl__clamphi_1"):
    return f"- {corner}, {cell} beside {kitcompare.kit_of(cell)}: {words}:"


STATE_NAMES = ("leak_a0s0_pw", "leak_a0s1_pw", "leak_a1s0_pw", "leak_a1s1_pw")


@pytest.mark.parametrize("kind, target", [(k, t) for k, t in kitcompare.TARGETS.items() if t is not None])
def test_targets_meet_at_the_bar_and_miss_just_past(kind, target):
    assert kitcompare.meets(target, target)
    assert not kitcompare.meets(target + 1e-4, target)
    assert kitcompare.judge("x", "ps", 10.0 * target, 10.0, kind).met is True
    assert kitcompare.judge("x", "ps", 10.0 * (target + 1e-4), 10.0, kind).met is False


def test_a_nan_ratio_never_meets():
    assert not kitcompare.meets(math.nan, 1.1)


def test_energy_has_no_target():
    j = kitcompare.judge("x", "fJ", 100.0, 1.0, "energy")
    assert j.met is None and kitcompare.met_text(j) == "printed"


@pytest.mark.parametrize("factor, missed", [(1.1, False), (1.1001, True)], ids=["at-1.1", "just-past"])
def test_timing_target_in_the_report(factor, missed):
    values = scaled(fixture_values(), "hi", "kit1", ["a_rise_c30_ps"], factor)
    words = "A -> X delay, X rise, 30 fF"
    line = table_line(kitcompare.render(values, AREAS, "x", NAMES), "ndl__clamphi_1", TT, words)
    assert line.endswith("| ≤ 1.1 | **miss** |" if missed else "| ≤ 1.1 | met |"), line
    assert (miss_line(words) in misses_of(values)) == missed
    if missed:
        assert "1.1001" in line, f"a miss printed as a meet's ratio: {line}"


@pytest.mark.parametrize("factor, missed", [(1.2, False), (1.2001, True)], ids=["at-1.2", "just-past"])
def test_pin_target_in_the_report(factor, missed):
    values = scaled(fixture_values(), "hi", "kit1", ["sleep_pin_ff"], factor)
    assert (miss_line("SLEEP pin capacitance") in misses_of(values)) == missed


@pytest.mark.parametrize("factor, missed", [(1.5, False), (1.5001, True)], ids=["at-1.5", "just-past"])
def test_leakage_state_target_in_the_report(factor, missed):
    values = scaled(fixture_values(), "hi", "kit1", STATE_NAMES, 1.0)
    values = scaled(values, "hi", "kit1", ["leak_a1s0_pw"], factor)
    assert (miss_line("leakage, A = 1, SLEEP = 0") in misses_of(values)) == missed


@pytest.mark.parametrize("excess, missed", [(0.0, False), (1e-4, True)], ids=["at-1.0", "just-past"])
def test_leakage_mean_target_in_the_report(excess, missed):
    values = fixture_values()
    values = scaled(values, "hi", "kit1", STATE_NAMES, 1.0)
    total = sum(values[(f"kit1_{s}", TT)] for s in STATE_NAMES)
    values[("hi_leak_a0s0_pw", TT)] += excess * total  # the mean's ratio 1 + excess
    assert (miss_line("leakage, mean of the states") in misses_of(values)) == missed


@pytest.mark.parametrize("factor, missed", [(1.0, False), (1.0001, True)], ids=["at-1.0", "just-past"])
def test_area_target_in_the_report(factor, missed):
    kit = 2.30 * 2.72
    areas = dict(AREAS, ndl__clamphi_1=(factor * kit, kit))
    assert (miss_line("area") in misses_of(fixture_values(), areas)) == missed


def judged(ratio_):
    return kitcompare.judge(f"r{ratio_}", "pW", ratio_, 1.0, "leakage")


@pytest.mark.parametrize("ratios, want", [([1.2, 3.0], 3.0), ([3.0, 1.2], 3.0), ([0.5, 2.0, 1.0], 2.0),
                                          ([2.0, 0.5, 1.0], 2.0)])
def test_worst_in_either_order(ratios, want):
    assert kitcompare.worst(judged(r) for r in ratios).ratio == want


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError, match="the worst of no figures"):
        kitcompare.worst([])


@pytest.mark.parametrize("order", [(2.0, 1.0, 1.0, 1.2), (1.2, 1.0, 1.0, 2.0)], ids=["a0s0-worst", "a1s1-worst"])
def test_worst_leakage_state_in_the_summary(order):
    values = fixture_values()
    for s, f in zip(STATE_NAMES, order):
        values = scaled(values, "hi", "kit1", [s], f)
    worst_state = "A = 0, SLEEP = 0" if order[0] == 2.0 else "A = 1, SLEEP = 1"
    text = kitcompare.render(values, AREAS, "x", NAMES)
    line = next(l for l in text.splitlines() if l.startswith(f"| ndl__clamphi_1 | {TT} |"))
    assert f"| leakage, {worst_state}: 2.000 (**miss**) |" in line, line


# targeted figures per cell and corner, counted by hand: area, four leakage
# states and their mean, 2 arcs x 2 edges x (delay, transition) x 3 loads, 2 pins
TARGETED = 1 + 4 + 1 + 24 + 2


def like_the_kit(values):
    """values with each of our figures equal to its kit cell's at every corner: every target met."""
    out = dict(values)
    for pair in kitcompare.PAIRS:
        for o, k in zip(kitcompare.figures_of(pair.prefix), kitcompare.figures_of(pair.kit_prefix)):
            for corner in NAMES:
                out[(o.name, corner)] = values[(k.name, corner)]
    return out


def summary_rows(text):
    """{(cell, corner): {column heading: text}} of the summary table."""
    lines = text.split("## Summary\n", 1)[1].split("\n## ", 1)[0].strip().splitlines()
    cols = lambda line: [c.strip() for c in line.strip().strip("|").split("|")]
    head = cols(lines[0])
    assert head == ["cell", "corner", "met", "worst leakage state", "worst delay or transition", "worst pin"], head
    return {tuple(r[:2]): dict(zip(head, r)) for r in map(cols, lines[2:])}


def test_summary_of_figures_like_the_kits():
    rows = summary_rows(kitcompare.render(like_the_kit(fixture_values()), AREAS, "x", NAMES))
    assert len(rows) == 2 * len(NAMES)
    for key, row in rows.items():
        assert row["met"] == f"{TARGETED} of {TARGETED}", (key, row)


ONE_MISS = [
    # (cell, corner, {figure without its prefix: ours/kit's}, the table line that misses)
    ("ndl__clamphi_1", TT, {"a_rise_c30_ps": 1.1001}, "A -> X delay, X rise, 30 fF"),
    ("ndl__clamplo_1", SS, {"sleep_fall_tr_c2_ps": 1.1001}, "SLEEP -> X transition, X fall, 2 fF"),
    ("ndl__clamphi_1", SS, {"sleep_pin_ff": 1.2001}, "SLEEP pin capacitance"),
    # the other three states at half the kit's keep the mean of the states met
    ("ndl__clamphi_1", TT, {"leak_a1s0_pw": 1.5001, "leak_a0s0_pw": 0.5, "leak_a0s1_pw": 0.5,
                            "leak_a1s1_pw": 0.5}, "leakage, A = 1, SLEEP = 0"),
    ("ndl__clamplo_1", TT, {"leak_a0s0_pw": 1.0004}, "leakage, mean of the states"),
    ("ndl__clamplo_1", TT, {}, "area"),
]


@pytest.mark.parametrize("cell, corner, factors, words", ONE_MISS,
                         ids=["delay", "transition", "pin", "leakage-state", "leakage-mean", "area"])
def test_summary_counts_one_miss(cell, corner, factors, words):
    """Every figure like the kit's but one, scaled just past its target: that
    cell and corner meet one target fewer than they have; the others all."""
    prefix, kit = next((p.prefix, p.kit_prefix) for p in kitcompare.PAIRS if p.cell == cell and p.target)
    values = like_the_kit(fixture_values())
    for name, factor in factors.items():
        values = scaled(values, prefix, kit, [name], factor, corner)
    areas = dict(AREAS, ndl__clamplo_1=(1.0001 * 7.5072, 7.5072)) if words == "area" else AREAS
    text = kitcompare.render(values, areas, "x", NAMES)
    corners = NAMES if words == "area" else (corner,)  # the area is the same at every corner
    for c in corners:
        assert table_line(text, cell, c, words).endswith("| **miss** |"), table_line(text, cell, c, words)
    for key, row in summary_rows(text).items():
        want = TARGETED - 1 if key in {(cell, c) for c in corners} else TARGETED
        assert row["met"] == f"{want} of {TARGETED}", \
            f"{key[0]}, {key[1]}: the summary says {row['met']!r} met with {TARGETED - want} figure(s) " \
            f"past their target, not '{want} of {TARGETED}'"


@pytest.mark.parametrize("a, sleep", [(1.3, 1.1), (1.1, 1.3)], ids=["A-worse", "SLEEP-worse"])
def test_worst_pin_in_the_summary(a, sleep):
    """The worst pin column names the pin capacitance with the greater ratio,
    with a delay and a leakage state worse than either pin in the same row."""
    values = like_the_kit(fixture_values())
    for name, factor in (("a_pin_ff", a), ("sleep_pin_ff", sleep), ("a_rise_c2_ps", 2.0), ("leak_a0s0_pw", 1.9)):
        values = scaled(values, "hi", "kit1", [name], factor)
    want = f"{'A' if a > sleep else 'SLEEP'} pin capacitance: 1.300 (**miss**)"
    row = summary_rows(kitcompare.render(values, AREAS, "x", NAMES))[("ndl__clamphi_1", TT)]
    assert row["worst delay or transition"].startswith("A -> X delay, X rise, 2 fF: 2.000"), row
    assert row["worst pin"] == want, f"{TT} ndl__clamphi_1: the worst pin column reads {row['worst pin']!r}, not {want!r}"


def test_a_missing_figure_fails():
    values = fixture_values()
    del values[("kit1_sleep_pin_ff", SS)]
    with pytest.raises(ReportError, match="no figure kit1_sleep_pin_ff at ss_100C_1v60"):
        kitcompare.render(values, AREAS, "x", NAMES)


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
                                           if not l.startswith("kitcmp_kit0_sleep_cycle_c9_fj,")))
    with pytest.raises(ReportError, match="no value of kitcmp_kit0_sleep_cycle_c9_fj at tt_025C_1v80"):
        kitcompare.read(p, NAMES)


def test_missing_corner_fails(tmp_path):
    p = edited(tmp_path, lambda t: "".join(l for l in t.splitlines(True)
                                           if not l.startswith("kitcmp_kit1_a_fall_tr_c30_ps,ss_100C_1v60,")))
    with pytest.raises(ReportError, match="no value of kitcmp_kit1_a_fall_tr_c30_ps at ss_100C_1v60"):
        kitcompare.read(p, NAMES)


def test_a_third_locked_corner_needs_its_values():
    with pytest.raises(ReportError, match="no value of kitcmp_lo_leak_a0s0_pw at ff_n40C_1v95"):
        kitcompare.read(VALUES, NAMES + ("ff_n40C_1v95",))


def test_rows_of_the_schematic_fail(tmp_path):
    """signoff sim --schematic writes netlist=schematic rows: not the extracted netlists."""
    p = edited(tmp_path, lambda t: t.replace(",layout\n", ",schematic\n"))
    assert p.read_text().count(",schematic\n") == 256
    with pytest.raises(ReportError, match="netlist 'schematic', not the extracted one"):
        values = kitcompare.read(p, NAMES)
        pytest.fail(f"rows of netlist=schematic were read as the extracted netlists' ({len(values)} values)")


def test_one_row_of_another_netlist_fails(tmp_path):
    p = edited(tmp_path, lambda t: re.sub(r"^(kitcmp_kit1_a_rise_c2_ps,ss_100C_1v60,[^,]*,ps),layout$", r"\1,",
                                          t, flags=re.M))
    with pytest.raises(ReportError, match="kitcmp_kit1_a_rise_c2_ps at ss_100C_1v60 .* netlist '', not the extracted"):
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
    p = edited(tmp_path, lambda t: re.sub(r"^(kitcmp_kit1_sleep_pin_ff,tt_025C_1v80,)[^,]*", rf"\g<1>{value}",
                                          t, flags=re.M))
    with pytest.raises(ReportError, match=f"kitcmp_kit1_sleep_pin_ff at tt_025C_1v80: .*{message}"):
        kitcompare.read(p, NAMES)


def test_row_standing_twice_fails(tmp_path):
    p = edited(tmp_path, lambda t: t + "kitcmp_kit0_a_rise_c9_ps,tt_025C_1v80,1.0,ps,layout\n")
    with pytest.raises(ReportError, match="kitcmp_kit0_a_rise_c9_ps at tt_025C_1v80 stands twice"):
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
    kitcompare.same_run(report_of_values(), fixture_values(), NAMES)


ENERGY_ROW = "spec.kitcmp_kit1_a_cycle_c9_fj"


@pytest.mark.parametrize("figure, message", [
    (None, f"no figure {ENERGY_ROW}"),
    ("a string", f"no figure {ENERGY_ROW}"),
    ("just-past", f"is not of the run of report.json: its {ENERGY_ROW}"),
    (14.27, f"is not of the run of report.json: its {ENERGY_ROW}"),
], ids=["missing", "a-string", "just-past", "another-run"])
def test_values_of_another_run_fail(figure, message):
    report = report_of_values()
    tt = fixture_values()[("kit1_a_cycle_c9_fj", TT)]
    assert report["figures"][ENERGY_ROW] == tt == pytest.approx(KIT1_ENERGY_TT, abs=1e-4)
    if figure is None:
        del report["figures"][ENERGY_ROW]
    elif figure == "a string":
        report["figures"][ENERGY_ROW] = str(tt)
    elif figure == "just-past":
        report["figures"][ENERGY_ROW] = tt * (1 + 1e-6)
    else:
        report["figures"][ENERGY_ROW] = figure
    with pytest.raises(ReportError, match=message):
        kitcompare.same_run(report, fixture_values(), NAMES)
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
    assert "| area | um2 | 7.507 | 7.507 | 1.000 | ≤ 1 | met |" in text


def test_changed_input_exits_1_and_writes_nothing(project, capsys):
    (project / "benches/kit_comparison.sp").write_text("* edited after the run\n")
    assert kitcompare.main(["--run", "build/signoff/nodomainleak", "--out", "reports/new.md"]) == 1
    assert not (project / "reports/new.md").exists()
    assert "benches/kit_comparison.sp: changed since the run" in capsys.readouterr().err


def test_values_rewritten_by_a_later_sim_exit_1(project, capsys):
    values = project / "build/signoff/nodomainleak/spec/values.csv"
    text = values.read_text()
    line = re.search(r"^kitcmp_kit1_a_cycle_c9_fj,tt_025C_1v80,[^,]*,", text, re.M).group(0)
    values.write_text(text.replace(line, "kitcmp_kit1_a_cycle_c9_fj,tt_025C_1v80,14.27,"))
    assert kitcompare.main(["--run", "build/signoff/nodomainleak", "--out", "reports/new.md"]) == 1
    assert "is not of the run of report.json" in capsys.readouterr().err
