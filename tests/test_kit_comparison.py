"""The kit_comparison bench against second sources, and its report's inputs.

signoff runs benches/kit_comparison.sp on the Magic-extracted netlists of our
cells and of the kit's.  Here the same deck runs on the generated schematics
of our cells (cells/*.spice) and on the kit's own spice netlists of the kit
cells of kitcompare.PAIRS
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),
after `deck_header` of each locked corner of signoff/nodomainleak.limits.toml:
one ngspice run per corner, with this file's second measurement in the same
run.  The deck reads no `.param lowvdd`, so none is added.  A cell of the
pairs that is not in the library yet (signoff/nodomainleak.toml [library]
cells) has no schematic to run: the tests of these runs then stand as xfail
on that alone (UNDRAWN).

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
- The SLEEP arc's edges: the bench's sleep_rise and sleep_fall are X's
  edges, so they stand beside the Liberty's cell_rise and cell_fall of
  SLEEP -> X whichever way X goes as SLEEP rises (negative_unate for a
  clamp-low, positive_unate for a clamp-high).  The kit's cells on the
  extracted netlists (the fixture) and lpflow_isobufsrc_1 on the kit's
  spice netlist, each edge within 15% of its own table, and the swapped
  pair must miss.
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
  netlists, one .op per corner) times vdd, within 10%, for the cells that
  the iso_hold bench holds (lo, lo2, lo4, hi, hi2, bs1, bs2, bs4, kit1, or2).
- The report's kit Liberty column: the interpolation on made-up tables by
  hand, a made-up Liberty file's figures by hand (units, arcs and edges),
  and two printed figures of the kit's own files by hand.

tests/fixtures/kit_comparison_values.csv is the kitcmp_ rows of the
spec/values.csv of `signoff run signoff/nodomainleak.toml` (the extracted
netlists of both corners) on the tree of commit 70094af: every prefix of
the deck.  Its kit cells' figures equal those of the earlier fixture (the
run at commit ffc3e66, two pairs) to every digit kept.  The report
writer's run folder is made here from it: report.json's figure of each
row is its tt_025C_1v80 value, the area figures those of
tests/fixtures/signoff_report.json (ndl__clamplo_2's and _4's taken there
from the run at commit 3f53df8) and AREAS' for the cells it lacks.
"""

import csv
import functools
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

from nodomainleak.char import kitlib, ngspice
from nodomainleak.report import kitcompare, kitdeck
from nodomainleak.report.cli import ReportError
from nodomainleak import libertyfile
from nodomainleak.libertyfile import LibertyError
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
OURS = kitcompare.OURS
KIT_CELLS = tuple(p.kit_cell for p in kitcompare.PAIRS)
KIT0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
KIT1 = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
BS1 = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
PREFIXES = kitcompare.PREFIXES
# the cells of both benches, by prefix (the iso_hold bench holds no kit0)
ISO_HOLD_CELLS = {"lo": "ndl__clamplo_1", "lo2": "ndl__clamplo_2", "lo4": "ndl__clamplo_4", "hi": "ndl__clamphi_1",
                  "hi2": "ndl__clamphi_2", "bs1": BS1, "bs2": "sky130_fd_sc_hd__lpflow_isobufsrc_2",
                  "bs4": "sky130_fd_sc_hd__lpflow_isobufsrc_4", "kit1": KIT1, "or2": "sky130_fd_sc_hd__or2_2"}
# cells of the iso_hold bench alone, whose netlists its deck needs too
ISO_HOLD_ONLY = {"nd": "ndl__nand2slp_1", "a21": "sky130_fd_sc_hd__a21oi_1"}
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


class MissingSchematic(AssertionError):
    """A cell of the pairs has no schematic in cells/."""


def cells(names=OURS + KIT_CELLS):
    """The schematics of our cells and the kit's subckts among `names`."""
    kit_text = KIT_SPICE.read_text()
    out = []
    for c in dict.fromkeys(names):
        if c.startswith("sky130_fd_sc_hd__"):
            out.append(subckt(kit_text, c, KIT_SPICE))
            continue
        path = ROOT / "cells" / f"{c}.spice"
        if not path.is_file():
            raise MissingSchematic(f"{path.relative_to(ROOT)}: no schematic of {c}")
        out.append(path.read_text())
    return out


LIBRARY = tomllib.loads(CONFIG.read_text())["library"]["cells"]
NOT_IN_LIBRARY = [c for c in OURS if c not in LIBRARY]
# The runs need every cell of the pairs.  A cell not in the library yet
# (being drawn on another branch) makes them xfail on its missing schematic
# alone; once the library lists it, a missing schematic fails.
UNDRAWN = pytest.mark.xfail(bool(NOT_IN_LIBRARY), strict=True, raises=MissingSchematic,
                            reason=f"{', '.join(NOT_IN_LIBRARY)}: not in the library of "
                                   "signoff/nodomainleak.toml yet, no schematic to run the deck on")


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
        deck = "\n".join(ngspice.deck_header(process, temp, vdd) + cells([*ISO_HOLD_CELLS.values(), *ISO_HOLD_ONLY.values()]) + body(ISO_HOLD)
                         + [".end", ""])
        return ngspice.run(deck, workdir, expect=[f"{p}_a0_ivdd_pa" for p in ISO_HOLD_CELLS], name="iso_hold")
    return once_per_corner(tmp_path_factory, "iso_hold", simulate)


def test_locked_corners_are_read():
    assert NAMES == (TT, SS)


# -- delay: the kit's own Liberty -----------------------------------------------

interpolate = kitcompare.bilinear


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


def test_interpolation_on_every_index_point():
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    rows = [[1.0, 7.0, 4.0], [9.0, 2.0, 8.0], [3.0, 6.0, 5.0]]
    for i, x in enumerate(index_1):
        for j, y in enumerate(index_2):
            assert interpolate(index_1, index_2, rows, x, y) == rows[i][j], (x, y)


def test_interpolation_between_four_points_by_hand():
    """At (0.15, 0.025): u = (0.15 - 0.1) / (0.3 - 0.1) = 0.25 of the way along
    index_1, w = (0.025 - 0.01) / (0.03 - 0.01) = 0.75 along index_2; the value
    is (1-u)(1-w) 1 + (1-u) w 3 + u (1-w) 5 + u w 11
    = 0.1875 + 1.6875 + 0.3125 + 2.0625 = 4.25."""
    got = interpolate([0.1, 0.3], [0.01, 0.03], [[1.0, 3.0], [5.0, 11.0]], 0.15, 0.025)
    assert got == pytest.approx(4.25, abs=1e-12)


