"""Topology templates: the netlist and the floorplan of each cell kind.

A topology lists its transistors (name, size-table group, drain, gate,
source) and a floorplan for the row-cell generator (nodomainleak.layout.
rowcell), in nm from the cell's lower left corner:

- gates, left to right: each gate's left poly edge over the pull-down (xn)
  and pull-up (xp) diffusion; where they differ the poly jogs in the middle
  band on a bar whose bottom edge is jog_y;
- the pull-down and pull-up rows: the column between two gates is a
  contact (Col: net, licon left edge, most licons), an inner node without
  contact (Node), or a diffusion break (Break: the two islands' end
  contacts); a width step between two gates of unequal width is drawn
  poly.7 from the wider gate unless `steps` places it;
- pads: the poly contacts (licon lower left corner, and the directions in
  which poly (licon.8a) and li1 (li.5) reach 0.08 past the licon);
- the poly and li1 rectangles that join pads to gates and nets to pins.

A transistor of a group with f fingers stands in f gates of the plan, each
between the same drain and source nets; one whose parallel twin has an
inner node of its own is a transistor of its own.  The schematic writer
and the generator both read these; the size table fills in W, L and the
fingers.  The generator checks every spacing that the floorplan
fixes against the rules by name, and signoff's DRC checks the drawn cell.
"""

import itertools
from dataclasses import dataclass, field

from .logic import truth_table


@dataclass
class Gate:
    net: str
    n: str  # transistor over the pull-down diffusion
    p: str  # transistor over the pull-up diffusion
    xn: int  # left poly edge over the pull-down diffusion
    xp: int = None  # ... over the pull-up diffusion (default xn: a straight gate)
    jog_y: int = None  # bottom edge of the jog bar, where xp != xn


@dataclass
class Col:
    net: str
    x: int  # licon left edge
    most: int = 4  # licons stacked from the rail side, at most
    inner: bool = False  # stacked from the middle band instead, where li1 must pass above or below
    li: str = "y"  # li.5 along y, or "x": li1 0.08 past the licons left and right, none above or below


@dataclass
class Node:
    net: str  # an inner node of a series stack: shared diffusion, no contact


@dataclass
class Break:
    left: Col  # end contact of the island on the left
    right: Col  # first contact of the island on the right


@dataclass
class Pad:
    gate: int
    x: int  # licon lower left corner
    y: int
    poly: str = "y"  # licon.8a: poly 0.08 past the licon in x or y, 0.05 the other way
    li: str = "y"  # li.5: li1 0.08 past the licon in x or y


@dataclass
class Plan:
    gates: list
    ncols: list
    pcols: list
    pads: list
    li: list = field(default_factory=list)  # (net, ((x0, y0), (x1, y1)))
    poly: list = field(default_factory=list)  # (gate index, ((x0, y0), (x1, y1)))
    steps: dict = field(default_factory=dict)  # ("n" | "p", gap index) -> step x
    met1: list = field(default_factory=list)  # (net, ((x0, y0), (x1, y1)))
    mcons: list = field(default_factory=list)  # (net, (x, y)) centres


@dataclass
class Strip:
    """One diffusion strip of a shifter floorplan: its gates left to right
    and the columns between and around them (Col or Node, one more than the
    gates), drawn from its anchored edge: a pull-down strip and the island's
    pull-up from their bottom edge, a pull-up strip of the VPWR well from its
    top edge.  steps: x of each width step, left to right; rail: the net
    whose contacts run to their rail."""
    side: str  # "n" (nfet_01v8) or "p" (pfet_01v8_hvt)
    edge: int  # y of the anchored edge
    x0: int  # diffusion ends
    x1: int
    gates: list  # (device, left poly edge)
    cols: list
    steps: list = field(default_factory=list)
    bottom: bool = True  # anchored at its bottom edge
    rail: str = None


@dataclass
class Contact:
    """A poly contact: licon lower left corner; poly 0.08 past it along x or y (licon.8a)."""
    net: str
    x: int
    y: int
    poly: str = "y"


@dataclass
class ShifterPlan:
    """Floorplan of a level shifter with the LOWVDD island (architecture
    section 2): the island's n-well and its n-tap, the x spans of the VPWR
    well parts (y is the row template's), the diffusion strips, poly
    contacts, and the poly, li1 and met1 that join them; mcons as (net,
    (x, y)) centres; LOWVDD's met2 track x and the y of its mcon and via1
    over the island; the x of the VPB pin on a VPWR well part."""
    island: tuple
    tap: tuple
    wells: list
    strips: list
    pads: list
    poly: list = field(default_factory=list)  # (net, ((x0, y0), (x1, y1)))
    li: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    mcons: list = field(default_factory=list)
    lowvdd_x: int = None
    lowvdd_mcon_y: int = None
    lowvdd_via_y: int = None
    vpb_x: int = None


@dataclass
class Topology:
    name: str
    inputs: list
    outputs: list
    devices: list  # (name, group, drain, gate, source)
    plan: object  # a Plan for the row-cell generator, or a shifter floorplan
    function: str
    supplies: list = None  # default SUPPLIES
    bulk: dict = field(default_factory=dict)  # device -> bulk net, where not VNB (nfet) or VPB (pfet)
    domains: dict = field(default_factory=dict)  # input -> the supply its driver sits on, where not VPWR


SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
SHIFTER_SUPPLIES = SUPPLIES + ["LOWVDD"]

