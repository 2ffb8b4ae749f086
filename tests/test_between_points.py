"""The committed Liberty's delay and transition tables, read bilinearly as
OpenSTA reads them, against fresh ngspice runs on the extracted netlists
(nodomainleak.char.resimulate): within 5% or 2 ps at the points of ROWS;
then the re-simulation's own rules on made-up cases.
"""

import shutil
from pathlib import Path

import pytest

from nodomainleak import libertyfile
from nodomainleak.char import resimulate
from nodomainleak.char.resimulate import Point, Reading, ResimError, Run

ROOT = Path(__file__).resolve().parents[1]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"

# Between grid points: the geometric middles of the third and fourth slews
# and loads of the 5 x 5 grids the Liberty had up to commit 4a1a2a4, where
# the SLEEP arcs' delays curve most; at tt also of the second and third
# slews.  ndl__clamplo_4 at ss also at the two grid slews beside (the
# load still between grid loads); ndl__clamplo_1 SLEEP at ss at the
# middle of the second and third slews and loads (its fall transition).
# On the grid: the shifters' A -> X at tt, 1.5 ns and 0.5 fF, where the
# output falls in 18 ps.  And the readings of the 15 x 9 tables nearest
# their tolerance at the middles of four grid points (nodomainleak.char.
# resimulate's command): ndl__nand2slp_1 SLEEP -> Y at ss between the two
# slowest slews and the two least loads (lib/ at commit 1697354), and
# ndl__clamplo_2 SLEEP -> X at ss between the fourth and fifth slews and
# loads (lib/ at commit a168285).
MIDDLE_LOADS = {  # pF, (tt, ss)
    "ndl__clamplo_1": (0.01215046, 0.01900779),
    "ndl__clamplo_2": (0.01713484, 0.02715124),
    "ndl__clamplo_4": (0.02458652, 0.03907168),
    "ndl__clamphi_1": (0.01873787, 0.03013555),
    "ndl__clamphi_2": (0.02721188, 0.04398251),
    "ndl__nand2slp_1": (0.01886771, 0.02835058),
}
ROWS = [
    *(Point(cell, TT, "SLEEP", 0.2291162, loads[0]) for cell, loads in MIDDLE_LOADS.items()),
    *(Point(cell, TT, "SLEEP", 0.06546858, loads[0]) for cell, loads in MIDDLE_LOADS.items()),
    *(Point(cell, SS, "SLEEP", 0.4862466, loads[1]) for cell, loads in MIDDLE_LOADS.items()),
    Point("ndl__clamplo_4", SS, "SLEEP", 0.223607, 0.03907168),
    Point("ndl__clamplo_4", SS, "SLEEP", 1.057372, 0.03907168),
    Point("ndl__clamplo_1", SS, "SLEEP", 0.1028286, 0.004435544),
    Point("ndl__lsbuflh_1", TT, "A", 1.5, 0.0005),
    Point("ndl__lsbuflhen_1", TT, "A", 1.5, 0.0005),
    Point("ndl__nand2slp_1", SS, "SLEEP", 4.280513, 0.0007487368),
    Point("ndl__clamplo_2", SS, "SLEEP", 0.1516351, 0.01820991),
]

_DONE = {}


def results(cell, corner, tmp_path_factory):
    """{point: [Reading]} of every row of one cell and corner, simulated
    once in one ngspice process; its error raised again for each row."""
    key = (cell, corner)
    if key not in _DONE:
        points = [p for p in ROWS if (p.cell, p.corner) == key]
        try:
            found = resimulate.simulate_points(points, workdir=tmp_path_factory.mktemp(f"resim_{cell}_{corner}"))
            _DONE[key] = {p: [r for r in found if r.point == p] for p in points}
        except (ResimError, libertyfile.LibertyError) as e:
            _DONE[key] = e
    if isinstance(_DONE[key], Exception):
        raise _DONE[key]
    return _DONE[key]


@pytest.mark.parametrize("point", ROWS, ids=[f"{p.cell}-{p.pin}-{p.corner}-{p.slew_ns:g}ns-{p.load_pf * 1e3:.4g}fF"
                                             for p in ROWS])
