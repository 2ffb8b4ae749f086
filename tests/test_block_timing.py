"""The block timing report: block/sta.tcl's results read strictly, the
Liberty table lookup and edge choice of the hand sum, the worst-slack pick,
and failures printed, not passed.

Fixtures in tests/fixtures/block_sta/: CORNER.txt are block/sta.tcl's
results on the stand-in ORFS run of crossing16 (its first line says so and
is dropped here: the reader refuses any header line it does not know);
nodomainleak__tt_025C_1v80.lib holds the cell_rise and cell_fall tables of
the three cells the tt paths pass, from the committed Liberty.  No test
reads the real build or the kit.
"""

import hashlib
import pathlib

import pytest

from nodomainleak import libertyfile
from nodomainleak.report import blocktiming, handsum, staresults
from nodomainleak.report.cli import ReportError

FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures/block_sta"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
LIB = FIXTURES / f"nodomainleak__{TT}.lib"
# the library's cells in the fixtures' run, before the clamp-lows _2 and _4
FIXTURE_CELLS = ("ndl__lsbuflh_1", "ndl__lsbuflhen_1", "ndl__clamplo_1", "ndl__clamphi_1")


def sta_text(corner):
    return (FIXTURES / f"{corner}.txt").read_text().split("\n", 1)[1]


def results(tmp_path, corner=TT, edit=None):
    text = sta_text(corner)
    f = tmp_path / f"{corner}.txt"
    f.write_text(edit(text) if edit else text)
    return staresults.read(f, corner, FIXTURE_CELLS)


def fixture_arcs(cell, related_pin, pin):
    return handsum.arc(libertyfile.read(LIB), str(LIB), cell, related_pin, pin)


# -- table lookup ---------------------------------------------------------

I1, I2 = [0.1, 0.3, 0.7], [0.001, 0.005]
ROWS = [[1.0, 2.0], [3.0, 6.0], [5.0, 14.0]]


def test_interpolation_at_a_grid_point_is_the_table_value():
    assert handsum.interpolate(I1, I2, ROWS, 0.3, 0.005) == pytest.approx(6.0)
    assert not handsum.off_table(I1, I2, 0.3, 0.005)


def test_interpolation_between_points_is_bilinear():
    # a quarter of the way in index_1 (0.3..0.7), half in index_2:
    # rows 3..6 and 5..14 give 4.5 and 9.5 at the half; a quarter from 4.5 to 9.5
    assert handsum.interpolate(I1, I2, ROWS, 0.4, 0.003) == pytest.approx(4.5 + 0.25 * 5.0)


def test_off_the_table_it_extrapolates_along_the_edge_cell():
    # index_1 0.9 is half a step past 0.7: the 0.3..0.7 line goes on (6 -> 14 by 8 per step)
    assert handsum.interpolate(I1, I2, ROWS, 0.9, 0.005) == pytest.approx(18.0)
    # below the first load: 0.1's row 1 -> 2 per 0.004, back by 0.001
    assert handsum.interpolate(I1, I2, ROWS, 0.1, 0.0) == pytest.approx(0.75)
    assert handsum.off_table(I1, I2, 0.9, 0.005) and handsum.off_table(I1, I2, 0.1, 0.0)


# -- edge choice ----------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_the_output_edge_picks_its_table(rise, fall):
    arc = handsum.Arc("positive_unate", {"cell_rise": ([0.1, 1], [0.001, 1], [[rise] * 2] * 2),
                                         "cell_fall": ([0.1, 1], [0.001, 1], [[fall] * 2] * 2)})
    path = staresults.Path("a", "ff/D", "clk", "max", 2.0, [
        staresults.Stage("a", "in", "rise", 0.0, 2.0, 0.15, 0.004),
        staresults.Stage("u/A", "c", "rise", 0.0, 2.0, 0.15, None),
        staresults.Stage("u/X", "c", "rise", rise, 2.0 + rise, 0.05, 0.003)], 2.0 + rise, 10.0, 1.0)
    assert handsum.hand_sum(path, lambda *_: arc).cells[0].liberty == pytest.approx(rise)
    fell = handsum.with_edges_swapped(path)
    assert handsum.hand_sum(fell, lambda *_: arc).cells[0].liberty == pytest.approx(fall)