# X = A | SLEEP: NOR2 whose pull-up stack SLEEP cuts (no crowbar when
# SLEEP = 1 and A floats at mid-rail), then an inverter.  SLEEP's pull-up
# sits at VPWR and A's at Z: in use SLEEP = 0 holds n1 at VPWR, so A's
# edge charges Z without first charging n1.  Five sites, as the kit's
# lpflow_inputiso1p_1: A's pad left of its gate, the pins A and SLEEP on
# two met1 tracks each (y 0.85, 1.19), Z on a trunk at y 1.495..1.665 over
# the pad row, X down the right edge.
NOR2_INV = Topology(
    name="nor2_inv",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A | SLEEP",
    devices=[
        ("MN_A", "nor_n", "Z", "A", "VGND"),
        ("MN_S", "nor_n", "Z", "SLEEP", "VGND"),
        ("MP_S", "nor_p", "n1", "SLEEP", "VPWR"),
        ("MP_A", "nor_p", "Z", "A", "n1"),
        ("MN_X", "inv_n", "X", "Z", "VGND"),
        ("MP_X", "inv_p", "X", "Z", "VPWR"),
    ],
    plan=Plan(
        # SLEEP's pull-up sits poly.2 from A's, its pull-down a contacted gap
        # away: the gate jogs inside its pad, and n1's diffusion, which leaks
        # to the n-well when SLEEP = 1, is no larger than it must be
        gates=[Gate("A", "MN_A", "MP_A", 695),
               Gate("SLEEP", "MN_S", "MP_S", 1140, 1055, jog_y=1075),
               Gate("Z", "MN_X", "MP_X", 1755)],
        # VGND's left licon 0.195 from A's gate: Z's li1 rises over A's gate,
        # 0.17 from VGND's; Z's pull-up licon licon.11 from it, as Z's
        # diffusion leaks to the n-well when Z is low
        ncols=[Col("VGND", 330, 1), Col("Z", 895, 1), Col("VGND", 1535, 1), Col("X", 1955, 2)],
        pcols=[Col("Z", 475, 1), Node("n1"), Col("VPWR", 1535, 2), Col("X", 1955, 3)],
        # the pull-up step 0.06 short of poly.7: VPWR's second licon keeps licon.5a from it
        steps={("p", 1): 1445},
        pads=[Pad(0, 255, 1075), Pad(1, 1105, 1075), Pad(2, 1585, 1075)],
        poly=[(0, ((470, 1075), (700, 1245)))],  # A's pad to its gate under Z's li1
        li=[("A", ((85, 765), (425, 1325))),
            ("SLEEP", ((1105, 765), (1275, 1325))),
            ("Z", ((670, 415), (1065, 585))),  # the pull-down contact to the rise over A's gate
            ("Z", ((670, 415), (840, 1665))),
            ("Z", ((475, 1495), (1755, 1665))),  # the trunk
            ("Z", ((475, 1495), (645, 2465))),  # down from the pull-up contact
            ("Z", ((1585, 995), (1755, 1665))),  # up from the output gate's pad
            ("X", ((1955, 255), (2125, 2465)))],
    ),
)

# X = A | SLEEP in five sites at twice nor2_inv's drive, as the kit's or2_2:
# the NOR2 at the left, then two output gates.  VGND | MN_A | Z | MN_S |
# VGND | MN_X | X | MN_X | VGND under Z | MP_A | n1 | MP_S | VPWR | MP_X |
# X | MP_X | VPWR, SLEEP's pull-up at VPWR as in nor2_inv; A's gate jogs
# inside its pad.  Z rises between the two input pins to a trunk at y
# 1.495..1.665 and falls to its pad on the poly bar between the output
# gates; X goes round that pad on the right (y 0.655..2.005), so its
# pull-up contact and the right VGND contact enclose their licons along x.
NOR2_INV_X2 = Topology(
    name="nor2_inv_x2",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A | SLEEP",
    devices=NOR2_INV.devices,
    plan=Plan(
        gates=[Gate("A", "MN_A", "MP_A", 395, 455, jog_y=1075),
               Gate("SLEEP", "MN_S", "MP_S", 815),
               Gate("Z", "MN_X", "MP_X", 1320),
               Gate("Z", "MN_X", "MP_X", 1740)],
        ncols=[Col("VGND", 175, 1), Col("Z", 595, 1), Col("VGND", 1095, 1), Col("X", 1520, 1),
               Col("VGND", 1940, 1, li="x")],
        # VGND's upper licon 0.04 inside the wide pull-up (licon.5a): the step at poly.4
        pcols=[Col("Z", 235, 1), Node("n1"), Col("VPWR", 1100, 2), Col("X", 1520, 2, li="x"),
               Col("VPWR", 1940, 1)],
        steps={("p", 1): 1040},
        pads=[Pad(0, 175, 1075), Pad(1, 865, 1075), Pad(2, 1445, 1075)],
        poly=[(0, ((125, 995), (605, 1325))),  # A's pad to both parts of its gate
              (2, ((1320, 995), (1890, 1325)))],  # the output gates' bar
        li=[("A", ((85, 765), (345, 1325))),
            ("SLEEP", ((865, 765), (1275, 1325))),
            ("Z", ((515, 255), (765, 585))),
            ("Z", ((515, 255), (685, 1665))),  # the rise between the pins
            ("Z", ((235, 1495), (1615, 1665))),  # the trunk
            ("Z", ((235, 1495), (405, 2465))),  # to the pull-up contact
            ("Z", ((1445, 995), (1615, 1665))),  # down to its pad
            ("X", ((1520, 255), (1690, 825))),
            ("X", ((1520, 655), (2215, 825))),  # under Z's pad
            ("X", ((1785, 655), (2215, 2005))),
            ("X", ((1440, 1835), (2215, 2005)))],
    ),
)

