"""Topology templates: the netlist and the column plan of each cell kind.

A topology lists its transistors (name, size-table group, drain, gate,
source) and a layout plan for the row-cell generator: the gate columns from
left to right, the net on each source/drain column of the pull-down (n) and
pull-up (p) rows, the li1 lanes that carry a net across columns, and which
net runs down the cell's left or right edge track.  The schematic writer and
the layout generator both read these, and the size table fills in W and L.
"""

import itertools
from dataclasses import dataclass, field

from .views.verilog import truth_table


@dataclass
class Gate:
    net: str
    n: str  # transistor name in the pull-down row
    p: str  # transistor name in the pull-up row
    pad_shift: int = 0  # poly contact offset from the gate, nm: poly.2 between pads, li.3 and li.5 between their li1
    pad: bool = True  # False: the gate is joined by a poly bar to its left neighbour


@dataclass
class Plan:
    gates: list
    ncols: list  # net on each pull-down source/drain column
    pcols: list  # net on each pull-up source/drain column
    n_lane: list = field(default_factory=list)  # (net, from, to): columns or "L"/"R" edge tracks, or gate index "gN"
    p_lane: list = field(default_factory=list)
    left: str = None  # net on the left edge track
    right: str = None  # net on the right edge track
    first_col: int = 1  # site index of column 0: the cell's left edge keeps a site free


@dataclass
class Topology:
    name: str
    inputs: list
    outputs: list
    devices: list  # (name, group, drain, gate, source)
    plan: Plan
    function: str


SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]

# X = A | SLEEP: NOR2 whose pull-up stack SLEEP cuts (no crowbar when
# SLEEP = 1 and A floats at mid-rail), then an inverter.  SLEEP's pull-up
# sits at VPWR and A's at Z: in use SLEEP = 0 holds n1 at VPWR, so A's
# edge charges Z without first charging n1.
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
        gates=[Gate("Z", "MN_X", "MP_X", pad_shift=-20),
               Gate("SLEEP", "MN_S", "MP_S"),
               Gate("A", "MN_A", "MP_A", pad_shift=40)],
        ncols=["X", "VGND", "Z", "VGND"],
        pcols=["X", "VPWR", "n1", "Z"],
        n_lane=[("Z", "g0", 2)],
        p_lane=[("Z", "g0", 3)],
        left="X",
    ),
)

# X = A & !SLEEP: NOR2(A, SLEEP) then NOR2(Z, SLEEP); SLEEP cuts both
# pull-up stacks, and each edge of X passes one series pull-up stack.
NOR2_NOR2 = Topology(
    name="nor2_nor2",
    inputs=["A", "SLEEP"],
    outputs=["X"],
    function="A & !SLEEP",
    devices=[
        ("MN1_A", "nor1_n", "Z", "A", "VGND"),
        ("MN1_S", "nor1_n", "Z", "SLEEP", "VGND"),
        ("MP1_A", "nor1_p", "Z", "A", "n1"),
        ("MP1_S", "nor1_p", "n1", "SLEEP", "VPWR"),
        ("MN2_S", "nor2_n", "X", "SLEEP", "VGND"),
        ("MN2_Z", "nor2_n", "X", "Z", "VGND"),
        ("MP2_S", "nor2_p", "n2", "SLEEP", "VPWR"),
        ("MP2_Z", "nor2_p", "X", "Z", "n2"),
    ],
    plan=Plan(
        gates=[Gate("A", "MN1_A", "MP1_A", pad_shift=-40),
               Gate("SLEEP", "MN1_S", "MP1_S"),
               Gate("SLEEP", "MN2_S", "MP2_S", pad=False),
               Gate("Z", "MN2_Z", "MP2_Z")],
        ncols=["VGND", "Z", "VGND", "X", "VGND"],
        pcols=["Z", "n1", "VPWR", "n2", "X"],
        n_lane=[("Z", "L", 1), ("X", 3, "R")],
        p_lane=[("Z", "L", "g3")],
        left="Z",
        right="X",
    ),
)

TOPOLOGIES = {t.name: t for t in (NOR2_INV, NOR2_NOR2)}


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
