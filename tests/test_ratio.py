"""The rise/fall ratio report (nodomainleak.report.ratio) on small Liberty
texts written here and on the committed lib/, signoff/pending and
reports/refpoint.md."""

import re

import pytest

from benchtools import ROOT, bench_lines, locked_corners
from nodomainleak import libertyfile
from nodomainleak.libertyfile import LibertyError
from nodomainleak.report import kitcompare, ratio

CORNERS = tuple(c[0] for c in locked_corners())
PENDING = ROOT / "signoff/pending"
REFPOINT = ROOT / "reports/refpoint.md"


def table(kind, rows, index_1="0.1", index_2="0.001, 0.01, 0.05"):
    values = ", \\\n                        ".join(f'"{r}"' for r in rows)
    return (f'                {kind} ("t") {{\n'
            f'                    index_1("{index_1}");\n'
            f'                    index_2("{index_2}");\n'
            f'                    values({values});\n'
            '                }\n')


def timing(rise, fall, related="A", sense="positive_unate", fall_index_2="0.001, 0.01, 0.05"):
    """A timing group; rise or fall None leaves its table out, sense None its timing_sense."""
    lines = ["            timing () {\n", f'                related_pin : "{related}";\n']
    if sense is not None:
        lines.append(f'                timing_sense : "{sense}";\n')
    if rise is not None:
        lines.append(table("cell_rise", rise))
    if fall is not None:
        lines.append(table("cell_fall", fall, index_2=fall_index_2))
    return "".join(lines) + "            }\n"


def liberty(path, *timings):
    path.write_text('library ("made") {\n    time_unit : "1ns";\n    cell ("c1") {\n'
                    '        pin ("X") {\n            direction : "output";\n'
                    + "".join(timings) + "        }\n    }\n}\n")
    return path


def one_arc(tmp_path, *timings):
    arcs = ratio.read(liberty(tmp_path / "made.lib", *timings), "tt")
    assert len(arcs) == len(timings)
    return arcs[0]


# -- by hand --------------------------------------------------------------------

def test_hand_calculation(tmp_path):
    """SLEEP -> X, negative_unate, slew 0.1 ns, loads 1, 10 and 50 fF:
    cell_rise 0.05, 0.10, 0.30 over cell_fall 0.10, 0.10, 0.20 gives
    0.5, 1.0 and 1.5.  At index_1[0], index_2[1] (10 fF): 1.0.  Outside 0.8..1.25: 0.5 and 1.5,
    2 of 3.  Distances: 0.8 / 0.5 = 1.6 and 1.5 / 1.25 = 1.2, so the worst
    is 0.5 at 1 fF although 1.5 lies as far from 1."""
    arc = one_arc(tmp_path, timing(["0.05, 0.10, 0.30"], ["0.10, 0.10, 0.20"], "SLEEP", "negative_unate"))
    assert (arc.cell, arc.related, arc.pin, arc.sense) == ("c1", "SLEEP", "X", "negative_unate")
    assert ratio.middle(arc, at=(0, 1)) == ratio.Point(pytest.approx(1.0), 0.1, 0.01)
    assert ratio.least(arc) == ratio.Point(pytest.approx(0.5), 0.1, 0.001)
    assert ratio.greatest(arc) == ratio.Point(pytest.approx(1.5), 0.1, 0.05)
    assert ratio.outside(arc) == (2, 3)
    assert ratio.worst(arc) == ratio.Point(pytest.approx(0.5), 0.1, 0.001)
    assert ratio.key(arc) == "ratio:c1:SLEEP"


@pytest.mark.parametrize("rise, worst, load", [
    ("0.5, 1.0, 1.4", 0.5, 0.001),  # low, first
    ("1.4, 1.0, 0.5", 0.5, 0.05),  # low, last
    ("2.0, 1.0, 0.7", 2.0, 0.001),  # high, first
    ("0.7, 1.0, 2.0", 2.0, 0.05),  # high, last
    ("0.7, 1.0, 1.4", 0.7, 0.001),  # 1.143 from the band against 1.12: not the furthest from 1
    ("1.4, 1.0, 0.72", 1.4, 0.001),  # 1.12 against 1.111
], ids=["low-first", "low-last", "high-first", "high-last", "low-nearer-1", "high-nearer-1"])
def test_worst_point(tmp_path, rise, worst, load):
    arc = one_arc(tmp_path, timing([rise], ["1, 1, 1"]))
    assert ratio.worst(arc) == ratio.Point(pytest.approx(worst), 0.1, load)