# Y = !(A & B) while SLEEP = 0, Y = 0 while SLEEP = 1: the sleep-forced
# NAND2 in its forced-low form, Y = !((A & B) | SLEEP), the kit's a21oi_1
# with SLEEP on B1 and A on A1 (reports/nand2slp_study.md).  Asleep, MN_S
# holds Y at VGND and MP_S cuts the pull-up: one off hvt pfet leaks.  Four
# sites: VGND | MN_S | Y | MN_A | m | MN_B | VGND under Y | MP_S | n1 |
# MP_A | VPWR | MP_B | n1.  Y rises between the SLEEP and A pins, over
# VGND's left contact (its li1 along x, so as low as its licon), to a bar
# at y 1.495..1.665 over SLEEP's pin and up to its pull-up contact; n1's
# two contacts enclose their licons along x and join on a bar at y
# 1.835..2.005 under VPWR's contact.
AOI21 = Topology(
    name="aoi21",
    inputs=["A", "B", "SLEEP"],
    outputs=["Y"],
    function="!A & !SLEEP | !B & !SLEEP",  # !((A & B) | SLEEP), as the kit spells a21oi
    devices=[
        ("MN_S", "aoi_n", "Y", "SLEEP", "VGND"),
        ("MN_A", "aoi_n", "Y", "A", "m"),
        ("MN_B", "aoi_n", "m", "B", "VGND"),
        ("MP_S", "aoi_p", "Y", "SLEEP", "n1"),
        ("MP_A", "aoi_p", "n1", "A", "VPWR"),
        ("MP_B", "aoi_p", "n1", "B", "VPWR"),
    ],
    plan=Plan(
        gates=[Gate("SLEEP", "MN_S", "MP_S", 415),
               Gate("A", "MN_A", "MP_A", 845),
               Gate("B", "MN_B", "MP_B", 1290)],
        ncols=[Col("VGND", 190, 1, li="x"), Col("Y", 620, 1), Node("m"), Col("VGND", 1495, 1)],
        pcols=[Col("Y", 190, 2), Col("n1", 620, 2, li="x"), Col("VPWR", 1050, 1), Col("n1", 1495, 3, li="x")],
        pads=[Pad(0, 155, 1075), Pad(1, 860, 1075), Pad(2, 1490, 1075)],
        poly=[(0, ((105, 995), (565, 1325))),  # SLEEP's pad to its gate
              (2, ((1290, 995), (1710, 1325)))],  # B's
        li=[("SLEEP", ((85, 765), (335, 1325))),
            ("A", ((860, 995), (1275, 1325))),
            ("A", ((1105, 765), (1275, 1325))),
            ("B", ((1445, 765), (1755, 1325))),
            ("Y", ((620, 255), (790, 805))),
            ("Y", ((505, 635), (790, 805))),  # over VGND's left contact
            ("Y", ((505, 635), (675, 1665))),  # the rise between the pins
            ("Y", ((190, 1495), (675, 1665))),
            ("Y", ((190, 1495), (360, 2465))),
            ("n1", ((540, 1835), (1745, 2005)))],
    ),
)

# X = A & !SLEEP, the kit's form: SB = !SLEEP, Z = NAND2(A, SB), X = !Z.
# SLEEP = 1 cuts the NAND2's pull-down stack, so A at mid-rail leaves no
# path from VPWR to VGND; the output stage is one pfet and one nfet.  Six
# sites, as the kit's lpflow_inputiso0p_1: the pull-down row breaks after
# SLEEP's inverter (difftap.3) and the NAND2's two gates jog, so that over
# the pull-down row they keep the break's room and over the pull-up row
# they sit at contacted pitch.
INV_NAND2_INV = Topology(
    name="inv_nand2_inv",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A & !SLEEP",
    devices=[
        ("MN_S", "inv_s_n", "SB", "SLEEP", "VGND"),
        ("MP_S", "inv_s_p", "SB", "SLEEP", "VPWR"),
        ("MN_B", "nand_n", "Z", "SB", "m"),
        ("MN_A", "nand_n", "m", "A", "VGND"),
        ("MP_B", "nand_p", "Z", "SB", "VPWR"),
        ("MP_A", "nand_p", "Z", "A", "VPWR"),
        ("MN_X", "out_n", "X", "Z", "VGND"),
        ("MP_X", "out_p", "X", "Z", "VPWR"),
    ],
    plan=Plan(
        gates=[Gate("SLEEP", "MN_S", "MP_S", 395),
               Gate("SB", "MN_B", "MP_B", 1335, 815, jog_y=805),
               Gate("A", "MN_A", "MP_A", 1695, 1235, jog_y=1235),
               Gate("Z", "MN_X", "MP_X", 2170)],
        ncols=[Col("VGND", 175, 1), Break(Col("SB", 595, 1), Col("Z", 1115, 1)), Node("m"),
               Col("VGND", 1895, 1), Col("X", 2370, 1)],
        pcols=[Col("SB", 175, 1), Col("VPWR", 595, 1), Col("Z", 1015, 1), Col("VPWR", 1950, 2),
               Col("X", 2370, 2)],
        # the pull-up step 0.235 from A's pad licon (licon.9 + psdm.5a)
        steps={("p", 2): 1885},
        pads=[Pad(0, 275, 1075), Pad(1, 850, 845, li="x"), Pad(2, 1475, 1615, li="x"), Pad(3, 2120, 1075)],
        # A's pad to its gate's pull-up part, filled down to the jog bar: no poly.2 notch
        poly=[(2, ((1235, 1235), (1695, 1865)))],
        li=[("SLEEP", ((85, 765), (445, 1615))),
            ("SB", ((615, 255), (785, 1955))),  # up from the pull-down contact
            ("SB", ((175, 1785), (785, 1955))),  # over SLEEP's pin to the pull-up contact
            ("SB", ((175, 1785), (345, 2465))),
            ("SB", ((615, 845), (1020, 1015))),  # to its pad
            ("Z", ((1115, 415), (1490, 585))),
            ("Z", ((1320, 415), (1490, 1445))),  # up from the pull-down contact
            ("Z", ((1015, 1265), (2290, 1445))),  # the trunk to the output gate's pad
            ("Z", ((1015, 1265), (1185, 2465))),  # down from the pull-up contact
            ("A", ((1395, 1615), (1780, 2295))),
            ("X", ((2460, 255), (2640, 2465)))],
    ),
)