def test_the_timing_sense_holds_the_input_edge():
    assert handsum.table_kind("negative_unate", "rise", "fall") == "cell_fall"
    assert handsum.table_kind("non_unate", "rise", "rise") == "cell_rise"
    with pytest.raises(ReportError, match="positive_unate arc has no rise -> fall"):
        handsum.table_kind("positive_unate", "rise", "fall")
        pytest.fail("a positive_unate arc took a rise -> fall transition")


# -- the hand sum on STA's path -------------------------------------------

def test_hand_sum_meets_sta_and_a_swapped_edge_or_doubled_delay_leaves_the_bound(tmp_path):
    path = staresults.worst_path(results(tmp_path).cell_paths["ndl__lsbuflh_1"][1])
    s = handsum.hand_sum(path, fixture_arcs)
    assert s.within, f"hand sum {s.total} against STA's {s.arrival}"
    swapped = handsum.hand_sum(handsum.with_edges_swapped(path), fixture_arcs)
    assert not swapped.within, f"the other edge's table ({swapped.total}) passed as well"
    s.cells[0].liberty *= 2
    assert not s.within, "a doubled cell delay passed"


# -- the worst-slack pick -------------------------------------------------

@pytest.mark.parametrize("slacks", [{TT: 0.3, SS: -0.1}, {SS: -0.1, TT: 0.3}])
def test_the_worst_corner_is_the_least_slack_in_either_order(slacks):
    assert blocktiming.worst_corner(slacks) == (SS, -0.1)


def test_the_worst_path_is_the_least_slack_in_either_order(tmp_path):
    r = results(tmp_path)
    good, bad = r.worst_paths["max"], r.worst_paths["min"]  # slack 7.09537 and 0.11448
    assert staresults.worst_path([good, bad]) is bad
    assert staresults.worst_path([bad, good]) is bad


# -- refusals -------------------------------------------------------------

def test_the_fixture_reads(tmp_path):
    r = results(tmp_path)
    assert r.worst == {"max": 7.09537, "min": 0.11448}
    assert r.cell_paths["ndl__lsbuflhen_1"] == (0, [])
    assert r.inputs[3] == ("spef", "/tmp/blk2/final/6_final.spef")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("=== check_setup\n", ""), r"section 'worst_slack' where 'check_setup' belongs"),
    (lambda t: t[:t.index("=== cell_path ndl__clamphi_1")], r"no section 'cell_path ndl__clamphi_1', 'end'"),
    (lambda t: t.replace("Path Type: max\n", "Path Type: max\nWarning: odd\n", 1), r"'Warning: odd' where a blank"),
    (lambda t: t.replace("   0.00256    0.02593", "   0.00256    0.0259x", 1), r"'0\.0259x' is not a number"),
    (lambda t: t.replace("v g_bit[1].u_lsen/A", "v g_bit[1].u_lsen/A extra", 1), r"unparsed line"),
    (lambda t: t.replace("# clocks propagated\n", "# clocks ideal\n"), r"unparsed header line"),
    (lambda t: t.replace("worst slack min 0.11448", "worst slack min INF"), r"'INF' is not a finite number"),
    (lambda t: t.replace("7.43611   slack (MET)", "7.53611   slack (MET)"), r"slack 7\.53611 is not the max"),
])
def test_a_garbled_sta_output_fails(tmp_path, edit, message):
    with pytest.raises(ReportError, match=message):
        results(tmp_path, edit=edit)
        pytest.fail(f"garbled STA output passed ({message})")


def test_a_missing_corner_fails(tmp_path):
    (tmp_path / f"{TT}.txt").write_text(sta_text(TT))
    with pytest.raises(ReportError, match=f"no STA results for corner {SS}"):
        blocktiming.read_all(tmp_path, (TT, SS), FIXTURE_CELLS)
        pytest.fail("a missing corner passed")


def test_a_negative_slack_is_a_failure(tmp_path):
    fails = blocktiming.failures({SS: results(tmp_path, SS)}, [])
    assert "hold slack -0.01861 ns at ss_100C_1v60 (din[14] -> g_ff[14].u_ff)" in fails
    assert "ndl__lsbuflhen_1: no instance in the netlist, so no path through it" in fails


