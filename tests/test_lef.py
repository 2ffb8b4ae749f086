"""LEF abstracts of both real cells: the figures signoff's lef check leaves unjudged.

signoff's lef check ('signoff help checks': "Each LEF abstract is true of its
layout: size and site, pins on their own nets, all metal covered") judges
the LEF's pin rectangles against the layout.  Its help names no antenna
figure and no well pin, so those are the project's to check.
No rectangle is compared here; these tests each fail on one break of the rest:

- ANTENNAGATEAREA of each input is the sum of W x L of the devices whose gate
  it is, read from the schematic the build writes, and one hand calculation on
  a fixed case table (tests/cases/lef/);
- ANTENNADIFFAREA of each output is the diffusion its li1 contacts, found in
  the exported GDS (li1 under the output's label, the licons under that li1,
  the diff NOT poly regions holding them), and one hand calculation;
- OBS holds li1, and every li1 shape of an inner net (no pin) lies under it;
- VPB's port is on nwell, VNB's on pwell, VPWR's and VGND's on met1, with
  USE POWER or GROUND;
- a shifter's LOWVDD is an INOUT POWER pin whose port is its met2 stripe in
  the GDS, VPB's port is its VPWR well parts (not the LOWVDD island), every
  met1 shape that is no rail lies under OBS, and SYMMETRY is Y only.

Both cells are built into tmp_path by nodomainleak.build, as `make cells` does.
"""

import re
import shutil
from pathlib import Path

import gdstk
import pytest

import celltools
from nodomainleak import build, sizetable
from nodomainleak.layout import lef
from nodomainleak.layout.export_gds import flatten

ROOT = Path(__file__).parents[1]
CELLS = ("ndl__clamphi_1", "ndl__clamplo_1", "ndl__clamplo_2", "ndl__clamplo_4", "ndl__lsbuflh_1",
         "ndl__lsbuflhen_1")
CASES = Path(__file__).parent / "cases" / "lef"

DIFF, POLY, LICON = (65, 20), (66, 20), (66, 44)
LI1, LI1_LABEL = (67, 20), (67, 5)
TOL = 1e-6  # um2: the LEF prints six decimals


# -- readers --------------------------------------------------------------

def read_lef(text):
    """(pins, obs) of one MACRO: pins maps PIN name -> (fields, layers), obs
    maps layer -> rects; fields are DIRECTION, USE, ANTENNA... values, layers
    map a layer to its RECTs in um.  A minimal reader of what the writer prints."""
    def layers(body):
        out, layer = {}, None
        for line in body.splitlines():
            if m := re.fullmatch(r"\s*LAYER (\S+) ;", line):
                layer = m.group(1)
                out.setdefault(layer, [])
            elif m := re.fullmatch(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line):
                assert layer, f"RECT before any LAYER: {line!r}"
                out[layer].append(tuple(float(v) for v in m.groups()))
        return out

    pins = {}
    for m in re.finditer(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text):
        fields = dict(re.findall(r"(?m)^\s*(DIRECTION|USE|SHAPE|ANTENNAGATEAREA|ANTENNADIFFAREA) (\S+) ;$",
                                 m.group(2)))
        pins[m.group(1)] = (fields, layers(m.group(2)))
    obs = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text)
    return pins, (layers(obs.group(1)) if obs else None)


