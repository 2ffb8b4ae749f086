"""Row-cell generator: what it refuses and what it just allows.

Size-table cases are edits of a copy of cells/ndl__clamphi_1.toml in
tmp_path; floorplan cases are copies of a topology's plan with one number
moved, put in place of the real topology for the one test (monkeypatch).
Each limit is tried at the rule's value and one 5 nm grid step past it.
The six-site clamp-low (topology inv_nand2_inv) is drawn from its table in
tests/cases/six_site/.
"""

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from nodomainleak import sizetable, topologies
from nodomainleak.layout import export_gds, rowcell
from nodomainleak.topologies import Break

ROOT = Path(__file__).parents[1]
HI = (ROOT / "cells" / "ndl__clamphi_1.toml").read_text()
SIX_SITE = ROOT / "tests" / "cases" / "six_site"
CELLS = ("ndl__clamphi_1", "ndl__clamphi_2", "ndl__clamplo_1", "ndl__clamplo_2", "ndl__clamplo_4", "ndl__nand2slp_1")
SHIFTERS = ("ndl__lsbuflh_1", "ndl__lsbuflhen_1")  # drawn by nodomainleak.layout.shifter


def device_block(text, group):
    start = text.index(f"[devices.{group}]")
    end = text.find("[devices.", start + 1)
    return text[start:end if end > 0 else len(text)]


def with_size(text, group, field, value):
    """The table text with one field of one device group changed."""
    block = device_block(text, group)
    new, n = re.subn(rf"(?m)^{field} = .*$", f"{field} = {value}", block)
    assert n == 1, (group, field)
    return text.replace(block, new)