# X = A & !SLEEP in five sites, as the kit's lpflow_isobufsrc_1: AB = !A,
# then X = NOR2(AB, SLEEP).  SLEEP = 1 turns MN_S on and MP_S off, so X is
# held at VGND with no path from VPWR whatever A does; the NOR2 is the
# output stage, two series hvt pull-ups (SLEEP's at VPWR, so that in use n1
# sits at VPWR and A's edge charges X alone) and two pull-downs.  Gates A,
# SLEEP, AB left to right: AB | MN_I | VGND | MN_S | X | MN_B | VGND under
# AB | MP_I | VPWR | MP_S | n1 | MP_B | X, a width step in each row after
# the inverter's gate.  A's pad left of its inverter, its pin on met1 track
# x 0.17 (y 0.85, 1.19); SLEEP's pin on track x 1.19 over its own gate
# (y 0.85, 1.19), X's pull-down contact li.3 under it; AB rises left of
# the pin tracks to a trunk at y 1.445..1.615 over the pull-up row, and
# falls to its pad right of SLEEP's; X runs from its pull-down contact on
# a bar at y 0.715..0.885 under AB's pad to the right edge and up.
# the clamp-lows' left part: A's inverter and pad, SLEEP's first gate and
# pin, AB's rise and trunk to its first pad (inv_nor2's numbers, nm)
ISOBUF_INV = [("MN_I", "inv_n", "AB", "A", "VGND"), ("MP_I", "inv_p", "AB", "A", "VPWR")]
ISOBUF_NOR_N = [("MN_S", "nor_n", "X", "SLEEP", "VGND"), ("MN_B", "nor_n", "X", "AB", "VGND")]
ISOBUF_LEFT_LI = [
    ("A", ((85, 765), (325, 1325))),
    ("SLEEP", ((1105, 765), (1275, 1275))),
    ("AB", ((410, 415), (665, 585))),  # from the pull-down contact to the rise
    ("AB", ((495, 415), (665, 2465))),
    ("AB", ((495, 1445), (1775, 1615))),  # the trunk
    ("AB", ((1605, 1075), (1775, 1615))),  # down to its pad
    ("X", ((1445, 415), (1615, 885))),  # up from the pull-down contact, li.3 right of SLEEP's pin
]
ISOBUF_LEFT_PADS = [Pad(0, 155, 1075), Pad(1, 1105, 1075, li="x"), Pad(2, 1605, 1075, li="x")]
ISOBUF_A_POLY = (0, ((155, 995), (630, 1325)))  # A's pad to its gate

INV_NOR2 = Topology(
    name="inv_nor2",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A & !SLEEP",
    devices=ISOBUF_INV + ISOBUF_NOR_N + [
        ("MP_S", "nor_p", "n1", "SLEEP", "VPWR"),
        ("MP_B", "nor_p", "X", "AB", "n1"),
    ],
    plan=Plan(
        gates=[Gate("A", "MN_I", "MP_I", 630),
               Gate("SLEEP", "MN_S", "MP_S", 1185),
               Gate("AB", "MN_B", "MP_B", 1605, 1545, jog_y=1075)],
        # one licon where li1 must keep li.3 from a wire beside it
        ncols=[Col("AB", 410, 1), Col("VGND", 900, 1), Col("X", 1385, 1), Col("VGND", 1805, 1)],
        pcols=[Col("AB", 410, 1), Col("VPWR", 900, 2), Node("n1"), Col("X", 1745, 2)],
        # the pull-up step 0.04 left of VPWR's lower licon (licon.5a), poly.4 past A's gate
        steps={("p", 0): 855},
        pads=ISOBUF_LEFT_PADS,
        poly=[ISOBUF_A_POLY],
        li=ISOBUF_LEFT_LI + [
            ("X", ((1445, 715), (2195, 885))),  # the bar under AB's pad
            ("X", ((2025, 715), (2195, 2465))),
            ("X", ((1745, 1795), (2195, 2465)))],
    ),
)


# X = A & !SLEEP in seven sites, as the kit's lpflow_isobufsrc_2: inv_nor2
# with a second NOR2 stack mirrored on the right.  Gates A, SLEEP, AB, AB,
# SLEEP: AB | MN_I | VGND | MN_S | X | MN_B | VGND | MN_B | X | MN_S | VGND
# (MN_S and MN_B two fingers each) under AB | MP_I | VPWR | MP_S1 | n1 |
# MP_B1 | X | MP_B2 | n2 | MP_S2 | VPWR: each series stack keeps its own
# uncontacted inner node.  The left part is inv_nor2's.  AB's two gates
# join on a poly bar in the middle band; X rises from its bar at y
# 0.715..0.885 right of AB's pad, over that bar, to its pull-up contact.  X
# then parts the two SLEEP gates in li1, so SLEEP's second pad joins the
# first on met1 (y 1.045..1.275), part of SLEEP's pin.
INV_NOR2_X2 = Topology(
    name="inv_nor2_x2",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A & !SLEEP",
    devices=ISOBUF_INV + ISOBUF_NOR_N + [
        ("MP_S1", "nor_p", "n1", "SLEEP", "VPWR"),
        ("MP_B1", "nor_p", "X", "AB", "n1"),
        ("MP_B2", "nor_p", "X", "AB", "n2"),
        ("MP_S2", "nor_p", "n2", "SLEEP", "VPWR"),
    ],
    plan=Plan(
        gates=[Gate("A", "MN_I", "MP_I", 630),
               Gate("SLEEP", "MN_S", "MP_S1", 1185),
               Gate("AB", "MN_B", "MP_B1", 1605),
               Gate("AB", "MN_B", "MP_B2", 2025),
               Gate("SLEEP", "MN_S", "MP_S2", 2445)],
        ncols=[Col("AB", 410, 1), Col("VGND", 900, 1), Col("X", 1385, 1), Col("VGND", 1805, 1),
               Col("X", 2225, 1), Col("VGND", 2645, 1)],
        pcols=[Col("AB", 410, 1), Col("VPWR", 900, 2), Node("n1"), Col("X", 1805, 2), Node("n2"),
               Col("VPWR", 2645, 2)],
        steps={("p", 0): 855},
        pads=ISOBUF_LEFT_PADS + [Pad(4, 2465, 1075, li="x")],
        poly=[ISOBUF_A_POLY,
              (2, ((1605, 995), (2175, 1325)))],  # AB's two gates, as tall as its pad: no poly.2 notch
        li=ISOBUF_LEFT_LI + [
            ("X", ((1445, 715), (2395, 885))),
            ("X", ((2225, 255), (2395, 885))),
            ("X", ((2025, 715), (2195, 1965))),  # over AB's bar to the pull-up contact
            ("X", ((1805, 1795), (2195, 1965)))],
        met1=[("SLEEP", ((1045, 1045), (2695, 1275)))],
        mcons=[("SLEEP", (1190, 1160)), ("SLEEP", (2550, 1160))],
    ),
)


