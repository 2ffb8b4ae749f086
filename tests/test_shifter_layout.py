"""The level shifters' LOWVDD island (architecture section 2), measured on the drawn GDS.

The island measures of nodomainleak.layout.island are tried on made-up rects
at each limit and 5 nm past it, least distances in both orders, and garbled
rects, which must fail.  The drawn shifters are built into tmp_path as
`make cells` does and read back with gdstk, with this file's own readers:
the island is the n-well under y 1.305, the VPWR well parts the n-wells from
y 1.305 up, n+ diffusion the diff under nsdm, MP_I's diffusion the diff in
the island, LOWVDD's pin the met2 pin shape under the LOWVDD label.
"""

import dataclasses
import math
from pathlib import Path

import gdstk
import pytest

import celltools
from nodomainleak import sizetable, topologies
from nodomainleak.layout import island, rowcell, shifter

ROOT = Path(__file__).parents[1]
SHIFTERS = ("ndl__lsbuflh_1", "ndl__lsbuflhen_1")
DRAWN = SHIFTERS

NWELL, DIFF, TAP, NSDM, HVTP, POLY = (64, 20), (65, 20), (65, 44), (93, 44), (78, 44), (66, 20)
MET1, VIA, MET2, MET2_PIN, MET2_LABEL = (68, 20), (68, 44), (69, 20), (69, 16), (69, 5)
CELL_H, WELL_Y0 = 2720, 1305
VGND_M1, VPWR_M1 = (-240, 240), (2480, 2960)


# -- the measures on made-up rects ----------------------------------------------

R = ((0, 0), (100, 100))


@pytest.mark.parametrize("a, b, want", [
    (R, ((100, 0), (200, 100)), 0),  # touching
    (R, ((50, 50), (200, 200)), 0),  # overlapping
    (R, ((300, 0), (400, 100)), 200),  # side by side
    (R, ((0, 340), (100, 400)), 240),  # one above the other
    (R, ((400, 500), (500, 600)), 500),  # corner to corner: hypot(300, 400)
])
def test_gap_either_order(a, b, want):
    assert island.gap(a, b) == pytest.approx(want, abs=1e-9)
    assert island.gap(b, a) == pytest.approx(want, abs=1e-9)


def test_least_gap_picks_the_nearest_in_either_order():
    near, far = ((150, 0), (200, 100)), ((400, 0), (500, 100))
    assert island.least_gap(R, [near, far]) == (50, near)
    assert island.least_gap(R, [far, near]) == (50, near)


def test_nearer_keeps_those_under_the_limit_in_their_order():
    at, past, also = ((190, 0), (200, 100)), ((185, 0), (200, 100)), ((0, 150), (100, 200))
    assert island.nearer(R, [at, past, also], 90) == [(85, past), (50, also)]
    assert island.nearer(R, [also, past, at], 90) == [(50, also), (85, past)]


@pytest.mark.parametrize("bad", [((0, 0), (0, 100)), ((100, 0), (0, 100)), ((0, 0),), "rect", None,
                                 ((0, 0), (100, "1"))],
                         ids=["zero-wide", "inverted", "one-point", "text", "none", "text-number"])
def test_garbled_rect_fails(bad):
    with pytest.raises(ValueError, match="not a rect"):
        island.gap(R, bad)
    with pytest.raises(ValueError, match="not a rect"):
        island.gap(bad, R)


def test_least_gap_of_nothing_fails():
    with pytest.raises(ValueError, match="no rects"):
        island.least_gap(R, [])


# a made-up island that keeps every rule, and its neighbours at their limits
W = 7820
ISLAND = ((1460, 140), (3010, 1250))
WELL = ((4280, 1305), (8010, 2910))  # 1270 right of the island, 55 above it
PDIFF = ((2160, 320), (2830, 1070))  # diff/tap.8: 180 inside on three sides
GATE = ((2420, 320), (2570, 1070))  # MP_I's gate, its diffusion's height
HVTP_R = ((2030, 140), (2960, 1250))  # hvtp.3: 180 above and below the gate
TAP_R = ((1640, 320), (1890, 1070))
NDIFF = ((3350, 235), (4000, 885))  # diff/tap.9: 340 right of the island


GATE_HVTP = ((2240, 140), (2750, 1250))  # hvtp.3 to the nm round GATE, not over all of PDIFF