@pytest.mark.parametrize("values, want", [([1.0, 5.0, 2.0], (3.0, 3.5)), ([2.0, 5.0, 1.0], (3.5, 3.0))],
                         ids=["up-down", "down-up"])
def test_interpolation_takes_the_segment_around_the_point(values, want):
    """Values rising then falling, and the mirror: the point 0.02 lies in the
    first segment, 0.04 in the second; along either index."""
    index, flat = [0.01, 0.03, 0.05], [0.1, 0.2]
    rows = [values, values]
    assert interpolate(flat, index, rows, 0.15, 0.02) == pytest.approx(want[0])
    assert interpolate(flat, index, rows, 0.15, 0.04) == pytest.approx(want[1])
    columns = [[v, v] for v in values]
    assert interpolate(index, flat, columns, 0.02, 0.15) == pytest.approx(want[0])
    assert interpolate(index, flat, columns, 0.04, 0.15) == pytest.approx(want[1])
    assert interpolate(flat, index, rows, 0.15, 0.03) == 5.0


@pytest.mark.parametrize("x, y, message", [
    (0.1, 0.0009, "index_2 0.0009 is outside the index 0.001 .. 0.1"),
    (0.1, 0.1 * (1 + 1e-9), "index_2 0.1 is outside the index 0.001 .. 0.1"),
    (0.009, 0.01, "index_1 0.009 is outside the index 0.01 .. 1"),
    (1.5, 0.01, "index_1 1.5 is outside the index 0.01 .. 1"),
], ids=["below-load", "just-above-load", "below-slew", "above-slew"])
def test_interpolation_refuses_a_point_outside(x, y, message):
    """No extrapolation: every point of the bench lies inside the kit's indices
    at both corners, so a point outside is a slip of unit or index."""
    rows = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    with pytest.raises(LibertyError, match=re.escape(message)):
        interpolate([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], rows, x, y)


@pytest.mark.parametrize("index_1, index_2, rows, message", [
    ([0.1, 0.3], [0.01, 0.03, 0.05], [[1.0, 2.0, 3.0]], "is not 2 rows of 3"),
    ([0.1, 0.3], [0.01, 0.03, 0.05], [[1.0, 2.0, 3.0], [4.0, 5.0]], "is not 2 rows of 3"),
    ([0.1, 0.3], [0.01, 0.03, 0.05], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]], "is not 2 rows of 3"),
    ([0.3, 0.1], [0.01, 0.03], [[1.0, 2.0], [3.0, 4.0]], "is not an increasing index"),
    ([0.1, 0.1], [0.01, 0.03], [[1.0, 2.0], [3.0, 4.0]], "is not an increasing index"),
    ([0.1], [0.01, 0.03], [[1.0, 2.0]], "is not an increasing index"),
], ids=["rows-short", "row-short", "transposed", "decreasing", "repeated", "one-point"])
def test_interpolation_refuses_a_table_of_the_wrong_shape(index_1, index_2, rows, message):
    with pytest.raises(LibertyError, match=message):
        interpolate(index_1, index_2, rows, 0.2, 0.02)


def kit_lib():
    """The kit's tt Liberty, the kit cells of the bench only (libertyfile
    parses each file and cell set once per process)."""
    return libertyfile.read(KIT_LIB_TT, list(dict.fromkeys(KIT_CELLS)))


def kit_liberty_at(kind, load_pf, cell=KIT1, related_pin="A"):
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
    _, index_2, _ = libertyfile.table(lib, KIT_LIB_TT, KIT1, "A", "X", kind)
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
        print(f"\n{TT} {KIT1} A->X cell_{edge} at {load}: bench {bench:.1f} ps, "
              f"kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT1} A->X cell_{edge}: bench kit1_a_{edge}_{load}_ps {bench:.1f} ps, "
                          f"kit Liberty {lib[edge]:.1f} ps: not within {LIBERTY_TOLERANCE:.0%}")
    return misses


@UNDRAWN
def test_kit_cell_a_arc_against_the_kits_liberty(runs):
    _, figures, _ = runs(TT)
    lib = {edge: kit_liberty_point(f"cell_{edge}") for edge in ("rise", "fall")}
    # a swapped edge must miss: the Liberty's two edges part by more than 2 tolerances
    assert abs(lib["fall"] / lib["rise"] - 1) > 2 * LIBERTY_TOLERANCE, lib
    misses = delay_misses(figures, "c9", lib)
    assert not misses, "; ".join(misses)


def tt_figures_of_the_fixture(names):
    values = fixture_values()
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


@UNDRAWN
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


# the SLEEP arc: (prefix, kit cell, the load of its c9 figures in pF); kit0's
# c9 figures in the fixture stand at the old deck's 9.2028 fF
SLEEP_ARCS_EXTRACTED = [("kit0", KIT0, 0.0092028), ("kit1", KIT1, KIT1_LOAD_PF)]


def sleep_edge_misses(figures, prefix, cell, load_pf):
    """The bench's SLEEP -> X delays at c9 against the Liberty's cell_rise and
    cell_fall of X's edge; a swapped pair must miss."""
    lib = {edge: kit_liberty_at(f"cell_{edge}", load_pf, cell, "SLEEP") for edge in ("rise", "fall")}
    bench = {edge: figures[f"{prefix}_sleep_{edge}_c9_ps"] for edge in ("rise", "fall")}
    swapped = [abs(bench[a] / lib[b] - 1) for a, b in (("rise", "fall"), ("fall", "rise"))]
    assert max(swapped) > LIBERTY_TOLERANCE, f"{cell}: swapped edges would pass too: {bench}, {lib}"
    misses = []
    for edge in ("rise", "fall"):
        print(f"\n{TT} {cell} SLEEP->X cell_{edge} at {load_pf * 1e3:g} fF: bench {bench[edge]:.1f} ps, "
              f"kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench[edge] / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{cell} SLEEP->X cell_{edge}: bench {prefix}_sleep_{edge}_c9_ps {bench[edge]:.1f} ps, "
                          f"kit Liberty {lib[edge]:.1f} ps: not within {LIBERTY_TOLERANCE:.0%}")
    return misses


