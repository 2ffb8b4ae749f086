"""Index grids of the characterisation: 5 slews x 5 loads per cell and corner.

Each grid spans the range of the kit's nearest cell's tables at the same
corner (the corners are named as the kit's Liberty files) and holds that
table's middle point, the kit comparison point, at its own middle: the
ends and the middle are the kit's, the two points between are geometric
means (the kit's own index is geometric, so they fall near its points).
"""

import functools
import math
import os
from pathlib import Path

from . import kitlib
from ..views import liberty

# architecture section 9: each cell beside the kit's nearest cell
NEAREST_KIT_CELL = {
    "ndl__clamplo_1": "sky130_fd_sc_hd__lpflow_inputiso0p_1",
    "ndl__clamphi_1": "sky130_fd_sc_hd__lpflow_inputiso1p_1",
}
POINTS = 5
MIDDLE = POINTS // 2


class GridError(ValueError):
    """No grid can be made for a cell at a corner."""


def kit_lib(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GridError("PDK_ROOT is not set; the kit's Liberty gives the grids")
    path = Path(root) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise GridError(f"the kit has no Liberty for corner {corner} ({path})")
    return path


def five(index):
    """First, geometric mean, middle, geometric mean, last of a kit index of
    an odd number of points (its middle stays exact)."""
    if len(index) % 2 != 1 or len(index) < 3:
        raise GridError(f"kit index {index} has no middle point")
    first, mid, last = index[0], index[len(index) // 2], index[-1]
    return [first, math.sqrt(first * mid), mid, math.sqrt(mid * last), last]


@functools.lru_cache(maxsize=None)
def _kit_library(path):
    return liberty.read(path)


def grid(cell, corner):
    """(slews in ns, loads in pF) of cell at corner, from the index of the
    kit cell's A -> X cell_rise table (the library's ns and pF)."""
    if cell not in NEAREST_KIT_CELL:
        raise GridError(f"{cell} has no nearest kit cell in NEAREST_KIT_CELL")
    path = kit_lib(corner)
    try:
        slews, loads, _ = liberty.table_of(_kit_library(path), path, NEAREST_KIT_CELL[cell], "A", "X", "cell_rise")
    except kitlib.LibertyError as e:
        raise GridError(str(e)) from None
    return five(slews), five(loads)
