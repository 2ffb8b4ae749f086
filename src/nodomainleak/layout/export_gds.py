"""gdstk exporter of laygo2 designs: the part of laygo2 this project replaces.

laygo2 0.6.9's own GDS exporter fails here: it imports gdspy, which it does
not declare; it never applies its scale, writes labels on layer 0 and drops
instance transforms (design review R2).  This exporter writes rects, pins
(on the pin purpose of their layer: li1 67/16), texts (labels: li1 67/5) of a
laygo2 Design, with every virtual instance (templates, vias) flattened,
in unit 1e-6 and precision 1e-9.  laygo2 coordinates are integer nm.
"""

import numpy as np
import gdstk
import laygo2.object.physical as lph
from laygo2.util.transform import Mt

from ..tech.layers import gds_layer

NM = 1e-3  # laygo2 unit (nm) in user units (um)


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


def flatten(dsn):
    """Every rect of a design as (layer, purpose, xy, netname), instances flattened."""
    out = []
    for r in dsn.rects.values():
        out.append((r.layer[0], r.layer[1], _rect_xy(r), r.netname))
    for vi in dsn.virtual_instances.values():
        m = Mt(vi.transform)
        shape = (1, 1) if vi.shape is None else tuple(int(v) for v in vi.shape)
        pitch = np.zeros(2) if vi.pitch is None else np.asarray(vi.pitch)
        for e in vi.native_elements.values():
            if not isinstance(e, lph.Rect):
                continue
            xy = _rect_xy(e)
            for ix in range(shape[0]):
                for iy in range(shape[1]):
                    # an instance array repeats its elements at its pitch
                    pts = np.array([m @ p for p in xy]) + vi.xy + pitch * [ix, iy]
                    out.append((e.layer[0], e.layer[1], pts, e.netname))
    return out


def to_library(dsn):
    """A gdstk library with one top cell holding the flattened design."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(dsn.cellname)
    for layer, purpose, xy, _ in flatten(dsn):
        l, d = gds_layer(layer, purpose)
        cell.add(gdstk.rectangle(*_box(xy), layer=l, datatype=d))
    for p in dsn.pins.values():
        name, _ = p.layer
        l, d = gds_layer(name, "pin")
        cell.add(gdstk.rectangle(*_box(p.xy), layer=l, datatype=d))
    for t in dsn.texts.values():
        l, d = gds_layer(*t.layer)
        cell.add(gdstk.Label(t.text, tuple(np.asarray(t.xy) * NM), layer=l, texttype=d))
    return lib


def write_gds(dsn, path):
    """Write the design to a GDS file."""
    to_library(dsn).write_gds(str(path))
