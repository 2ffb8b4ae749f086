"""npc over a cell's poly contacts, and its measures against the rules that shape it.

Rects are ((x0, y0), (x1, y1)) in nm with x0 < x1 and y0 < y1; any other
shape is an error, never a distance.  npc rects may touch or overlap: the
rules hold for their union.
"""

import gdstk

from ..tech.rules import rule
from .island import gap, nearer, _check

ENCL = rule("npc_encl_polylicon")  # the kit cells' enclosure of a poly licon
WIDTH = rule("npc_width")  # npc.1
SPACE = rule("npc_space")  # npc.2
GATE_SPACE = rule("npc_space_gate")  # npc.4
LICON_SPACE = rule("licon_diff_space_npc")  # licon.4
SLACK = 0.5  # nm: an opening or closing by half a rule less this keeps a part exactly the rule wide


def _join(boxes):
    """Boxes closer than npc.2 joined into their bounding box, until none is."""
    boxes = list(boxes)
    joined = True
    while joined:
        joined = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                if gap(boxes[i], boxes[j]) < SPACE:
                    a, b = boxes[i], boxes.pop(j)
                    boxes[i] = ((min(a[0][0], b[0][0]), min(a[0][1], b[0][1])),
                                (max(a[1][0], b[1][0]), max(a[1][1], b[1][1])))
                    joined = True
                    break
            if joined:
                break
    return boxes


def _hole(box, gate):
    """The square npc.4 round a gate, run on to the box's edge on a side
    where the npc left beside it would be under npc.1."""
    (bx0, by0), (bx1, by1) = box
    (gx0, gy0), (gx1, gy1) = gate
    x0, y0, x1, y1 = gx0 - GATE_SPACE, gy0 - GATE_SPACE, gx1 + GATE_SPACE, gy1 + GATE_SPACE
    x0 = min(x0, bx0) if x0 - bx0 < WIDTH else x0
    y0 = min(y0, by0) if y0 - by0 < WIDTH else y0
    x1 = max(x1, bx1) if bx1 - x1 < WIDTH else x1
    y1 = max(y1, by1) if by1 - y1 < WIDTH else y1
    return (x0, y0), (x1, y1)


def _cut(piece, hole):
    """piece less hole, as at most four rects: the bands below and above
    the hole, and the parts beside it."""
    (px0, py0), (px1, py1) = piece
    (hx0, hy0), (hx1, hy1) = hole
    if hx0 >= px1 or hx1 <= px0 or hy0 >= py1 or hy1 <= py0:
        return [piece]
    y0, y1 = max(py0, hy0), min(py1, hy1)
    out = [((px0, py0), (px1, hy0)), ((px0, hy1), (px1, py1)), ((px0, y0), (hx0, y1)), ((hx1, y0), (px1, y1))]
    return [r for r in out if r[0][0] < r[1][0] and r[0][1] < r[1][1]]


def draw(pads, gates, width):
    """npc rects over the poly contacts: the kit cells' enclosure round each
    licon of pads; boxes closer than npc.2 joined; one within npc.2 of a
    side edge run to it, as the kit's cells' npc does, so that a
    neighbour's npc meets it instead of facing it.  width: the cell's.

    A joined box can reach over a gate that no contact of its own stands
    beside, so npc.4 round every gate is cut out of it; the measures then
    decide whether what is left keeps the rules."""
    e = ENCL
    boxes = _join([((x0 - e, y0 - e), (x1 + e, y1 + e)) for (x0, y0), (x1, y1) in map(_check, pads)])
    boxes = [((0 if x0 < SPACE else x0, y0), (width if width - x1 < SPACE else x1, y1))
             for (x0, y0), (x1, y1) in boxes]
    out = []
    for box in boxes:
        pieces = [box]
        for g in map(_check, gates):
            hole = _hole(box, g)
            pieces = [q for p in pieces for q in _cut(p, hole)]
        out += pieces
    return out


def gates(diffs, polys):
    """Every diffusion rect's overlap with a poly rect: the gates."""
    out = set()
    for (dx0, dy0), (dx1, dy1) in map(_check, diffs):
        for (px0, py0), (px1, py1) in map(_check, polys):
            x0, y0, x1, y1 = max(dx0, px0), max(dy0, py0), min(dx1, px1), min(dy1, py1)
            if x0 < x1 and y0 < y1:
                out.add(((x0, y0), (x1, y1)))
    return sorted(out)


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
        for d, g in nearer(r, gates, GATE_SPACE):
            out.append(f"npc {r} is {d:.1f} from the gate {g}, under npc.4's {GATE_SPACE}")
        for d, c in nearer(r, licons, LICON_SPACE):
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