@pytest.mark.parametrize("prefix, cell, load_pf", SLEEP_ARCS_EXTRACTED, ids=["kit0", "kit1"])
def test_sleep_arc_edges_on_extracted_netlists_against_the_kits_liberty(prefix, cell, load_pf):
    """X falls as SLEEP rises on lpflow_inputiso0p_1 and rises on _inputiso1p_1:
    either way sleep_rise stands beside cell_rise and sleep_fall beside cell_fall."""
    figures = tt_figures_of_the_fixture([f"{prefix}_sleep_{e}_c9_ps" for e in ("rise", "fall")])
    misses = sleep_edge_misses(figures, prefix, cell, load_pf)
    assert not misses, "; ".join(misses)


@UNDRAWN
def test_sleep_arc_edges_of_isobufsrc_against_the_kits_liberty(runs):
    """lpflow_isobufsrc_1 (negative_unate SLEEP -> X) on the kit's spice netlist at its own middle point."""
    _, figures, _ = runs(TT)
    misses = sleep_edge_misses(figures, "bs1", BS1, kitcompare.MIDDLE_FF["bs1"] * 1e-3)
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
        print(f"\n{TT} {KIT1} A->X {edge}_transition: bench {bench:.1f} ps, kit Liberty {lib[edge]:.1f} ps")
        if not abs(bench / lib[edge] - 1) <= LIBERTY_TOLERANCE:
            misses.append(f"{KIT1} A->X {edge}_transition: bench kit1_a_{edge}_tr_c9_ps {bench:.1f} ps, "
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


@pytest.mark.parametrize("prefix, cell", [("kit0", KIT0), ("kit1", KIT1)])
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


@UNDRAWN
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

@UNDRAWN
@pytest.mark.parametrize("corner", NAMES)
@pytest.mark.parametrize("prefix", ISO_HOLD_CELLS)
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


def deck_instances():
    """{instance: (its nets, its cell)} of the deck's X lines."""
    out = {}
    for line in BENCH.read_text().splitlines():
        if line.startswith("X"):
            name, *nets, cell = line.split()
            assert name not in out, f"{BENCH}: {name} stands twice"
            out[name] = (nets, cell)
    return out


def test_each_cell_stands_once_with_its_kit_cells_loads():
    """ndl__clamplo_1 beside two kit cells: one set of instances, and the kit
    cells of each of ours on its middle load."""
    text = BENCH.read_text()
    instances = deck_instances()
    for ours, kits, ff in kitdeck.groups(kitcompare.PAIRS):
        assert re.search(rf"^\.param {ours.load}={ff}f$", text, re.M), (ours.name, ff)
        for c in [ours] + kits:
            P = c.prefix.upper()
            for arc in ("A", "S"):
                assert instances[f"X{P}_{arc}_C9"][1] == c.name
                assert re.search(rf"^CL_{P}_{arc}_C9 x_{c.prefix}_{arc.lower()}_c9 0 {{{ours.load}}}$", text, re.M), \
                    f"{c.prefix}: its c9 load is not {ours.name}'s {ours.load}"
    cells = [cell for _, cell in instances.values()]
    assert cells.count("ndl__clamplo_1") == 6 + 4, "ndl__clamplo_1 does not stand once (6 transient, 4 leakage)"
    assert len(instances) == 10 * len(kitcompare.PREFIXES)


def _in_port_order(c, a, sleep):
    """The two input nets in the subckt's order: A SLEEP, or a kit cell's pins for them sorted."""
    return [a, sleep] if c.pins[0] < c.pins[1] else [sleep, a]


def test_deck_ports_in_the_subckt_order():
    """A SLEEP VGND VNB VPB VPWR X (a kit cell's own two input pins for A and
    SLEEP, in its order); the SLEEP arc with A = 1 on a clamp-low, 0 on a
    clamp-high."""
    instances = deck_instances()
    for c in kitdeck.cells_of(kitcompare.PAIRS):
        P, p = c.prefix.upper(), c.prefix
        assert instances[f"X{P}_A_C9"][0] == _in_port_order(c, f"q_{p}_a", "l0") + [
            "VGND", "VNB", f"pb_{p}_a", f"pwr_{p}_a", f"x_{p}_a_c9"]
        a = "l1" if c.clamp == "low" else "l0"
        assert instances[f"X{P}_S_C30"][0] == _in_port_order(c, a, "in") + [
            "VGND", "VNB", "vsw", "vsw", f"x_{p}_s_c30"], c
        assert instances[f"X{P}_A1S0"][0] == _in_port_order(c, "l1", "l0") + [
            "VGND", "VNB", f"pb_{p}_a1s0", f"pwr_{p}_a1s0", f"x_{p}_a1s0"]
    for cell in kitcompare.OURS:
        if cell in LIBRARY:
            ports = re.search(rf"^\.subckt {cell} (.*)$", (ROOT / "cells" / f"{cell}.spice").read_text(), re.M)
            assert ports and ports.group(1).split() == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], cell
    kit_text = KIT_SPICE.read_text()
    for pair in kitcompare.PAIRS:
        ports = subckt(kit_text, pair.kit_cell, KIT_SPICE).splitlines()[0].split()[2:]
        assert ports == sorted(pair.kit_pins) + ["VGND", "VNB", "VPB", "VPWR", "X"], (pair.kit_cell, ports)


def test_kit_pins_swapped_in_the_instance():
    """or2_2's B stands for A and its A for SLEEP: its A arc drives B, the
    second port."""
    instances = deck_instances()
    assert instances["XOR2_A_C2"] == (["l0", "in", "VGND", "VNB", "vsw", "vsw", "x_or2_a_c2"],
                                      "sky130_fd_sc_hd__or2_2")
    assert instances["XOR2_A1S0"][0][:2] == ["l0", "l1"]


