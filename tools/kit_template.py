"""Read the row template and the design rules from the kit's own files.

    .venv/bin/python tools/kit_template.py [--json]

(from the project folder; the venv's python has the nodomainleak package
installed, which `make venv` does) prints every number of the row template
as the kit draws it (from the sky130_fd_sc_hd GDS, cell LEF and tech LEF),
the LOWVDD island edges that follow from them, and the value of every "mr",
"lydrc" and "magic" rule as the rule files state it: those of
nodomainleak.tech.rules, which the generators use, and those of STUDY_RULES
below, which only this study reads.  Lengths are printed in um (nm in
--json).  Nothing has a default: a missing file, cell, layer or rule, or a
rule line that cannot be parsed, exits non-zero with its reason.

Rule files:
  mr     $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc: every
         `.output("NAME", "NAME : text : VALUEum")` line of NAME; the number
         in the check call before `.output` (`.width(0.84, euclidian)`,
         `with_area(nil, 0.0561)`) must equal the message's.  Where NAME's own
         lines carry no number (via.1a: "should be rectangular"), the deck's
         lettered sub-checks NAME_a, NAME_b, ... give it.  All lines agree.
  lydrc  $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc, the kit's
         other KLayout deck, read as mr: for the rules sky130A_mr.drc has
         not (hvtp.3 and npc.4, which the deck runs only with its FEOL group
         on).
  magic  $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, drc section: every
         statement whose message ends in "(NAME)".  Magic has one statement
         per device family; the one taken is the one whose every layer list
         names a type this project draws outside areaid.standardc (nfet for
         sky130_fd_pr__nfet_01v8, pfethvt for sky130_fd_pr__pfet_01v8_hvt,
         ndiff, pdiff, ndc, pdc, pc, poly, nwell, ...); MV (mv*), SRAM
         (npd, npass, ppu), SONOS and the standard-cell types scnfet/scpfet*
         are left out.  Where the standard-cell types give another number
         (licon.11) it is printed as well.  Type names are compared by the
         first name of their line in the types section (m1, met1 -> metal1)
         after the aliases section is expanded.  Rule units are Magic's
         lambda (cifoutput scalefactor, nm) over the drc scalefactor.
"""

import argparse
import json
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

from nodomainleak.tech import rules
from nodomainleak.tech.layers import gds_layer

INV = "sky130_fd_sc_hd__inv_1"
ISO = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
LOGIC_CELLS = (INV, ISO)  # cells with devices: implants, diffusion, pins
ALL_CELLS = (INV, ISO, TAP)  # cells every row edge is read from

# Rules that only this study reads, in nm, as nodomainleak.tech.rules holds
# the generators' (same fields, same sources).  The island rules (nwell.1,
# nwell.2a, diff/tap.8, diff/tap.9) are in nodomainleak.tech.rules, read by
# the shifter generator's island measures (nodomainleak.layout.island);
# tests/test_kit_template.py holds every entry to its rule file or to inv_1.
Rule = rules.Rule
STUDY_RULES = {
    # wells and implants
    "hvtp_width": Rule(380, "hvtp.1", "mr", "min. hvtp width"),
    "hvtp_space": Rule(380, "hvtp.2", "mr", "min. hvtp spacing"),
    "sdm_width": Rule(380, "nsdm.2/psdm.2", "mr", "min. nsdm/psdm width in periphery"),
    "sdm_space": Rule(380, "nsdm.1/psdm.1", "mr", "min. nsdm/psdm spacing in periphery"),
    # diffusion and poly
    "diff_width": Rule(150, "difftap.1", "mr", "min. diff width"),
    # metal 1, via and metal 2
    "mcon_space": Rule(190, "ct.2", "mr", "min. mcon spacing"),
    "m1_area": Rule(83000, "m1.6", "mr", "min. m1 area (nm2)"),
    "via_space": Rule(170, "via.2", "mr", "min. via spacing"),
    "m2_space": Rule(140, "m2.2", "mr", "min. m2 spacing"),
}

KitFiles = namedtuple("KitFiles", "gds lef techlef mr lydrc magic")


class KitError(Exception):
    """A kit file, cell, layer or rule that cannot be read."""


def kit_files(pdk_root=None):
    """Paths of the kit files read here, under $PDK_ROOT/sky130A."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it names the folder holding sky130A")
    kit = Path(root) / "sky130A"
    lib = kit / "libs.ref" / "sky130_fd_sc_hd"
    tech = kit / "libs.tech"
    return KitFiles(
        gds=lib / "gds" / "sky130_fd_sc_hd.gds",
        lef=lib / "lef" / "sky130_fd_sc_hd.lef",
        techlef=lib / "techlef" / "sky130_fd_sc_hd__nom.tlef",
        mr=tech / "klayout" / "drc" / "sky130A_mr.drc",
        lydrc=tech / "klayout" / "drc" / "sky130A.lydrc",
        magic=tech / "magic" / "sky130A.tech",
    )


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def nm(um):
    """A length in um (float) as integer nm on the kit's grid."""
    return int(round(um * 1000))


