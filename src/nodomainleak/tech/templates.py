"""laygo2 templates for SKY130: nmos, pmos (hvt), ntap, and the contacts
licon (poly), mcon and via1.

Every template draws in nm on the 5 nm manufacturing grid.  A MOS template's
local x = 0 is the centre of its left source/drain column; columns follow
at SITE_W, gates sit half-way between.  y is the cell's own y: the pull-down
diffusion starts at NDIFF_BOTTOM, the pull-up diffusion ends at PDIFF_TOP.
"""

import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lph
import laygo2.object.template as ltp

from . import row
from .rules import rule, on_grid

LICON = rule("licon_size")
HALF_LICON = LICON // 2  # 85
END_EXT = HALF_LICON + rule("diff_encl_licon_1dir")  # 145: diffusion past an end column (licon.5c)


def _rect(xy, layer, purpose="drawing", netname=None):
    return lph.Rect(xy=np.array(xy), layer=[layer, purpose], netname=netname)


def _check_grid(*values):
    for v in values:
        if not on_grid(v):
            raise ValueError(f"{v} nm is off the 5 nm grid (x.1b)")


def mos_elements(kind, w, l, gate_to, contacts, ends=(True, True)):
    """Rects of one transistor of width w and length l (nm), one finger.

    kind: "nmos" or "pmos"; gate_to: y where the gate poly ends towards the
    middle band (it meets the poly contact there); contacts: a pair of
    (netname, [(y0, y1), ...]) for the left and right columns, each window
    a licon's y span, or None for a column without contact.  ends: whether
    the left and right columns end the diffusion (licon.5c: 0.06 past the
    licon); a shared column stops at its centre, so a wider neighbour's
    diffusion never reaches the narrower one's gate (poly.4).
    """
    _check_grid(w, l, gate_to)
    if w < 420:
        raise ValueError(f"W {w} nm is under 420 nm, the models' smallest bin")
    wmax = row.NDIFF_MAX_W if kind == "nmos" else row.PDIFF_MAX_W
    if w > wmax:
        raise ValueError(f"{kind} W {w} nm is over the row band's {wmax} nm")
    if l < rule("poly_width"):
        raise ValueError(f"L {l} nm is under poly.1a")
    if kind == "nmos":
        y0, y1 = row.NDIFF_BOTTOM, row.NDIFF_BOTTOM + w
        gy0, gy1 = y0 - rule("poly_endcap"), gate_to
    else:
        y0, y1 = row.PDIFF_TOP - w, row.PDIFF_TOP
        gy0, gy1 = gate_to, y1 + rule("poly_endcap")
    pitch = row.SITE_W
    # the left poly edge is put on the 5 nm grid and the right one follows
    # from L, so an odd L stays on the grid (design review R13); the gate is
    # centred within 2.5 nm.  licon.11 on both sides bounds L at 180.
    gx0 = (pitch // 2 - l // 2) // 5 * 5
    if gx0 < HALF_LICON + rule("licon_space_gate") or gx0 + l > pitch - HALF_LICON - rule("licon_space_gate"):
        raise ValueError(f"L {l} nm leaves no licon.11 room at a {pitch} nm gate pitch")
    els = {
        "diff": _rect([[-END_EXT if ends[0] else 0, y0], [pitch + (END_EXT if ends[1] else 0), y1]], "diff"),
        "gate": _rect([[gx0, gy0], [gx0 + l, gy1]], "poly"),
    }
    for side, (col_x, spec) in enumerate(zip((0, pitch), contacts)):
        if spec is None:
            continue
        net, windows = spec
        for i, (cy0, cy1) in enumerate(windows):
            if cy0 < y0 + rule("diff_encl_licon") or cy1 > y1 - rule("diff_encl_licon"):
                raise ValueError(f"licon {cy0}..{cy1} leaves the diffusion {y0}..{y1} (licon.5a)")
            els[f"licon{side}_{i}"] = _rect(
                [[col_x - HALF_LICON, cy0], [col_x + HALF_LICON, cy1]], "licon1", netname=net)
    return els, (y0, y1)


def _generator(cellname, elements, unit_size=(0, 0)):
    """A laygo2 generate function: a virtual instance of elements(params)."""
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return lph.VirtualInstance(
            name=name, xy=np.array([0, 0]), libname="nodomainleak", cellname=cellname,
            native_elements=elements(params or {}), shape=shape, pitch=pitch, transform=transform,
            unit_size=np.array(unit_size), pins=None)
    return generate


def _mos_generate(kind):
    return _generator(kind, lambda p: mos_elements(kind, p["w"], p["l"], p["gate_to"], p["contacts"],
                                                   p.get("ends", (True, True)))[0],
                      (row.SITE_W, row.CELL_H))


def _mos_bbox(params):
    return np.array([[0, 0], [row.SITE_W, row.CELL_H]])


def polycon_elements(x, y):
    """A poly contact centred at (x, y): licon, poly pad (licon.8, licon.8a)."""
    _check_grid(x, y)
    h = HALF_LICON
    ex = rule("poly_encl_licon")
    ey = rule("poly_encl_licon_1dir")
    return {
        "licon": _rect([[x - h, y - h], [x + h, y + h]], "licon1"),
        "pad": _rect([[x - h - ex, y - h - ey], [x + h + ex, y + h + ey]], "poly"),
    }


_polycon_generate = _generator("polycon", lambda p: polycon_elements(p.get("x", 0), p.get("y", 0)))



def mcon_elements(x, y, m1_x_ext=None, m1_y_ext=None):
    """An mcon at (x, y) with its met1 cover: 30 all round, 60 on one pair (m1.4, m1.5)."""
    h = rule("mcon_size") // 2
    ex = rule("m1_encl_mcon_2adj") if m1_x_ext is None else m1_x_ext
    ey = rule("m1_encl_mcon") if m1_y_ext is None else m1_y_ext
    return {
        "mcon": _rect([[x - h, y - h], [x + h, y + h]], "mcon"),
        "m1": _rect([[x - h - ex, y - h - ey], [x + h + ex, y + h + ey]], "met1"),
    }


_mcon_generate = _generator("mcon", lambda p: mcon_elements(p.get("x", 0), p.get("y", 0)))



def via1_elements(x, y):
    """A via (met1 to met2) at (x, y): 0.055 of met1 and met2 all round, 0.085
    on the x sides (via.4a, via.5a, m2.4, m2.5)."""
    _check_grid(x, y)
    h = rule("via_size") // 2
    out = {"via": _rect([[x - h, y - h], [x + h, y + h]], "via")}
    for layer, e, e2 in (("met1", rule("m1_encl_via"), rule("m1_encl_via_2adj")),
                         ("met2", rule("m2_encl_via"), rule("m2_encl_via_2adj"))):
        out[layer] = _rect([[x - h - e2, y - h - e], [x + h + e2, y + h + e]], layer)
    return out


_via1_generate = _generator("via1", lambda p: via1_elements(p.get("x", 0), p.get("y", 0)))



def ntap_elements(x0, x1, y0, y1, net):
    """An n-tap strip from (x0, y0) to (x1, y1) with a row of licons, nsdm around it.

    licons at licon pitch, 0.12 inside the tap's ends (licon.7) and 0.04
    inside its long sides (licon.5a).  Drawn for the shifters' LOWVDD island
    (a later issue); the clamps have no tap (the kit's tapvpwrvgnd_1 taps
    the rows).
    """
    _check_grid(x0, x1, y0, y1)
    ex, ey = rule("tap_encl_licon_1dir"), rule("diff_encl_licon")
    span = x1 - x0 - 2 * ex
    if span < LICON or y1 - y0 < LICON + 2 * ey:
        raise ValueError(f"tap {x0}..{x1} x {y0}..{y1} nm holds no licon (licon.7, licon.5a)")
    n = 1 + (span - LICON) // (LICON + rule("licon_space"))
    els = {"tap": _rect([[x0, y0], [x1, y1]], "tap")}
    e = rule("sdm_encl_diff")
    els["nsdm"] = _rect([[x0 - e, y0 - e], [x1 + e, y1 + e]], "nsdm")
    h = HALF_LICON
    cy = (y0 + y1) // 2 // 5 * 5
    start = x0 + ex + h + (span - LICON - (n - 1) * (LICON + rule("licon_space"))) // 2 // 5 * 5
    for i in range(n):
        cx = start + i * (LICON + rule("licon_space"))
        els[f"licon{i}"] = _rect([[cx - h, cy - h], [cx + h, cy + h]], "licon1", netname=net)
    return els


_ntap_generate = _generator("ntap", lambda p: ntap_elements(p["x0"], p["x1"], p["y0"], p["y1"], p.get("net")))



def load_templates():
    """The template library: nmos, pmos, ntap, polycon (licon on poly), mcon, via1."""
    tlib = ldb.TemplateLibrary(name="sky130_templates")
    zero = lambda params: np.array([[0, 0], [0, 0]])
    nopins = lambda params: None
    for kind in ("nmos", "pmos"):
        tlib.append(ltp.UserDefinedTemplate(
            name=kind, bbox_func=_mos_bbox, pins_func=nopins, generate_func=_mos_generate(kind)))
    tlib.append(ltp.UserDefinedTemplate(
        name="polycon", bbox_func=zero, pins_func=nopins, generate_func=_polycon_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="mcon", bbox_func=zero, pins_func=nopins, generate_func=_mcon_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="via1", bbox_func=zero, pins_func=nopins, generate_func=_via1_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="ntap", bbox_func=zero, pins_func=nopins, generate_func=_ntap_generate))
    return tlib