def subckt(spice):
    """(ports, device lines) of the one .subckt of a schematic text."""
    m = re.search(r"(?ms)^\.subckt \S+ (.*?)$(.*?)^\.ends", spice)
    assert m, "no .subckt ... .ends in the schematic"
    devices = []
    for line in m.group(2).strip().splitlines():
        d = re.fullmatch(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([\d.]+) l=([\d.]+)", line)
        assert d, f"unread device line {line!r}"
        name, drain, gate, source, bulk, model, w, l = d.groups()
        devices.append((name, (drain, gate, source, bulk), float(w), float(l)))
    return m.group(1).split(), devices


def gate_area_from_schematic(spice, net):
    """um2: sum of W x L of the devices whose gate is net."""
    return sum(w * l for _, nets, w, l in subckt(spice)[1] if nets[1] == net)


def centre(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def diff_area_from_gds(path, net):
    """um2 of diffusion that net's li1 contacts, from the GDS alone: the merged
    li1 under net's li1 label, the licons under it, and the diff NOT poly
    regions that hold those licons."""
    (cell,) = gdstk.read_gds(str(path)).top_level()
    on = lambda layer: [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    labels = [l for l in cell.labels if (l.layer, l.texttype) == LI1_LABEL and l.text == net]
    assert len(labels) == 1, f"{path.name}: {len(labels)} li1 labels {net}"
    wires = [p for p in gdstk.boolean(on(LI1), [], "or") if p.contain(labels[0].origin)]
    assert len(wires) == 1, f"{path.name}: label {net} lies on {len(wires)} li1 polygons"
    cuts = [centre(c) for c in on(LICON) if wires[0].contain(centre(c))]
    regions = gdstk.boolean(on(DIFF), on(POLY), "not")
    return sum(r.area() for r in regions if any(r.contain(c) for c in cuts))


# -- the built cells ------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("lef")
    return root, celltools.draw(root, CELLS)


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The fixed case cell of the hand calculations, built as make cells does."""
    root = tmp_path_factory.mktemp("lefcase")
    (root / "cells").mkdir()
    shutil.copy(CASES / "ndl__lefcase_1.toml", root / "cells")
    return View(root, "ndl__lefcase_1", build.build("ndl__lefcase_1", root=root))


class View:
    def __init__(self, root, name, cell):
        self.name, self.cell = name, cell
        self.table = sizetable.load(root / "cells" / f"{name}.toml")
        self.gds = root / "build" / "gds" / f"{name}.gds"
        self.spice = (root / "build" / "spice" / f"{name}.spice").read_text()
        self.pins, self.obs = read_lef((root / "build" / "lef" / f"{name}.lef").read_text())


@pytest.fixture(scope="module", params=CELLS)
def view(request, built):
    root, drawn = built
    return View(root, request.param, drawn[request.param])


@pytest.fixture(scope="module")
def views(built):
    root, drawn = built
    return {name: View(root, name, drawn[name]) for name in CELLS}


def lef_figure(v, pin, key):
    fields, _ = v.pins[pin]
    assert key in fields, f"{v.name}: PIN {pin} has no {key}"
    return float(fields[key])


# -- ANTENNAGATEAREA --------------------------------------------------------

def test_antenna_gate_area_is_the_schematic_gates(view):
    for pin in view.table["pins"]["inputs"]:
        got = lef_figure(view, pin, "ANTENNAGATEAREA")
        want = gate_area_from_schematic(view.spice, pin)
        assert want > 0, f"{view.name}: no device of the schematic has {pin} as its gate"
        assert abs(got - want) < TOL, (f"{view.name}: PIN {pin} has ANTENNAGATEAREA {got:.6f}, "
                                       f"but its gates in the schematic sum to {want:.6f} um2")


def test_antenna_gate_area_hand_calculation(case):
    # tests/cases/lef/ndl__lefcase_1.toml: MN_A (nor_n, W 0.5, L 0.15) and
    # MP_A (nor_p, W 0.6, L 0.15) have A as their gate
    want = 0.5 * 0.15 + 0.6 * 0.15  # 0.075 + 0.09 = 0.165
    got = lef_figure(case, "A", "ANTENNAGATEAREA")
    assert abs(got - want) < TOL, (f"{case.name}: PIN A has ANTENNAGATEAREA {got:.6f}, "
                                   f"the hand calculation {want:.6f} um2")


def test_antenna_gate_area_counts_fingers(views):
    # ndl__clamplo_2's SLEEP: MN_S in two fingers (W 0.65, L 0.15) and
    # MP_S1, MP_S2 (W 1.0, L 0.15): 2 x 0.0975 + 2 x 0.15 = 0.495 um2; one
    # finger counted would give 0.3975
    got = lef_figure(views["ndl__clamplo_2"], "SLEEP", "ANTENNAGATEAREA")
    assert abs(got - 0.495) < TOL, f"ndl__clamplo_2: PIN SLEEP has ANTENNAGATEAREA {got:.6f}, by hand 0.495"


# -- ANTENNADIFFAREA --------------------------------------------------------

def test_antenna_diff_area_is_the_drawn_drain_diffusion(view):
    for pin in view.table["pins"]["outputs"]:
        got = lef_figure(view, pin, "ANTENNADIFFAREA")
        want = diff_area_from_gds(view.gds, pin)
        assert want > 0, f"{view.name}: no licon under {pin}'s li1 sits on source/drain diffusion"
        assert abs(got - want) < TOL, (f"{view.name}: PIN {pin} has ANTENNADIFFAREA {got:.6f}, but the "
                                       f"diffusion under its li1 in the GDS is {want:.6f} um2")


def test_antenna_diff_area_hand_calculation(case):
    # tests/cases/lef/ndl__lefcase_1.toml on topology nor2_inv's floorplan: X
    # is the right end column (licon 1.955..2.125, diffusion to 2.125 + 0.04
    # = 2.165, licon.5a); the output gate (MN_X: inv_n W 0.65; MP_X: inv_p W
    # 0.9; L 0.15) ends at 1.755 + 0.15 = 1.905 on both rows.
    want = (2.165 - 1.905) * 0.65 + (2.165 - 1.905) * 0.9  # 0.169 + 0.234 = 0.403
    got = lef_figure(case, "X", "ANTENNADIFFAREA")
    assert abs(got - want) < TOL, (f"{case.name}: PIN X has ANTENNADIFFAREA {got:.6f}, "
                                   f"the hand calculation {want:.6f} um2")


# -- OBS --------------------------------------------------------------------

def test_obs_holds_every_inner_li1(view):
    assert view.obs is not None, f"{view.name}: the LEF has no OBS"
    obs = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in view.obs.get("li1", [])]
    assert obs, f"{view.name}: OBS holds no li1 RECT"
    ports, devices = subckt(view.spice)
    inner = {n for _, nets, _, _ in devices for n in nets} - set(ports)
    shapes = [(net, xy / 1000) for layer, purpose, xy, net in flatten(view.cell.dsn)
              if layer == "li1" and purpose == "drawing" and net in inner]
    assert shapes, f"{view.name}: no li1 of the inner nets {sorted(inner)} was drawn"
    for net, xy in shapes:
        (x0, y0), (x1, y1) = xy.min(axis=0), xy.max(axis=0)
        bare = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), obs, "not")
        assert not bare, f"{view.name}: li1 of inner net {net} at {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} lies outside OBS"


# -- supply and signal pins -------------------------------------------------

@pytest.mark.parametrize("pin, layer, use", [
    ("VPB", "nwell", "POWER"), ("VNB", "pwell", "GROUND"),
    ("VPWR", "met1", "POWER"), ("VGND", "met1", "GROUND")])
def test_supply_pin_layer_and_use(view, pin, layer, use):
    assert pin in view.pins, f"{view.name}: no PIN {pin}"
    fields, layers = view.pins[pin]
    assert list(layers) == [layer], f"{view.name}: PIN {pin} is on {' '.join(layers) or 'no layer'}, not {layer}"
    assert layers[layer], f"{view.name}: PIN {pin} has no RECT on {layer}"
    assert fields.get("USE") == use, f"{view.name}: PIN {pin} has USE {fields.get('USE')}, not {use}"


def test_signal_pin_direction(view):
    for kind, direction in (("inputs", "INPUT"), ("outputs", "OUTPUT")):
        for pin in view.table["pins"][kind]:
            fields, _ = view.pins[pin]
            assert (fields.get("DIRECTION"), fields.get("USE")) == (direction, "SIGNAL"), \
                f"{view.name}: PIN {pin} is {fields.get('DIRECTION')} {fields.get('USE')}, not {direction} SIGNAL"


# -- what the writer refuses ------------------------------------------------

def test_writer_refuses_an_input_without_gate_area(views):
    v = views["ndl__clamphi_1"]
    areas = build.gate_areas(v.table)
    with pytest.raises(lef.LefError, match=r"ndl__clamphi_1: input A drives no gate"):
        lef.write(v.cell, v.table, {k: a for k, a in areas.items() if k != "A"})
    with pytest.raises(lef.LefError, match=r"input SLEEP drives no gate"):
        lef.write(v.cell, v.table, {**areas, "SLEEP": 0.0})


def test_diff_area_refuses_a_net_on_no_diffusion(views):
    # n1 joins MP_S and MP_A in series: an inner node with no licon
    with pytest.raises(lef.LefError, match=r"no licon of n1 sits on source/drain diffusion"):
        lef.diff_area(views["ndl__clamphi_1"].cell, "n1")


# -- the level shifters -------------------------------------------------------

SHIFTERS = tuple(c for c in CELLS if c.startswith("ndl__lsbuf"))
MET1, MET2_PIN, NWELL = (68, 20), (69, 16), (64, 20)


def gds_rects(path, layer):
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return sorted(tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                  for p in cell.polygons if (p.layer, p.datatype) == layer)


def symmetry(path):
    found = re.findall(r"(?m)^  SYMMETRY (.*) ;$", path.read_text())
    assert len(found) == 1, f"{path.name}: {len(found)} SYMMETRY lines"
    return found[0].split()


@pytest.fixture(scope="module", params=SHIFTERS)
def shifter_view(request, built):
    root, drawn = built
    return View(root, request.param, drawn[request.param]), root


def test_lowvdd_is_a_power_pin_on_its_met2_stripe(shifter_view):
    v, _ = shifter_view
    fields, layers = v.pins["LOWVDD"]
    assert (fields.get("DIRECTION"), fields.get("USE")) == ("INOUT", "POWER"), f"{v.name}: LOWVDD is {fields}"
    assert list(layers) == ["met2"], f"{v.name}: LOWVDD's port is on {list(layers)}, not met2"
    assert sorted(layers["met2"]) == gds_rects(v.gds, MET2_PIN), \
        f"{v.name}: LOWVDD's port {layers['met2']} is not the GDS's met2 pin shape"


def test_vpb_is_the_vpwr_well_parts(shifter_view):
    v, _ = shifter_view
    _, layers = v.pins["VPB"]
    wells = [r for r in gds_rects(v.gds, NWELL) if r[1] >= 1.305]  # the island lies under y 1.305
    assert wells and sorted(layers["nwell"]) == wells, f"{v.name}: VPB {layers['nwell']}, VPWR wells {wells}"


def test_obs_holds_every_inner_met1(shifter_view):
    """Every inner met1 lies under OBS or under its own signal's pin."""
    v, _ = shifter_view
    obs = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in v.obs.get("met1", [])]
    assert obs, f"{v.name}: OBS holds no met1 RECT"
    signals = v.table["pins"]["inputs"] + v.table["pins"]["outputs"]
    pins = [gdstk.rectangle((x0, y0), (x1, y1)) for net in signals
            for x0, y0, x1, y1 in v.pins[net][1].get("met1", [])]
    rails = [(-0.24, 0.24), (2.48, 2.96)]
    inner = [r for r in gds_rects(v.gds, MET1) if (r[1], r[3]) not in rails]
    assert inner, f"{v.name}: no met1 but the rails"
    for x0, y0, x1, y1 in inner:
        bare = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), obs + pins, "not")
        assert not bare, f"{v.name}: met1 at {x0} {y0} {x1} {y1} lies outside OBS and the pins"