def test_table_agrees_with_ngspice(point, tmp_path_factory):
    readings = results(point.cell, point.corner, tmp_path_factory)[point]
    assert sorted(r.figure for r in readings) == sorted(resimulate.FIGURES)
    misses = [f"{r.figure}: table {r.table_ns * 1e3:.4g} ps, ngspice {r.ngspice_ns * 1e3:.4g} ps "
              f"({r.error / r.ngspice_ns:+.1%})" for r in readings if not r.ok]
    assert not misses, f"{point}: beyond 5% or 2 ps:\n" + "\n".join(misses)


# -- the rules -----------------------------------------------------------------------

@pytest.mark.parametrize("table, sim, ok", [
    (1.0495, 1.0, True), (1.0505, 1.0, False),    # 5% of a 1 ns figure, either side
    (0.9505, 1.0, True), (0.9495, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False),  # 2 ps where 5% is less
    (0.0081, 0.010, True), (0.0079, 0.010, False),
    (-0.0110, -0.0125, True), (-0.0146, -0.0125, False),  # a negative delay
])
def test_within_five_percent_or_two_ps(table, sim, ok):
    assert resimulate.within(table, sim) is ok


def test_share_of_the_tolerance():
    assert resimulate.share(Reading(POINT, "cell_rise", 1.05, 1.0)) == pytest.approx(1.0)
    assert resimulate.share(Reading(POINT, "cell_rise", 0.011, 0.010)) == pytest.approx(0.5)


def test_halving_that_moves_a_figure_one_percent_is_undecided():
    assert resimulate.settled_figure(1.0099, 1.0, "x") == 1.0
    assert resimulate.settled_figure(0.9901, 1.0, "x") == 1.0
    for coarse in (1.0101, 0.9899):
        with pytest.raises(ResimError, match="undecided"):
            resimulate.settled_figure(coarse, 1.0, "x")


@pytest.mark.parametrize("values", [[0.2, 0.3], [0.3, 0.2]])
def test_greatest_side_state_in_either_order(values):
    assert resimulate.greatest(values, "x") == 0.3


def test_no_side_state_fails():
    with pytest.raises(ResimError, match="no side state"):
        resimulate.greatest([], "x")


def test_side_states_of_the_functions():
    assert resimulate.sides("A & !SLEEP", ["A", "SLEEP"], "SLEEP") == [({"A": 1}, "fall")]
    assert resimulate.sides("A | SLEEP", ["A", "SLEEP"], "A") == [({"SLEEP": 0}, "rise")]
    assert resimulate.sides("!A & !SLEEP | !B & !SLEEP", ["A", "B", "SLEEP"], "SLEEP") == \
        [({"A": 0, "B": 0}, "fall"), ({"A": 0, "B": 1}, "fall"), ({"A": 1, "B": 0}, "fall")]
    with pytest.raises(ResimError, match="does not follow"):
        resimulate.sides("A", ["A", "EN"], "EN")


def test_middles_are_geometric():
    assert resimulate.middles([1.0, 4.0, 16.0]) == [2.0, 8.0]


def test_first_step_follows_the_faster_edge():
    table = {"rise_transition": 0.040, "fall_transition": 0.020}
    assert resimulate.first_step(table, 1e-9) == pytest.approx(0.5e-12)
    assert resimulate.first_step(dict(table, fall_transition=1.0), 1e-9) == pytest.approx(1e-12)
    assert resimulate.first_step(dict(table, fall_transition=1.0, rise_transition=1.0), 1e-9) == 5e-12
    assert resimulate.first_step(table, 5e-12) == pytest.approx(0.25e-12)
    with pytest.raises(ResimError, match="edge"):
        resimulate.first_step(dict(table, fall_transition=0.0), 1e-9)


LIB = """library (case) {
  delay_model : table_lookup;
  cell (c) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 5"); }
        cell_fall (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 1", "1, 1"); }
        rise_transition (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 1", "1, 1"); }
        fall_transition (t) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.02"); values ("1, 1", "1, 1"); }
      }
    }
  }
}
"""