def test_middle_loads_are_the_kits_tt_middle_index_2():
    for pair in kitcompare.PAIRS:
        if pair.target:
            _, index_2, _ = kitlib.table(KIT_LIB_TT, pair.kit_cell, "A", "X", "cell_rise")
            assert pair.middle_ff == pytest.approx(index_2[len(index_2) // 2] * 1e3, rel=1e-5), pair
        else:
            assert pair.middle_ff is None, f"{pair.kit_cell}: a reference pair takes our cell's loads"


@pytest.mark.parametrize("change, message", [
    ({"middle_ff": 9.0}, "two middle loads"),
    ({"kit_prefix": "hi"}, "prefix hi stands for two cells"),
    ({"prefix": "lo2"}, "ndl__clamplo_1 stands in two pairs"),
    ({"clamp": "high"}, "ndl__clamplo_1 stands in two pairs"),
    ({"clamp": "mid"}, "neither low nor high"),
    ({"kit_pins": ("A", "A")}, r"kit_pins \('A', 'A'\) are not two pins"),
    ({"kit_pins": ("A",)}, r"kit_pins \('A',\) are not two pins"),
], ids=["two-middles", "prefix-twice", "cell-two-prefixes", "cell-two-clamps", "clamp", "pins-twice", "one-pin"])
def test_a_list_of_pairs_that_makes_no_deck_fails(change, message):
    pairs = list(kitcompare.PAIRS)
    k = next(i for i, p in enumerate(pairs) if not p.target)
    pairs[k] = pairs[k]._replace(**change)
    with pytest.raises(kitdeck.DeckError, match=message):
        kitdeck.text(pairs)


def test_a_cell_without_middle_load_fails():
    pairs = [p for p in kitcompare.PAIRS if p.cell != "ndl__clamplo_1" or not p.target]
    with pytest.raises(kitdeck.DeckError, match="ndl__clamplo_1: no pair gives its middle load"):
        kitdeck.text(pairs)


def test_committed_rows_are_the_generators():
    assert ROWS_FILE.read_text() == kitcompare.rows_text(), \
        f"{kitcompare.ROWS_FILE} differs from `{kitcompare.ROWS_COMMAND}`'s output: run it again"


def test_rows_command_writes_the_rows(tmp_path, capsys):
    out = tmp_path / "rows.toml"
    assert kitcompare.main(["--rows", "--out", str(out)]) == 0
    assert out.read_text() == kitcompare.rows_text()
    assert f"{len(kitcompare.ROWS)} rows" in capsys.readouterr().out


def test_rows_file_is_included():
    include = tomllib.loads(CONFIG.read_text())["include"]
    assert include == ["signoff/nodomainleak.limits.toml", kitcompare.ROWS_FILE], include


def test_rows_are_the_benchs_figures():
    """Every row is a figure the bench prints, once, and every one of the deck's
    printed figures has a row: limitless, stretch, in the generated file only."""
    printed = [w for line in re.findall(r"^print (.*)$", BENCH.read_text(), re.M) for w in line.split()]
    assert len(printed) == len(set(printed)) == len(PREFIXES) * 32, f"{len(printed)} printed, {len(set(printed))} names"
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


def test_the_fixture_holds_every_prefix():
    prefixes = {l.split(",", 1)[0][len(kitcompare.ROW_PREFIX):].split("_", 1)[0]
                for l in VALUES.read_text().splitlines()[1:]}
    assert prefixes == set(PREFIXES), "the fixture's run and the deck's prefixes differ: run it again"


def values_text():
    return VALUES.read_text()


@pytest.fixture
def values_file(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(values_text())
    return p


def fixture_values():
    """Every figure at every corner, the fixture's."""
    return kitcompare.read(VALUES, NAMES)


@functools.cache
def liberty_at():
    """The kit cells' own Liberty at the bench's points, both corners."""
    return kitcompare.kit_liberty(NAMES)


def test_report_reads_every_row_and_corner(values_file):
    values = kitcompare.read(values_file, NAMES)
    assert len(values) == len(PREFIXES) * 32 * 2
    assert values == fixture_values()
    assert values[("kit1_a_rise_c9_ps", TT)] == pytest.approx(162.81, abs=0.01)
    assert values[("kit1_a_cycle_c9_fj", TT)] == pytest.approx(KIT1_ENERGY_TT, abs=1e-4)
    assert values[("kit0_leak_a0s1_pw", SS)] == pytest.approx(8.163, abs=0.001)


BS2 = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
BS4 = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
OR2 = "sky130_fd_sc_hd__or2_2"
KIT_AREAS = {BS1: 2.30 * 2.72, KIT0: 2.76 * 2.72, BS2: 3.22 * 2.72, BS4: 5.06 * 2.72, KIT1: 2.30 * 2.72,
             OR2: 2.30 * 2.72}
# ours made up as the kit cell's each is judged against (ndl__clamphi_1's is its own)
AREAS = dict(KIT_AREAS, ndl__clamplo_1=KIT_AREAS[BS1], ndl__clamplo_2=KIT_AREAS[BS2], ndl__clamplo_4=KIT_AREAS[BS4],
             ndl__clamphi_1=6.256, ndl__clamphi_2=KIT_AREAS[OR2])
REF = next(p for p in kitcompare.PAIRS if not p.target)


def render(values, areas=AREAS, rev="x", liberty=None):
    return kitcompare.render(values, liberty_at() if liberty is None else liberty, areas, rev, NAMES)


def test_report_table():
    values = fixture_values()
    lib = liberty_at()
    text = render(values, rev="abc1234")
    assert "`signoff run signoff/nodomainleak.toml` at commit abc1234." in text
    for corner in NAMES:
        assert f"### ndl__clamplo_1 beside lpflow_isobufsrc_1, {corner}\n" in text
        assert f"### ndl__clamplo_1 beside lpflow_inputiso0p_1, {corner}, for reference\n" in text
        assert f"### ndl__clamplo_2 beside lpflow_isobufsrc_2, {corner}\n" in text
        assert f"### ndl__clamplo_4 beside lpflow_isobufsrc_4, {corner}\n" in text
        assert f"### ndl__clamphi_1 beside lpflow_inputiso1p_1, {corner}\n" in text
        assert f"### ndl__clamphi_2 beside or2_2, {corner}\n" in text
        assert f"### ndl__clamphi_2 beside lpflow_inputiso1p_1, {corner}, for reference\n" in text
    assert text.count("\n### ") == 7 * 2
    # one line per figure: area, 4 states and their mean, 24 timing, 2 pins, 2 energies; 5 pairs
    # judged and 2 for reference, at 2 corners
    assert text.count("| area | um2 | 6.256 | 6.256 | — | 1.000 | ≤ 1 | met |") == 3 * 2
    assert text.count("| area | um2 | 6.256 | 7.507 | — | 0.833 | none | printed |") == 2
    assert text.count("| area | um2 | 6.256 | 6.256 | — | 1.000 | none | printed |") == 2
    assert text.count("| area | um2 | 8.758 | 8.758 | — | 1.000 | ≤ 1 | met |") == 2
    for words, unit, judged, printed in [
        (r"leakage, A = \d, SLEEP = \d", "pW", r"≤ 1\.5", 4),
        (r"leakage, mean of the states", "pW", r"≤ 1", 1),
        (r"(A|SLEEP) -> X (delay|transition), X (rise|fall), [\d.]+ fF", "ps", r"≤ 1\.1", 24),
        (r"(A|SLEEP) pin capacitance", "fF", r"≤ 1\.2", 2),
    ]:
        line = rf"^\| {words} \| {unit} \| [\d.]+ \| [\d.]+ \| [\d.]+ \| [\d.]+ \| "
        assert len(re.findall(line + rf"{judged} \| (met|\*\*miss\*\*) \|$", text, re.M)) == 10 * printed, words
        assert len(re.findall(line + r"none \| printed \|$", text, re.M)) == 4 * printed, words
    assert len(re.findall(r"^\| (A|SLEEP) -> X energy per cycle, [\d.]+ fF \| fJ \| [\d.]+ \| [\d.]+ \| — \| "
                          r"[\d.]+ \| none \| printed \|$", text, re.M)) == 2 * 14
    # the kit's columns, and the ratio of whatever ours is
    ours, kit = values[("hi_a_fall_c30_ps", TT)], values[("kit1_a_fall_c30_ps", TT)]
    at = lib[("kit1_a_fall_c30_ps", TT)]
    assert f"| A -> X delay, X fall, 30 fF | ps | {ours:.1f} | {kit:.1f} | {at:.1f} | {ours / kit:.3f} |" in text
    line = table_line(text, REF, SS, "SLEEP pin capacitance")
    ours = values[("lo_sleep_pin_ff", SS)]
    assert line.startswith(f"| SLEEP pin capacitance | fF | {ours:.3f} | 1.759 | 1.478 |"), line
    for words in ("A -> X delay, X rise, 2 fF", "SLEEP -> X transition, X fall, 9.0776 fF",
                  "SLEEP -> X delay, X fall, 6.41901 fF", "A -> X transition, X rise, 8.45081 fF",
                  "A -> X energy per cycle, 11.2811 fF"):
        assert f"| {words} |" in text, words
    # the mean of our four states over the mean of the kit's four, and of its Liberty's four
    states = ("a0s0", "a0s1", "a1s0", "a1s1")
    ours = sum(values[(f"lo_leak_{s}_pw", TT)] for s in states) / 4
    kit = sum(values[(f"bs1_leak_{s}_pw", TT)] for s in states) / 4
    at = sum(lib[(f"bs1_leak_{s}_pw", TT)] for s in states) / 4
    line = f"| leakage, mean of the states | pW | {ours:.3f} | {kit:.3f} | {at:.3f} | {ours / kit:.3f} | ≤ 1 |"
    assert line in text
    assert "## Summary" in text and "## Misses" in text


def test_report_words_follow_the_pairs():
    text = render(fixture_values())
    for line in ("| ndl__clamplo_1 | lpflow_isobufsrc_1 | lpflow_inputiso0p_1 | 6.41901 fF |",
                 "| ndl__clamplo_2 | lpflow_isobufsrc_2 |  | 8.45081 fF |",
                 "| ndl__clamplo_4 | lpflow_isobufsrc_4 |  | 11.2811 fF |",
                 "| ndl__clamphi_1 | lpflow_inputiso1p_1 |  | 9.0776 fF |"):
        assert line in text, line
    assert "9.2028" not in text


def scaled(values, prefix_ours, prefix_kit, names, factor, corner=TT):
    """values with ours = factor x the kit's for the named figures (names without the prefix)."""
    out = dict(values)
    for n in names:
        out[(f"{prefix_ours}_{n}", corner)] = factor * values[(f"{prefix_kit}_{n}", corner)]
    return out


def table_line(text, cell, corner, words):
    """The line of `words` in the table of one pair (or our cell's judged pair) and corner."""
    pair = cell if isinstance(cell, kitcompare.Pair) else kitcompare.judged_pair(cell)
    table = text.split(kitcompare.pair_heading(pair, corner) + "\n", 1)[1].split("\n\n#", 1)[0]
    found = [l for l in table.splitlines() if l.startswith(f"| {words} |")]
    assert len(found) == 1, f"{pair.cell} beside {pair.kit_cell}, {corner}: {len(found)} lines of {words!r}"
    return found[0]


def columns(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def misses_of(values, areas=AREAS):
    text = render(values, areas)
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
    line = table_line(render(values), "ndl__clamphi_1", TT, words)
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
    areas = dict(AREAS, ndl__clamphi_1=factor * kit)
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
    text = render(values)
    line = next(l for l in text.splitlines() if l.startswith(f"| ndl__clamphi_1 | {TT} |"))
    assert f"| leakage, {worst_state}: 2.000 (**miss**) |" in line, line


# targeted figures per cell and corner, counted by hand: area, four leakage
# states and their mean, 2 arcs x 2 edges x (delay, transition) x 3 loads, 2 pins
TARGETED = 1 + 4 + 1 + 24 + 2


def like_the_kit(values):
    """values with each of our figures equal to its kit cell's at every corner: every target met."""
    out = dict(values)
    for pair in (p for p in kitcompare.PAIRS if p.target):
        for o, k in zip(kitcompare.figures_of(pair.prefix), kitcompare.figures_of(pair.kit_prefix)):
            for corner in NAMES:
                out[(o.name, corner)] = values[(k.name, corner)]
    return out


def summary_rows(text, reference=False):
    """{(cell, corner): {column heading: text}} of the summary table (reference: the
    second table, of the reference pairs, {(cell, beside, corner): ...})."""
    tables = text.split("## Summary\n", 1)[1].split("\n## ", 1)[0].strip().split("\n\n")
    lines = tables[2 if reference else 0].splitlines()
    head = columns(lines[0])
    if reference:
        assert tables[1] == "For reference, printed without targets:", tables[1]
        assert head == ["cell", "beside", "corner", "worst leakage state", "worst delay or transition",
                        "worst pin"], head
        return {tuple(r[:3]): dict(zip(head, r)) for r in map(columns, lines[2:])}
    assert head == ["cell", "corner", "met", "worst leakage state", "worst delay or transition", "worst pin"], head
    return {tuple(r[:2]): dict(zip(head, r)) for r in map(columns, lines[2:])}


def test_summary_of_figures_like_the_kits():
    rows = summary_rows(render(like_the_kit(fixture_values())))
    assert set(rows) == {(c, n) for c in OURS for n in NAMES}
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
    prefix, kit = kitcompare.judged_pair(cell).prefix, kitcompare.judged_pair(cell).kit_prefix
    values = like_the_kit(fixture_values())
    for name, factor in factors.items():
        values = scaled(values, prefix, kit, [name], factor, corner)
    areas = dict(AREAS, ndl__clamplo_1=1.0001 * AREAS[BS1]) if words == "area" else AREAS
    text = render(values, areas)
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
    row = summary_rows(render(values))[("ndl__clamphi_1", TT)]
    assert row["worst delay or transition"].startswith("A -> X delay, X rise, 2 fF: 2.000"), row
    assert row["worst pin"] == want, f"{TT} ndl__clamphi_1: the worst pin column reads {row['worst pin']!r}, not {want!r}"


def test_a_missing_figure_fails():
    values = fixture_values()
    del values[("kit1_sleep_pin_ff", SS)]
    with pytest.raises(ReportError, match="no figure kit1_sleep_pin_ff at ss_100C_1v60"):
        render(values)


def test_a_missing_liberty_value_fails():
    lib = dict(liberty_at())
    del lib[("bs2_sleep_rise_tr_c30_ps", SS)]
    with pytest.raises(ReportError, match="no Liberty value of bs2_sleep_rise_tr_c30_ps at ss_100C_1v60"):
        render(fixture_values(), liberty=lib)


def test_a_missing_area_fails():
    areas = {c: a for c, a in AREAS.items() if c != BS4}
    with pytest.raises(ReportError, match=f"no area of {BS4}"):
        render(fixture_values(), areas)


def test_a_reference_pair_never_misses():
    """lpflow_inputiso0p_1's figures at a tenth of the fixture's: ndl__clamplo_1
    beside it at 2x or more (its least ratio in the fixture is 0.41, a leakage
    state), printed with its ratio and no target; the misses and the
    summary's counts are those of the values without the change."""
    values = like_the_kit(fixture_values())
    changed = {k: v / 10 if k[0].startswith("kit0_") else v for k, v in values.items()}
    areas = dict(AREAS, **{KIT0: AREAS[KIT0] / 10})
    text = render(changed, areas)
    assert misses_of(values) == misses_of(changed, areas) and "None." in misses_of(changed, areas)
    assert summary_rows(text) == summary_rows(render(values))
    for corner in NAMES:
        table = text.split(kitcompare.pair_heading(REF, corner) + "\n", 1)[1].split("\n\n#", 1)[0]
        lines = table.splitlines()[3:]  # after the blank line, the head and its rule
        assert len(lines) == TARGETED + 2
        for line in lines:
            assert line.endswith("| none | printed |") and float(columns(line)[5]) >= 2.0, line
    rows = summary_rows(text, reference=True)
    assert set(rows) == {(c, k, n) for c, k in (("ndl__clamplo_1", "lpflow_inputiso0p_1"),
                                                ("ndl__clamphi_2", "lpflow_inputiso1p_1")) for n in NAMES}
    assert all(r["worst pin"].endswith("(printed)") for r in rows.values()), rows


# -- the kit's Liberty beside the bench ------------------------------------------

def made_up_liberty(cell="made_up_iso", drop=None, values=None, template=("input_net_transition",
                    "total_output_net_capacitance"), sleep_sense="negative_unate"):
    """A Liberty of one clamp-low cell whose tables are planes: value = base +
    0.5 slew + 10 load (ns, ns, pF), base 0.1 to 0.4 by table on A -> X and
    0.05 more on SLEEP -> X, so that every table and arc gives another value.
    drop: a table left out; values: the values text of every table."""
    def table(kind, base):
        if kind == drop:
            return ""
        plane = [[base + 0.5 * s + 10 * c for c in (0.001, 0.01, 0.05)] for s in (0.1, 0.2)]
        rows = values or ", ".join('"' + ", ".join(f"{v:.6f}" for v in row) + '"' for row in plane)
        return f"""
            {kind} ("tpl") {{
                index_1 ("0.1, 0.2");
                index_2 ("0.001, 0.01, 0.05");
                values ({rows});
            }}"""

    def timing(pin, sense, extra):
        kinds = (("cell_rise", 0.1), ("cell_fall", 0.2), ("rise_transition", 0.3), ("fall_transition", 0.4))
        return f"""
        timing () {{
            related_pin : "{pin}";
            timing_sense : "{sense}";
            timing_type : "combinational";{"".join(table(k, b + extra) for k, b in kinds)}
        }}"""
    return f"""library ("made_up") {{
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("tpl") {{
        variable_1 : "{template[0]}";
        variable_2 : "{template[1]}";
        index_1("1, 2");
        index_2("1, 2, 3");
    }}
    cell ("{cell}") {{
        leakage_power () {{ value : 0.004; when : "A&SLEEP"; }}
        leakage_power () {{ value : 0.001; when : "!A&!SLEEP"; }}
        leakage_power () {{ value : 0.003; when : "!SLEEP&A"; }}
        leakage_power () {{ value : 0.002; when : "!A&SLEEP"; }}
        pin ("A") {{ direction : "input"; capacitance : 0.0015; }}
        pin ("SLEEP") {{ direction : "input"; capacitance : 0.0025; }}
        pin ("X") {{
            direction : "output";
            function : "(A&!SLEEP)";{timing("A", "positive_unate", 0.0)}{timing("SLEEP", sleep_sense, 0.05)}
        }}
    }}
}}
"""


def made_up_figures(tmp_path, **kw):
    path = tmp_path / "made_up.lib"
    path.write_text(made_up_liberty(**kw))
    return kitcompare.liberty_figures(path, "made_up_iso", "bs1", "low")


def test_made_up_liberty_by_hand(tmp_path):
    """The planes at slew 0.1224745 ns: 0.5 x 0.1224745 = 0.06123725 ns; loads 2 fF, 6.41901 fF
    (bs1's middle) and 30 fF, 10 x 0.002 = 0.02, 10 x 0.00641901 = 0.0641901, 10 x 0.03 = 0.3 ns.
    SLEEP -> X cell_fall (base 0.2 + 0.05) at 2 fF: 0.25 + 0.06123725 + 0.02 = 0.33123725 ns, 331.23725 ps,
    and its cell_rise (base 0.1 + 0.05) 0.23123725 ns;
    A -> X rise_transition (base 0.3) at 30 fF: 0.3 + 0.06123725 + 0.3 = 0.66123725 ns;
    A -> X cell_rise at 6.41901 fF: 0.1 + 0.06123725 + 0.0641901 = 0.22542735 ns.
    Pins 0.0015 and 0.0025 pF: 1.5 and 2.5 fF.  Leakage 0.002 nW with A = 0, SLEEP = 1: 2 pW."""
    got = made_up_figures(tmp_path)
    assert got["bs1_sleep_fall_c2_ps"] == pytest.approx(331.23725, abs=1e-6)
    assert got["bs1_sleep_rise_c2_ps"] == pytest.approx(231.23725, abs=1e-6)
    assert got["bs1_a_rise_tr_c30_ps"] == pytest.approx(661.23725, abs=1e-6)
    assert got["bs1_a_fall_tr_c30_ps"] == pytest.approx(761.23725, abs=1e-6)
    assert got["bs1_a_rise_c9_ps"] == pytest.approx(225.42735, abs=1e-6)
    assert (got["bs1_a_pin_ff"], got["bs1_sleep_pin_ff"]) == (pytest.approx(1.5), pytest.approx(2.5))
    assert [got[f"bs1_leak_{s}_pw"] for s in ("a0s0", "a0s1", "a1s0", "a1s1")] == \
        [pytest.approx(v) for v in (1.0, 2.0, 3.0, 4.0)]
    assert len(got) == 24 + 2 + 4 and not any("cycle" in name for name in got)


@pytest.mark.parametrize("kw, message", [
    ({"drop": "rise_transition"}, "arc A->X has no rise_transition table"),
    ({"values": '"1, 2, 3", "4, 5, 6", "7, 8, 9"'}, "values are not 2 rows of 3"),
    ({"values": '"1, 2", "3, 4"'}, "values are not 2 rows of 3"),
    ({"values": '"1, 2, x", "4, 5, 6"'}, "'x' is not a number"),
    ({"template": ("total_output_net_capacitance", "input_net_transition")}, "has the variables"),
    ({"sleep_sense": "positive_unate"}, "arc SLEEP->X is positive_unate, not negative_unate"),
], ids=["missing-table", "rows-too-many", "transposed", "garbled", "template-swapped", "sense"])
def test_made_up_liberty_that_fails(tmp_path, kw, message):
    with pytest.raises(LibertyError, match=message):
        made_up_figures(tmp_path, **kw)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit '1ps', not '1ns'"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");', "not \\(1, pf\\)"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1000.0, "ff");', "not \\(1, pf\\)"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', "power unit '1nA' is not understood"),
], ids=["time-unit", "load-unit", "load-unit-1000ff", "leakage-unit"])
def test_made_up_liberty_of_other_units_fails(tmp_path, old, new, message):
    path = tmp_path / "made_up.lib"
    text = made_up_liberty()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        kitcompare.liberty_figures(path, "made_up_iso", "bs1", "low")


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power () { value : 0.002; when : "!A&SLEEP"; }', "",
     r"has 0 leakage_power groups of \{'A': 0, 'SLEEP': 1\}"),
    ('when : "!A&SLEEP";', 'when : "!A&!SLEEP";', r"has 2 leakage_power groups of \{'A': 0, 'SLEEP': 0\}"),
    ('when : "!A&SLEEP";', 'when : "!A|SLEEP";', r'when "!A\|SLEEP" is no conjunction of pins'),
    ("value : 0.002;", "value : 0.00x2;", r"'0.00x2' is not a number"),
], ids=["missing", "twice", "not-a-conjunction", "garbled"])
def test_a_leakage_state_that_fails(tmp_path, old, new, message):
    path = tmp_path / "made_up.lib"
    text = made_up_liberty()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        kitcompare.liberty_figures(path, "made_up_iso", "bs1", "low")


