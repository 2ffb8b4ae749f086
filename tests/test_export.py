"""GDS export (design review R2): units, layers, labels and grid of the built cells.

Both real cells are built into tmp_path and read back with gdstk; hand-made
laygo2 designs check that instance transforms and array pitches reach the
GDS (laygo2 0.6.9's own exporter drops transforms), that pins and labels
inside an instance are placed as its rects are, and that an element kind
the exporter does not write stops the export.
"""

import shutil
from pathlib import Path

import gdstk
import laygo2.object.database as ldb
import laygo2.object.physical as lph
import numpy as np
import pytest

from nodomainleak import build, sizetable
from nodomainleak.layout import export_gds

ROOT = Path(__file__).parents[1]
CELLS = ("ndl__clamphi_1", "ndl__clamplo_1", "ndl__clamplo_2", "ndl__clamplo_4", "ndl__lsbuflh_1",
         "ndl__lsbuflhen_1")
CELL_H = 2720  # unithd row height, nm
SITE_W = 460
SIGNALS = ("A", "SLEEP", "EN", "X")

BOUNDARY = (236, 0)
STANDARDC = (81, 4)  # areaid.standardc
LI1, LI1_PIN, LI1_LABEL = (67, 20), (67, 16), (67, 5)
MET1, MET1_PIN, MET1_LABEL = (68, 20), (68, 16), (68, 5)


def nm(v):
    """um from the GDS as whole nm; a value off the 1 nm database unit fails."""
    n = round(v * 1000)
    assert abs(v * 1000 - n) < 1e-6, v
    return n


