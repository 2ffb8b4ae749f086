"""Index grids of the characterisation: 5 slews x 5 loads per cell and corner.

Each grid spans the range of the kit's nearest cell's tables at the same
corner (the corners are named as the kit's Liberty files) and holds that
table's middle point, the kit comparison point, at its own middle: the
ends and the middle are the kit's, the two points between are geometric
means (the kit's own index is geometric, so they fall near its points).
"""

import math

from . import kitlib

# architecture section 9: each cell beside the kit's nearest cell; the
# clamp-lows beside the kit's clamp-low of least area at their drive (the
# form they take); the sleep-forced NAND2 beside the kit's NAND2 of its
# drive; the shifters beside the kit's one low-to-high shifter
# of one output (double height, no enable)
NEAREST_KIT_CELL = {
    "ndl__clamplo_1": "sky130_fd_sc_hd__lpflow_isobufsrc_1",
    "ndl__clamplo_2": "sky130_fd_sc_hd__lpflow_isobufsrc_2",
    "ndl__clamplo_4": "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "ndl__clamphi_1": "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "ndl__clamphi_2": "sky130_fd_sc_hd__or2_2",
    "ndl__nand2slp_1": "sky130_fd_sc_hd__nand2_1",
    "ndl__lsbuflh_1": "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
    "ndl__lsbuflhen_1": "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
}
KIT_OUTPUT = {"sky130_fd_sc_hd__nand2_1": "Y"}  # the kit cell's output, where not X
POINTS = 5
MIDDLE = POINTS // 2


class GridError(ValueError):
    """No grid can be made for a cell at a corner."""


def five(index):
    """First, geometric mean, middle, geometric mean, last of a kit index of
    an odd number of points (its middle stays exact)."""
    if len(index) % 2 != 1 or len(index) < 3:
        raise GridError(f"kit index {index} has no middle point")
    first, mid, last = index[0], index[len(index) // 2], index[-1]
    return [first, math.sqrt(first * mid), mid, math.sqrt(mid * last), last]


def grid(cell, corner):
    """(slews in ns, loads in pF) of cell at corner, from the index of the
    kit cell's A -> X (or A -> Y, KIT_OUTPUT) cell_rise table (the
    library's ns and pF)."""
    kit_cell = NEAREST_KIT_CELL.get(cell)
    if kit_cell is None:
        raise GridError(f"{cell} has no nearest kit cell in NEAREST_KIT_CELL")
    try:
        slews, loads, _ = kitlib.table(kitlib.path(corner), kit_cell, "A", KIT_OUTPUT.get(kit_cell, "X"), "cell_rise")
    except kitlib.LibertyError as e:
        raise GridError(str(e)) from None
    return five(slews), five(loads)