def table(tmp_path, text, name="ndl__clamphi_1"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return sizetable.load(path)


def real_table(name):
    return sizetable.load(ROOT / "cells" / f"{name}.toml")


def six_site_table():
    """The six-site ndl__clamplo_1, topology inv_nand2_inv."""
    return sizetable.load(SIX_SITE / "ndl__clamplo_1.toml")


def with_plan(monkeypatch, topo, **changes):
    """Put a copy of topo whose plan has `changes` in place of topo."""
    plan = dataclasses.replace(topo.plan, **changes)
    monkeypatch.setitem(topologies.TOPOLOGIES, topo.name, dataclasses.replace(topo, plan=plan))


def replaced(items, index, **changes):
    items = list(items)
    items[index] = dataclasses.replace(items[index], **changes)
    return items


HI_PLAN, LO_PLAN = topologies.NOR2_INV.plan, topologies.INV_NAND2_INV.plan
HI2_PLAN = topologies.NOR2_INV_X2.plan


# -- the size table -----------------------------------------------------------

@pytest.mark.parametrize("text, error, match", [
    (with_size(HI, "nor_n", "w", 0.415), rowcell.LayoutError, r"415 nm is under 420"),
    (with_size(HI, "inv_n", "w", 0.655), rowcell.LayoutError, r"W 655 nm is over the n row band's 650"),
    (with_size(HI, "inv_p", "w", 1.005), rowcell.LayoutError, r"W 1005 nm is over the p row band's 1000"),
    (with_size(HI, "nor_n", "l", 0.155), rowcell.LayoutError, r"licon\.11"),
    (with_size(HI, "nor_n", "fingers", 2), rowcell.LayoutError,
     r"MN_A of group nor_n has 2 finger\(s\) in the size table and 1 gate\(s\)"),
    (HI.replace('inputs = ["A", "SLEEP"]', 'inputs = ["SLEEP", "A"]'), rowcell.LayoutError, r"differ from topology"),
    (HI.replace('outputs = ["X"]', 'outputs = ["Y"]'), rowcell.LayoutError, r"differ from topology"),
    (HI.replace('topology = "nor2_inv"', 'topology = "nor3_inv"'), KeyError, r"no topology 'nor3_inv'"),
], ids=["w-under-bin", "nmos-w-over-band", "pmos-w-over-band", "l-past-licon11", "two-fingers",
        "pins-reordered", "pins-renamed", "unknown-topology"])
def test_generator_refuses(tmp_path, text, error, match):
    t = table(tmp_path, text)
    with pytest.raises(error, match=match):
        rowcell.generate(t)


@pytest.mark.parametrize("text", [
    with_size(HI, "nor_n", "w", 0.42),
    with_size(HI, "inv_n", "w", 0.65),
    with_size(HI, "inv_p", "w", 1.0),
], ids=["w-0.42", "nmos-w-0.65", "pmos-w-1.0"])
def test_generator_builds_at_the_limit(tmp_path, text):
    t = table(tmp_path, text)
    cell = rowcell.generate(t)
    export_gds.write_gds(cell.dsn, tmp_path / "limit.gds")
    assert (tmp_path / "limit.gds").stat().st_size > 0
    assert set(cell.li) >= {"A", "SLEEP", "X"}


def test_a_step_between_equal_widths_is_refused(monkeypatch):
    """The plan places a step where the two devices have one width."""
    with_plan(monkeypatch, topologies.NOR2_INV, steps={("p", 0): 900})
    with pytest.raises(rowcell.LayoutError, match="a step is placed between MP_A and MP_S of one width"):
        rowcell.generate(real_table("ndl__clamphi_1"))


# -- the floorplan: each spacing at its rule and 5 nm past it -------------------

def table_of(cell):
    """The table a FLOORPLAN_LIMITS case draws: "six_site" is the six-site clamp-low."""
    return six_site_table() if cell == "six_site" else real_table(cell)


def _hi_ncol(x):
    return dict(ncols=replaced(HI_PLAN.ncols, 1, x=x))


def _lo_break_right(x):
    cols = list(LO_PLAN.ncols)
    cols[1] = Break(cols[1].left, dataclasses.replace(cols[1].right, x=x))
    return dict(ncols=cols)


FLOORPLAN_LIMITS = [
    # (id, topology, cell, the changes at the limit, just past it, the refusal)
    ("licon.11", topologies.NOR2_INV, "ndl__clamphi_1", _hi_ncol(895), _hi_ncol(890), r"licon\.11's 50"),
    ("poly.7", topologies.NOR2_INV, "ndl__clamphi_1", dict(steps={("p", 1): 1505}),
     dict(steps={("p", 1): 1510}), r"poly\.7's 250 .* poly\.4's 75"),
    ("poly.4", topologies.NOR2_INV, "ndl__clamphi_1", dict(steps={("p", 1): 1280}),
     dict(steps={("p", 1): 1275}), r"poly\.7's 250 .* poly\.4's 75"),
    ("difftap.3", topologies.INV_NAND2_INV, "six_site", _lo_break_right(1115), _lo_break_right(1110),
     r"leaves 265 nm of diffusion space, under difftap\.3's 270"),
    ("poly.2", topologies.INV_NAND2_INV, "six_site", dict(gates=replaced(LO_PLAN.gates, 2, xn=1695)),
     dict(gates=replaced(LO_PLAN.gates, 2, xn=1690)), r"MN_B and MN_A are 205 nm apart, under poly\.2's 210"),
    ("edge", topologies.NOR2_INV, "ndl__clamphi_1", dict(ncols=replaced(HI_PLAN.ncols, 0, x=175)),
     dict(ncols=replaced(HI_PLAN.ncols, 0, x=170)), r"within difftap\.3/2 = 135 nm"),
    ("jog-poly.4", topologies.INV_NAND2_INV, "six_site", dict(gates=replaced(LO_PLAN.gates, 1, jog_y=730)),
     dict(gates=replaced(LO_PLAN.gates, 1, jog_y=725)), r"jog bar .* under poly\.4's 75"),
    ("licon.14", topologies.NOR2_INV, "ndl__clamphi_1", dict(pads=replaced(HI_PLAN.pads, 2, y=1075)),
     dict(pads=replaced(HI_PLAN.pads, 2, y=1070)), r"185 nm from the n diffusion .* under licon\.14's 190"),
    ("licon.9", topologies.NOR2_INV, "ndl__clamphi_1", dict(pads=replaced(HI_PLAN.pads, 2, y=1080)),
     dict(pads=replaced(HI_PLAN.pads, 2, y=1085)), r"230 nm from the p diffusion .* under licon\.9 \+ psdm\.5a's 235"),
    ("pin-access", topologies.NOR2_INV, "ndl__clamphi_1", dict(li=[("A", ((85, 765), (425, 1325)))] + HI_PLAN.li[1:]),
     dict(li=[("A", ((85, 770), (425, 1325)))] + HI_PLAN.li[1:]), r"input A reaches 1 met1 track"),
]


@pytest.mark.parametrize("topo, cell, at, past, match", [c[1:] for c in FLOORPLAN_LIMITS],
                         ids=[c[0] for c in FLOORPLAN_LIMITS])
def test_floorplan_limit(monkeypatch, topo, cell, at, past, match):
    with_plan(monkeypatch, topo, **at)
    rowcell.generate(table_of(cell))
    with_plan(monkeypatch, topo, **past)
    with pytest.raises(rowcell.LayoutError, match=match):
        rowcell.generate(table_of(cell))


@pytest.mark.parametrize("topo, cell, changes", [
    (topologies.INV_NAND2_INV, "six_site", dict(gates=replaced(LO_PLAN.gates, 1, jog_y=807))),
    (topologies.NOR2_INV, "ndl__clamphi_1", dict(ncols=replaced(HI_PLAN.ncols, 1, x=896))),
    (topologies.NOR2_INV, "ndl__clamphi_1", dict(pads=replaced(HI_PLAN.pads, 0, x=257))),
    (topologies.NOR2_INV, "ndl__clamphi_1", dict(li=[("A", ((85, 765), (425, 1326)))] + HI_PLAN.li[1:])),
], ids=["jog", "contact", "pad", "li1"])
def test_a_floorplan_number_off_the_grid_is_refused(monkeypatch, topo, cell, changes):
    with_plan(monkeypatch, topo, **changes)
    with pytest.raises(rowcell.LayoutError, match=r"off the 5 nm grid \(x\.1b\)"):
        rowcell.generate(table_of(cell))


def test_a_jog_without_its_bar_is_refused(monkeypatch):
    with_plan(monkeypatch, topologies.INV_NAND2_INV, gates=replaced(LO_PLAN.gates, 1, jog_y=None))
    with pytest.raises(rowcell.LayoutError, match="gate SB jogs from x 1335 to 815 but has no jog_y"):
        rowcell.generate(six_site_table())


def test_an_output_in_two_short_pieces_is_refused(monkeypatch):
    """X's li1 cut between its two contacts: the taller piece, 0.255..1.2,
    is far under 0.7 of the cell height."""
    li = [(n, xy) for n, xy in HI_PLAN.li if n != "X"] + [("X", ((1955, 255), (2125, 1200)))]
    with_plan(monkeypatch, topologies.NOR2_INV, li=li)
    with pytest.raises(rowcell.LayoutError, match="output X's li1 spans 945 nm in one piece, under 70%"):
        rowcell.generate(real_table("ndl__clamphi_1"))


def test_output_span_limit():
    """0.7 of 2.72 um is 1904 nm: a piece that tall meets it, 5 nm less does not."""
    limit = rowcell.OUTPUT_SPAN * 2720
    assert rowcell.tallest_piece([((0, 0), (170, 1905))]) >= limit
    assert rowcell.tallest_piece([((0, 0), (170, 1900))]) < limit


def test_tallest_piece_of_pieces_in_either_order():
    """Two pieces apart, 300 and 900 tall, listed either way; two that touch count as one."""
    a, b = ((0, 0), (170, 300)), ((0, 500), (170, 1400))
    assert rowcell.tallest_piece([a, b]) == rowcell.tallest_piece([b, a]) == 900
    assert rowcell.tallest_piece([((0, 0), (170, 500)), b]) == 1400


def test_a_row_ending_in_an_inner_node_is_refused(monkeypatch):
    with_plan(monkeypatch, topologies.NOR2_INV, pcols=HI_PLAN.pcols[:-1] + [topologies.Node("X")])
    with pytest.raises(rowcell.LayoutError, match="must start and end on a contact"):
        rowcell.generate(real_table("ndl__clamphi_1"))


def test_a_device_between_the_wrong_nets_is_refused(monkeypatch):
    with_plan(monkeypatch, topologies.NOR2_INV, ncols=replaced(HI_PLAN.ncols, 1, net="X"))
    with pytest.raises(rowcell.LayoutError, match=r"MN_A \(Z, A, VGND\) does not fit gate 0"):
        rowcell.generate(real_table("ndl__clamphi_1"))


# -- pieces ---------------------------------------------------------------------

def test_access_points_need_the_whole_mcon_on_li1():
    """An mcon (0.17) centred on the met1 crossing (0.17, 0.85) fits a li1 rect
    just around it, and not one 5 nm short on any side."""
    exact = [((85, 765), (255, 935))]
    assert rowcell.access_points(exact) == [(170, 850)]
    for short in (((90, 765), (255, 935)), ((85, 770), (255, 935)), ((85, 765), (250, 935)),
                  ((85, 765), (255, 930))):
        assert rowcell.access_points([short]) == [], short


def test_access_points_on_two_rects_that_meet():
    """Two rects that together cover the mcon: the union counts."""
    assert rowcell.access_points([((85, 765), (170, 935)), ((170, 765), (255, 935))]) == [(170, 850)]


def test_no_li1_has_no_access_point():
    assert rowcell.access_points([]) == []


def li1_pieces(rects):
    """The connected pieces of a net's li1 rects ((x0, y0), (x1, y1)) in nm, as
    gdstk polygons: rects that overlap or share a length of edge merge; two
    that meet at a corner only stay apart (li1 there is narrower than li.1)."""
    return gdstk.boolean([gdstk.rectangle(*r) for r in rects], [], "or")


def assert_one_piece(what, rects):
    pieces = li1_pieces(rects)
    boxes = sorted(tuple(map(tuple, p.bounding_box())) for p in pieces)
    assert len(pieces) == 1, f"{what}'s li1 is in {len(pieces)} pieces: {boxes}"


@pytest.mark.parametrize("rects", [
    [((0, 0), (170, 500)), ((170, 0), (340, 500))],
    [((0, 0), (170, 500)), ((0, 500), (170, 900))],
    [((0, 0), (170, 500)), ((100, 300), (270, 900))],
    [((0, 0), (170, 500)), ((170, 400), (340, 900)), ((340, 0), (510, 500))],
], ids=["abut-in-x", "abut-in-y", "overlap", "three-in-a-chain"])
def test_pieces_that_touch_are_one(rects):
    assert_one_piece("net", rects)
    assert_one_piece("net", rects[::-1])


@pytest.mark.parametrize("rects", [
    [((0, 0), (170, 500)), ((175, 0), (345, 500))],
    [((0, 0), (170, 500)), ((0, 505), (170, 900))],
    [((0, 0), (170, 500)), ((170, 500), (340, 900))],
    [((0, -85), (2300, 85)), ((330, 215), (500, 545))],  # clamphi's VGND contact at x 330 as drawn without its reach to the rail
], ids=["5nm-apart-in-x", "5nm-apart-in-y", "corner-only", "contact-short-of-the-rail"])
def test_pieces_apart_are_not_one(rects):
    for order in (rects, rects[::-1]):
        with pytest.raises(AssertionError, match="net's li1 is in 2 pieces"):
            assert_one_piece("net", order)


def test_no_li1_is_no_piece():
    with pytest.raises(AssertionError, match="net's li1 is in 0 pieces"):
        assert_one_piece("net", [])


# -- the real cells -----------------------------------------------------------

@pytest.fixture(scope="module", params=CELLS)
def real(request):
    t = real_table(request.param)
    return t, rowcell.generate(t)


def test_the_real_cells_are_every_size_table():
    """The row cells here and the level shifters of tests/test_shifter_layout.py
    are every size table."""
    assert sorted(CELLS + SHIFTERS) == sorted(p.stem for p in (ROOT / "cells").glob("*.toml"))


@pytest.mark.parametrize("net", ["VGND", "VPWR"])
def test_rail_li1_is_one_piece(real, net):
    """A rail's li1 in the drawn layout, instances flattened: the rail and every
    contact of the net's row (drawn down to VGND's rail, up to VPWR's) are one
    piece, so no contact hangs off its rail."""
    t, cell = real
    rects = [xy.tolist() for layer, purpose, xy, n in export_gds.flatten(cell.dsn)
             if layer == "li1" and purpose == "drawing" and n == net]
    assert len(rects) >= 2, f"{t['name']} {net}: {rects}"  # the rail and one contact at least
    assert_one_piece(f"{t['name']} {net}", rects)


def test_li1_on_every_port_net(real):
    t, cell = real
    for net in t["pins"]["inputs"] + t["pins"]["outputs"] + ["VGND", "VPWR"]:
        assert cell.li.get(net), net


def test_every_input_reaches_two_met1_tracks(real):
    t, cell = real
    for net in t["pins"]["inputs"]:
        tracks = {y for _, y in rowcell.access_points(cell.li[net])}
        assert len(tracks) >= 2, (net, tracks)


# -- fingers, met1 and licons from the middle band ----------------------------

LO2 = (ROOT / "cells" / "ndl__clamplo_2.toml").read_text()
LO2_PLAN = topologies.INV_NOR2_X2.plan


def test_the_six_site_clamp_low_still_draws():
    cell = rowcell.generate(six_site_table())
    assert set(cell.li) >= {"A", "SLEEP", "X", "SB", "Z"}


@pytest.mark.parametrize("fingers, ok", [(2, True), (1, False), (3, False)], ids=["two", "one", "three"])
def test_fingers_must_match_the_gates_drawn(tmp_path, fingers, ok):
    """inv_nor2_x2 draws MN_S and MN_B in two gates each: the table's nor_n
    fingers must be 2; one fewer or one more is refused."""
    t = table(tmp_path, with_size(LO2, "nor_n", "fingers", fingers), name="ndl__clamplo_2")
    if ok:
        assert rowcell.generate(t).li["X"]
        return
    with pytest.raises(rowcell.LayoutError,
                       match=rf"MN_S of group nor_n has {fingers} finger\(s\) in the size table and 2 gate\(s\)"):
        rowcell.generate(t)


def test_a_device_drawn_in_fewer_gates_than_its_fingers_is_refused(monkeypatch):
    """The other way round: the plan drops one of MN_B's gates (it becomes MN_S's)."""
    with_plan(monkeypatch, topologies.INV_NOR2_X2, gates=replaced(LO2_PLAN.gates, 3, n="MN_S"))
    with pytest.raises(rowcell.LayoutError, match=r"MN_S of group nor_n has 2 finger\(s\) .* and 3 gate\(s\)"):
        rowcell.generate(real_table("ndl__clamplo_2"))


def test_an_mcon_off_its_li1_is_refused(monkeypatch):
    """SLEEP's mcon on its second pad at the pad's edge, then 5 nm past it."""
    mcons = [("SLEEP", (1190, 1160)), ("SLEEP", (2630, 1160))]
    with_plan(monkeypatch, topologies.INV_NOR2_X2, mcons=mcons)
    rowcell.generate(real_table("ndl__clamplo_2"))
    with_plan(monkeypatch, topologies.INV_NOR2_X2, mcons=[mcons[0], ("SLEEP", (2635, 1160))])
    with pytest.raises(rowcell.LayoutError, match=r"mcon MC1 of SLEEP at \(2635, 1160\) does not lie on SLEEP's li1"):
        rowcell.generate(real_table("ndl__clamplo_2"))


def test_met1_by_a_rail_is_refused(monkeypatch):
    """A met1 wire m1.2 (140 nm) above VGND's met1 (top 240) passes, 5 nm nearer does not."""
    extra = ("SLEEP", ((1045, 380), (1275, 1275)))
    with_plan(monkeypatch, topologies.INV_NOR2_X2, met1=LO2_PLAN.met1 + [extra])
    rowcell.generate(real_table("ndl__clamplo_2"))
    extra = ("SLEEP", ((1045, 375), (1275, 1275)))
    with_plan(monkeypatch, topologies.INV_NOR2_X2, met1=LO2_PLAN.met1 + [extra])
    with pytest.raises(rowcell.LayoutError, match=r"SLEEP's met1 .* within m1\.2's 140 nm of a rail"):
        rowcell.generate(real_table("ndl__clamplo_2"))


def test_met1_off_the_grid_is_refused(monkeypatch):
    with_plan(monkeypatch, topologies.INV_NOR2_X2, met1=[("SLEEP", ((1045, 1045), (2696, 1275)))])
    with pytest.raises(rowcell.LayoutError, match=r"met1 SLEEP at 2696 nm is off the 5 nm grid"):
        rowcell.generate(real_table("ndl__clamplo_2"))


def test_licons_from_the_middle_band(monkeypatch):
    """AB's pull-up contact of inv_nor2_x2 stacked from the middle band: its
    licon sits licon.5c (60) above the bottom edge of MP_I's diffusion (2485
    - 420 = 2065), against 2215 from the rail side; a rail's contact can't be."""
    cols = replaced(LO2_PLAN.pcols, 0, inner=True)
    with_plan(monkeypatch, topologies.INV_NOR2_X2, pcols=cols)
    cell = rowcell.generate(real_table("ndl__clamplo_2"))
    licons = [xy.tolist() for layer, purpose, xy, n in export_gds.flatten(cell.dsn)
              if layer == "licon1" and n == "AB" and xy.tolist()[0][0] == 410]
    assert sorted(r[0][1] for r in licons) == [335, 2125]
    with_plan(monkeypatch, topologies.INV_NOR2_X2, pcols=replaced(LO2_PLAN.pcols, 1, inner=True))
    with pytest.raises(rowcell.LayoutError, match="p contact VPWR at x 900 is a rail's"):
        rowcell.generate(real_table("ndl__clamplo_2"))


def _li1_of(cell, net, x0):
    """li1 rects of net whose left edge is x0."""
    return sorted(xy.tolist() for layer, purpose, xy, n in export_gds.flatten(cell.dsn)
                  if layer == "li1" and purpose == "drawing" and n == net and xy.tolist()[0][0] == x0)


def test_licons_enclosed_along_x():
    """X's pull-up contact of nor2_inv_x2 at x 1520 with li1 along x: two
    licons stacked from the rail side (2485 - 60 - 170 = 2255, then 2255 -
    340 = 1915), li1 0.08 left and right of them (1440..1770) and none above
    or below (1915..2425); the right VGND contact's li1 runs from the rail
    to its licon's top (295 + 170 = 465), 1860..2190."""
    cell = rowcell.generate(real_table("ndl__clamphi_2"))
    licons = sorted(xy.tolist()[0] for layer, purpose, xy, n in export_gds.flatten(cell.dsn)
                    if layer == "licon1" and n == "X" and xy.tolist()[0][1] > 1485)
    assert licons == [[1520, 1915], [1520, 2255]]
    assert [[1440, 1915], [1770, 2425]] in _li1_of(cell, "X", 1440)
    assert [[1860, -85], [2190, 465]] in _li1_of(cell, "VGND", 1860)


@pytest.mark.parametrize("changes, match", [
    (dict(li="z"), r"has li 'z', not 'x' or 'y'"),
    (dict(li="x", inner=True), r"stacks from the middle band with its li1 along x"),
], ids=["unknown", "inner"])
def test_licons_along_x_refused(monkeypatch, changes, match):
    with_plan(monkeypatch, topologies.NOR2_INV_X2, pcols=replaced(HI2_PLAN.pcols, 3, **changes))
    with pytest.raises(rowcell.LayoutError, match=match):
        rowcell.generate(real_table("ndl__clamphi_2"))