def test_a_signals_own_met1_is_its_pin_not_obs(built):
    """EN crosses the enable shifter on met1: that met1 is EN's pin (so a
    router reaches EN on it), and no OBS met1 covers it."""
    root, drawn = built
    v = View(root, "ndl__lsbuflhen_1", drawn["ndl__lsbuflhen_1"])
    own = v.pins["EN"][1].get("met1", [])
    assert own, f"EN's pin has no met1: {v.pins['EN'][1]}"
    obs = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in v.obs.get("met1", [])]
    for x0, y0, x1, y1 in own:
        assert not gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), obs, "and"), \
            f"OBS met1 covers EN's met1 {x0} {y0} {x1} {y1}"


def test_shifters_have_symmetry_y_only(built):
    root, _ = built
    for name in CELLS:
        got = symmetry(root / "build" / "lef" / f"{name}.lef")
        want = ["Y"] if name in SHIFTERS else ["X", "Y", "R90"]
        assert got == want, f"{name}: SYMMETRY {' '.join(got)}, not {' '.join(want)}"


def test_shifter_lef_names_its_island(shifter_view):
    v, root = shifter_view
    head = (root / "build" / "lef" / f"{v.name}.lef").read_text().split("VERSION")[0]
    sites = v.table["sites"]
    assert "LOWVDD island at the left side" in head and f"{sites} sites;" in head, head