# X = A & !SLEEP in eleven sites, as the kit's lpflow_isobufsrc_4: inv_nor2_x2
# and its mirror on the right, sharing the VPWR and VGND column between
# the two SLEEP gates in the middle (MN_S and MN_B four fingers each, four
# series stacks).  The inverter at the kit's _4 sizes, no width step.  AB
# reaches its second gate pair on met1 (y 1.415..1.645) from its trunk, X
# joins its four pull-down contacts on one bar and rises twice, and
# SLEEP's met1 joins its three pads.
INV_NOR2_X4 = Topology(
    name="inv_nor2_x4",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A & !SLEEP",
    devices=ISOBUF_INV + ISOBUF_NOR_N + [
        ("MP_S1", "nor_p", "n1", "SLEEP", "VPWR"),
        ("MP_B1", "nor_p", "X", "AB", "n1"),
        ("MP_B2", "nor_p", "X", "AB", "n2"),
        ("MP_S2", "nor_p", "n2", "SLEEP", "VPWR"),
        ("MP_S3", "nor_p", "n3", "SLEEP", "VPWR"),
        ("MP_B3", "nor_p", "X", "AB", "n3"),
        ("MP_B4", "nor_p", "X", "AB", "n4"),
        ("MP_S4", "nor_p", "n4", "SLEEP", "VPWR"),
    ],
    plan=Plan(
        gates=[Gate("A", "MN_I", "MP_I", 630),
               Gate("SLEEP", "MN_S", "MP_S1", 1185),
               Gate("AB", "MN_B", "MP_B1", 1605),
               Gate("AB", "MN_B", "MP_B2", 2025),
               Gate("SLEEP", "MN_S", "MP_S2", 2445),
               Gate("SLEEP", "MN_S", "MP_S3", 2865),
               Gate("AB", "MN_B", "MP_B3", 3285),
               Gate("AB", "MN_B", "MP_B4", 3705),
               Gate("SLEEP", "MN_S", "MP_S4", 4125)],
        ncols=[Col("AB", 410, 1), Col("VGND", 900, 1), Col("X", 1385, 1), Col("VGND", 1805, 1),
               Col("X", 2225, 1), Col("VGND", 2645, 1), Col("X", 3065, 1), Col("VGND", 3485, 1),
               Col("X", 3905, 1), Col("VGND", 4325, 1)],
        pcols=[Col("AB", 410, 1), Col("VPWR", 900, 2), Node("n1"), Col("X", 1805, 2), Node("n2"),
               Col("VPWR", 2645, 2), Node("n3"), Col("X", 3485, 2), Node("n4"), Col("VPWR", 4325, 2)],
        pads=ISOBUF_LEFT_PADS + [Pad(4, 2650, 1075, li="x"), Pad(6, 3285, 1075, li="x"),
                                 Pad(8, 4145, 1075, li="x")],
        poly=[ISOBUF_A_POLY,
              (2, ((1605, 995), (2175, 1325))),
              (4, ((2445, 995), (3015, 1325))),
              (6, ((3285, 995), (3855, 1325)))],
        li=ISOBUF_LEFT_LI + [
            ("AB", ((3285, 1075), (3455, 1615))),  # up from the second pad to AB's met1
            ("X", ((1445, 715), (4075, 885))),
            ("X", ((2225, 255), (2395, 885))),
            ("X", ((3065, 255), (3235, 885))),
            ("X", ((3905, 255), (4075, 885))),
            ("X", ((2025, 715), (2195, 1965))),
            ("X", ((1805, 1795), (2195, 1965))),
            ("X", ((3705, 715), (3875, 1965))),
            ("X", ((3485, 1795), (3875, 1965)))],
        met1=[("SLEEP", ((1045, 1045), (4375, 1275))),
              ("AB", ((1545, 1415), (3515, 1645)))],  # m1.2 over SLEEP's
        mcons=[("SLEEP", (1190, 1160)), ("SLEEP", (2735, 1160)), ("SLEEP", (4230, 1160)),
               ("AB", (1690, 1530)), ("AB", (3370, 1530))],
    ),
)


# X = A, A on LOWVDD, X on VPWR: the low-to-high shifter (architecture
# sections 1 and 2).  AB = !A on LOWVDD: its pull-up MP_I is the one device
# in the LOWVDD island, bulk LOWVDD.  The DCVS core: MN_1 (A) pulls n1 and
# MN_2 (AB) pulls n2 down; the cross-coupled pull-ups MP_1 (n2) and MP_2 (n1)
# each sit under a series pull-up gated by the same input (MP_1S by A,
# MP_2S by AB), which weakens the pull-up that its side's nfet fights while
# the input switches (design review, second review's table: the plain core
# leaves no margin under the lowvdd_min_hi row).  With A high at LOWVDD
# level MP_1S is only partly off, but MP_1 above n1 is then off (n2 high),
# so no static path from VPWR opens; the static bench holds that current.
# X = n2 through two inverters: NB = !n2 at the kit's buffer sizes (hvt
# pfet W 0.79, nfet W 0.65), then the output inverter of at least the kit's
# _1 drive.  Driven by a core node itself, the output's fall followed n2's
# slow rise through the series pull-ups: 2.1x the kit cell's X-fall
# transition at 2 fF (the shifter comparison, schematics); the buffer
# makes the edge the output inverter sees sharp (1.03x, tools: the
# comparison bench on the schematic).
DCVS_CORE = [
    ("MP_I", "in_p", "AB", "A", "LOWVDD"),
    ("MN_I", "in_n", "AB", "A", "VGND"),
    ("MN_2", "core_n", "n2", "AB", "VGND"),
    ("MP_1S", "stack_p", "s1", "A", "VPWR"),
    ("MP_1", "cross_p", "n1", "n2", "s1"),
    ("MP_2S", "stack_p", "s2", "AB", "VPWR"),
    ("MP_2", "cross_p", "n2", "n1", "s2"),
    ("MN_B", "buf_n", "NB", "n2", "VGND"),
    ("MP_B", "buf_p", "NB", "n2", "VPWR"),
    ("MN_X", "out_n", "X", "NB", "VGND"),
    ("MP_X", "out_p", "X", "NB", "VPWR"),
]

