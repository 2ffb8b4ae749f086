"""Index grids of the characterisation: 15 slews x 9 loads per cell and corner.

Each grid spans the range of the kit's nearest cell's tables at the same
corner (the corners are named as the kit's Liberty files) and holds that
table's middle point, the kit comparison point, at index MIDDLE of both
axes: MIDDLE geometric steps from the kit's first point up to it, then
geometric steps to the kit's last point, ten for the slews and four for
the loads.  Above the middle slew the tables bend most: a SLEEP arc's
output falls while SLEEP still ramps, and a two-stage output's transition
turns from flat to rising; read bilinearly, as OpenSTA reads them, four
steps there missed ngspice by up to 1.2 times the 5% or 2 ps tolerance
(tools/grid_study.py).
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
MIDDLE = 4  # the kit's middle point: its index on both axes, and the steps below it
SLEW_STEPS = 10  # above the middle slew
LOAD_STEPS = 4  # above the middle load
SLEW_POINTS = MIDDLE + SLEW_STEPS + 1
LOAD_POINTS = MIDDLE + LOAD_STEPS + 1


class GridError(ValueError):
    """No grid can be made for a cell at a corner."""


def spread(index, above):
    """MIDDLE geometric steps from the first point of a kit index of an odd
    number of points to its middle point, then `above` steps to its last;
    the middle point stays exact."""
    if len(index) % 2 != 1 or len(index) < 3:
        raise GridError(f"kit index {index} has no middle point")
    first, mid, last = index[0], index[len(index) // 2], index[-1]
    below = [first * (mid / first) ** (k / MIDDLE) for k in range(MIDDLE)]
    return below + [mid] + [mid * (last / mid) ** (k / above) for k in range(1, above)] + [last]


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
    return spread(slews, SLEW_STEPS), spread(loads, LOAD_STEPS)