@pytest.mark.parametrize("r, inside", [
    (1.2499, True), (1.25, True), (1.2501, False),
    (0.8001, True), (0.8, True), (0.7999, False),
])
def test_band_edges(tmp_path, r, inside):
    arc = one_arc(tmp_path, timing([f"{r}, 1, 1"], ["1, 1, 1"]))
    assert ratio.inside(r) is inside
    assert ratio.outside(arc) == (0 if inside else 1, 3)
    assert (arc in ratio.out_of_band([arc])) is not inside


# -- refusals -------------------------------------------------------------------

@pytest.mark.parametrize("group, message", [
    (timing(["1, 1, 1"], None), "has no cell_fall table"),
    (timing(None, ["1, 1, 1"]), "has no cell_rise table"),
    (timing(["1, 1"], ["1, 1, 1"]), "values are not 1 rows of 3"),
    (timing(["1, 1, 1", "1, 1, 1"], ["1, 1, 1"]), "values are not 1 rows of 3"),
    (timing(["1, 1, 1"], ["1, 1, 1"], fall_index_2="0.001, 0.01, 0.06"), "different indexes"),
    (timing(["1, 0.x1, 1"], ["1, 1, 1"]), "'0.x1' is not a number"),
    (timing(["1, 1, 1"], ["1, 1, 1"], sense="non_unate"), "A->X is non_unate"),
    (timing(["1, 1, 1"], ["1, 1, 1"], sense=None), "A->X has no timing_sense"),
], ids=["no-cell-fall", "no-cell-rise", "short-row", "extra-row", "unequal-index", "garbled",
        "non-unate", "no-sense"])
def test_bad_arc_fails(tmp_path, group, message):
    with pytest.raises(LibertyError, match=message):
        ratio.read(liberty(tmp_path / "made.lib", group), "tt")
        pytest.fail("a bad arc was read")


@pytest.mark.parametrize("rise, fall, load", [
    ("1, 1, 1", "1, 0, 1", 0.01), ("1, 1, -0.2", "1, 1, 1", 0.05), ("-0.1, 3, 1", "1, 1, 1", 0.001),
], ids=["zero-fall", "negative-rise", "negative-first-beside-3"])
def test_a_delay_not_positive_is_no_ratio_and_the_worst(tmp_path, rise, fall, load):
    """A point whose rise or fall delay is 0 or negative has no ratio: it is
    outside the band and the worst point, even beside a ratio of 3; least
    and greatest read the other points."""
    arc = one_arc(tmp_path, timing([rise], [fall]))
    assert ratio.worst(arc) == ratio.Point(None, 0.1, load)
    assert ratio.outside(arc)[0] >= 1 and arc in ratio.out_of_band([arc])
    assert ratio.least(arc).ratio is not None and ratio.greatest(arc).ratio is not None
    assert "no ratio, a delay <= 0" in ratio._at(ratio.worst(arc))


def test_no_point_with_both_delays_positive_fails(tmp_path):
    arc = one_arc(tmp_path, timing(["-1, 0, 1"], ["1, 1, 0"]))
    with pytest.raises(LibertyError, match="no point with both delays positive"):
        ratio.least(arc)


def test_table_without_the_kit_point_fails(tmp_path):
    arc = one_arc(tmp_path, timing(["1, 1, 1", "1, 1, 1"], ["1, 1, 1", "1, 1, 1"]).replace(
        'index_1("0.1")', 'index_1("0.1, 0.2")'))
    with pytest.raises(LibertyError, match=r"2 x 3 has no point index_1\[4\], index_2\[4\]"):
        ratio.middle(arc)
    with pytest.raises(LibertyError, match=r"2 x 3 has no point index_1\[2\], index_2\[0\]"):
        ratio.middle(arc, at=(2, 0))