def _fmt_layer(pair):
    return f"{pair[0]}/{pair[1]}"


# ---------------------------------------------------------------- LEF


def read_site(techlef):
    """(width, height) in nm of SITE unithd in the kit's tech LEF."""
    m = re.search(r"^SITE unithd\b(.*?)^END unithd", _text(techlef), re.S | re.M)
    if not m:
        raise KitError(f"no SITE unithd in {techlef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size:
        raise KitError(f"SITE unithd has no SIZE in {techlef}")
    return nm(float(size.group(1))), nm(float(size.group(2)))


def read_grid(techlef):
    """MANUFACTURINGGRID of the tech LEF, nm."""
    m = re.search(r"^MANUFACTURINGGRID\s+([\d.]+)", _text(techlef), re.M)
    if not m:
        raise KitError(f"no MANUFACTURINGGRID in {techlef}")
    return nm(float(m.group(1)))


def read_tracks(techlef, layer):
    """(x offset, y offset, x pitch, y pitch) in nm of a routing layer."""
    m = re.search(rf"^LAYER {layer}\b(.*?)^END {layer}\b", _text(techlef), re.S | re.M)
    if not m:
        raise KitError(f"no LAYER {layer} in {techlef}")
    pitch = re.search(r"^\s*PITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", m.group(1), re.M)
    offset = re.search(r"^\s*OFFSET\s+([\d.]+)(?:\s+([\d.]+))?\s*;", m.group(1), re.M)
    if not pitch or not offset:
        raise KitError(f"LAYER {layer} in {techlef} has no PITCH or OFFSET")
    px, py = pitch.group(1), pitch.group(2) or pitch.group(1)
    ox, oy = offset.group(1), offset.group(2) or offset.group(1)
    return nm(float(ox)), nm(float(oy)), nm(float(px)), nm(float(py))


def read_macro_size(lef, cell):
    """(width, height) in nm of a MACRO's SIZE in the cell LEF."""
    m = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", _text(lef), re.S | re.M)
    if not m:
        raise KitError(f"cell {cell} missing from {lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size or not re.search(r"^\s*SITE unithd ;", m.group(1), re.M):
        raise KitError(f"MACRO {cell} in {lef} has no SIZE or is not on SITE unithd")
    return nm(float(size.group(1))), nm(float(size.group(2)))


# ---------------------------------------------------------------- GDS


def read_cells(gds, names):
    """The named cells of the kit GDS, by name."""
    gds = Path(gds)
    if not gds.is_file():
        raise KitError(f"kit file missing: {gds}")
    library = gdstk.read_gds(str(gds))
    if abs(library.unit - 1e-6) > 1e-12:
        raise KitError(f"{gds}: user unit {library.unit}, expected 1e-6 m")
    found = {c.name: c for c in library.cells}
    missing = [n for n in names if n not in found]
    if missing:
        raise KitError(f"cell(s) missing from {gds}: {', '.join(missing)}")
    return {n: found[n] for n in names}


def polygons(cell, name, purpose="drawing"):
    """Polygons (paths included: the kit draws met1 rails as paths) on a layer."""
    layer, datatype = gds_layer(name, purpose)
    polys = cell.get_polygons(include_paths=True, depth=None, layer=layer, datatype=datatype)
    if not polys:
        raise KitError(f"{cell.name} has nothing on {name}/{purpose} ({layer}/{datatype})")
    return polys


def box(poly):
    """Bounding box (x0, y0, x1, y1) in nm."""
    (x0, y0), (x1, y1) = poly.bounding_box()
    return nm(x0), nm(y0), nm(x1), nm(y1)


def layer_box(cell, name, purpose="drawing"):
    """Bounding box of everything on a layer, nm."""
    boxes = [box(p) for p in polygons(cell, name, purpose)]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def full_width_strips(cell, name, width):
    """y spans (nm) where the layer covers the whole cell width 0..W.

    The rails are the lowest and highest strip; a cell's li1 rail may be
    merged with its own li1 (inputiso0p_1), so bounding boxes do not do.
    """
    polys = gdstk.boolean(polygons(cell, name), [], "or")
    ys = sorted({nm(y) for p in polys for y in p.points[:, 1]})
    strips = []
    for ya, yb in zip(ys, ys[1:]):
        slab = gdstk.rectangle((0, ya / 1000), (width / 1000, yb / 1000))
        cover = sum(p.area() for p in gdstk.boolean(slab, polys, "and"))
        if abs(cover - slab.area()) < 1e-9:
            if strips and strips[-1][1] == ya:
                strips[-1] = (strips[-1][0], yb)
            else:
                strips.append((ya, yb))
    if len(strips) < 2:
        raise KitError(f"{cell.name}: no two full-width {name} rails")
    return strips


def rail_mcon_x(cell, rail_y):
    """x centres (nm) of the mcons inside a rail's li1 span."""
    xs = []
    for b in (box(p) for p in polygons(cell, "mcon")):
        if rail_y[0] <= b[1] and b[3] <= rail_y[1]:
            xs.append((b[0] + b[2]) // 2)
    if not xs:
        raise KitError(f"{cell.name}: no mcon on the rail y {rail_y}")
    return sorted(xs)


def _covered_by(point, polys):
    return any(gdstk.inside([point], p)[0] for p in polys)


def diffusion_boxes(cell):
    """(n boxes, p boxes): diff 65/20 under nsdm and under psdm, nm."""
    nsdm, psdm = polygons(cell, "nsdm"), polygons(cell, "psdm")
    n, p = [], []
    for poly in polygons(cell, "diff"):
        b = box(poly)
        centre = ((b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000)
        if _covered_by(centre, nsdm):
            n.append(b)
        elif _covered_by(centre, psdm):
            p.append(b)
        else:
            raise KitError(f"{cell.name}: diffusion {b} under neither nsdm nor psdm")
    if not n or not p:
        raise KitError(f"{cell.name}: no n- or no p-diffusion")
    return n, p


def _rectangle(cell, name):
    polys = polygons(cell, name)
    if len(polys) != 1 or len(polys[0].points) != 4:
        raise KitError(f"{cell.name}: {name} is not one rectangle")
    return box(polys[0])


def enclosure(outer, inner):
    """Least distance from an inner box's edges out to an outer box's, nm."""
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def poly_licon(cell):
    """The one licon on poly and off diffusion (the gate contact), nm."""
    polys, diffs = polygons(cell, "poly"), polygons(cell, "diff")
    found = []
    for b in (box(p) for p in polygons(cell, "licon1")):
        centre = ((b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000)
        if _covered_by(centre, polys) and not _covered_by(centre, diffs):
            found.append(b)
    if len(found) != 1:
        raise KitError(f"{cell.name}: {len(found)} poly licons, expected one")
    return found[0]


def pin_layers(cell):
    """{pin class: (label layer, pin-shape layers, [(text, origin)])}.

    A label's pin shape is a datatype-16 shape under its origin on the
    label's own layer; failing that (VNB: a pwell label on 64/59), one on a
    layer that carries no label of the cell (the pwell pin 122/16).
    """
    power = {"VPWR": "power", "VGND": "power", "VPB": "VPB", "VNB": "VNB"}
    labels = [l for l in cell.labels if (l.layer, l.texttype) != (83, 44)]  # 83/44: cell name text
    label_layers = {l.layer for l in labels}
    pins = [(p.layer, box(p)) for p in cell.get_polygons(include_paths=True) if p.datatype == 16]
    classes = {}
    for label in labels:
        at = (nm(label.origin[0]), nm(label.origin[1]))
        under = {layer for layer, b in pins if b[0] <= at[0] <= b[2] and b[1] <= at[1] <= b[3]}
        own = {x for x in under if x == label.layer} or {x for x in under if x not in label_layers}
        entry = classes.setdefault(power.get(label.text, "signal"), [set(), set(), []])
        entry[0].add((label.layer, label.texttype))
        entry[1].update((x, 16) for x in own)
        entry[2].append((label.text, at))
    for kind, (texts, _, _) in classes.items():
        if len(texts) != 1:
            raise KitError(f"{cell.name}: {kind} labels on several layers {sorted(texts)}")
    return {k: (next(iter(v[0])), tuple(sorted(v[1])), v[2]) for k, v in classes.items()}


# ---------------------------------------------------------------- the template


Reading = namedtuple("Reading", "value where")


def _agree(what, per_cell):
    """The one value all cells give, or an error naming each cell's."""
    values = set(per_cell.values())
    if len(values) != 1:
        shown = ", ".join(f"{_name(c)} {v}" for c, v in per_cell.items())
        raise KitError(f"the kit's cells disagree on {what}: {shown}")
    return values.pop()


def _name(key):
    """A cell name without the library prefix; (cell, rail) keys too."""
    if isinstance(key, tuple):
        return " ".join(_name(k) for k in key)
    return key.split("__")[-1]


def _short(cells):
    return ", ".join(_name(c) for c in cells)


def read_template(files):
    """Every row-template number of the kit, {key: Reading}; nm."""
    out = {}
    site_w, site_h = read_site(files.techlef)
    out["site.width"] = Reading(site_w, "techlef SITE unithd SIZE")
    out["site.height"] = Reading(site_h, "techlef SITE unithd SIZE")
    out["grid"] = Reading(read_grid(files.techlef), "techlef MANUFACTURINGGRID")
    for layer in ("li1", "met1", "met2"):
        out[f"{layer}.tracks"] = Reading(read_tracks(files.techlef, layer),
                                         f"techlef LAYER {layer} OFFSET x y, PITCH x y")

    cells = read_cells(files.gds, ALL_CELLS)
    size = {c: read_macro_size(files.lef, c) for c in ALL_CELLS}
    height = _agree("cell height", {c: s[1] for c, s in size.items()})
    out["cell.height"] = Reading(height, f"LEF SIZE of {_short(ALL_CELLS)}")
    for c in ALL_CELLS:
        w = size[c][0]
        if w % site_w:
            raise KitError(f"{c}: width {w} nm is no multiple of the site {site_w} nm")
        out[f"cell.{_name(c)}.width"] = Reading(w, "LEF SIZE")
    widths = {c: s[0] for c, s in size.items()}
    _read_frame(out, cells, widths)
    _read_rails(out, cells, widths)
    _read_wells(out, cells, widths)
    _read_devices(out, cells)
    _read_pins(out, cells)
    return out


def _read_frame(out, cells, widths):
    """Boundary and standard-cell marker, both over (0,0)-(W,H)."""
    height = out["cell.height"].value
    for name, purpose, where in (("boundary", "drawing", LOGIC_CELLS),
                                 ("areaid.standardc", "drawing", ALL_CELLS)):
        pair = _fmt_layer(gds_layer(name, purpose))
        for c in where:
            if layer_box(cells[c], name, purpose) != (0, 0, widths[c], height):
                raise KitError(f"{c}: {name} {pair} is not (0,0)-(W,H)")
        out[f"{name}.layer"] = Reading(pair, f"over (0,0)-(W,H) in {_short(where)}")
    prb = gds_layer("prBoundary", "boundary")
    drawn = [c for c in ALL_CELLS if cells[c].get_polygons(layer=prb[0], datatype=prb[1])]
    out["prBoundary.cells"] = Reading(_short(drawn) or "none", f"cells drawing {_fmt_layer(prb)}")
    bound = gds_layer("boundary")
    tap_bound = bool(cells[TAP].get_polygons(layer=bound[0], datatype=bound[1]))
    out["boundary.tapvpwrvgnd_1"] = Reading("drawn" if tap_bound else "none", "236/0 in the tap cell")


def _read_rails(out, cells, widths):
    """Rails (lowest and highest full-width strip) and their mcons."""
    for layer in ("met1", "li1"):
        strips = {c: full_width_strips(cells[c], layer, widths[c]) for c in ALL_CELLS}
        out[f"{layer}.VGND.y"] = Reading(_agree(f"{layer} VGND rail", {c: s[0] for c, s in strips.items()}),
                                         f"full-width {layer} strip, {_short(ALL_CELLS)}")
        out[f"{layer}.VPWR.y"] = Reading(_agree(f"{layer} VPWR rail", {c: s[-1] for c, s in strips.items()}),
                                         f"full-width {layer} strip, {_short(ALL_CELLS)}")
    first, pitch = {}, {}
    for c in ALL_CELLS:
        for rail in ("VGND", "VPWR"):
            xs = rail_mcon_x(cells[c], out[f"li1.{rail}.y"].value)
            steps = {b - a for a, b in zip(xs, xs[1:])} or {out["site.width"].value}
            if len(steps) != 1:
                raise KitError(f"{c}: {rail} mcons at uneven pitch {xs}")
            first[(c, rail)], pitch[(c, rail)] = xs[0], steps.pop()
    out["mcon.rail.x0"] = Reading(_agree("rail mcon x0", first),
                                  f"first rail mcon centre, {_short(ALL_CELLS)}")
    out["mcon.rail.pitch"] = Reading(_agree("rail mcon pitch", pitch),
                                     f"rail mcon centre step, {_short(ALL_CELLS)}")


def _read_wells(out, cells, widths):
    """n-well and hvtp (alike in all three cells), implants (in the logic cells), npc."""
    nwell = {c: layer_box(cells[c], "nwell") for c in ALL_CELLS}
    out["nwell.y"] = Reading(_agree("nwell y", {c: (b[1], b[3]) for c, b in nwell.items()}),
                             f"nwell 64/20 box, {_short(ALL_CELLS)}")
    over = {}
    for c, b in nwell.items():
        left, right = -b[0], b[2] - widths[c]
        if left != right:
            raise KitError(f"{c}: nwell overhangs {left} left, {right} right")
        over[c] = left
    out["nwell.x_overhang"] = Reading(_agree("nwell overhang", over),
                                      f"nwell 64/20 box past 0 and W, {_short(ALL_CELLS)}")
    for name, where in (("hvtp", ALL_CELLS), ("psdm", LOGIC_CELLS), ("nsdm", LOGIC_CELLS)):
        boxes = {c: layer_box(cells[c], name) for c in where}
        for c, b in boxes.items():
            if (b[0], b[2]) != (0, widths[c]):
                raise KitError(f"{c}: {name} spans x {b[0]}..{b[2]}, not 0..W")
        pair = _fmt_layer(gds_layer(name))
        out[f"{name}.y"] = Reading(_agree(f"{name} y", {c: (b[1], b[3]) for c, b in boxes.items()}),
                                   f"{name} {pair} box (x 0..W), {_short(where)}")
    out["npc.y"] = Reading(layer_box(cells[INV], "npc")[1::2], "npc 95/20 box, inv_1")


def _read_devices(out, cells):
    """Diffusion and poly edges, the gate contact, and inv_1's implant practice."""
    n_edge, p_edge = {}, {}
    for c in LOGIC_CELLS:
        n, p = diffusion_boxes(cells[c])
        n_edge[c] = (min(b[1] for b in n), max(b[3] for b in n))
        p_edge[c] = (min(b[1] for b in p), max(b[3] for b in p))
    out["ndiff.bottom"] = Reading(_agree("n-diffusion bottom", {c: e[0] for c, e in n_edge.items()}),
                                  f"lowest n-diffusion edge, {_short(LOGIC_CELLS)}")
    out["pdiff.top"] = Reading(_agree("p-diffusion top", {c: e[1] for c, e in p_edge.items()}),
                               f"highest p-diffusion edge, {_short(LOGIC_CELLS)}")
    out["ndiff.y"] = Reading(n_edge[INV], "n-diffusion 65/20 under nsdm, inv_1")
    out["pdiff.y"] = Reading(p_edge[INV], "p-diffusion 65/20 under psdm, inv_1")
    out["poly.y"] = Reading(_agree("poly y", {c: layer_box(cells[c], "poly")[1::2] for c in LOGIC_CELLS}),
                            f"poly 66/20 box, {_short(LOGIC_CELLS)}")
    licon = poly_licon(cells[INV])
    out["licon.poly.y"] = Reading(licon[1::2], "licon on poly off diff, inv_1")

    # implant practice of inv_1 (the "kit" rules)
    n, p = diffusion_boxes(cells[INV])
    nsdm, psdm, npc = (_rectangle(cells[INV], x) for x in ("nsdm", "psdm", "npc"))
    out["nsdm.encl_ndiff"] = Reading(min(enclosure(nsdm, b) for b in n), "nsdm over n-diffusion, inv_1")
    out["psdm.encl_pdiff"] = Reading(min(enclosure(psdm, b) for b in p), "psdm over p-diffusion, inv_1")
    out["npc.encl_polylicon"] = Reading(enclosure(npc, licon), "npc over the poly licon, inv_1")


def _read_pins(out, cells):
    """Label and pin-shape layers of each pin class, and the label heights."""
    pins = {c: pin_layers(cells[c]) for c in LOGIC_CELLS}
    for kind in ("signal", "power", "VPB", "VNB"):
        for c in LOGIC_CELLS:
            if kind not in pins[c]:
                raise KitError(f"{c}: no {kind} pin label")
        text = _agree(f"{kind} label layer", {c: pins[c][kind][0] for c in LOGIC_CELLS})
        shape = _agree(f"{kind} pin-shape layers", {c: pins[c][kind][1] for c in LOGIC_CELLS})
        names = sorted({t for c in LOGIC_CELLS for t, _ in pins[c][kind][2]})
        out[f"pin.{kind}.label"] = Reading(_fmt_layer(text), f"text of {' '.join(names)}, {_short(LOGIC_CELLS)}")
        out[f"pin.{kind}.shape"] = Reading(" ".join(_fmt_layer(s) for s in shape) or "none",
                                           "datatype-16 shapes under the labels")
    label_y = {at[1] for c in LOGIC_CELLS for _, at in pins[c]["signal"][2]}
    out["pin.signal.y"] = Reading(tuple(sorted(label_y)), f"signal label y, {_short(LOGIC_CELLS)}")
    a_y = {at[1] for text, at in pins[INV]["signal"][2] if text == "A"}
    if len(a_y) != 1:
        raise KitError(f"{INV}: pin A labelled at y {sorted(a_y)}, expected one")
    out["pin.A.y"] = Reading(a_y.pop(), "label A, inv_1")


# ---------------------------------------------------------------- rule files


class MrDeck:
    """Rule values of a KLayout deck of the kit: sky130A_mr.drc, or sky130A.lydrc."""

    OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
    MESSAGE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*(um²|um2|um)\s*$")
    CHECK = re.compile(r"\(\s*(?:[A-Za-z_]\w*\s*,\s*)?([0-9]*\.?[0-9]+)\s*,\s*(?:euclidian|projection)\s*\)")
    AREA = re.compile(r"with_area\(\s*(?:nil\s*,\s*|[0-9.]+\s*\.\.\s*)([0-9]*\.?[0-9]+)\s*\)")

    def __init__(self, path):
        self.path = Path(path)
        self.lines = {}  # name -> [(line number, code, message)]
        for number, line in enumerate(_text(path).splitlines(), 1):
            code = line.split("#", 1)[0]
            for m in self.OUTPUT.finditer(code):
                self.lines.setdefault(m.group(1), []).append((number, code[: m.start()], m.group(2)))
        if not self.lines:
            raise KitError(f"{self.path}: no .output(...) rule lines")

    def _line_value(self, name, number, code, message):
        """(value nm or nm2, is area) of one line, or None where it has no number."""
        said = self.MESSAGE.search(message)
        area = self.AREA.search(code)
        check = area or self.CHECK.search(code)
        if said:
            is_area = said.group(2) != "um"
            value = float(said.group(1))
            if check and not math.isclose(float(check.group(1)), value):
                raise KitError(f"{self.path.name}:{number}: {name} checks {check.group(1)} "
                               f"but its message says {said.group(1)}")
        elif check:
            is_area, value = bool(area), float(check.group(1))
        else:
            return None
        return (int(round(value * 1e6)) if is_area else nm(value)), is_area

    def value(self, name):
        """(value, 'DECK:LINE') of a rule; nm, or nm2 for areas."""
        if name not in self.lines:
            raise KitError(f"rule {name} not in {self.path}")
        subs = [f"{name}_{c}" for c in "abcdefgh" if f"{name}_{c}" in self.lines]
        found = []
        for group in ([name], subs):  # the rule's own number, else all its sub-checks'
            for sub in group:
                for number, code, message in self.lines[sub]:
                    got = self._line_value(sub, number, code, message)
                    if got is not None:
                        found.append((got[0], number))
            if found:
                break
        if not found:
            raise KitError(f"{self.path.name}: no number in the lines of {name} or its sub-checks")
        values = {v for v, _ in found}
        if len(values) != 1:
            raise KitError(f"{self.path.name}: {name} has several values {sorted(values)}")
        return values.pop(), f"{self.path.name}:" + ",".join(str(n) for _, n in found)


# Magic types this project draws, outside and inside areaid.standardc
MAGIC_STANDARD = {"nfet", "pfethvt", "ndiff", "pdiff", "nsd", "psd", "ndc", "pdc", "nsc", "psc",
                  "pc", "poly", "nwell", "pwell", "locali", "mcon", "metal1", "via1", "metal2"}
MAGIC_STDCELL = (MAGIC_STANDARD - {"nfet", "pfethvt"}) | {"scnfet", "scpfethvt"}
FILE_SOURCES = ("mr", "lydrc", "magic", "magic-sc")  # a rule read from a rule file (magic-sc: MAGIC_STDCELL's line)


class MagicTech:
    """Rule values of the kit's Magic technology file sky130A.tech."""

    STATEMENT = re.compile(r'^\s*(\w+)\s+(.*?)\s*"([^"]*)"\s*$')

    def __init__(self, path):
        self.path = Path(path)
        text = _text(path)
        self.aliases = self._aliases(text)
        self.synonyms = self._synonyms(text)
        lam = re.search(r"^style gdsii\s*$.*?^\s*scalefactor\s+(\d+)\s+nanometers", text, re.S | re.M)
        drc = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.S | re.M)
        if not lam or not drc:
            raise KitError(f"{self.path}: no cifoutput style gdsii scalefactor or no drc section")
        body = drc.group(1)
        start = text[: drc.start(1)].count("\n") + 1
        factor = re.search(r"^\s*scalefactor\s+(\d+)\s*$", body, re.M)
        if not factor:
            raise KitError(f"{self.path}: drc section has no scalefactor")
        self.nm_per_unit = int(lam.group(1)) / int(factor.group(1))
        self.statements = []  # (line, keyword, [layer lists], number, message)
        pending, first = "", None
        for offset, line in enumerate(body.splitlines()):
            if line.lstrip().startswith("#"):  # Magic comments are whole lines
                continue
            if first is None:
                first = start + offset
            if line.rstrip().endswith("\\"):
                pending += line.rstrip()[:-1] + " "
                continue
            whole, pending, at = pending + line, "", first
            first = None
            m = self.STATEMENT.match(whole)
            if m:
                self._add(at, m)

    @staticmethod
    def _aliases(text):
        m = re.search(r"^aliases\s*$(.*?)^end\s*$", text, re.S | re.M)
        table = {}
        for line in (m.group(1).splitlines() if m else []):
            parts = line.split()
            if len(parts) == 2 and not parts[0].startswith("#"):
                table[parts[0]] = parts[1].split(",")
        return table

    @staticmethod
    def _synonyms(text):
        """Each name of a type (`metal1 metal1,m1,met1`) -> the type's first name."""
        m = re.search(r"^types\s*$(.*?)^end\s*$", text, re.S | re.M)
        table = {}
        for line in (m.group(1).splitlines() if m else []):
            parts = line.replace("-", " ").split()
            if len(parts) == 2 and not parts[0].startswith("#"):
                names = parts[1].split(",")
                table.update((n, names[0]) for n in names)
        return table

    def _types(self, names, seen=()):
        out = set()
        for n in names:
            n = n.lstrip("*").split("/")[0]
            if n in self.aliases and n not in seen:
                out |= self._types(self.aliases[n], seen + (n,))
            else:
                out.add(self.synonyms.get(n, n))
        return out

    def _add(self, line, m):
        keyword, args, message = m.group(1), m.group(2).split(), m.group(3)
        layers = []
        for arg in args:
            if re.fullmatch(r"\d+", arg):
                self.statements.append((line, keyword, layers, int(arg), message))
                return
            layers.append(self._types(arg.split(",")))
        # a statement that names a rule but holds no number is unparsable
        self.statements.append((line, keyword, layers, None, message))

    def candidates(self, name, types):
        """Statements of rule `name` whose every layer list names a type of `types`."""
        tail = f"({name})"
        types = self._types(types)
        out = []
        for line, keyword, layers, number, message in self.statements:
            if not message.rstrip().endswith(tail):
                continue
            if number is None:
                raise KitError(f"{self.path.name}:{line}: rule {name} has no number")
            if layers and all(lst & types for lst in layers):
                scale = self.nm_per_unit ** 2 if keyword == "area" else self.nm_per_unit
                out.append((number * scale, line))
        return out

    def value(self, name, types=MAGIC_STANDARD):
        """(value nm, 'sky130A.tech:LINES') of a rule for the given device types."""
        if not any(s[4].rstrip().endswith(f"({name})") for s in self.statements):
            raise KitError(f"rule {name} not in {self.path}")
        found = self.candidates(name, types)
        if not found:
            raise KitError(f"{self.path.name}: no line of {name} for the types {sorted(types)}")
        values = {v for v, _ in found}
        if len(values) != 1:
            lines = ", ".join(f"{v:g} (line {n})" for v, n in found)
            raise KitError(f"{self.path.name}: {name} has several values for standard devices: {lines}")
        value = values.pop()
        if value != int(value):
            raise KitError(f"{self.path.name}: {name} is {value} nm, off the nm grid")
        return int(value), f"{self.path.name}:" + ",".join(str(n) for _, n in found)


def _parts(name):
    """A rule name such as 'nsdm.2/psdm.2' names two rules; 'diff/tap.8' one."""
    parts = name.split("/")
    if len(parts) > 1 and all(re.fullmatch(r"[a-z0-9]+\.\w+", p) for p in parts):
        return parts
    return [name]


def read_rule(decks, rule):
    """(value, where) of one rules.Rule from its source file."""
    if rule.source not in FILE_SOURCES:
        raise KitError(f"rule {rule.name} has source {rule.source!r}, not a rule file")
    if rule.source == "magic-sc":  # the standard-cell device types' line
        read = [decks["magic"].value(part, MAGIC_STDCELL) for part in _parts(rule.name)]
    else:
        read = [decks[rule.source].value(part) for part in _parts(rule.name)]
    values = {v for v, _ in read}
    if len(values) != 1:
        raise KitError(f"{rule.name}: its parts differ {sorted(values)}")
    return values.pop(), "; ".join(w for _, w in read)


def read_decks(files):
    return {"mr": MrDeck(files.mr), "lydrc": MrDeck(files.lydrc), "magic": MagicTech(files.magic)}


def all_rules(generator_rules=None, study_rules=None):
    """{key: (rule, table)} over nodomainleak.tech.rules ("generators") and
    STUDY_RULES ("study"); a key in both tables is an error."""
    gen = rules.RULES if generator_rules is None else generator_rules
    study = STUDY_RULES if study_rules is None else study_rules
    both = sorted(set(gen) & set(study))
    if both:
        raise KitError(f"rule key(s) both in nodomainleak.tech.rules and in STUDY_RULES: {', '.join(both)}")
    return {**{k: (r, "generators") for k, r in gen.items()},
            **{k: (r, "study") for k, r in study.items()}}


def read_rules(decks):
    """{key: (rule, value, where, table)} for every mr and magic rule, and the errors."""
    out, errors = {}, []
    for key, (rule, used_by) in all_rules().items():
        if rule.source not in FILE_SOURCES:
            continue
        try:
            value, where = read_rule(decks, rule)
        except KitError as exc:
            errors.append(f"{key} ({rule.name}, {rule.source}): {exc}")
            continue
        out[key] = (rule, value, where, used_by)
        if rule.source == "magic":
            try:
                std = [decks["magic"].value(p, MAGIC_STDCELL) for p in _parts(rule.name)]
            except KitError:
                continue  # no line for the standard-cell types: the value above holds
            if std[0][0] != value:
                out[key + ".stdcell"] = (rule, std[0][0], std[0][1] + " (scnfet/scpfethvt, inside areaid.standardc)",
                                         used_by)
    return out, errors


# ---------------------------------------------------------------- LOWVDD island


def derive_island(kit, nwell_space, ndiff_space=None):
    """Edges of the LOWVDD island (architecture section 2), nm, with formulas.

    With ndiff_space (diff/tap.9), also the bottom edge that a flipped kit
    cell in the row below allows: its n+ diffusion reaches y = -ndiff.bottom.
    That bound lies above the nwell.2a bound, so an island drawn at the
    plan's y_bottom breaks diff/tap.9 over a kit cell (second review, case 1).
    """
    h = kit["cell.height"].value
    well_lo, well_hi = kit["nwell.y"].value
    overhang = kit["nwell.x_overhang"].value
    above = 2 * h - well_hi  # row above is flipped about the shared VPWR rail
    below = -well_lo  # row below is flipped about the shared VGND rail
    bottom, top = below + nwell_space, above - nwell_space
    edge = overhang + nwell_space
    corner = math.hypot(edge - overhang, well_lo - top)
    out = {
        "island.above_well_bottom": Reading(above, "2 * cell.height - nwell.y top"),
        "island.below_well_top": Reading(below, "- nwell.y bottom"),
        "island.y_bottom": Reading(bottom, "island.below_well_top + nwell.2a"),
        "island.y_top": Reading(top, "island.above_well_bottom - nwell.2a"),
        "island.edge_min_x": Reading(edge, "nwell.x_overhang + nwell.2a, from each cell side"),
        "island.side_corner_space": Reading(int(round(corner)),
                                            "hypot(edge_min_x - overhang, nwell.y bottom - y_top) >= nwell.2a"),
        "island.own_well_gap": Reading(well_lo - top, "nwell.y bottom - island.y_top; below nwell.2a, "
                                       "so no VPWR well over island x +- nwell.2a"),
        "island.vpwr_well_space": Reading(nwell_space, "nwell.2a"),
    }
    if ndiff_space is not None:
        kit_below = -kit["ndiff.bottom"].value + ndiff_space
        out["island.y_bottom_kit_below"] = Reading(
            kit_below, "- ndiff.bottom + diff/tap.9: a flipped kit cell's n+ in the row below")
        out["island.mirror_gap_kit_below"] = Reading(
            2 * kit_below, "2 * island.y_bottom_kit_below: two flipped islands, under nwell.2a unless merged")
    return out


# ---------------------------------------------------------------- output


def _um_text(value):
    if isinstance(value, tuple):
        return (" .. " if len(value) == 2 else " ").join(_um_text(v) for v in value)
    if isinstance(value, int):
        return f"{value / 1000:.3f}"
    return str(value)


def _rule_text(rule, value):
    return f"{value / 1e6:.4f} um2" if "area" in rule.text else f"{value / 1000:.3f}"


def report(files):
    """(kit, derived, rules, errors): everything the script prints."""
    kit = read_template(files)
    decks = read_decks(files)
    read, errors = read_rules(decks)
    try:
        space = read_rule(decks, rules.RULES["nwell_space"])[0]
        derived = derive_island(kit, space, read["ndiff_space_nwell"][1] if "ndiff_space_nwell" in read else None)
    except KitError as exc:
        derived, errors = {}, errors + [f"island: {exc}"]
    return kit, derived, read, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--json", action="store_true", help="print nm values as JSON")
    parser.add_argument("--pdk-root", help="instead of $PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        files = kit_files(args.pdk_root)
        kit, derived, read, errors = report(files)
    except KitError as exc:
        print(f"kit_template: {exc}", file=sys.stderr)
        return 1
    if args.json:
        print(json.dumps({
            "files": {k: str(v) for k, v in files._asdict().items()},
            "kit": {k: {"value": r.value, "from": r.where} for k, r in kit.items()},
            "derived": {k: {"value": r.value, "formula": r.where} for k, r in derived.items()},
            "rules": {k: {"name": r.name, "source": r.source, "value": v, "from": w, "used_by": t}
                      for k, (r, v, w, t) in read.items()},
            "errors": errors,
        }, indent=1))
    else:
        print("| quantity | value (um) | read from |\n|---|---|---|")
        for key, r in kit.items():
            print(f"| {key} | {_um_text(r.value)} | {r.where} |")
        print("\n| derived | value (um) | formula |\n|---|---|---|")
        for key, r in derived.items():
            print(f"| {key} | {_um_text(r.value)} | {r.where} |")
        print("\n| rule | name | source | value (um) | line | used by |\n|---|---|---|---|---|---|")
        for key, (r, v, w, t) in read.items():
            print(f"| rule.{key} | {r.name} | {r.source} | {_rule_text(r, v)} | {w} | {t} |")
    for line in errors:
        print(f"kit_template: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