def run_folder(tmp_path):
    """The tt fixture with its inputs made up under tmp_path and hashed; the Liberty is the fixture's."""
    text = sta_text(TT)
    manifest = []
    for line in text.splitlines():
        if line.startswith("# read "):
            kind, name = line.split()[2:4]
            new = tmp_path / "in" / (LIB.name if "nodomainleak__" in name else pathlib.Path(name).name)
            new.parent.mkdir(exist_ok=True)
            new.write_bytes(LIB.read_bytes() if new.name == LIB.name else f"made-up {kind}\n".encode())
            text = text.replace(f"# read {kind} {name}\n", f"# read {kind} {new}\n")
            manifest.append(f"{hashlib.sha256(new.read_bytes()).hexdigest()}  {new}")
    (tmp_path / f"{TT}.txt").write_text(text)
    (tmp_path / blocktiming.MANIFEST).write_text("\n".join(manifest) + "\n")
    (tmp_path / "picture.png").write_bytes(b"png")
    return tmp_path


def test_the_report_prints_its_figures_and_failures(tmp_path):
    report, fails = blocktiming.text(run_folder(tmp_path), "abc1234-dirty", tmp_path / "picture.png", (TT,),
                                     FIXTURE_CELLS)
    assert "at commit abc1234-dirty" in report and "`final (outside the project)`" in report
    assert f"| {TT} | 7.09537 | 0.11448 | 0 | 0 |" in report
    assert "FAIL: 1 failures.\n\n- ndl__lsbuflhen_1: no instance" in report
    assert fails == ["ndl__lsbuflhen_1: no instance in the netlist, so no path through it"]


def test_the_report_names_no_absolute_path(tmp_path, monkeypatch):
    """Inputs under $PDK_ROOT from it; STA's run folder, outside the project, by its name."""
    run_folder(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "in"))
    monkeypatch.chdir(tmp_path)
    report, _ = blocktiming.text(".", "abc1234", tmp_path / "picture.png", (TT,), FIXTURE_CELLS)
    assert f"| liberty | `$PDK_ROOT/sky130_fd_sc_hd__{TT}.lib` | {TT} |" in report
    assert f"| liberty | `$PDK_ROOT/{LIB.name}` | {TT} |" in report
    assert "ORFS results in `final (outside the project)`" in report
    assert str(tmp_path) not in report and "`/" not in report


def test_a_project_input_is_named_from_the_root(tmp_path, monkeypatch):
    run_folder(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    report, _ = blocktiming.text(".", "abc1234", tmp_path / "picture.png", (TT,), FIXTURE_CELLS)
    assert f"| spef | `in/6_final.spef` | {TT} |" in report
    assert str(tmp_path) not in report


def test_an_input_changed_since_sta_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "in/6_final.spef").write_text("edited after STA\n")
    with pytest.raises(ReportError, match=r"6_final\.spef: changed since STA read it"):
        blocktiming.read_all(tmp_path, (TT,), FIXTURE_CELLS)
        pytest.fail("an input changed since STA passed")


# -- the block's cells, from block/config.mk --------------------------------------

def test_block_cells_are_config_mk_s_list():
    """Read apart from staresults: the words after `export NDL_CELLS :=`."""
    line = next(l for l in pathlib.Path(staresults.CONFIG).read_text().splitlines()
                if l.startswith("export NDL_CELLS :="))
    assert staresults.NDL_CELLS == tuple(line.split(":=", 1)[1].split())
    assert "ndl__nand2slp_1" in staresults.NDL_CELLS and "ndl__clamphi_2" in staresults.NDL_CELLS


@pytest.mark.parametrize("text", [
    "export DESIGN_NAME = crossing16\n",
    "export NDL_CELLS := a b\nexport NDL_CELLS := c\n",
    "export NDL_CELLS :=\n",
    "export NDL_CELLS = a b\n",
], ids=["missing", "twice", "empty", "other-assignment"])
def test_a_config_without_one_cell_list_fails(tmp_path, text):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(ReportError, match="lines 'export NDL_CELLS := ...' with cells, not one"):
        staresults.block_cells(config)


def test_a_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        staresults.block_cells(tmp_path / "config.mk")
