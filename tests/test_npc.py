"""npc of the cells: the drawing and the measures of nodomainleak.layout.npc, in nm."""

import re
from pathlib import Path

import gdstk
import pytest

import celltools
from nodomainleak import sizetable
from nodomainleak.layout import npc, rowcell, shifter

ROOT = Path(__file__).parents[1]

PAD = ((1000, 1000), (1170, 1170))  # a poly licon
BOX = ((900, 900), (1270, 1270))  # npc 100 round it
GATE = ((1000, 300), (1150, 810))  # npc.4 below BOX
LICON = ((2000, 2000), (2170, 2170))


def measures(**kw):
    args = dict(npc=[BOX], pads=[PAD], gates=[GATE], licons=[LICON])
    args.update(kw)
    return npc.problems(**args)


def refused(bad, match):
    return bad and any(re.search(match, b) for b in bad)


def test_the_plain_case_keeps_every_rule():
    assert measures() == []


def gate_at(side, d):
    """A gate d nm from BOX on one side, its width facing BOX's edge."""
    return {
        "below": ((1000, 300), (1150, 900 - d)),
        "above": ((1000, 1270 + d), (1150, 1800)),
        "left": ((300, 1000), (900 - d, 1150)),
        "right": ((1270 + d, 1000), (1800, 1150)),
    }[side]


@pytest.mark.parametrize("side", ["below", "above", "left", "right"])
def test_npc_4_to_a_gate(side):
    assert measures(gates=[gate_at(side, 90)]) == []
    assert measures(gates=[gate_at(side, 95)]) == []
    assert refused(measures(gates=[gate_at(side, 85)]), r"85\.0 from the gate.*npc\.4")


def test_npc_4_corner_to_corner():
    """hypot(65, 65) = 91.9 keeps npc.4; hypot(60, 60) = 84.9 does not."""
    assert measures(gates=[((1335, 1335), (1500, 1800))]) == []
    assert refused(measures(gates=[((1330, 1330), (1500, 1800))]), r"84\.9 from the gate.*npc\.4")


def test_npc_over_a_gate_is_refused():
    assert refused(measures(gates=[((1000, 800), (1150, 950))]), r"0\.0 from the gate.*npc\.4")


@pytest.mark.parametrize("box", [((905, 900), (1270, 1270)), ((900, 905), (1270, 1270)),
                                 ((900, 900), (1265, 1270)), ((900, 900), (1270, 1265))])
def test_enclosure_of_the_poly_licon(box):
    assert refused(measures(npc=[box]), r"poly licon.*not 100 inside npc")


def tail(height):
    return [BOX, ((1270, 900), (1800, 900 + height))]


def test_npc_1_width():
    assert measures(npc=tail(270)) == []
    assert refused(measures(npc=tail(265)), r"narrower than npc\.1's 270")


def pair(dx, dy):
    """BOX and a second npc box with its pad, dx right of and dy above BOX's top right corner."""
    x, y = 1270 + dx, 1270 + dy
    other = ((x, y), (x + 370, y + 370))
    pad = ((x + 100, y + 100), (x + 270, y + 270))
    return dict(npc=[BOX, other], pads=[PAD, pad])


@pytest.mark.parametrize("at, past", [((270, -370), (265, -370)), ((-370, 270), (-370, 265))])
def test_npc_2_side_by_side(at, past):
    assert measures(**pair(*at)) == []
    assert refused(measures(**pair(*past)), r"265\.0 apart, under npc\.2")


def test_npc_2_corner_to_corner_in_both_orders():
    """hypot(200, 190) = 275.9 keeps npc.2; hypot(190, 190) = 268.7 does not."""
    assert measures(**pair(200, 190)) == []
    bad = pair(190, 190)
    assert refused(measures(**bad), r"268\.7 apart, under npc\.2")
    assert refused(measures(npc=bad["npc"][::-1], pads=bad["pads"]), r"268\.7 apart, under npc\.2")


def test_npc_2_notch():
    """A cup whose arms stand w apart."""
    cup = lambda w: [((900, 900), (1540 + w, 1270)), ((900, 1270), (1170, 1700)),
                     ((1170 + w, 1270), (1540 + w, 1700))]
    assert measures(npc=cup(270)) == []
    assert refused(measures(npc=cup(265)), r"notch or gap.*npc\.2")


def test_licon_4():
    assert measures(licons=[((1360, 1000), (1530, 1170))]) == []
    assert refused(measures(licons=[((1355, 1000), (1525, 1170))]), r"85\.0 from the diffusion licon.*licon\.4")


def test_missing_parts_fail():
    assert refused(measures(npc=[]), "no npc")
    assert refused(measures(pads=[]), "no poly contact")
    assert refused(measures(gates=[]), "no gate")


@pytest.mark.parametrize("bad", [((1270, 900), (900, 1270)), ((900, 900),), "npc", ((900, None), (1270, 1270))])
def test_garbled_rects_fail(bad):
    with pytest.raises(ValueError, match="not a rect"):
        measures(npc=[bad])


# ndl__lsbuflh_1 as commit 7589b11 drew it, read from its GDS: npc, poly licons, gates
LSBUFLH_1_7589B11 = dict(
    npc=[((3200, 1025), (3570, 1395)), ((4060, 1485), (4430, 1855)), ((5390, 945), (6520, 1855)),
         ((7300, 975), (7670, 1345))],
    pads=[((3300, 1125), (3470, 1295)), ((4160, 1585), (4330, 1755)), ((5490, 1075), (5660, 1245)),
          ((5910, 1585), (6080, 1755)), ((6250, 1045), (6420, 1215)), ((7400, 1075), (7570, 1245))],
    gates=[((2420, 320), (2570, 1070)), ((4100, 235), (4250, 655)), ((4720, 2065), (4870, 2485)),
           ((5080, 235), (5230, 885)), ((5080, 2065), (5230, 2485)), ((5500, 235), (5650, 885)),
           ((5500, 2065), (5650, 2485)), ((5860, 2065), (6010, 2485)), ((6990, 235), (7140, 885)),
           ((6990, 1695), (7140, 2485)), ((7470, 235), (7620, 885)), ((7470, 1485), (7620, 2485))],
    licons=[])