def test_a_missing_kit_liberty_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(ReportError, match="the kit has no Liberty for corner tt_025C_1v80"):
        kitcompare.kit_liberty(NAMES)


def liberty_column(text, pair_or_cell, corner, words):
    return float(columns(table_line(text, pair_or_cell, corner, words))[4])


def test_printed_liberty_figures_by_hand():
    """Two figures of the printout against the kit's own files by hand.

    tt_025C_1v80, lpflow_isobufsrc_1 SLEEP -> X, X falling (SLEEP rising: the
    arc is negative_unate), cell_fall at 0.1224745 ns and 2 fF, between
    index_1 0.122474 and 0.282311 ns and index_2 0.00117076 and 0.00274138 pF,
    whose values are 0.0509465, 0.0604657 (row 0.122474) and 0.0671588,
    0.0821356 ns (row 0.282311):
        u = (0.1224745 - 0.122474) / (0.282311 - 0.122474) = 3.1e-6
        w = (0.002 - 0.00117076) / (0.00274138 - 0.00117076) = 0.52797
        near = 0.0509465 + w (0.0604657 - 0.0509465) = 0.0559724 ns
        far = 0.0671588 + w (0.0821356 - 0.0671588) = 0.0750661 ns
        near + u (far - near) = 0.0559725 ns: 56.0 ps
    Its cell_rise there is 121.0 ps: a swapped edge, or a factor of 2, misses.

    ss_100C_1v60, lpflow_inputiso1p_1 SLEEP -> X, X rising (positive_unate),
    cell_rise at 0.1224745 ns and 30 fF, between index_1 0.0793701 and
    0.223607 ns (the ss index) and index_2 0.0132757 and 0.0396053 pF, values
    0.2746303, 0.539819 (row 0.0793701) and 0.3402659, 0.6053293 ns:
        u = (0.1224745 - 0.0793701) / (0.223607 - 0.0793701) = 0.29885
        w = (0.030 - 0.0132757) / (0.0396053 - 0.0132757) = 0.63519
        near = 0.2746303 + w (0.539819 - 0.2746303) = 0.4430763 ns
        far = 0.3402659 + w (0.6053293 - 0.3402659) = 0.5086317 ns
        near + u (far - near) = 0.4626671 ns: 462.7 ps (its cell_fall 750.6 ps)."""
    u = (0.1224745 - 0.122474) / (0.282311 - 0.122474)
    w = (0.002 - 0.00117076) / (0.00274138 - 0.00117076)
    near = 0.0509465 + w * (0.0604657 - 0.0509465)
    far = 0.0671588 + w * (0.0821356 - 0.0671588)
    tt_hand = (near + u * (far - near)) * 1e3
    u = (0.1224745 - 0.0793701) / (0.223607 - 0.0793701)
    w = (0.030 - 0.0132757) / (0.0396053 - 0.0132757)
    near = 0.2746303 + w * (0.539819 - 0.2746303)
    far = 0.3402659 + w * (0.6053293 - 0.3402659)
    ss_hand = (near + u * (far - near)) * 1e3
    assert tt_hand == pytest.approx(55.97, abs=0.01) and ss_hand == pytest.approx(462.67, abs=0.01)
    text = render(fixture_values())
    tt = liberty_column(text, "ndl__clamplo_1", TT, "SLEEP -> X delay, X fall, 2 fF")
    ss = liberty_column(text, "ndl__clamphi_1", SS, "SLEEP -> X delay, X rise, 30 fF")
    print(f"\nprinted {tt} and {ss} ps, by hand {tt_hand:.3f} and {ss_hand:.3f} ps")
    assert abs(tt - tt_hand) <= 0.05, f"{TT} lpflow_isobufsrc_1 SLEEP->X cell_fall at 2 fF: {tt}, by hand {tt_hand}"
    assert abs(ss - ss_hand) <= 0.05, f"{SS} lpflow_inputiso1p_1 SLEEP->X cell_rise at 30 fF: {ss}, by hand {ss_hand}"
    # the other edge's table lies far off: a swap is caught
    other_tt = liberty_column(text, "ndl__clamplo_1", TT, "SLEEP -> X delay, X rise, 2 fF")
    other_ss = liberty_column(text, "ndl__clamphi_1", SS, "SLEEP -> X delay, X fall, 30 fF")
    assert (other_tt, other_ss) == (pytest.approx(121.0, abs=0.05), pytest.approx(750.6, abs=0.05))