# Eighteen sites, the island at the left (docs: Row template, LOWVDD
# island): x 1.46 from the cell's left edge (a neighbour's well reaches 0.19
# in, nwell.2a 1.27), y 0.14..1.25 in the pull-down band, MP_I (W along y)
# beside its n-tap; the VPWR well starts 1.27 right of it.  The four core
# pull-ups share one strip, all W 0.42 (no width step): n1 | MP_1 | s1 |
# MP_1S | VPWR | MP_2S | s2 | MP_2 | n2; the buffer and the output stage
# the second: NB | MP_B | VPWR | MP_X | X (one step, MP_B W 0.79 to MP_X W
# 1.0).  The five pull-downs all end on VGND, so they need three strips:
# MN_I alone, n1 | MN_1 | VGND | MN_2 | n2 under the core's straight gates
# A and AB, and NB | MN_B | VGND | MN_X | X under the buffer and output.
# The two pull-up strips alone take 7.685 of 17 sites' 7.685 room (the
# cell's width less half difftap.3 each side), leaving none for the poly
# contacts of MP_1, AB, MP_2, MN_B/MP_B and MN_X/MP_X, which poly.2 keeps
# off their neighbours' gates: hence 18.  A runs in poly from MN_1/MP_1S's
# straight gate over MN_I to MP_I, its pin right of the island on met1
# tracks x 3.23, y 0.85 and 1.19; MP_1's gate reaches its contact left of
# n1's li1 through a poly bar over A's; n2 reaches MN_B/MP_B's gate through
# a poly bar under NB's li1; n1 is all li1, n2 (to MP_1) and AB (to its
# gate) cross on met1.
DCVS_LS_PLAN = ShifterPlan(
    island=((1460, 140), (3010, 1250)),
    tap=((1640, 320), (1890, 1070)),
    wells=[(4280, None)],  # to the cell's right edge, W + 0.19
    strips=[
        Strip("p", 320, 2160, 2830, [("MP_I", 2420)], [Col("LOWVDD", 2200, 2), Col("AB", 2620, 2)]),
        Strip("n", 235, 3840, 4510, [("MN_I", 4100)], [Col("AB", 3880, 1), Col("VGND", 4300, 1)], rail="VGND"),
        Strip("n", 235, 4820, 5910, [("MN_1", 5080), ("MN_2", 5500)],
              [Col("n1", 4860, 1), Col("VGND", 5280, 1), Col("n2", 5700, 1)], rail="VGND"),
        Strip("n", 235, 6730, 8090, [("MN_B", 6990), ("MN_X", 7470)],
              [Col("NB", 6770, 1), Col("VGND", 7215, 1), Col("X", 7880, 2)], rail="VGND"),
        Strip("p", 2485, 4460, 6460, [("MP_1", 4720), ("MP_1S", 5080), ("MP_2S", 5500), ("MP_2", 5860)],
              [Col("n1", 4500, 1), Node("s1"), Col("VPWR", 5280, 1), Node("s2"), Col("n2", 6250, 1)],
              bottom=False, rail="VPWR"),
        # the step poly.4 past MP_B and poly.7 before MP_X at once
        Strip("p", 2485, 6730, 8090, [("MP_B", 6990), ("MP_X", 7470)],
              [Col("NB", 6770, 1), Col("VPWR", 7215, 1), Col("X", 7880, 2)], steps=[7215],
              bottom=False, rail="VPWR"),
    ],
    pads=[Contact("A", 3300, 1125), Contact("n2", 4160, 1585), Contact("AB", 5490, 1075),
          Contact("n1", 5910, 1585), Contact("n2", 6250, 1045), Contact("NB", 7400, 1075)],
    poly=[("A", ((5080, 105), (5230, 2615))),  # MN_1 and MP_1S
          ("A", ((2420, 1145), (5230, 1295))),  # the bar over MN_I to MP_I, poly.4 above the island's diffusion
          ("A", ((4100, 105), (4250, 1295))),
          ("n2", ((4720, 1585), (4870, 2615))),  # MP_1 down to its bar, poly.2 over A's
          ("n2", ((4110, 1585), (4870, 1735))),
          ("AB", ((5500, 105), (5650, 2615))),  # MN_2 and MP_2S
          ("n1", ((5860, 1505), (6010, 2615))),  # MP_2 down to its contact, poly.2 over AB's
          ("n2", ((6990, 105), (7140, 2615))),  # MN_B and MP_B
          ("n2", ((6200, 1045), (7140, 1195))),  # the bar from n2's contact under NB's li1
          ("NB", ((7470, 105), (7620, 2615)))],  # MN_X and MP_X
    li=[("LOWVDD", ((1600, 380), (2370, 950))),  # the tap's licons and MP_I's source
        ("AB", ((2620, 415), (4050, 585))),  # under A's pin to MN_I
        ("AB", ((3880, 255), (4050, 755))),
        ("AB", ((5490, 995), (5660, 1325))),
        ("A", ((3145, 765), (3550, 1295))),
        ("n2", ((4160, 1505), (4330, 1835))),  # MP_1's contact
        ("n1", ((4500, 1585), (4670, 2465))),
        ("n1", ((4500, 1585), (6080, 1755))),
        ("n1", ((4860, 255), (5030, 1755))),
        ("n1", ((5910, 1505), (6080, 1835))),
        ("n2", ((5700, 415), (6420, 585))),
        ("n2", ((6250, 415), (6420, 2465))),
        ("NB", ((6770, 255), (6940, 2465))),
        ("NB", ((6770, 1075), (7570, 1245))),
        ("NB", ((7400, 995), (7570, 1325))),
        ("X", ((7880, 255), (8050, 2465)))],
    met1=[("n2", ((4100, 1555), (6480, 1785))),
          ("AB", ((3820, 555), (5690, 785))),
          ("AB", ((5460, 555), (5690, 1275)))],
    mcons=[("n2", (4245, 1670)), ("n2", (6335, 1670)), ("AB", (3965, 670)), ("AB", (5575, 1160))],
    lowvdd_x=2070,
    lowvdd_mcon_y=510,
    lowvdd_via_y=850,
    vpb_x=4830,
)