def box_nm(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return nm(x0), nm(y0), nm(x1), nm(y1)


def rects_on(cell, layer):
    return [box_nm(p) for p in cell.polygons if (p.layer, p.datatype) == layer]


def inside(point, box):
    x, y = point
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def box_within(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("export")
    (root / "cells").mkdir()
    for name in CELLS:
        shutil.copy(ROOT / "cells" / f"{name}.toml", root / "cells")
        build.build(name, root=root)
    return root


@pytest.fixture(scope="module", params=CELLS)
def gds(request, built):
    name = request.param
    lib = gdstk.read_gds(str(built / "build" / "gds" / f"{name}.gds"))
    table = sizetable.load(built / "cells" / f"{name}.toml")
    (cell,) = lib.cells
    assert cell.name == name
    return lib, cell, table


def signals(table):
    """The cell's signal pins, as its size table names them."""
    nets = table["pins"]["inputs"] + table["pins"]["outputs"]
    assert set(nets) <= set(SIGNALS), nets
    return nets


def labels(cell):
    return {l.text: l for l in cell.labels}


def test_units(gds):
    lib, _, _ = gds
    assert lib.unit == pytest.approx(1e-6, rel=1e-12)
    assert lib.precision == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("layer", [BOUNDARY, STANDARDC], ids=["boundary", "areaid.standardc"])
def test_outline_is_sites_by_row(gds, layer):
    _, cell, table = gds
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    assert len(shapes) == 1
    assert len(shapes[0].points) == 4  # a rectangle
    assert box_nm(shapes[0]) == (0, 0, table["sites"] * SITE_W, CELL_H)


def test_signal_labels_on_li1_pins(gds):
    _, cell, table = gds
    pins, drawn = rects_on(cell, LI1_PIN), rects_on(cell, LI1)
    found = labels(cell)
    for net in signals(table):
        lab = found[net]
        assert (lab.layer, lab.texttype) == LI1_LABEL, net
        at = (nm(lab.origin[0]), nm(lab.origin[1]))
        under = [p for p in pins if inside(at, p)]
        assert under, f"{net} label at {at} on no li1 pin rect"
        assert any(box_within(p, d) for p in under for d in drawn), f"{net} pin rect on no li1 drawing"


def test_signal_labels_on_li1_tracks(gds):
    _, cell, table = gds
    for net in signals(table):
        x, y = (nm(v) for v in labels(cell)[net].origin)
        assert (x - 230) % 460 == 0, (net, x)  # li1 x tracks 0.23 + 0.46k
        assert (y - 170) % 340 == 0, (net, y)  # li1 y tracks 0.17 + 0.34k


@pytest.mark.parametrize("net, rail_y", [("VGND", 0), ("VPWR", CELL_H)])
def test_rail_labels_on_met1(gds, net, rail_y):
    _, cell, table = gds
    lab = labels(cell)[net]
    assert (lab.layer, lab.texttype) == MET1_LABEL
    at = (nm(lab.origin[0]), nm(lab.origin[1]))
    assert at[1] == rail_y
    W = table["sites"] * SITE_W
    rail = [r for r in rects_on(cell, MET1_PIN) if inside(at, r)]
    assert rail and all(r[0] == 0 and r[2] == W for r in rail)  # full-width rail pin
    assert any(inside(at, r) and r[0] == 0 and r[2] == W for r in rects_on(cell, MET1))


def test_every_shape_on_the_5nm_grid(gds):
    _, cell, _ = gds
    off = [(p.layer, p.datatype, tuple(pt)) for p in cell.polygons for pt in p.points
           if any(nm(v) % 5 for v in pt)]
    off += [(l.layer, l.texttype, l.text) for l in cell.labels if any(nm(v) % 5 for v in l.origin)]
    assert not off


def test_no_label_on_layer_0(gds):
    _, cell, _ = gds
    assert cell.labels
    assert all(l.layer != 0 for l in cell.labels)


# -- R2: instance transforms --------------------------------------------------

# A rect (10, 20)-(110, 70) in an instance at (1000, 2000); where the
# transform puts it, in nm.  R0 would leave it at (1010, 2020)-(1110, 2070).
TRANSFORMED = {
    "MX": (1010, 1930, 1110, 1980),
    "MY": (890, 2020, 990, 2070),
    "R180": (890, 1930, 990, 1980),
}


@pytest.mark.parametrize("transform", TRANSFORMED)
def test_instance_transform_applied(tmp_path, transform):
    dsn = ldb.Design(name="r2_case", libname="nodomainleak_tests")
    els = {"r": lph.Rect(xy=np.array([[10, 20], [110, 70]]), layer=["li1", "drawing"], netname="A")}
    dsn.append(lph.VirtualInstance(
        name="I0", xy=np.array([1000, 2000]), libname="nodomainleak_tests", cellname="box",
        native_elements=els, shape=None, pitch=None, transform=transform,
        unit_size=np.array([0, 0]), pins=None))
    path = tmp_path / "r2_case.gds"
    export_gds.write_gds(dsn, path)
    (cell,) = gdstk.read_gds(str(path)).cells
    assert rects_on(cell, LI1) == [TRANSFORMED[transform]]


def test_instance_array_repeated_at_its_pitch(tmp_path):
    """An instance array (shape 2 x 1, pitch 460) exports both copies."""
    dsn = ldb.Design(name="array_case", libname="nodomainleak_tests")
    els = {"r": lph.Rect(xy=np.array([[10, 20], [110, 70]]), layer=["li1", "drawing"], netname="A")}
    dsn.append(lph.VirtualInstance(
        name="I0", xy=np.array([1000, 2000]), libname="nodomainleak_tests", cellname="box",
        native_elements=els, shape=np.array([2, 1]), pitch=np.array([460, 0]), transform="R0",
        unit_size=np.array([0, 0]), pins=None))
    path = tmp_path / "array_case.gds"
    export_gds.write_gds(dsn, path)
    (cell,) = gdstk.read_gds(str(path)).cells
    assert sorted(rects_on(cell, LI1)) == [(1010, 2020, 1110, 2070), (1470, 2020, 1570, 2070)]


# -- pins and labels inside an instance ---------------------------------------

# One instance at (1000, 2000), mirrored about x (MX) and arrayed 2 x 1 at a
# 460 pitch, holding a rect (10, 20)-(110, 70), a pin (20, 30)-(60, 60) and a
# label at (40, 45).  MX maps (x, y) to (x, -y); the second copy is 460 to
# the right.  Places in nm, by a hand calculation.
INSTANCE_RECTS = [(1010, 1930, 1110, 1980), (1470, 1930, 1570, 1980)]
INSTANCE_PINS = [(1020, 1940, 1060, 1970), (1480, 1940, 1520, 1970)]
INSTANCE_LABELS = [("A", LI1_LABEL, (1040, 1955)), ("A", LI1_LABEL, (1500, 1955))]


def instance_design(elements, transform="MX"):
    dsn = ldb.Design(name="pin_case", libname="nodomainleak_tests")
    dsn.append(lph.VirtualInstance(
        name="I0", xy=np.array([1000, 2000]), libname="nodomainleak_tests", cellname="box",
        native_elements=elements, shape=np.array([2, 1]), pitch=np.array([460, 0]),
        transform=transform, unit_size=np.array([0, 0]), pins=None))
    return dsn


def rect_pin_text():
    return {
        "r": lph.Rect(xy=np.array([[10, 20], [110, 70]]), layer=["li1", "drawing"], netname="A"),
        "p": lph.Pin(xy=np.array([[20, 30], [60, 60]]), layer=["li1", "pin"], name="p", netname="A"),
        "t": lph.Text(xy=np.array([40, 45]), layer=["li1", "label"], text="A", name="t"),
    }


def test_instance_pins_and_labels_exported(tmp_path):
    path = tmp_path / "pin_case.gds"
    export_gds.write_gds(instance_design(rect_pin_text()), path)
    (cell,) = gdstk.read_gds(str(path)).cells
    assert sorted(rects_on(cell, LI1)) == INSTANCE_RECTS
    pins = sorted(rects_on(cell, LI1_PIN))
    assert pins == INSTANCE_PINS, f"instance pin rects on li1/pin 67/16: {pins}, expected {INSTANCE_PINS}"
    found = sorted((l.text, (l.layer, l.texttype), (nm(l.origin[0]), nm(l.origin[1]))) for l in cell.labels)
    assert found == INSTANCE_LABELS, f"instance labels on li1/label 67/5: {found}, expected {INSTANCE_LABELS}"


def test_unknown_element_in_an_instance_is_an_error(tmp_path):
    els = rect_pin_text()
    els["w"] = lph.Path(xy=np.array([[0, 0], [100, 0]]), layer=["li1", "drawing"], width=170, name="w")
    with pytest.raises(export_gds.ExportError, match=r"pin_case: instance I0: element w is a Path"):
        export_gds.write_gds(instance_design(els), tmp_path / "path_case.gds")
    assert not (tmp_path / "path_case.gds").exists()


def test_unknown_element_at_the_top_is_an_error(tmp_path):
    dsn = ldb.Design(name="top_path_case", libname="nodomainleak_tests")
    dsn.append(lph.Path(xy=np.array([[0, 0], [100, 0]]), layer=["li1", "drawing"], width=170, name="w"))
    with pytest.raises(export_gds.ExportError, match=r"top_path_case: element w is a Path"):
        export_gds.write_gds(dsn, tmp_path / "top_path_case.gds")


def test_text_with_a_box_is_an_error(tmp_path):
    els = rect_pin_text()
    els["t"] = lph.Text(xy=np.array([[40, 45], [60, 65]]), layer=["li1", "label"], text="A", name="t")
    with pytest.raises(export_gds.ExportError, match=r"instance I0: text 'A' has xy .* not one point"):
        export_gds.write_gds(instance_design(els), tmp_path / "box_text_case.gds")