def test_lsbuflh_1_of_7589b11_is_refused():
    """The joined npc over three poly contacts took its bottom edge from the one at x 6.25 and carried it
    0.060 over the gate at x 5.50."""
    bad = npc.problems(**LSBUFLH_1_7589B11)
    assert bad == ["npc ((5390, 945), (6520, 1855)) is 60.0 from the gate ((5500, 235), (5650, 885)), "
                   "under npc.4's 90"]


# -- the drawing ------------------------------------------------------------------

def test_one_pad_gets_the_kit_enclosure():
    assert npc.draw([PAD], [GATE], 5000) == [BOX]


@pytest.mark.parametrize("order", [1, -1])
def test_pads_closer_than_npc_2_join_in_either_order(order):
    far = ((1635, 1000), (1805, 1170))  # its box 265 right of BOX
    assert npc.draw([PAD, far][::order], [GATE], 5000) == [((900, 900), (1905, 1270))]
    apart = ((1640, 1000), (1810, 1170))
    assert sorted(npc.draw([PAD, apart][::order], [GATE], 5000)) == [BOX, ((1540, 900), (1910, 1270))]


@pytest.mark.parametrize("x, x0", [(365, 0), (370, 270)])
def test_a_box_within_npc_2_of_a_side_runs_to_it(x, x0):
    pad = ((x, 1000), (x + 170, 1170))
    assert npc.draw([pad], [GATE], 5000) == [((x0, 900), (x + 270, 1270))]


def test_lsbuflh_1_is_drawn_clear_of_the_gate():
    """The gate's npc.4 square x 5.410..5.740 runs on to the box's left edge 0.020 beyond it."""
    case = LSBUFLH_1_7589B11
    drawn = npc.draw(case["pads"], case["gates"], 18 * 460)
    assert [b for b in drawn if b[0][0] >= 5390 and b[1][0] <= 6520] == [((5390, 975), (6520, 1855)),
                                                                         ((5740, 945), (6520, 975))]
    assert npc.problems(drawn, case["pads"], case["gates"], []) == []


def test_the_generator_refuses_the_npc_of_7589b11(monkeypatch):
    """Without the cut, npc is drawn as commit 7589b11 drew it."""
    monkeypatch.setattr(npc, "_cut", lambda piece, hole: [piece])
    table = sizetable.load(ROOT / "cells" / "ndl__lsbuflh_1.toml")
    with pytest.raises(rowcell.LayoutError, match=r"npc: npc \(\(5390, 945\), \(6520, 1855\)\) is 60\.0 from the gate "
                                                  r"\(\(5500, 235\), \(5650, 885\)\), under npc\.4's 90"):
        shifter.generate(table)


@pytest.mark.parametrize("gx, pieces", [
    (1260, [((900, 940), (1905, 1270)), ((900, 900), (1170, 940)), ((1500, 900), (1905, 940))]),
    (1255, [((900, 940), (1905, 1270)), ((1495, 900), (1905, 940))]),
])
def test_a_cut_takes_a_sliver_under_npc_1(gx, pieces):
    """A joined box over a gate at x gx whose npc.4 square reaches 0.040 into it: the npc left beside the
    square, 0.270 wide for the gate at 1.260, goes with the cut at 0.265."""
    pads = [PAD, ((1635, 1000), (1805, 1170))]
    assert npc.draw(pads, [((gx, 300), (gx + 150, 850))], 5000) == pieces


def test_gates_are_diffusion_under_poly():
    diffs = [((0, 235), (1000, 885))]
    polys = [((200, 105), (350, 1300)), ((200, 1150), (800, 1300)), ((2000, 0), (2150, 500))]
    assert npc.gates(diffs, polys) == [((200, 235), (350, 885))]
    assert npc.gates(diffs, polys[::-1]) == [((200, 235), (350, 885))]


# -- the drawn cells -----------------------------------------------------------------

CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.toml"))
DIFF, TAP, POLY, LICON1, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)


def boxes(cell, layer):
    return [((round(a * 1000), round(b * 1000)), (round(c * 1000), round(d * 1000)))
            for p in cell.polygons if (p.layer, p.datatype) == layer
            for (a, b), (c, d) in [p.bounding_box()]]


def under(rect, others):
    """True when rect lies inside the union of others."""
    return not gdstk.boolean(gdstk.rectangle(*rect), [gdstk.rectangle(*o) for o in others], "not")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("npc")
    celltools.draw(root, CELLS)
    return {name: gdstk.read_gds(str(root / "build" / "gds" / f"{name}.gds")).cells[0].flatten() for name in CELLS}


@pytest.mark.parametrize("name", CELLS)
def test_drawn_npc_keeps_its_rules(drawn, name):
    """Read back from the GDS: the gates are diffusion under poly, the poly licons those on poly, the
    diffusion licons those on diff or tap."""
    cell = drawn[name]
    diff, poly, licons = boxes(cell, DIFF), boxes(cell, POLY), boxes(cell, LICON1)
    pads = [c for c in licons if under(c, poly)]
    others = [c for c in licons if under(c, diff + boxes(cell, TAP))]
    assert pads and len(pads) + len(others) == len(licons), f"{name}: {licons}"
    assert npc.problems(boxes(cell, NPC), pads, npc.gates(diff, poly), others) == []