DCVS_LS = Topology(
    name="dcvs_ls",
    inputs=["A"],
    outputs=["X"],
    function="A",
    devices=DCVS_CORE + [("MN_1", "core_n", "n1", "A", "VGND")],
    plan=DCVS_LS_PLAN,
    supplies=SHIFTER_SUPPLIES,
    bulk={"MP_I": "LOWVDD"},
    domains={"A": "LOWVDD"},
)

# X = A & EN, A on LOWVDD, EN and X on VPWR.  EN = 0 forces the core: ENB
# = !EN turns MN_F on, which holds n2 at VGND (so X = 0 through the
# buffer at once), MP_EP pulls n1 to VPWR, and MN_E, in series under MN_1,
# cuts n1's only pull-down.  The core's state is then set whatever A and
# LOWVDD do (architecture section 1).  Without MP_EP, n1 rose only through
# MP_1S, whose gate sits at A's LOWVDD level: 356 ns at tt with A high
# (the characterisation and the powerseq bench, schematics).  With EN = 1,
# MN_E is on, MN_F and MP_EP off: the shifter above.
# Twenty-three sites.  The core is drawn as in the seventeen-site form the
# enable shifter had before the buffer: the island as dcvs_ls's, the VPWR
# well 0.02 further right; MN_E under MN_1 (VGND shared with MN_I, m 0.5
# long so that EN's and A's poly contacts keep poly.2 between them); the
# pull-ups VPWR | MP_1S | s1 | MP_1 | n1, then n2 | MP_2 | s2 | MP_2S |
# VPWR over n2 | MN_2 | VGND.  Then the EN block: ENB | MP_EN | VPWR |
# MP_EP | n1 over ENB | MN_EN | VGND | MN_F | n2, a difftap.3 break right
# of the core (MP_EP's gate reaches EN's contact through a poly bar above
# MN_F's).  At the right end the buffer and the output stage as dcvs_ls
# draws them, 5 sites (2.3) further right: NB | MP_B | VPWR | MP_X | X over
# NB | MN_B | VGND | MN_X | X, NB in li1 alone, so that no met1 crosses
# X's li1 and a router drops an mcon anywhere on it.  n2 reaches MN_B/MP_B
# as in dcvs_ls, through a poly bar under NB's li1 from a contact left of
# NB's column: here in the gap after the EN block, licon.14 from both
# strips' n diffusion, its li1 rising from MN_F's drain li.3 right of n1's
# column.  A reaches MN_I and MP_I in poly and MN_1/MP_1S in li1 under
# AB's; AB, n1 (to MP_EP), n2 (to MN_F) and EN (to MN_E) cross the cell on
# met1, all ending left of the buffer; EN's pin on met1 tracks x 4.25 (y
# 1.19, 1.87 on EN's own met1) and x 7.99 (y 1.53) in the EN block.  The
# parts fill 10.525 of the 23 sites' 10.58 (docs: Row template, LOWVDD
# island, ndl__lsbuflhen_1).
DCVS_LS_EN_PLAN = ShifterPlan(
    island=((1460, 140), (3010, 1250)),
    tap=((1640, 320), (1890, 1070)),
    wells=[(4300, None)],
    strips=[
        Strip("p", 320, 2160, 2830, [("MP_I", 2420)], [Col("LOWVDD", 2200, 2), Col("AB", 2620, 2)]),
        Strip("n", 235, 3355, 5150, [("MN_I", 3615), ("MN_E", 4090), ("MN_1", 4740)],
              [Col("AB", 3395, 1), Col("VGND", 3845, 1), Node("m"), Col("n1", 4940, 1)], steps=[3840],
              rail="VGND"),
        Strip("n", 235, 6280, 7080, [("MN_2", 6670)], [Col("n2", 6320, 1), Col("VGND", 6870, 1)], rail="VGND"),
        Strip("n", 235, 7350, 8580, [("MN_EN", 7610), ("MN_F", 8170)],
              [Col("ENB", 7390, 1), Col("VGND", 7810, 1), Col("n2", 8370, 1)], rail="VGND"),
        Strip("n", 235, 9030, 10390, [("MN_B", 9290), ("MN_X", 9770)],
              [Col("NB", 9070, 1), Col("VGND", 9515, 1), Col("X", 10180, 2)], rail="VGND"),
        Strip("p", 2485, 4480, 5510, [("MP_1S", 4740), ("MP_1", 5100)],
              [Col("VPWR", 4520, 1), Node("s1"), Col("n1", 5300, 1)], bottom=False, rail="VPWR"),
        Strip("p", 2485, 5930, 7080, [("MP_2", 6190), ("MP_2S", 6670)],
              [Col("n2", 5970, 1), Node("s2"), Col("VPWR", 6870, 1)], bottom=False, rail="VPWR"),
        Strip("p", 2485, 7350, 8570, [("MP_EN", 7610), ("MP_EP", 8030)],
              [Col("ENB", 7390, 1), Col("VPWR", 7810, 1), Col("n1", 8360, 1)], bottom=False, rail="VPWR"),
        # the step poly.4 past MP_B and poly.7 before MP_X at once
        Strip("p", 2485, 9030, 10390, [("MP_B", 9290), ("MP_X", 9770)],
              [Col("NB", 9070, 1), Col("VPWR", 9515, 1), Col("X", 10180, 2)], steps=[9515],
              bottom=False, rail="VPWR"),
    ],
    pads=[Contact("A", 3185, 1105), Contact("A", 4570, 1095), Contact("EN", 4080, 1095),
          Contact("n1", 5640, 1075, "x"), Contact("n2", 5730, 1555, "x"), Contact("AB", 6660, 1075),
          Contact("EN", 7730, 1585), Contact("ENB", 8020, 845), Contact("n2", 8700, 1000),
          Contact("NB", 9700, 1075)],
    poly=[("A", ((4740, 105), (4890, 2615))),  # MN_1 and MP_1S
          ("A", ((2420, 1145), (3765, 1295))),  # MP_I to MN_I, poly.4 above the island's diffusion
          ("A", ((3615, 105), (3765, 1295))),
          ("EN", ((4090, 105), (4240, 1100))),  # MN_E up to its contact
          ("n2", ((5100, 1555), (5250, 2615))),
          ("n2", ((5100, 1555), (5670, 1705))),
          ("n1", ((6190, 1025), (6340, 2615))),
          ("n1", ((5870, 1025), (6340, 1175))),
          ("AB", ((6670, 105), (6820, 2615))),
          ("EN", ((7610, 105), (7760, 2615))),  # MN_EN and MP_EN
          ("EN", ((8030, 1555), (8180, 2615))),  # MP_EP down to its bar, poly.2 over MN_F's contact
          ("EN", ((7890, 1555), (8180, 1835))),
          ("ENB", ((8170, 105), (8320, 1000))),  # MN_F up to its contact
          ("n2", ((9290, 105), (9440, 2615))),  # MN_B and MP_B
          # the bar from n2's contact under NB's li1, poly.4 above MN_B's diffusion
          # and poly.2 left of NB's contact
          ("n2", ((8650, 1000), (9440, 1150))),
          ("NB", ((9770, 105), (9920, 2615)))],  # MN_X and MP_X
    li=[("LOWVDD", ((1600, 380), (2370, 950))),
        ("AB", ((2620, 300), (2790, 1615))),
        ("AB", ((2620, 300), (3565, 585))),  # under A's pin to MN_I
        ("AB", ((2620, 1445), (3890, 1615))),  # over A's pin to AB's mcon
        ("A", ((3100, 755), (3550, 1275))),  # the pin; its contact poly.2 from MN_I's gate
        ("A", ((3100, 755), (4740, 925))),
        ("A", ((4570, 755), (4740, 1345))),
        ("EN", ((4000, 1095), (4335, 1265))),
        # EN's pin also here, on met1 track x 4.25 (y 1.19 clear of met1; 1.87 on EN's own)
        ("EN", ((4080, 1095), (4335, 1985))),
        ("n1", ((4940, 255), (5110, 1245))),
        ("n1", ((4940, 1075), (5890, 1245))),
        ("n1", ((5300, 1075), (5470, 2465))),
        ("n2", ((5650, 1555), (6490, 1725))),
        ("n2", ((5970, 1555), (6140, 2465))),
        ("n2", ((6320, 255), (6490, 1725))),
        ("AB", ((6660, 995), (6830, 1645))),
        ("ENB", ((7390, 255), (7560, 2465))),
        ("ENB", ((7390, 845), (8190, 1015))),
        ("ENB", ((8020, 765), (8190, 1095))),  # li.5 round MN_F's contact
        ("EN", ((7730, 1445), (8150, 1985))),
        ("n1", ((8360, 1075), (8530, 2465))),
        ("n2", ((8370, 415), (8870, 585))),  # MN_F's drain to the rise, li.3 under ENB's
        ("n2", ((8700, 415), (8870, 1250))),  # up to MN_B's contact, li.3 right of n1's
        ("NB", ((9070, 255), (9240, 2465))),
        ("NB", ((9070, 1075), (9870, 1245))),
        ("NB", ((9700, 995), (9870, 1325))),
        ("X", ((10180, 255), (10350, 2465)))],
    met1=[("n1", ((5580, 1045), (8590, 1275))),
          ("AB", ((3660, 1415), (6890, 1645))),
          ("n2", ((6260, 555), (8930, 785))),
          ("EN", ((4020, 1785), (7960, 2015)))],
    mcons=[("n1", (5725, 1160)), ("n1", (8445, 1160)), ("AB", (3805, 1530)), ("AB", (6745, 1530)),
           ("n2", (6405, 670)), ("n2", (8785, 670)),
           ("EN", (4165, 1900)), ("EN", (7815, 1900))],
    lowvdd_x=2070,
    lowvdd_mcon_y=510,
    lowvdd_via_y=850,
    vpb_x=4830,
)