def gate_hvtp(x0=2240, y0=140, x1=2750, y1=1250):
    """GATE_HVTP with one edge moved, over a diffusion that it covers."""
    return dict(hvtps=[((x0, y0), (x1, y1))], pdiffs=[((2250, 320), (2740, 1070))])


def measures(**changes):
    args = dict(island=ISLAND, width=W, wells=[WELL], ndiffs=[NDIFF], pdiffs=[PDIFF], gates=[GATE],
                hvtps=[HVTP_R], taps=[TAP_R])
    args.update(changes)
    return island.problems(**args)


def test_the_made_up_island_keeps_every_rule():
    assert measures() == []


def _shift(rect, dx=0, dy=0):
    (x0, y0), (x1, y1) = rect
    return (x0 + dx, y0 + dy), (x1 + dx, y1 + dy)


def mirrored(dx):
    """The made-up island moved right by dx, the VPWR well on its left (an FN placement)."""
    return dict(island=_shift(ISLAND, dx), wells=[((-190, 1305), (1460 + dx - 1270, 2910))],
                pdiffs=[_shift(PDIFF, dx)], gates=[_shift(GATE, dx)], hvtps=[_shift(HVTP_R, dx)],
                taps=[_shift(TAP_R, dx)])


@pytest.mark.parametrize("at, past, match", [
    (dict(island=((1460, 105), (3010, 1250))), dict(island=((1460, 100), (3010, 1250))), "island bottom.*diff/tap.9"),
    (dict(island=((1460, 140), (3010, 1260)), wells=[_shift(WELL, dx=5)]),
     dict(island=((1460, 140), (3010, 1265)), wells=[_shift(WELL, dx=5)]), "island top.*nwell.2a"),
    (dict(island=((1460, 140), (3010, 1250))), dict(island=((1455, 140), (3010, 1250))), "side of.*nwell.2a"),
    (mirrored(3350), mirrored(3355), "side of.*nwell.2a"),
    (dict(island=((1460, 140), (2300, 1250)), pdiffs=[((1640, 320), (2120, 1070))], gates=[((1800, 320), (1950, 1070))],
          hvtps=[((1600, 140), (2200, 1250))], taps=[((1500, 320), (1600, 1070))]),
     dict(island=((1460, 140), (2295, 1250)), pdiffs=[((1640, 320), (2115, 1070))], gates=[((1800, 320), (1950, 1070))],
          hvtps=[((1600, 140), (2200, 1250))], taps=[((1500, 320), (1600, 1070))]), "nwell.1"),
    (dict(wells=[WELL]), dict(wells=[_shift(WELL, dx=-5)]), "VPWR well.*nwell.2a"),
    (dict(ndiffs=[NDIFF]), dict(ndiffs=[_shift(NDIFF, dx=-5)]), "n\\+ diffusion.*diff/tap.9"),
    (dict(pdiffs=[PDIFF]), dict(pdiffs=[((2160, 315), (2830, 1070))]), "diff/tap.8"),
    (dict(hvtps=[PDIFF, GATE_HVTP]), dict(hvtps=[((2165, 320), (2830, 1070)), GATE_HVTP]), "diffusion.*no hvtp"),
    (gate_hvtp(), gate_hvtp(y0=145), "gate.*hvtp.3"),
    (gate_hvtp(), gate_hvtp(y1=1245), "gate.*hvtp.3"),
    (gate_hvtp(), gate_hvtp(x0=2245), "gate.*hvtp.3"),
    (gate_hvtp(), gate_hvtp(x1=2745), "gate.*hvtp.3"),
    (dict(taps=[((1460, 140), (1890, 1070))]), dict(taps=[((1455, 320), (1890, 1070))]), "n-tap.*not inside"),
], ids=["bottom", "top", "left-side", "right-side", "nwell.1-width", "vpwr-well", "ndiff", "pdiff-enclosure",
        "hvtp", "hvtp.3-below", "hvtp.3-above", "hvtp.3-left", "hvtp.3-right", "tap"])
def test_island_limit(at, past, match):
    assert measures(**at) == []
    bad = measures(**past)
    assert bad and any(__import__("re").search(match, b) for b in bad), bad


def test_a_vpwr_well_corner_to_corner():
    """hypot(1270, 55) keeps nwell.2a; hypot(1265, 55) = 1266.2 does not."""
    assert measures(wells=[((4280, 1305), (8010, 2910))]) == []
    bad = measures(wells=[((4275, 1305), (8010, 2910))])
    assert any("1266.2" in b and "nwell.2a" in b for b in bad), bad


