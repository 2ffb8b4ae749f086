"""npc measures (nodomainleak.layout.npc) on made-up rects at each limit and 5 nm past it."""

import re

import pytest

from nodomainleak.layout import npc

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
