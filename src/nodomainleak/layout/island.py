"""Measures of the LOWVDD island against the rules that place it.

Architecture section 2 (LOWVDD island): the island's n-well lies in the
pull-down band between y 0.105 (diff/tap.9 over a flipped kit cell's n+ at
y -0.235 in the row below) and 1.26 (nwell.2a under the flipped row above's
well at 2.53), 1.46 from each cell side (a neighbour's well reaches 0.19 in),
at least nwell.1 wide and high, nwell.2a from every VPWR well part measured
corner to corner, diff/tap.9 from every n+ diffusion; its PMOS diffusion
lies diff/tap.8 inside it and under hvtp, hvtp.3 round each of its gates,
its tap inside it.

Rects are ((x0, y0), (x1, y1)) in nm with x0 < x1 and y0 < y1; any other
shape is an error, never a distance.
"""

import math

from ..tech import row
from ..tech.rules import rule

NWELL_W = rule("nwell_width")  # nwell.1
NWELL_SPACE = rule("nwell_space")  # nwell.2a, merged if less
NDIFF_SPACE = rule("ndiff_space_nwell")  # diff/tap.9
PDIFF_ENCL = rule("nwell_encl_pdiff")  # diff/tap.8
HVTP_ENCL = rule("hvtp_encl_gate")  # hvtp.3


def _check(rect):
    try:
        (x0, y0), (x1, y1) = rect
        ok = all(isinstance(v, (int, float)) for v in (x0, y0, x1, y1)) and x0 < x1 and y0 < y1
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise ValueError(f"not a rect ((x0, y0), (x1, y1)) with x0 < x1 and y0 < y1: {rect!r}")
    return rect


def gap(a, b):
    """Least distance between two rects, corner to corner where they lie
    diagonally apart (the rules are euclidian); 0 where they touch or overlap."""
    (ax0, ay0), (ax1, ay1) = _check(a)
    (bx0, by0), (bx1, by1) = _check(b)
    dx = max(bx0 - ax1, ax0 - bx1, 0)
    dy = max(by0 - ay1, ay0 - by1, 0)
    return math.hypot(dx, dy)


def least_gap(rect, others):
    """(distance, rect) of the nearest of others; no others is an error."""
    if not others:
        raise ValueError("no rects to measure against")
    return min(((gap(rect, o), o) for o in others), key=lambda t: t[0])


def nearer(rect, others, least):
    """(distance, rect) of each of others under least from rect, in their order."""
    return [(d, o) for d, o in ((gap(rect, o), o) for o in others) if d < least]


def within(inner, outer, margin=0):
    """True when inner lies inside outer with margin to spare on every side."""
    (ix0, iy0), (ix1, iy1) = _check(inner)
    (ox0, oy0), (ox1, oy1) = _check(outer)
    return ox0 + margin <= ix0 and oy0 + margin <= iy0 and ix1 <= ox1 - margin and iy1 <= oy1 - margin


def problems(island, width, wells, ndiffs, pdiffs, gates, hvtps, taps):
    """Every rule the island breaks, as text naming the rule; empty when it keeps all.

    width: the cell's; wells: the VPWR n-well parts; ndiffs: every n+
    diffusion of the cell; pdiffs: the island's PMOS diffusion; gates: its
    PMOS gates (diffusion under gate poly); hvtps: the hvtp rects; taps: the
    island's n-taps."""
    (x0, y0), (x1, y1) = _check(island)
    out = []
    bottom, top = row.ISLAND_Y
    if y0 < bottom:
        out.append(f"island bottom y {y0} under {bottom}: diff/tap.9 against a flipped kit cell's n+ in the row below")
    if y1 > top:
        out.append(f"island top y {y1} over {top}: nwell.2a against the flipped row above's well")
    edge = row.ISLAND_EDGE_MIN_X
    if x0 < edge or width - x1 < edge:
        out.append(f"island x {x0}..{x1} within {edge} of a side of 0..{width}: nwell.2a against a neighbour's well")
    if x1 - x0 < NWELL_W or y1 - y0 < NWELL_W:
        out.append(f"island {x1 - x0} x {y1 - y0} under nwell.1's {NWELL_W}")
    if not wells:
        out.append("no VPWR well part to measure the island against")
    for d, w in nearer(island, wells, NWELL_SPACE):
        out.append(f"VPWR well {w} is {d:.1f} from the island, under nwell.2a's {NWELL_SPACE}")
    for d, n in nearer(island, ndiffs, NDIFF_SPACE):
        out.append(f"n+ diffusion {n} is {d:.1f} from the island, under diff/tap.9's {NDIFF_SPACE}")
    if not pdiffs:
        out.append("no PMOS diffusion in the island")
    for p in pdiffs:
        if not within(p, island, PDIFF_ENCL):
            out.append(f"PMOS diffusion {p} is not diff/tap.8's {PDIFF_ENCL} inside the island")
        if not any(within(p, h) for h in hvtps):
            out.append(f"PMOS diffusion {p} lies under no hvtp (hvtp.1, hvtp.2: a pfet_01v8_hvt)")
    if not gates:
        out.append("no PMOS gate in the island")
    for g in gates:
        if not any(within(g, h, HVTP_ENCL) for h in hvtps):
            out.append(f"PMOS gate {g} lies in no hvtp with hvtp.3's {HVTP_ENCL} to spare on every side")
    if not taps:
        out.append("no n-tap in the island")
    for t in taps:
        if not within(t, island):
            out.append(f"n-tap {t} is not inside the island")
    return out