def test_missing_parts_fail():
    assert any("no VPWR well" in b for b in measures(wells=[]))
    assert any("no PMOS diffusion" in b for b in measures(pdiffs=[]))
    assert any("no PMOS gate" in b for b in measures(gates=[]))
    assert any("no n-tap" in b for b in measures(taps=[]))


def test_garbled_island_fails():
    with pytest.raises(ValueError, match="not a rect"):
        measures(island=((3010, 140), (1460, 1250)))


# -- the drawn shifters -----------------------------------------------------------

def box(polygon):
    """A polygon's bounding box in nm, (x0, y0, x1, y1)."""
    return tuple(round(v * 1000) for v in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))


def boxes(cell, layer):
    return [box(p) for p in cell.polygons if (p.layer, p.datatype) == layer]


def rect(b):
    return (b[0], b[1]), (b[2], b[3])


def merged(cell, layer):
    return gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == layer], [], "or")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("shifters")
    celltools.draw(root, DRAWN)
    out = {}
    for name in DRAWN:
        (cell,) = gdstk.read_gds(str(root / "build" / "gds" / f"{name}.gds")).cells
        out[name] = (cell, sizetable.load(root / "cells" / f"{name}.toml"))
    return out


@pytest.fixture(params=DRAWN)
def gds(request, drawn):
    cell, table = drawn[request.param]
    return request.param, cell, table["sites"] * 460


def parts(cell):
    """(the island, the VPWR well parts) among the n-well rects."""
    wells = boxes(cell, NWELL)
    islands = [b for b in wells if b[3] < WELL_Y0]
    assert len(islands) == 1, f"{len(islands)} n-wells under y 1.305: {islands}"
    return islands[0], [b for b in wells if b[1] >= WELL_Y0]


def test_island_edges(gds):
    name, cell, width = gds
    x0, y0, x1, y1 = parts(cell)[0]
    assert y0 >= 105, f"{name}: island bottom {y0}"
    assert y1 <= 1260, f"{name}: island top {y1}"
    assert x0 >= 1460 and width - x1 >= 1460, f"{name}: island x {x0}..{x1} in 0..{width}"
    assert x1 - x0 >= 840 and y1 - y0 >= 840, f"{name}: island {x1 - x0} x {y1 - y0}"


def test_no_vpwr_well_within_nwell_2a_of_the_island(gds):
    name, cell, _ = gds
    isl, wells = parts(cell)
    assert wells, f"{name}: no VPWR well part"
    d, w = island.least_gap(rect(isl), [rect(b) for b in wells])
    assert d >= 1270, f"{name}: VPWR well {w} is {d:.1f} nm from the island"


def test_vpwr_well_parts_keep_the_template_edges(gds):
    name, cell, width = gds
    for x0, y0, x1, y1 in parts(cell)[1]:
        assert (y0, y1) == (1305, 2910), f"{name}: VPWR well y {y0}..{y1}"
        assert x0 == -190 or x0 >= 190, f"{name}: VPWR well from x {x0}"
        assert x1 == width + 190 or x1 <= width - 190, f"{name}: VPWR well to x {x1}"


def test_ndiff_keeps_diff_tap_9_from_the_island(gds):
    name, cell, _ = gds
    isl = rect(parts(cell)[0])
    nsdm = merged(cell, NSDM)
    ndiffs = [rect(b) for b in boxes(cell, DIFF)
              if any(p.contain_all(((b[0] + 1) / 1000, (b[1] + 1) / 1000), ((b[2] - 1) / 1000, (b[3] - 1) / 1000))
                     for p in nsdm)]
    assert ndiffs, f"{name}: no n+ diffusion found"
    d, n = island.least_gap(isl, ndiffs)
    assert d >= 340, f"{name}: n+ diffusion {n} is {d:.1f} nm from the island"


def test_hvtp_over_mp_i_and_the_tap_inside(gds):
    name, cell, _ = gds
    isl = rect(parts(cell)[0])
    pdiffs = [rect(b) for b in boxes(cell, DIFF) if island.within(rect(b), isl)]
    assert len(pdiffs) == 1, f"{name}: {len(pdiffs)} diffusions in the island"
    assert any(island.within(pdiffs[0], rect(h)) for h in boxes(cell, HVTP)), f"{name}: MP_I under no hvtp"
    taps = [rect(b) for b in boxes(cell, TAP)]
    assert taps and all(island.within(t, isl) for t in taps), f"{name}: taps {taps}"


