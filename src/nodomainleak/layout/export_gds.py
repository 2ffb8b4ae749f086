"""gdstk exporter of laygo2 designs: the part of laygo2 this project replaces.

laygo2 0.6.9's own GDS exporter fails here: it imports gdspy, which it does
not declare; it never applies its scale, writes labels on layer 0 and drops
instance transforms (design review R2).  This exporter writes the rects,
pins (on the pin purpose of their layer: li1 67/16) and texts (on their
layer and purpose: li1/label 67/5) of a laygo2 Design, at the top level and
inside every virtual instance (templates, vias), each instance flattened
with its transform and array pitch, in unit 1e-6 and precision 1e-9.  Any
other element kind (a laygo2 Path, Instance or Via) is an error
naming it.  laygo2 coordinates are integer nm.
"""

import numpy as np
import gdstk
import laygo2.object.physical as lph
from laygo2.util.transform import Mt

from ..tech.layers import gds_layer

NM = 1e-3  # laygo2 unit (nm) in user units (um)


class ExportError(ValueError):
    """A design element the exporter can't write."""


def _box(xy):
    xy = np.asarray(xy)
    (x0, y0), (x1, y1) = xy.min(axis=0), xy.max(axis=0)
    return (x0 * NM, y0 * NM), (x1 * NM, y1 * NM)


def _rect_xy(r):
    """The drawn corners of a laygo2 Rect, with its extensions."""
    xy = np.asarray(r.xy, dtype=float)
    lo, hi = xy.min(axis=0), xy.max(axis=0)
    lo = lo - [r.hextension, r.vextension]
    hi = hi + [r.hextension, r.vextension]
    return np.array([lo, hi])


def _text_xy(t, where):
    """A text's origin: one point, as the rowcell generator's labels have."""
    xy = np.asarray(t.xy, dtype=float)
    if xy.shape != (2,):
        raise ExportError(f"{where}: text '{t.text}' has xy {xy.tolist()}, not one point")
    return xy


def _same(pts):
    return np.asarray(pts, dtype=float)


def _copies(vi):
    """One map per copy of an instance: its local nm points -> the design's."""
    m = Mt(vi.transform)  # laygo2's Instance refuses an unknown transform when it is made
    shape = (1, 1) if vi.shape is None else tuple(int(v) for v in vi.shape)
    pitch = np.zeros(2) if vi.pitch is None else np.asarray(vi.pitch, dtype=float)
    for ix in range(shape[0]):
        for iy in range(shape[1]):
            # an instance array repeats its elements at its pitch
            offset = np.asarray(vi.xy, dtype=float) + pitch * [ix, iy]
            yield lambda pts, offset=offset: _same(pts) @ m.T + offset


def _shape(e, place, where):
    """One element as (kind, layer, purpose, xy, netname or text), placed."""
    # Pin and VirtualInstance are no Rect subclasses in laygo2 0.6.9, so the
    # order of these tests does not matter
    if isinstance(e, lph.Rect):
        return "rect", e.layer[0], e.layer[1], place(_rect_xy(e)), e.netname
    if isinstance(e, lph.Pin):
        return "pin", e.layer[0], "pin", place(e.xy), e.netname
    if isinstance(e, lph.Text):
        return "text", e.layer[0], e.layer[1], place(_text_xy(e, where)), e.text
    raise ExportError(f"{where}: element {e.name} is a {type(e).__name__}; "
                      f"the exporter writes rects, pins and texts only")


def shapes(dsn):
    """Every shape of a design as (kind, layer, purpose, xy, netname or text),
    kind "rect", "pin" or "text", virtual instances flattened; xy in nm."""
    out = []
    for e in dsn.elements.values():
        if isinstance(e, lph.VirtualInstance):
            for place in _copies(e):
                for ne in e.native_elements.values():
                    out.append(_shape(ne, place, f"{dsn.cellname}: instance {e.name}"))
        else:
            out.append(_shape(e, _same, dsn.cellname))
    return out


def flatten(dsn):
    """Every rect of a design as (layer, purpose, xy, netname), instances
    flattened (the LEF writer's diffusion areas read these)."""
    return [(layer, purpose, xy, net) for kind, layer, purpose, xy, net in shapes(dsn) if kind == "rect"]


def to_library(dsn):
    """A gdstk library with one top cell holding the flattened design."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(dsn.cellname)
    for kind, layer, purpose, xy, what in shapes(dsn):
        l, d = gds_layer(layer, purpose)
        if kind == "text":
            cell.add(gdstk.Label(what, tuple(xy * NM), layer=l, texttype=d))
        else:
            cell.add(gdstk.rectangle(*_box(xy), layer=l, datatype=d))
    return lib


def write_gds(dsn, path):
    """Write the design to a GDS file."""
    to_library(dsn).write_gds(str(path))
