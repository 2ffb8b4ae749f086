"""Measures of a cell's npc against the rules that shape it.

Rects are ((x0, y0), (x1, y1)) in nm with x0 < x1 and y0 < y1; any other
shape is an error, never a distance.  npc rects may touch or overlap: the
rules hold for their union.
"""

import gdstk

from ..tech.rules import rule
from .island import gap, _check

ENCL = rule("npc_encl_polylicon")  # the kit cells' enclosure of a poly licon
WIDTH = rule("npc_width")  # npc.1
SPACE = rule("npc_space")  # npc.2
GATE_SPACE = rule("npc_space_gate")  # npc.4
LICON_SPACE = rule("licon_diff_space_npc")  # licon.4
SLACK = 0.5  # nm: an opening or closing by half a rule less this keeps a part exactly the rule wide


def _region(rects):
    return gdstk.boolean([gdstk.rectangle(*r) for r in rects], [], "or")


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((round(x0), round(y0)), (round(x1), round(y1)))


def _left(a, b):
    """Parts of a outside b larger than the float dust of an offset."""
    return [q for q in gdstk.boolean(a, b, "not") if q.area() > 1]


def problems(npc, pads, gates, licons):
    """Every rule the npc breaks, as text naming the rule; empty when it keeps all.

    npc: the npc rects; pads: the poly contacts' licons; gates: diffusion
    under poly; licons: the diffusion and tap licons."""
    for r in list(npc) + list(pads) + list(gates) + list(licons):
        _check(r)
    out = []
    if not npc:
        out.append("no npc")
    if not pads:
        out.append("no poly contact")
    if not gates:
        out.append("no gate to measure npc.4 against")
    if out:
        return out
    region = _region(npc)
    for (x0, y0), (x1, y1) in pads:
        need = gdstk.rectangle((x0 - ENCL, y0 - ENCL), (x1 + ENCL, y1 + ENCL))
        if _left([need], region):
            out.append(f"poly licon {((x0, y0), (x1, y1))} is not {ENCL} inside npc")
    for r in npc:
        for g in gates:
            d = gap(r, g)
            if d < GATE_SPACE:
                out.append(f"npc {r} is {d:.1f} from the gate {g}, under npc.4's {GATE_SPACE}")
        for c in licons:
            d = gap(r, c)
            if d < LICON_SPACE:
                out.append(f"npc {r} is {d:.1f} from the diffusion licon {c}, under licon.4's {LICON_SPACE}")
    # npc.1: what an opening by half the width takes away is narrower
    h = WIDTH / 2 - SLACK
    opened = gdstk.offset(gdstk.offset(region, -h, join="miter"), h, join="miter")
    for q in _left(region, opened):
        out.append(f"npc at {_box(q)} is narrower than npc.1's {WIDTH}")
    # npc.2: a notch or gap that a closing fills, and pieces apart corner to corner
    h = SPACE / 2 - SLACK
    closed = gdstk.offset(gdstk.offset(region, h, join="miter"), -h, join="miter")
    for q in _left(closed, region):
        out.append(f"npc leaves a notch or gap at {_box(q)} under npc.2's {SPACE}")
    owner = [next(k for k, p in enumerate(region) if p.contain(((x0 + x1) / 2, (y0 + y1) / 2)))
             for (x0, y0), (x1, y1) in npc]
    for i, a in enumerate(npc):
        for j in range(i + 1, len(npc)):
            d = gap(a, npc[j])
            if owner[i] != owner[j] and d < SPACE:
                out.append(f"npc {a} and {npc[j]} are {d:.1f} apart, under npc.2's {SPACE}")
    return out