def test_hvtp_keeps_hvtp_3_round_mp_i_s_gate(gds):
    """The gate is the diffusion in the island under poly; hvtp.3 is euclidian, and one rect 180 past each
    side keeps it."""
    name, cell, _ = gds
    isl = rect(parts(cell)[0])
    diff = [p for p in cell.polygons if (p.layer, p.datatype) == DIFF]
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == POLY]
    gates = [rect(box(g)) for g in gdstk.boolean(diff, poly, "and")]
    gates = [g for g in gates if island.within(g, isl)]
    assert len(gates) == 1, f"{name}: {len(gates)} gates in the island"
    hvtps = [rect(b) for b in boxes(cell, HVTP)]
    assert any(island.within(gates[0], h, 180) for h in hvtps), f"{name}: MP_I's gate {gates[0]} in {hvtps}"


def test_lowvdd_met2_pin_full_height_on_a_track_over_the_island(gds):
    name, cell, _ = gds
    labels = [l for l in cell.labels if (l.layer, l.texttype) == MET2_LABEL and l.text == "LOWVDD"]
    assert len(labels) == 1, f"{name}: {len(labels)} LOWVDD met2 labels"
    pins = [b for b in boxes(cell, MET2_PIN)
            if b[0] <= labels[0].origin[0] * 1000 <= b[2] and b[1] <= labels[0].origin[1] * 1000 <= b[3]]
    assert len(pins) == 1, f"{name}: LOWVDD's label on {len(pins)} met2 pin shapes"
    x0, y0, x1, y1 = pins[0]
    assert (y0, y1) == (0, CELL_H), f"{name}: LOWVDD's stripe y {y0}..{y1}"
    centre = (x0 + x1) // 2
    assert (centre - 230) % 460 == 0, f"{name}: LOWVDD's stripe centred at x {centre}, on no met2 track"
    ix0, _, ix1, _ = parts(cell)[0]
    assert ix0 <= centre <= ix1, f"{name}: LOWVDD's track x {centre} not over the island {ix0}..{ix1}"


def test_lowvdd_met1_touches_no_rail(gds):
    name, cell, width = gds
    stripe = [b for b in boxes(cell, MET2_PIN)]
    vias = [b for b in boxes(cell, VIA) if any(s[0] <= b[0] and b[2] <= s[2] for s in stripe)]
    assert vias, f"{name}: no via1 under LOWVDD's stripe"
    for v in vias:
        c = ((v[0] + v[2]) / 2000, (v[1] + v[3]) / 2000)
        pads = [p for p in merged(cell, MET1) if p.contain(c)]
        assert len(pads) == 1, f"{name}: via1 at {c} on {len(pads)} met1 pieces"
        (px0, py0), (px1, py1) = pads[0].bounding_box()
        for lo, hi in (VGND_M1, VPWR_M1):
            assert py1 * 1000 < lo or py0 * 1000 > hi, \
                f"{name}: LOWVDD's met1 y {py0:.3f}..{py1:.3f} touches the rail {lo}..{hi}"


# -- what the generator refuses --------------------------------------------------

def with_plan(monkeypatch, **changes):
    topo = topologies.DCVS_LS
    plan = dataclasses.replace(topo.plan, **changes)
    monkeypatch.setitem(topologies.TOPOLOGIES, topo.name, dataclasses.replace(topo, plan=plan))


def real_table(name):
    return sizetable.load(ROOT / "cells" / f"{name}.toml")


def test_the_drawn_plan_builds():
    cell = shifter.generate(real_table("ndl__lsbuflh_1"))
    assert set(cell.li) >= {"A", "X", "LOWVDD", "AB", "n1", "n2"}


@pytest.mark.parametrize("changes, match", [
    (dict(island=((1455, 140), (3010, 1250))), "side of .*nwell.2a"),
    (dict(island=((1460, 100), (3010, 1250))), "island bottom.*diff/tap.9"),
    (dict(wells=[(4275, None)]), "VPWR well.*nwell.2a"),
    (dict(lowvdd_x=2075), "off the 5 nm grid|no met2 track"),
    (dict(lowvdd_x=4830), "not over the island"),
    (dict(lowvdd_mcon_y=400), "mcon MCL of LOWVDD.*does not lie on LOWVDD's li1|m1.2"),
    (dict(vpb_x=2070), "VPB's pin at x 2070 lies on no VPWR well part"),
], ids=["island-side", "island-bottom", "well-too-near", "stripe-off-track", "stripe-off-island",
        "lowvdd-pad-to-vgnd", "vpb-on-the-island"])