def test_command_fails_on_a_bad_liberty(tmp_path, monkeypatch):
    """A bad file at one corner: exit 1, no report written."""
    monkeypatch.chdir(ROOT)
    liberty(tmp_path / f"nodomainleak__{CORNERS[0]}.lib", timing(["1, 1, 1"], ["1, 1, 1"], sense="non_unate"))
    liberty(tmp_path / f"nodomainleak__{CORNERS[1]}.lib", timing(["1, 1, 1"], ["1, 1, 1"]))
    out = tmp_path / "ratio.md"
    assert ratio.main(["--lib", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        ratio.read_all(CORNERS, tmp_path)


# -- the pending list -----------------------------------------------------------

def test_pending_disagreements_are_named(tmp_path):
    arcs = ratio.read(liberty(tmp_path / "made.lib", timing(["2, 1, 1"], ["1, 1, 1"], "A"),
                              timing(["1, 1, 1"], ["1, 1, 1"], "B")), "tt")
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:cell:c9   not drawn\nratio:c1:B   stale\nratio:c2:A   no such cell\n")
    assert ratio.pending_misses(arcs, pending) == [
        f"ratio:c1:A: out of band in the Liberty, no row in {pending}",
        f"ratio:c1:B: a row in {pending}, but in band at every point of every corner",
        f"ratio:c2:A: a row in {pending}, but the Liberty has no such cell and related pin",
    ]


@pytest.mark.parametrize("text, message", [
    ("ratio:c1:A\n", "ratio:c1:A has no reason"),
    ("ratio:c1   two parts\n", "ratio:c1 is not ratio:CELL:PIN"),
    ("ratio:c1:A   one\nratio:c1:A   two\n", "ratio:c1:A stands twice"),
    (None, "no pending list"),
], ids=["no-reason", "bad-key", "twice", "missing"])
def test_bad_pending_list_fails(tmp_path, text, message):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    with pytest.raises(ratio.ReportError, match=message):
        ratio.pending_rows(pending)


# -- the committed files --------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return ratio.read_all(CORNERS, ROOT / "lib")


def test_every_cell_of_the_liberty_is_read(committed):
    for corner in CORNERS:
        text = ratio.library_path(corner, ROOT / "lib").read_text()
        cells = re.findall(r'^\s*cell\s*\(\s*"([^"]+)"\s*\)', text, flags=re.M)
        timings = re.findall(r'^\s*timing\s*\(\s*\)', text, flags=re.M)
        assert cells and timings
        assert sorted({a.cell for a in committed if a.corner == corner}) == sorted(cells)
        assert len([a for a in committed if a.corner == corner]) == len(timings)


def test_committed_arcs_are_unate(committed):
    assert {a.sense for a in committed} <= set(ratio.SENSES)


def test_pending_list_agrees_with_the_liberty(committed):
    misses = ratio.pending_misses(committed, PENDING)
    assert not misses, "\n".join(misses)


def test_committed_report_is_the_liberty_now(committed):
    """reports/ratio.md below its header is what the writer makes of lib/ now."""
    got = (ROOT / "reports/ratio.md").read_text()
    sources = [(f"lib/nodomainleak__{c}.lib", "") for c in CORNERS]
    made = ratio.render(committed, "x", sources, ratio.pending_misses(committed, PENDING))
    cut = "| corner | cell |"
    assert cut in got, "reports/ratio.md: no table"
    assert got[got.index(cut):] == made[made.index(cut):], "reports/ratio.md is stale: run " + ratio.COMMAND


# -- the reference point: the Liberty against benches/refpoint.sp ---------------

def reference_point():
    """(slew ns 20-80%, load pF) of benches/refpoint.sp: its ramp's 0-100% time
    and the one load capacitance of every instance."""
    bench = ROOT / "benches/refpoint.sp"
    tr = bench_lines(bench, r"^\.param tr=", 1)[0]
    ramp_ns = float(re.fullmatch(r"\.param tr=([0-9.]+)n", tr.strip()).group(1))
    loads = {re.fullmatch(r"C\w+ \w+ 0 ([0-9.]+)f", l.strip()).group(1)
             for l in bench_lines(bench, r"^C\w+ ", 4)}
    assert len(loads) == 1, f"{bench}: loads {loads}, not one"
    return 0.6 * ramp_ns, float(loads.pop()) / 1e3


def refpoint_figures():
    """{(cell, pin, corner): ratio} of reports/refpoint.md's table."""
    lines = REFPOINT.read_text().splitlines()
    head = [l for l in lines if l.startswith("| cell | arc |")]
    assert len(head) == 1, f"{REFPOINT}: no table head"
    corners = [c.strip() for c in head[0].split("|")[3:-2]]
    assert corners == list(CORNERS), f"{REFPOINT}: corners {corners}"
    got = {}
    for line in lines:
        match = re.fullmatch(r"\| (\S+) \| (\w+) -> X \| (.*) \| (yes|no) \|", line)
        if match:
            for corner, v in zip(corners, match.group(3).split(" | ")):
                got[(match.group(1), match.group(2), corner)] = float(v)
    return got


class OffGrid(AssertionError):
    """The Liberty's grid holds no point at the reference point."""


def grid_index(index, v, what):
    found = [k for k, x in enumerate(index) if x == pytest.approx(v, rel=1e-3)]
    if len(found) != 1:
        raise OffGrid(f"{what} {v:g} is not a point of the index {index}")
    return found[0]


REF_CELLS = ("ndl__clamplo_1", "ndl__clamphi_1")
# the grid follows the kit's nearest cell at each corner (the document
# "Characterisation", section Grids): ndl__clamplo_1's is lpflow_isobufsrc_1's
# (middle load 6.419 fF at tt), and at ss the kit's slews and loads differ
OFF_GRID = {("ndl__clamplo_1", "tt_025C_1v80"), ("ndl__clamplo_1", "ss_100C_1v60"),
            ("ndl__clamphi_1", "ss_100C_1v60")}
OFF_GRID_MISS = ("listed miss (signoff/pending, refpoint:liberty_grid): the Liberty's grid has no point at "
                 "benches/refpoint.sp's slew and load for this cell and corner")


def _ref_cases():
    for cell in REF_CELLS:
        for pin in ("A", "SLEEP"):
            for corner in CORNERS:
                marks = [pytest.mark.xfail(strict=True, raises=OffGrid, reason=OFF_GRID_MISS)] \
                    if (cell, corner) in OFF_GRID else []
                yield pytest.param(cell, pin, corner, marks=marks, id=f"{cell}-{pin}-{corner}")


def _arc(committed, cell, pin, corner):
    found = [a for a in committed if (a.cell, a.related, a.pin, a.corner) == (cell, pin, "X", corner)]
    assert len(found) == 1, f"{cell} {pin}->X at {corner}: {len(found)} arcs"
    return found[0]


@pytest.mark.parametrize("cell, pin, corner", list(_ref_cases()))
def test_liberty_at_the_reference_point_agrees_with_refpoint(committed, cell, pin, corner):
    """Within 5%: a swapped edge (the ratio inverted) or a factor 2 is caught."""
    slew, load = reference_point()
    arc = _arc(committed, cell, pin, corner)
    i = grid_index(arc.index_1, slew, "slew")
    j = grid_index(arc.index_2, load, "load")
    figure = refpoint_figures()[(cell, pin, corner)]
    assert arc.ratios[i][j] == pytest.approx(figure, rel=0.05), \
        f"{cell} {pin}->X at {corner}: Liberty {arc.ratios[i][j]:.4g}, reports/refpoint.md {figure}"


@pytest.mark.parametrize("cell, pin, corner", [(c, p, k) for c in REF_CELLS for p in ("A", "SLEEP") for k in CORNERS])
def test_liberty_between_grid_points_agrees_with_refpoint(cell, pin, corner):
    """Where the grid has no such point: cell_rise and cell_fall each bilinear
    between the four grid points around it, then their ratio, within 5%."""
    slew, load = reference_point()
    path = ratio.library_path(corner, ROOT / "lib")
    lib = libertyfile.read(path)
    rise, fall = (kitcompare.bilinear(*libertyfile.table(lib, path, cell, pin, "X", kind), slew, load)
                  for kind in ("cell_rise", "cell_fall"))
    figure = refpoint_figures()[(cell, pin, corner)]
    assert rise / fall == pytest.approx(figure, rel=0.05), \
        f"{cell} {pin}->X at {corner}: Liberty {rise / fall:.4g} (bilinear), reports/refpoint.md {figure}"
