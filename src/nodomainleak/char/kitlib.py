"""The kit's Liberty files: where they are and the figures read from them.

The kit's Liberty (libs.ref/sky130_fd_sc_hd/lib/*.lib, named by corner as
the locked corners are) gives per cell one `leakage_power () { value :
...; when : "..."; }` group per input state, in the library's
`leakage_power_unit`, and the index of every timing table.  Each figure
is read by nodomainleak.libertyfile with only the cells it names parsed.
"""

import os
from pathlib import Path

from .. import libertyfile
from ..libertyfile import LibertyError, unit_in_watts  # noqa: F401 (the kit's figures' errors and units)


def path(corner):
    """The kit's Liberty of one corner (tt_025C_1v80), from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set; the kit's Liberty can't be found")
    lib = Path(root) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    if not lib.is_file():
        raise LibertyError(f"the kit has no Liberty for corner {corner} ({lib})")
    return lib


def library(lib_path, cells):
    """The library group of the kit file with only `cells` parsed."""
    return libertyfile.read(lib_path, cells)


def leakage_when(lib_path, cell, when):
    """The leakage_power value of cell in state when (e.g. "!A"), in the
    library's leakage_power_unit."""
    return libertyfile.leakage_when(library(lib_path, [cell]), lib_path, cell, when)


def leakage_unit(lib_path):
    """The library's leakage_power_unit, e.g. "1nW" (the header alone is parsed)."""
    return libertyfile.leakage_unit(library(lib_path, []), lib_path)


def table(lib_path, cell, related_pin, pin, kind, group="timing"):
    """(index_1, index_2, rows) of one 2-D table of a kit cell's arc."""
    return libertyfile.table(library(lib_path, [cell]), lib_path, cell, related_pin, pin, kind, group)