def test_generator_refuses(monkeypatch, changes, match):
    with_plan(monkeypatch, **changes)
    with pytest.raises(rowcell.LayoutError, match=match):
        shifter.generate(real_table("ndl__lsbuflh_1"))


@pytest.mark.parametrize("fingers, ok", [(1, True), (2, False)], ids=["one", "two"])
def test_a_shifter_draws_one_finger(tmp_path, fingers, ok):
    """The strips draw one gate per device: a group of two fingers is refused."""
    text = (ROOT / "cells" / "ndl__lsbuflh_1.toml").read_text()
    block = text[text.index("[devices.out_n]"):]
    block = block[:block.index("fingers = 1") + len("fingers = 1")]
    (tmp_path / "ndl__lsbuflh_1.toml").write_text(text.replace(block, block.replace("fingers = 1", f"fingers = {fingers}")))
    t = sizetable.load(tmp_path / "ndl__lsbuflh_1.toml")
    if ok:
        assert shifter.generate(t).li["X"]
        return
    with pytest.raises(rowcell.LayoutError, match="MN_X asks 2 fingers; the shifter's strips draw one gate"):
        shifter.generate(t)


def test_the_shifters_stand_in_unflipped_rows_only():
    cell = shifter.generate(real_table("ndl__lsbuflh_1"))
    assert cell.symmetry == "Y"


@pytest.mark.parametrize("name", SHIFTERS)
def test_each_shifter_is_drawn(name):
    cell = shifter.generate(real_table(name))
    assert cell.symmetry == "Y" and "LOWVDD" in cell.power


def test_every_shifter_table_is_here():
    tables = {p.stem for p in (ROOT / "cells").glob("*.toml")
              if sizetable.load(p)["topology"] in ("dcvs_ls", "dcvs_ls_en")}
    assert tables == set(SHIFTERS)


# -- every topology device drawn once, none other ----------------------------------

def ls_sizes():
    table = real_table("ndl__lsbuflh_1")
    return {d[0]: (table["devices"][d[1]]["w"], table["devices"][d[1]]["l"]) for d in topologies.DCVS_LS.devices}


def strip_of(plan, device):
    return next(k for k, s in enumerate(plan.strips) if any(n == device for n, _ in s.gates))


def with_strip(plan, k, **changes):
    strips = list(plan.strips)
    strips[k] = dataclasses.replace(strips[k], **changes)
    return dataclasses.replace(plan, strips=strips)


@pytest.mark.parametrize("topo", [topologies.DCVS_LS, topologies.DCVS_LS_EN], ids=lambda t: t.name)
def test_each_drawn_plan_draws_its_topologys_devices(topo):
    table = real_table("ndl__lsbuflh_1" if topo is topologies.DCVS_LS else "ndl__lsbuflhen_1")
    sizes = {d[0]: (table["devices"][d[1]]["w"], table["devices"][d[1]]["l"]) for d in topo.devices}
    assert shifter.device_problems(topo.devices, topo.plan, sizes) == []
    drawn = sorted(n for s in topo.plan.strips for n, _ in s.gates)
    assert drawn == sorted(d[0] for d in topo.devices)


def test_a_plan_missing_one_device_fails_naming_it():
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MN_B")  # NB | MN_B | VGND | MN_X | X without MN_B and NB
    s = plan.strips[k]
    bad = with_strip(plan, k, gates=[g for g in s.gates if g[0] != "MN_B"], cols=s.cols[1:])
    out = shifter.device_problems(topologies.DCVS_LS.devices, bad, ls_sizes())
    assert out == ["MN_B (NB, n2, VGND) is drawn in no strip"], out


def test_a_plan_with_an_extra_device_fails_naming_it():
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MN_B")
    s = plan.strips[k]
    bad = with_strip(plan, k, gates=[("MN_Q", 6500)] + list(s.gates), cols=[topologies.Col("VGND", 6300)] + list(s.cols))
    out = shifter.device_problems(topologies.DCVS_LS.devices, bad, ls_sizes())
    assert out == [f"strip {k} draws MN_Q, which the topology has not"], out