def test_liberty_column_of_area_and_energy_is_empty():
    text = render(fixture_values())
    for words in ("area", "A -> X energy per cycle, 9.0776 fF", "SLEEP -> X energy per cycle, 9.0776 fF"):
        assert columns(table_line(text, "ndl__clamphi_1", TT, words))[4] == "—", words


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
    p.write_text(edit(values_text()))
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


def test_a_third_locked_corner_needs_its_values(values_file):
    with pytest.raises(ReportError, match="no value of kitcmp_lo_leak_a0s0_pw at ff_n40C_1v95"):
        kitcompare.read(values_file, NAMES + ("ff_n40C_1v95",))


def test_rows_of_the_schematic_fail(tmp_path):
    """signoff sim --schematic writes netlist=schematic rows: not the extracted netlists."""
    p = edited(tmp_path, lambda t: t.replace(",layout\n", ",schematic\n"))
    assert p.read_text().count(",schematic\n") == len(PREFIXES) * 32 * 2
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

def report_of_values(values_path):
    """A report.json of the fixture's run: each row's tt value as its figure, the areas of
    tests/fixtures/signoff_report.json and AREAS' of the cells it lacks, and made-up inputs."""
    with open(values_path, newline="") as f:
        figures = {f"spec.{r['row']}": float(r["value"]) for r in csv.DictReader(f) if r["where"] == TT}
    base = json.loads((FIXTURES / "signoff_report.json").read_text())
    areas = {k: v for k, v in base["figures"].items() if k.endswith(".area_um2")}
    figures.update(areas)
    figures.update({f"{c}.area_um2": AREAS[c] for c in OURS if f"{c}.area_um2" not in areas})
    return {"version": base["version"], "name": base["name"], "figures": figures,
            "inputs": {"benches/kit_comparison.sp": None}}


