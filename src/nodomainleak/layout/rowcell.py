"""Row-cell generator: one pull-down and one pull-up row between the kit's rails.

Steps, in laygo2's order: load templates and grids; create the design; lay
out each diffusion row from the topology's floorplan (gate places, width
steps, breaks) and the size table's W and L, checking every spacing the
floorplan fixes against its rule; draw the gates, with their jogs; the
diffusion contacts and their li1; the poly contacts (template polycon); the
floorplan's poly and li1; npc, measured against the gates and the diffusion
licons (nodomainleak.layout.npc); the row template (rails, wells, implants,
boundary); pins, whose access the generator measures on the met1 tracks.

All lengths are integer nm on the 5 nm grid, from the cell's lower left
corner.
"""

from dataclasses import dataclass

import gdstk
import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lph

from ..tech import row, grids
from ..tech.rules import rule, RULES, on_grid
from ..tech.templates import load_templates, LICON, HALF_LICON
from ..topologies import get as get_topology, check_function, SUPPLIES, Col, Break, Plan
from . import npc

LI_S = rule("li_space")
LI_E = rule("li_encl_licon_2adj")
LICON_PITCH = LICON + rule("licon_space")
GATE_LICON = rule("licon_space_sc_gate")  # licon.11, standard-cell gate
DIFF_LICON = rule("diff_encl_licon")  # licon.5a
DIFF_LICON_1DIR = rule("diff_encl_licon_1dir")  # licon.5c
EDGE_DIFF = rule("diff_space") // 2  # a neighbour's diffusion is as far from the shared edge
POLY_W = rule("poly_width")
MCON = rule("mcon_size")
# the lowest licon of a pull-down contact off the rail keeps its li1 li.3 clear of VGND's
N_LICON_LOW = row.VGND_LI1[1] + LI_S + LI_E
P_LICON_HIGH = row.VPWR_LI1[0] - LI_S - LI_E
# a poly contact's licon from each row's diffusion
POLYCON_SPACE = {"n": ("polylicon_space_diff", rule("polylicon_space_diff")),  # licon.14
                 "p": ("polylicon_space_pdiff", rule("polylicon_space_pdiff"))}  # licon.9 + psdm.5a
OUTPUT_SPAN = 0.7  # an output's li1 covers this share of the cell height at least, as the kit's


class LayoutError(ValueError):
    """A floorplan that the generator can't draw within the rules."""


class Cell:
    """Geometry of one cell being drawn, keyed by net for the LEF writer."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.dsn = ldb.Design(name=name, libname="nodomainleak")
        self.li = {}  # net -> list of [[x0, y0], [x1, y1]]
        self.met1 = {}  # net -> inner met1 rects (a pin's own met1, or OBS in the LEF)
        self.shapes = {}  # layer -> rects drawn here (not the templates')
        self._n = 0

    def rect(self, layer, xy, net=None, purpose="drawing"):
        (x0, y0), (x1, y1) = xy
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rect {xy}")
        self._n += 1
        r = lph.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose],
                     name=f"R{self._n}", netname=net)
        self.dsn.append(r)
        if purpose == "drawing":
            self.shapes.setdefault(layer, []).append(((x0, y0), (x1, y1)))
        if layer == "li1" and purpose == "drawing":
            self.li.setdefault(net, []).append([[x0, y0], [x1, y1]])
        return r

    def pin(self, layer, xy, net):
        self._n += 1
        self.dsn.append(lph.Pin(xy=np.array(xy), layer=[layer, "pin"], name=f"P{self._n}", netname=net))

    def label(self, layer, xy, text, purpose="label"):
        self._n += 1
        self.dsn.append(lph.Text(xy=np.array(xy), layer=[layer, purpose], text=text, name=f"T{self._n}"))


@dataclass
class Device:
    name: str
    x0: int  # left poly edge over this row
    l: int
    w: int
    y: tuple  # diffusion y span


def _gap(a, b):
    """Distance between two rects ((x0, y0), (x1, y1)); 0 where they touch or overlap."""
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    dx = max(bx0 - ax1, ax0 - bx1, 0)
    dy = max(by0 - ay1, ay0 - by1, 0)
    return (dx * dx + dy * dy) ** 0.5


def _poly(rects):
    return [gdstk.rectangle(*r) for r in rects]


def inside(rect, region):
    """True when rect lies wholly within the union of the region's rects."""
    return not gdstk.boolean(_poly([rect]), _poly(region), "not")