def test_a_device_drawn_twice_fails_naming_it():
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MN_I")
    s = plan.strips[k]
    bad = with_strip(plan, k, gates=[("MN_B", 4100)])
    out = shifter.device_problems(topologies.DCVS_LS.devices, bad, ls_sizes())
    assert "MN_I (AB, A, VGND) is drawn in no strip" in out
    assert any(t.startswith("MN_B is drawn twice") for t in out), out


def test_a_device_between_the_wrong_columns_fails_naming_it():
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MN_B")
    s = plan.strips[k]
    bad = with_strip(plan, k, cols=[topologies.Col("n2", s.cols[0].x)] + list(s.cols[1:]))
    out = shifter.device_problems(topologies.DCVS_LS.devices, bad, ls_sizes())
    assert out == [f"MN_B is drawn between n2 and VGND in strip {k}, the topology's drain and source are NB and VGND"], out


def test_a_gate_on_another_net_fails_naming_the_device():
    plan = topologies.DCVS_LS_PLAN
    # the output stage's gate column drawn on n2 (its gate was n1 before the buffer)
    poly = [("n2", xy) if net == "NB" else (net, xy) for net, xy in plan.poly]
    out = shifter.device_problems(topologies.DCVS_LS.devices, dataclasses.replace(plan, poly=poly), ls_sizes())
    # MN_X's poly also meets NB's contact (poly.8 past W 0.65 reaches y 1.015), MP_X's does not
    assert out == ["MN_X's gate is drawn on NB, n2, the topology's is NB",
                   "MP_X's gate is drawn on n2, the topology's is NB"], out


def test_a_gate_that_touches_nothing_fails_naming_the_device():
    plan = topologies.DCVS_LS_PLAN
    poly = [(net, xy) for net, xy in plan.poly if net != "AB"]
    pads = [c for c in plan.pads if c.net != "AB"]
    out = shifter.device_problems(topologies.DCVS_LS.devices, dataclasses.replace(plan, poly=poly, pads=pads),
                                  ls_sizes())
    assert "MN_2's gate touches none of the floorplan's poly or poly contacts" in out
    assert "MP_2S's gate touches none of the floorplan's poly or poly contacts" in out


def test_a_gate_just_touching_its_poly_counts_and_one_just_apart_does_not():
    plan = topologies.DCVS_LS_PLAN
    # MP_I's gate poly reaches y 1200 (poly.8 past W 0.75 from 320); A's bar starts at 1145
    for y0, ok in ((1200, True), (1205, False)):
        poly = [(net, ((xy[0][0], y0), xy[1])) if xy == ((2420, 1145), (5230, 1295)) else (net, xy)
                for net, xy in plan.poly]
        out = shifter.device_problems(topologies.DCVS_LS.devices, dataclasses.replace(plan, poly=poly), ls_sizes())
        assert (out == []) == ok, (y0, out)


def test_the_generator_refuses_a_plan_missing_a_device(monkeypatch):
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MP_B")
    s = plan.strips[k]
    steps_gone = dict(gates=[g for g in s.gates if g[0] != "MP_B"], cols=s.cols[1:], steps=[])
    with_plan(monkeypatch, strips=with_strip(plan, k, **steps_gone).strips)
    with pytest.raises(rowcell.LayoutError, match=r"MP_B \(NB, n2, VPWR\) is drawn in no strip"):
        shifter.generate(real_table("ndl__lsbuflh_1"))


def test_a_garbled_strip_or_a_missing_size_fails_naming_the_device():
    plan = topologies.DCVS_LS_PLAN
    k = strip_of(plan, "MN_B")
    s = plan.strips[k]
    bad = with_strip(plan, k, cols=s.cols[:-1])
    out = shifter.device_problems(topologies.DCVS_LS.devices, bad, ls_sizes())
    assert out == [f"MN_B's nets can't be read: strip {k} has 2 columns for 2 gates",
                   f"MN_X's nets can't be read: strip {k} has 2 columns for 2 gates"], out
    sizes = {n: v for n, v in ls_sizes().items() if n != "MP_X"}
    assert shifter.device_problems(topologies.DCVS_LS.devices, plan, sizes) == \
        ["MP_X has no W and L in the size table"]