def test_values_of_the_reports_run_pass(values_file):
    kitcompare.same_run(report_of_values(values_file), fixture_values(), NAMES)


ENERGY_ROW = "spec.kitcmp_kit1_a_cycle_c9_fj"


@pytest.mark.parametrize("figure, message", [
    (None, f"no figure {ENERGY_ROW}"),
    ("a string", f"no figure {ENERGY_ROW}"),
    ("just-past", f"is not of the run of report.json: its {ENERGY_ROW}"),
    (14.27, f"is not of the run of report.json: its {ENERGY_ROW}"),
], ids=["missing", "a-string", "just-past", "another-run"])
def test_values_of_another_run_fail(values_file, figure, message):
    report = report_of_values(values_file)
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


def test_areas_are_the_runs_and_the_kits_lef(values_file):
    got = kitcompare.areas(report_of_values(values_file))
    assert got["ndl__clamplo_1"] == 7.5072 and got["ndl__clamphi_1"] == 6.256
    # the fixture report's figures (tests/fixtures/signoff_report.json, the run at commit 3f53df8)
    assert got["ndl__clamplo_2"] == 8.7584 and got["ndl__clamplo_4"] == 13.763
    for cell, want in KIT_AREAS.items():
        assert got[cell] == pytest.approx(want, rel=1e-9), cell
    assert set(got) == set(OURS) | set(KIT_CELLS)


@pytest.mark.parametrize("area", [None, "7.5", 0, -1.0, math.nan], ids=["missing", "string", "zero", "negative", "nan"])
def test_bad_area_fails(values_file, area):
    report = report_of_values(values_file)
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
    run_dir = r / "build/signoff/nodomainleak"
    (run_dir / "spec").mkdir(parents=True)
    (run_dir / "spec/values.csv").write_text(values_text())
    report = report_of_values(run_dir / "spec/values.csv")
    report["inputs"] = {"benches/kit_comparison.sp": hashlib.sha256((r / "benches/kit_comparison.sp")
                                                                     .read_bytes()).hexdigest()}
    (run_dir / "report.json").write_text(json.dumps(report))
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
    assert "| area | um2 | 7.507 | 6.256 | — | 1.200 | ≤ 1 | **miss** |" in text  # beside lpflow_isobufsrc_1
    assert "| area | um2 | 7.507 | 7.507 | — | 1.000 | none | printed |" in text  # lpflow_inputiso0p_1
    assert "| area | um2 | 6.256 | 6.256 | — | 1.000 | ≤ 1 | met |" in text
    assert "| leakage, A = 0, SLEEP = 1 | pW |" in text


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