def access_points(rects):
    """Met1 track crossings (x, y) where an mcon centred there lies inside the
    union of li1 rects: the places a router can drop onto the pin."""
    if not rects:
        return []
    x0 = min(r[0][0] for r in rects)
    x1 = max(r[1][0] for r in rects)
    y0 = min(r[0][1] for r in rects)
    y1 = max(r[1][1] for r in rects)
    ox, px, oy, py = grids.TRACKS["met1"]
    h = MCON // 2
    xs = [ox + k * px for k in range(-(-(x0 - ox) // px), (x1 - ox) // px + 1)]
    ys = [oy + k * py for k in range(-(-(y0 - oy) // py), (y1 - oy) // py + 1)]
    return [(x, y) for y in ys for x in xs if inside(((x - h, y - h), (x + h, y + h)), rects)]


def tallest_piece(rects):
    """Height in nm of the tallest connected piece of a net's li1 rects."""
    return max(b[1][1] - b[0][1] for b in (q.bounding_box() for q in gdstk.boolean(_poly(rects), [], "or")))


class RowCellGenerator:
    """Draws a cell from its size table and its topology's floorplan."""

    def __init__(self, table):
        self.t = table
        self.topo = get_topology(table["topology"])
        self._check_table()
        self.plan = self.topo.plan
        self.templates = load_templates()
        self.width = row.cell_width(table["sites"])
        self.cell = Cell(table["name"], self.width)
        self.dev = {d[0]: d for d in self.topo.devices}
        self.diff = {"n": [], "p": []}  # drawn diffusion rects per row
        self.licons = []  # drawn diffusion licons

    # -- checks -----------------------------------------------------------
    def _check_table(self):
        t, topo = self.t, self.topo
        name = t["name"]
        if t["pins"]["inputs"] != topo.inputs or t["pins"]["outputs"] != topo.outputs:
            raise LayoutError(f"{name}: pins {t['pins']} differ from topology {topo.name}'s "
                              f"{topo.inputs} -> {topo.outputs}")
        if sorted(t["pins"]["supplies"]) != sorted(SUPPLIES):
            raise LayoutError(f"{name}: supplies must be {SUPPLIES}")
        check_function(name, t["function"], topo)
        groups = {d[1] for d in topo.devices}
        if set(t["devices"]) != groups:
            raise LayoutError(f"{name}: device groups {sorted(t['devices'])} differ from "
                              f"topology {topo.name}'s {sorted(groups)}")
        if not isinstance(topo.plan, Plan):
            return  # a shifter's strips: its generator checks them
        drawn = {}
        for g in topo.plan.gates:
            for dev in (g.n, g.p):
                drawn[dev] = drawn.get(dev, 0) + 1
        for dev, group, *_ in topo.devices:
            fingers = t["devices"][group]["fingers"]
            if drawn.get(dev, 0) != fingers:
                raise LayoutError(f"{name}: {dev} of group {group} has {fingers} finger(s) in the size "
                                  f"table and {drawn.get(dev, 0)} gate(s) in topology {topo.name}'s floorplan")

    def _check_grid(self):
        """Every number of the floorplan on the 5 nm manufacturing grid (x.1b)."""
        p = self.plan
        nums = [("gate", g.net, v) for g in p.gates for v in (g.xn, g.xp, g.jog_y) if v is not None]
        for side, cols in (("n", p.ncols), ("p", p.pcols)):
            for c in cols:
                for col in ((c.left, c.right) if isinstance(c, Break) else (c,)):
                    if isinstance(col, Col):
                        nums.append((f"{side} contact", col.net, col.x))
        nums += [("step", str(k), v) for k, v in p.steps.items()]
        nums += [("pad", p.gates[pad.gate].net, v) for pad in p.pads for v in (pad.x, pad.y)]
        nums += [(layer, str(who), v) for layer, items in (("li1", p.li), ("poly", p.poly), ("met1", p.met1))
                 for who, xy in items for pt in xy for v in pt]
        nums += [("mcon", net, v) for net, xy in p.mcons for v in xy]
        for what, who, v in nums:
            if not on_grid(v):
                self._fail(f"the floorplan's {what} {who} at {v} nm is off the 5 nm grid (x.1b)")

    def _fail(self, text):
        raise LayoutError(f"{self.cell.name}: {text}")

    def _size(self, dev_name):
        return self.t["devices"][self.dev[dev_name][1]]

    def _devices(self, side):
        """The row's transistors, left to right, with their places and sizes."""
        out = []
        for g in self.plan.gates:
            name = g.n if side == "n" else g.p
            size = self._size(name)
            w, l = size["w"], size["l"]
            if w < 420:
                self._fail(f"{name}: W {w} nm is under 420 nm, the models' smallest bin")
            wmax = row.NDIFF_MAX_W if side == "n" else row.PDIFF_MAX_W
            if w > wmax:
                self._fail(f"{name}: W {w} nm is over the {side} row band's {wmax} nm")
            if l < POLY_W:
                self._fail(f"{name}: L {l} nm is under poly.1a")
            x0 = g.xn if side == "n" or g.xp is None else g.xp
            y = (row.NDIFF_BOTTOM, row.NDIFF_BOTTOM + w) if side == "n" else (row.PDIFF_TOP - w, row.PDIFF_TOP)
            out.append(Device(name, x0, l, w, y))
        return out

    def _check_nets(self, side, devs, cols):
        """Each transistor's drain and source are the nets on its two sides."""
        nets = []
        for c in cols:
            if isinstance(c, Break):
                nets.append((c.left.net, c.right.net))
            else:
                nets.append((c.net, c.net))
        for i, (g, d) in enumerate(zip(self.plan.gates, devs)):
            _, _, drain, gate, source = self.dev[d.name]
            if gate != g.net or {drain, source} != {nets[i][1], nets[i + 1][0]}:
                self._fail(f"{d.name} ({drain}, {gate}, {source}) does not fit gate {i} ({g.net}) "
                           f"between {nets[i][1]} and {nets[i + 1][0]} of the {side} row")

    def _licon_between(self, side, col, left, right):
        """licon.11 between a contact column and its gates."""
        if left is not None and col.x < left.x0 + left.l + GATE_LICON:
            self._fail(f"{side} contact {col.net} at x {col.x} is {col.x - left.x0 - left.l} nm from "
                       f"{left.name}'s gate, under licon.11's {GATE_LICON}")
        if right is not None and col.x + LICON > right.x0 - GATE_LICON:
            self._fail(f"{side} contact {col.net} at x {col.x} is {right.x0 - col.x - LICON} nm from "
                       f"{right.name}'s gate, under licon.11's {GATE_LICON}")

    # -- the diffusion rows -------------------------------------------------
    def _row(self, side):
        """Diffusion rects of one row, after checking the floorplan's spacings."""
        p = self.plan
        cols = p.ncols if side == "n" else p.pcols
        devs = self._devices(side)
        if len(cols) != len(devs) + 1:
            self._fail(f"a row of {len(devs)} gates has {len(devs) + 1} columns, not {len(cols)}")
        for end in (cols[0], cols[-1]):
            if not isinstance(end, Col):
                self._fail(f"the {side} row must start and end on a contact, not {end}")
        self._check_nets(side, devs, cols)
        # the row's two ends: licon.11, licon.5a, and half of difftap.3 to the cell edge
        self._licon_between(side, cols[0], None, devs[0])
        self._licon_between(side, cols[-1], devs[-1], None)
        lo, hi = cols[0].x - DIFF_LICON, cols[-1].x + LICON + DIFF_LICON
        if lo < EDGE_DIFF or hi > self.width - EDGE_DIFF:
            self._fail(f"the {side} diffusion {lo}..{hi} comes within difftap.3/2 = {EDGE_DIFF} nm "
                       f"of the cell's edges 0..{self.width}")
        bounds = [lo]  # diffusion boundary left of each device, then the row's right end
        ends = []  # per device: (left, right) diffusion x
        for k in range(len(devs) - 1):
            a, b, c = devs[k], devs[k + 1], cols[k + 1]
            gap = b.x0 - (a.x0 + a.l)
            if isinstance(c, Break):
                self._licon_between(side, c.left, a, None)
                self._licon_between(side, c.right, None, b)
                end, start = c.left.x + LICON + DIFF_LICON, c.right.x - DIFF_LICON
                if start - end < rule("diff_space"):
                    self._fail(f"the {side} break between {a.name} and {b.name} leaves {start - end} nm "
                               f"of diffusion space, under difftap.3's {rule('diff_space')}")
                ends.append((bounds[-1], end))
                bounds.append(start)
                continue
            if isinstance(c, Col):
                self._licon_between(side, c, a, b)
            elif gap < rule("poly_space"):
                self._fail(f"{a.name} and {b.name} are {gap} nm apart, under poly.2's {rule('poly_space')}")
            step = self._step(side, k, a, b)
            ends.append((bounds[-1], step))
            bounds.append(step)
        ends.append((bounds[-1], hi))
        rects = []
        for d, (x0, x1) in zip(devs, ends):
            r = ((x0, d.y[0]), (x1, d.y[1]))
            rects.append(r)
            self.cell.rect("diff", r)
        self.diff[side] = rects
        return devs

    def _step(self, side, k, a, b):
        """x where the diffusion of a ends and b's starts: a width step is
        poly.7 past the wider gate and poly.4 from the narrower one."""
        placed = self.plan.steps.get((side, k))
        if a.w == b.w:
            if placed is not None:
                self._fail(f"a step is placed between {a.name} and {b.name} of one width")
            return (a.x0 + a.l + b.x0) // 2 // 5 * 5
        ext, space = rule("diff_ext_gate"), rule("poly_space_diff")
        if b.w > a.w:
            x = b.x0 - ext if placed is None else placed
            ok = a.x0 + a.l + space <= x <= b.x0 - ext
        else:
            x = a.x0 + a.l + ext if placed is None else placed
            ok = a.x0 + a.l + ext <= x <= b.x0 - space
        if not ok:
            self._fail(f"{a.name} (W {a.w} nm) and {b.name} (W {b.w} nm) are {b.x0 - a.x0 - a.l} nm apart: "
                       f"a width step at x {x} needs poly.7's {ext} nm of the wider diffusion past its "
                       f"gate and poly.4's {space} nm to the narrower gate")
        return x

    # -- gates ---------------------------------------------------------------
    def _gates(self, ndevs, pdevs):
        c = self.cell
        top = row.PDIFF_TOP + rule("poly_endcap")
        for g, n, p in zip(self.plan.gates, ndevs, pdevs):
            if n.l != p.l:
                self._fail(f"gate {g.net}: {n.name} and {p.name} differ in L ({n.l}, {p.l} nm)")
            if n.x0 == p.x0:
                c.rect("poly", [[n.x0, row.POLY_ENDCAP_N], [n.x0 + n.l, top]], g.net)
                continue
            if g.jog_y is None:
                self._fail(f"gate {g.net} jogs from x {n.x0} to {p.x0} but has no jog_y")
            y0, y1 = g.jog_y, g.jog_y + POLY_W
            x0, x1 = min(n.x0, p.x0), max(n.x0, p.x0) + n.l
            # poly.8 straight past each transistor, and poly.4 from every diffusion
            if y1 - n.y[1] < rule("poly_endcap") or p.y[0] - y0 < rule("poly_endcap"):
                self._fail(f"gate {g.net}'s jog at y {y0}..{y1} leaves less than poly.8's "
                           f"{rule('poly_endcap')} nm of straight poly past its transistors")
            bar = ((x0, y0), (x1, y1))
            for side in ("n", "p"):
                for r in self.diff[side]:
                    if _gap(bar, r) < rule("poly_space_diff"):
                        self._fail(f"gate {g.net}'s jog bar {bar} is under poly.4's "
                                   f"{rule('poly_space_diff')} nm from the {side} diffusion {r}")
            c.rect("poly", [[n.x0, row.POLY_ENDCAP_N], [n.x0 + n.l, y1]], g.net)
            c.rect("poly", [[x0, y0], [x1, y1]], g.net)
            c.rect("poly", [[p.x0, y0], [p.x0 + p.l, top]], g.net)

    # -- diffusion contacts --------------------------------------------------
    def _contacts(self, side):
        cols = self.plan.ncols if side == "n" else self.plan.pcols
        for col in cols:
            if isinstance(col, Break):
                self._contact(side, col.left)
                self._contact(side, col.right)
            elif isinstance(col, Col):
                self._contact(side, col)

    def _contact(self, side, col):
        """licons stacked from the rail side inside the diffusion, and their li1."""
        rail = col.net == ("VGND" if side == "n" else "VPWR")
        if col.inner and rail:
            self._fail(f"{side} contact {col.net} at x {col.x} is a rail's, which stacks from the rail")
        if col.li not in ("x", "y"):
            self._fail(f"{side} contact {col.net} at x {col.x} has li {col.li!r}, not 'x' or 'y'")
        if col.inner and col.li == "x":
            self._fail(f"{side} contact {col.net} at x {col.x} stacks from the middle band with its li1 "
                       f"along x, which leaves its end licon no li.5 toward the band")
        # li1 that encloses along x ends at the licons, li.3 clear of the rail's li1 from the rail side on
        from_rail = rail or col.li == "x"
        if side == "n":
            y = row.NDIFF_BOTTOM + DIFF_LICON_1DIR if from_rail else max(row.NDIFF_BOTTOM + DIFF_LICON_1DIR, N_LICON_LOW)
            step = LICON_PITCH
        else:
            y = (row.PDIFF_TOP - DIFF_LICON_1DIR if from_rail else min(row.PDIFF_TOP - DIFF_LICON_1DIR, P_LICON_HIGH)) - LICON
            step = -LICON_PITCH
        if col.inner:
            # from the diffusion's edge on the middle band (licon.5c)
            lo, hi = self._col_diff_span(side, col)
            y, step = (hi - DIFF_LICON_1DIR - LICON, -LICON_PITCH) if side == "n" else (lo + DIFF_LICON_1DIR, LICON_PITCH)
        y0, y1 = self._licon_stack(col, y, step, self.diff[side], f"{side} contact")
        x0, x1 = col.x, col.x + LICON
        if col.li == "x":
            x0, x1, y0, y1 = x0 - LI_E, x1 + LI_E, y0 + LI_E, y1 - LI_E
        if rail:
            y0, y1 = (row.VGND_LI1[0], y1) if side == "n" else (y0, row.VPWR_LI1[1])
        self.cell.rect("li1", [[x0, y0], [x1, y1]], col.net)

    def _col_diff_span(self, side, col):
        """y span of the row's diffusion under a contact column (the widest rect
        it meets; the licons are then fitted to the whole diffusion)."""
        spans = [(r[0][1], r[1][1]) for r in self.diff[side] if r[0][0] < col.x + LICON and col.x < r[1][0]]
        if not spans:
            self._fail(f"{side} contact {col.net} at x {col.x} lies on no diffusion")
        return max(spans, key=lambda s: s[1] - s[0])

    def _licon_stack(self, col, y, step, region, what):
        """licons of a contact column from y on by step while each fits the
        region: licon.5a all round, and licon.5c on both sides along x or
        along y.  Draws them; returns the y span of their li1 (li.5)."""
        def fits(y, ex, ey):
            return inside(((col.x - ex, y - ey), (col.x + LICON + ex, y + LICON + ey)), region)
        wins = []
        while len(wins) < col.most and fits(y, DIFF_LICON, DIFF_LICON) and \
                (fits(y, DIFF_LICON_1DIR, DIFF_LICON) or fits(y, DIFF_LICON, DIFF_LICON_1DIR)):
            wins.append(y)
            y += step
        if not wins:
            self._fail(f"no licon of {what} {col.net} at x {col.x} fits its diffusion (licon.5a, licon.5c)")
        for y in wins:
            self.cell.rect("licon1", [[col.x, y], [col.x + LICON, y + LICON]], col.net)
            self.licons.append(((col.x, y), (col.x + LICON, y + LICON)))
        return min(wins) - LI_E, max(wins) + LICON + LI_E

    # -- poly contacts -------------------------------------------------------
    def _pads(self):
        c, p = self.cell, self.plan
        pads = []
        diffs = [("n", r) for r in self.diff["n"]] + [("p", r) for r in self.diff["p"]]
        for k, pad in enumerate(p.pads):
            if not 0 <= pad.gate < len(p.gates):
                self._fail(f"pad {k} names gate {pad.gate}, which the floorplan has not")
            net = p.gates[pad.gate].net
            licon = self._polycon(k, pad, net, diffs)
            ex, ey = (LI_E, 0) if pad.li == "x" else (0, LI_E)
            c.rect("li1", [[pad.x - ex, pad.y - ey], [pad.x + LICON + ex, pad.y + LICON + ey]], net)
            pads.append(licon)
        return pads

    def _polycon(self, k, pad, net, diffs):
        """The template polycon of the floorplan's poly contact k, after
        checking its licon's space to each (side, rect) of diffs in turn;
        returns the licon."""
        licon = ((pad.x, pad.y), (pad.x + LICON, pad.y + LICON))
        for side, r in diffs:
            key, space = POLYCON_SPACE[side]
            if _gap(licon, r) < space:
                self._fail(f"{net}'s poly contact at {licon[0]} is {_gap(licon, r):.0f} nm from the "
                           f"{side} diffusion {r}, under {RULES[key].name}'s {space}")
        inst = self.templates["polycon"].generate(
            name=f"PC{k}", params=dict(x=pad.x + HALF_LICON, y=pad.y + HALF_LICON, along=pad.poly))
        self.cell.dsn.append(inst)
        return licon

    def _floorplan_wires(self):
        p, c = self.plan, self.cell
        for gate, xy in p.poly:
            c.rect("poly", [list(xy[0]), list(xy[1])], p.gates[gate].net)
        for net, xy in p.li:
            c.rect("li1", [list(xy[0]), list(xy[1])], net)
        for net, xy in p.met1:
            c.rect("met1", [list(xy[0]), list(xy[1])], net)
            c.met1.setdefault(net, []).append([list(xy[0]), list(xy[1])])
        for k, (net, (x, y)) in enumerate(p.mcons):
            self._mcon(net, x, y, f"MC{k}")
        for net, rects in c.met1.items():
            for r in rects:
                for rail in (row.VGND_MET1, row.VPWR_MET1):
                    if _gap(r, ((0, rail[0]), (self.width, rail[1]))) < rule("m1_space"):
                        self._fail(f"{net}'s met1 {r} comes within m1.2's {rule('m1_space')} nm of a rail")

    def _mcon(self, net, x, y, name):
        """An mcon centred at (x, y) on the net's li1 (mcon.1), met1 round it (met1.4, m1.5)."""
        h = MCON // 2
        if not inside(((x - h, y - h), (x + h, y + h)), self.cell.li.get(net, [])):
            self._fail(f"mcon {name} of {net} at ({x}, {y}) does not lie on {net}'s li1")
        inst = self.templates["mcon"].generate(name=name, params=dict(x=x, y=y))
        self.cell.dsn.append(inst)
        self.cell.met1.setdefault(net, []).append(inst.native_elements["m1"].xy.tolist())

    def _npc(self, pads):
        """npc over the poly contacts pads (their licons), measured before it is drawn."""
        c = self.cell
        gates = npc.gates(c.shapes.get("diff", []), c.shapes.get("poly", []))
        boxes = npc.draw(pads, gates, self.width)
        bad = npc.problems(boxes, pads, gates, self.licons)
        if bad:
            self._fail("npc: " + "; ".join(bad))
        for b in boxes:
            c.rect("npc", [list(b[0]), list(b[1])])

    def _template_layers(self):
        """Rails, wells, implants, boundary and marker of the row template."""
        c, W = self.cell, self.width
        self._rails()
        o = row.NWELL_X_OVERHANG
        c.rect("nwell", [[-o, row.NWELL_Y[0]], [W + o, row.NWELL_Y[1]]], "VPB")
        c.rect("hvtp", [[0, row.HVTP_Y[0]], [W, row.HVTP_Y[1]]])
        c.rect("psdm", [[0, row.PSDM_Y[0]], [W, row.PSDM_Y[1]]])
        c.rect("nsdm", [[0, row.NSDM_Y[0]], [W, row.NSDM_Y[1]]])
        self._outline()

    def _rails(self):
        """The row template's VGND and VPWR rails on met1 and li1, an mcon
        between them at each site."""
        c, W = self.cell, self.width
        c.rect("met1", [[0, row.VGND_MET1[0]], [W, row.VGND_MET1[1]]], "VGND")
        c.rect("met1", [[0, row.VPWR_MET1[0]], [W, row.VPWR_MET1[1]]], "VPWR")
        c.rect("li1", [[0, row.VGND_LI1[0]], [W, row.VGND_LI1[1]]], "VGND")
        c.rect("li1", [[0, row.VPWR_LI1[0]], [W, row.VPWR_LI1[1]]], "VPWR")
        h = MCON // 2
        for k in range(W // row.SITE_W):
            x = row.RAIL_MCON_X0 + k * row.SITE_W
            for y in (0, row.CELL_H):
                c.rect("mcon", [[x - h, y - h], [x + h, y + h]])

    def _outline(self):
        """The standard-cell marker and the boundary over the whole cell."""
        c, W = self.cell, self.width
        c.rect("areaid.standardc", [[0, 0], [W, row.CELL_H]])
        c.rect("prBoundary", [[0, 0], [W, row.CELL_H]], purpose="boundary")
        c.rect("boundary", [[0, 0], [W, row.CELL_H]])

    def _pins(self):
        """Pins on every li1 rect of a signal net; each input reaches two met1
        tracks through an mcon place on a track crossing, each output spans
        most of the cell height."""
        c, W = self.cell, self.width
        c.pin("met1", [[0, row.VGND_MET1[0]], [W, row.VGND_MET1[1]]], "VGND")
        c.pin("met1", [[0, row.VPWR_MET1[0]], [W, row.VPWR_MET1[1]]], "VPWR")
        x = row.PIN_TRACK_X0
        c.label("met1", [x, 0], "VGND")
        c.label("met1", [x, row.CELL_H], "VPWR")
        h = rule("li_width") // 2
        xb = self._vpb_x(h)
        c.pin("nwell", [[xb - h, row.VPWR_LI1[0]], [xb + h, row.VPWR_LI1[1]]], "VPB")
        c.label("nwell", [xb, row.CELL_H], "VPB")
        c.pin("pwell", [[x - h, row.VGND_LI1[0]], [x + h, row.VGND_LI1[1]]], "VNB")
        c.label("pwell", [x, 0], "VNB")
        for net in self.topo.inputs + self.topo.outputs:
            rects = c.li.get(net, [])
            if not rects:
                self._fail(f"pin {net} has no li1")
            for xy in rects:
                c.pin("li1", xy, net)
            points = access_points(rects)
            tracks = sorted({y for _, y in points})
            if net in self.topo.inputs and len(tracks) < 2:
                self._fail(f"input {net} reaches {len(tracks)} met1 track(s) through an mcon place on a "
                           f"track crossing ({points}), not two")
            span = tallest_piece(rects)
            if net in self.topo.outputs and span < OUTPUT_SPAN * row.CELL_H:
                self._fail(f"output {net}'s li1 spans {span:.0f} nm in one piece, under {OUTPUT_SPAN:.0%} "
                           f"of the cell height")
            c.label("li1", list(self._label_point(net, rects)), net)

    def _vpb_x(self, h):
        """x of VPB's pin, h wide each side: on the rails' label track."""
        return row.PIN_TRACK_X0

    def _label_point(self, net, rects):
        """The lowest, then leftmost, li1 track crossing on the pin."""
        ox, px, oy, py = grids.TRACKS["li1"]
        on = lambda x, y: any(r[0][0] <= x <= r[1][0] and r[0][1] <= y <= r[1][1] for r in rects)
        for y in range(oy, row.CELL_H, py):
            for x in range(ox, self.width, px):
                if on(x, y):
                    return x, y
        self._fail(f"pin {net} covers no li1 track crossing for its label")

    # -- drawing ----------------------------------------------------------
    def draw(self):
        self._check_grid()
        ndevs = self._row("n")
        pdevs = self._row("p")
        self._gates(ndevs, pdevs)
        self._contacts("n")
        self._contacts("p")
        pads = self._pads()
        self._floorplan_wires()
        self._npc(pads)
        self._template_layers()
        self._pins()
        return self.cell


def generate(table):
    """The laygo2 design and per-net li1 of a cell from its size table."""
    return RowCellGenerator(table).draw()