DCVS_LS_EN = Topology(
    name="dcvs_ls_en",
    inputs=["A", "EN"],
    outputs=["X"],
    function="A & EN",
    devices=DCVS_CORE + [
        ("MN_1", "core_n", "n1", "A", "m"),
        ("MN_E", "en_n", "m", "EN", "VGND"),
        ("MN_F", "force_n", "n2", "ENB", "VGND"),
        ("MN_EN", "eninv_n", "ENB", "EN", "VGND"),
        ("MP_EN", "eninv_p", "ENB", "EN", "VPWR"),
        ("MP_EP", "enpull_p", "n1", "EN", "VPWR"),
    ],
    plan=DCVS_LS_EN_PLAN,
    supplies=SHIFTER_SUPPLIES,
    bulk={"MP_I": "LOWVDD"},
    domains={"A": "LOWVDD"},
)

TOPOLOGIES = {t.name: t for t in (NOR2_INV, NOR2_INV_X2, AOI21, INV_NAND2_INV, INV_NOR2, INV_NOR2_X2, INV_NOR2_X4, DCVS_LS, DCVS_LS_EN)}


def get(name):
    """A topology by name; an unknown one is an error naming the known ones."""
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError(f"no topology '{name}'; known: {', '.join(sorted(TOPOLOGIES))}") from None


class FunctionError(ValueError):
    """A size table whose function is not its topology's."""


def check_function(cell, function, topo):
    """A size table's function must be the boolean function its topology
    draws: the truth tables over the topology's inputs are compared, so any
    spelling of the same function passes (SLEEP | A for A | SLEEP)."""
    try:
        got = truth_table(function, topo.inputs)
    except ValueError as e:
        raise FunctionError(f"{cell}: {e}") from None
    want = truth_table(topo.function, topo.inputs)
    for bits, g, w in zip(itertools.product((0, 1), repeat=len(topo.inputs)), got, want):
        if g != w:
            at = ", ".join(f"{p}={b}" for p, b in zip(topo.inputs, bits))
            raise FunctionError(f"{cell}: function '{function}' is not topology {topo.name}'s "
                                f"'{topo.function}': at {at} it gives {g}, the topology {w}")