def test_a_reading_by_hand(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIB)
    got = resimulate.readings(resimulate.tables(path, "c", "A", "X"), 0.15, 0.0175)
    # rows 1 2 / 3 5 at a quarter of the slews and three quarters of the loads:
    # 0.75 x (1 + 0.75 x 1) + 0.25 x (3 + 0.75 x 2) = 1.3125 + 1.125
    assert got["cell_rise"] == pytest.approx(2.4375)
    with pytest.raises(libertyfile.LibertyError, match="outside"):
        resimulate.readings(resimulate.tables(path, "c", "A", "X"), 0.35, 0.0175)


def test_garbled_or_missing_liberty_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIB.replace("values (\"1, 2\"", "values (\"1, x2\""))
    with pytest.raises(libertyfile.LibertyError, match="not a number"):
        resimulate.tables(path, "c", "A", "X")
    path.write_text(LIB.replace("rise_transition", "rise_transitions"))
    with pytest.raises(libertyfile.LibertyError, match="no rise_transition table"):
        resimulate.tables(path, "c", "A", "X")
    with pytest.raises(libertyfile.LibertyError, match="no such Liberty file"):
        resimulate.tables(tmp_path / "none.lib", "c", "A", "X")


POINT = Point("c", TT, "A", 0.1, 0.01)


def runs_and_figures(sides, v1=1.8, v2=0.0):
    """Runs of POINT at both steps in each side state {side: (coarse, fine)
    cell_rise in s}, and their figures; every other figure 10 ps."""
    runs, figures = [], {}
    for m, (side, rises) in enumerate(sides.items()):
        for k, value in enumerate(rises):
            run = Run(f"p0_{m}_{k}", POINT, {"B": side}, "rise", 1e-12, k == 1, 0.1e-9 / 0.6, 2e-9)
            runs.append(run)
            figures.update({f"{run.name}_d1": value, f"{run.name}_t1": 10e-12, f"{run.name}_d2": 10e-12,
                            f"{run.name}_t2": 10e-12, f"{run.name}_v1": v1, f"{run.name}_v2": v2})
    return runs, figures


READ = {POINT: {f: 0.01 for f in resimulate.FIGURES}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_compare_keeps_the_slower_side_state_in_either_order(order):
    values = {0: (100e-12, 100.5e-12), 1: (200e-12, 200.4e-12)}
    runs, figures = runs_and_figures({s: values[s] for s in order})
    got = {r.figure: r for r in resimulate.compare([POINT], runs, figures, READ, 1.8)}
    assert got["cell_rise"].ngspice_ns == pytest.approx(0.2004)
    assert got["cell_fall"].ngspice_ns == pytest.approx(0.010)


def test_compare_refuses_an_output_short_of_its_rail():
    runs, figures = runs_and_figures({0: (1e-10, 1e-10)}, v1=1.8 * 0.97)
    with pytest.raises(ResimError, match="end of half 1"):
        resimulate.compare([POINT], runs, figures, READ, 1.8)
    runs, figures = runs_and_figures({0: (1e-10, 1e-10)}, v2=1.8 * 0.03)
    with pytest.raises(ResimError, match="end of half 2"):
        resimulate.compare([POINT], runs, figures, READ, 1.8)


def test_compare_refuses_a_point_run_at_one_step():
    runs, figures = runs_and_figures({0: (1e-10, 1e-10)})
    with pytest.raises(ResimError, match="both steps"):
        resimulate.compare([POINT], runs[:1], figures, READ, 1.8)


def test_compare_refuses_a_figure_that_moves_with_the_step():
    runs, figures = runs_and_figures({0: (100e-12, 102e-12)})
    with pytest.raises(ResimError, match="undecided"):
        resimulate.compare([POINT], runs, figures, READ, 1.8)


def test_missing_netlist_fails(tmp_path):
    for part in ("cells/ndl__clamplo_1.toml", "signoff/nodomainleak.limits.toml",
                 "lib/nodomainleak__tt_025C_1v80.lib"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    point = Point("ndl__clamplo_1", TT, "SLEEP", 0.2291162, 0.01215046)
    with pytest.raises(ResimError, match="does not exist"):
        resimulate.simulate_points([point], root=tmp_path, workdir=tmp_path / "run")


def test_points_of_two_cells_or_none_fail():
    with pytest.raises(ResimError, match="one cell and corner"):
        resimulate.simulate_points([ROWS[0], ROWS[1]])
    with pytest.raises(ResimError, match="no point"):
        resimulate.simulate_points([])
