"""laygo2 templates for SKY130: ntap and the contacts licon (poly), mcon
and via1.  The transistors' diffusion and gates are the row-cell
generator's (nodomainleak.layout.rowcell), which draws them from the
floorplan.

Every template draws in nm on the 5 nm manufacturing grid.
"""

import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lph
import laygo2.object.template as ltp

from .rules import rule, on_grid

LICON = rule("licon_size")
HALF_LICON = LICON // 2  # 85


def _rect(xy, layer, purpose="drawing", netname=None):
    return lph.Rect(xy=np.array(xy), layer=[layer, purpose], netname=netname)


def _check_grid(*values):
    for v in values:
        if not on_grid(v):
            raise ValueError(f"{v} nm is off the 5 nm grid (x.1b)")


def _generator(cellname, elements, unit_size=(0, 0)):
    """A laygo2 generate function: a virtual instance of elements(params)."""
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return lph.VirtualInstance(
            name=name, xy=np.array([0, 0]), libname="nodomainleak", cellname=cellname,
            native_elements=elements(params or {}), shape=shape, pitch=pitch, transform=transform,
            unit_size=np.array(unit_size), pins=None)
    return generate


def polycon_elements(x, y, along="y"):
    """A poly contact centred at (x, y): licon, and a poly pad 0.05 past it
    (licon.8), 0.08 past it along x or y (licon.8a)."""
    _check_grid(x, y)
    if along not in ("x", "y"):
        raise ValueError(f"a poly pad reaches 0.08 past its licon along x or y, not {along!r}")
    h = HALF_LICON
    ex, ey = rule("poly_encl_licon"), rule("poly_encl_licon_1dir")
    if along == "x":
        ex, ey = ey, ex
    return {
        "licon": _rect([[x - h, y - h], [x + h, y + h]], "licon1"),
        "pad": _rect([[x - h - ex, y - h - ey], [x + h + ex, y + h + ey]], "poly"),
    }


_polycon_generate = _generator("polycon", lambda p: polycon_elements(p.get("x", 0), p.get("y", 0),
                                                                     p.get("along", "y")))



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



def ntap_elements(x0, x1, y0, y1, net, along="x"):
    """An n-tap strip from (x0, y0) to (x1, y1) with a row of licons, nsdm around it.

    licons at licon pitch along x (or along y), 0.12 inside the tap's ends
    (licon.7) and 0.04 inside its long sides (licon.5a).  The shifters'
    LOWVDD island holds one, its licons along y; the clamps have no tap
    (the kit's tapvpwrvgnd_1 taps the rows).
    """
    _check_grid(x0, x1, y0, y1)
    if along not in ("x", "y"):
        raise ValueError(f"a tap's licons run along x or y, not {along!r}")
    ex, ey = rule("tap_encl_licon_1dir"), rule("diff_encl_licon")
    length, side = (x1 - x0, y1 - y0) if along == "x" else (y1 - y0, x1 - x0)
    span = length - 2 * ex
    if span < LICON or side < LICON + 2 * ey:
        raise ValueError(f"tap {x0}..{x1} x {y0}..{y1} nm holds no licon (licon.7, licon.5a)")
    pitch = LICON + rule("licon_space")
    n = 1 + (span - LICON) // pitch
    els = {"tap": _rect([[x0, y0], [x1, y1]], "tap")}
    e = rule("sdm_encl_diff")
    els["nsdm"] = _rect([[x0 - e, y0 - e], [x1 + e, y1 + e]], "nsdm")
    h = HALF_LICON
    start0 = (x0 if along == "x" else y0) + ex + h + (span - LICON - (n - 1) * pitch) // 2 // 5 * 5
    mid = ((y0 + y1) if along == "x" else (x0 + x1)) // 2 // 5 * 5
    for i in range(n):
        c = start0 + i * pitch
        cx, cy = (c, mid) if along == "x" else (mid, c)
        els[f"licon{i}"] = _rect([[cx - h, cy - h], [cx + h, cy + h]], "licon1", netname=net)
    return els


_ntap_generate = _generator("ntap", lambda p: ntap_elements(p["x0"], p["x1"], p["y0"], p["y1"], p.get("net"),
                                                            p.get("along", "x")))



def load_templates():
    """The template library: ntap, polycon (licon on poly), mcon, via1."""
    tlib = ldb.TemplateLibrary(name="sky130_templates")
    zero = lambda params: np.array([[0, 0], [0, 0]])
    nopins = lambda params: None
    tlib.append(ltp.UserDefinedTemplate(
        name="polycon", bbox_func=zero, pins_func=nopins, generate_func=_polycon_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="mcon", bbox_func=zero, pins_func=nopins, generate_func=_mcon_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="via1", bbox_func=zero, pins_func=nopins, generate_func=_via1_generate))
    tlib.append(ltp.UserDefinedTemplate(
        name="ntap", bbox_func=zero, pins_func=nopins, generate_func=_ntap_generate))
    return tlib
