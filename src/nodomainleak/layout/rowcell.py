"""Row-cell generator: one row of gate columns between the kit's rails.

Steps, in laygo2's order: load templates and grids; create the design;
create the transistor and contact instances from the size table; place them
on the placement grid; wire them in li1 on the routing tracks; draw the row
template (rails, wells, implants, boundary); make pins; export.

Column j's source/drain contacts sit at x = 460 * (first_col + j), gate i
half-way between columns i and i + 1, on li1 track x = 230 + 460k, so every
input's poly contact lands on a pin track.  Horizontal li1 runs on three
tracks: the n lane (y 0.85), the poly-contact track (y 1.19) and the p lane
(y 1.53); contacts of other nets stay 0.17 (li.3) clear of a lane that
crosses their column.
"""

import numpy as np
import laygo2.object.database as ldb
import laygo2.object.physical as lph

from ..tech import row, grids
from ..tech.rules import rule
from ..tech.templates import load_templates, HALF_LICON
from ..topologies import get as get_topology, check_function, SUPPLIES

LI_W = rule("li_width")
LI_S = rule("li_space")
LI_E = rule("li_encl_licon_2adj")
LICON = rule("licon_size")
LICON_PITCH = LICON + rule("licon_space")
PAD_LI = (row.PAD_Y - HALF_LICON, row.PAD_Y + HALF_LICON)
LANE_N = (row.LANE_N_Y - LI_W // 2, row.LANE_N_Y + LI_W // 2)
LANE_P = (row.LANE_P_Y - LI_W // 2, row.LANE_P_Y + LI_W // 2)
MIN_LI_LEN = -(-rule("li_area") // LI_W)  # 330 nm: li.6 for a 0.17 wide pad


class LayoutError(ValueError):
    """A plan that the generator can't draw within the rules."""


class Cell:
    """Geometry of one cell being drawn, keyed by net for the LEF writer."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.dsn = ldb.Design(name=name, libname="nodomainleak")
        self.li = {}  # net -> list of [[x0, y0], [x1, y1]]
        self._n = 0

    def rect(self, layer, xy, net=None, purpose="drawing"):
        (x0, y0), (x1, y1) = xy
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rect {xy}")
        self._n += 1
        r = lph.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose],
                     name=f"R{self._n}", netname=net)
        self.dsn.append(r)
        if layer == "li1" and purpose == "drawing":
            self.li.setdefault(net, []).append([[x0, y0], [x1, y1]])
        return r

    def pin(self, layer, xy, net):
        self._n += 1
        self.dsn.append(lph.Pin(xy=np.array(xy), layer=[layer, "pin"], name=f"P{self._n}", netname=net))

    def label(self, layer, xy, text, purpose="label"):
        self._n += 1
        self.dsn.append(lph.Text(xy=np.array(xy), layer=[layer, purpose], text=text, name=f"T{self._n}"))


def _contact_windows(side, role, diff, lane_crosses):
    """licon y spans of one column: from the rail side, stacked at licon pitch."""
    d0, d1 = diff
    enc = rule("diff_encl_licon")
    if side == "n":
        # a rail contact starts 0.06 into the diffusion; any other keeps its
        # li1 0.17 clear of the VGND rail's li1 (li.3)
        lo = d0 + 60 if role == "rail" else max(d0 + enc, row.VGND_LI1[1] + LI_S + LI_E)
        top = d1 - enc
        if lane_crosses and role != "lane":
            top = min(top, LANE_N[0] - LI_S - LI_E)
        ys = []
        y = lo
        while y + LICON <= top:
            ys.append((y, y + LICON))
            y += LICON_PITCH
    else:
        hi = d1 - 60 if role == "rail" else min(d1 - enc, row.VPWR_LI1[0] - LI_S - LI_E)
        bottom = d0 + enc
        if lane_crosses and role != "lane":
            bottom = max(bottom, LANE_P[1] + LI_S + LI_E)
        ys = []
        y = hi
        while y - LICON >= bottom:
            ys.append((y - LICON, y))
            y -= LICON_PITCH
        ys.reverse()
    if not ys:
        raise LayoutError(f"no room for a licon on the {side} side in diffusion {diff} nm ({role})")
    return ys


class RowCellGenerator:
    """Draws a cell from its size table and its topology's plan."""

    def __init__(self, table):
        self.t = table
        self.topo = get_topology(table["topology"])
        self._check_table()
        self.plan = self.topo.plan
        self.templates = load_templates()
        self.place_grid = grids.placement_grid()
        self.width = row.cell_width(table["sites"])
        self.cell = Cell(table["name"], self.width)
        self.dev = {d[0]: d for d in self.topo.devices}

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
        for g, d in t["devices"].items():
            if d["fingers"] != 1:
                raise LayoutError(f"{name}: group {g} asks {d['fingers']} fingers; "
                                  f"topology {topo.name} draws one finger per device")

    def _col_x(self, j):
        return row.SITE_W * (self.plan.first_col + j)

    def _gate_x(self, i):
        return self._col_x(i) + row.SITE_W // 2

    def _size(self, dev_name):
        return self.t["devices"][self.dev[dev_name][1]]

    def _check_columns(self):
        """Each transistor's drain and source are the nets of its two columns,
        and transistors that share a column have one width: a step would need
        0.25 of the wider diffusion past its gate (poly.7) and 0.075 from the
        next gate (poly.4), which a 0.46 gate pitch does not hold."""
        p = self.plan
        for i in range(len(p.gates) - 1):
            for side in ("n", "p"):
                a, b = (getattr(p.gates[k], side) for k in (i, i + 1))
                wa, wb = self._size(a)["w"], self._size(b)["w"]
                if wa != wb:
                    raise LayoutError(f"{self.cell.name}: {a} (W {wa} nm) and {b} (W {wb} nm) share a "
                                      f"diffusion column and must have one width (poly.7, poly.4)")
        if len(p.ncols) != len(p.gates) + 1 or len(p.pcols) != len(p.gates) + 1:
            raise LayoutError(f"{self.cell.name}: a row of {len(p.gates)} gates has {len(p.gates) + 1} columns")
        last = self._col_x(len(p.gates)) + 145 + row.SITE_W // 2 - 85
        if last > self.width - 145:
            raise LayoutError(f"{self.cell.name}: {len(p.gates)} gates do not fit in {self.t['sites']} sites")
        for i, g in enumerate(p.gates):
            for dev, cols in ((g.n, p.ncols), (g.p, p.pcols)):
                _, _, d, gate, s = self.dev[dev]
                if gate != g.net or {d, s} != {cols[i], cols[i + 1]}:
                    raise LayoutError(f"{self.cell.name}: {dev} ({d}, {gate}, {s}) does not fit "
                                      f"gate {i} ({g.net}) between {cols[i]} and {cols[i + 1]}")

    # -- geometry helpers -------------------------------------------------
    def _lane_x(self, end, pads):
        if end == "L":
            return grids.track_x("li1", 0) - LI_W // 2, grids.track_x("li1", 0) + LI_W // 2
        if end == "R":
            x = self.width - row.SITE_W // 2
            return x - LI_W // 2, x + LI_W // 2
        if isinstance(end, str) and end.startswith("g"):
            x = pads[int(end[1:])]
            return x - HALF_LICON, x + HALF_LICON
        x = self._col_x(end)
        return x - HALF_LICON, x + HALF_LICON

    def _lanes(self, pads):
        out = []
        for side, lanes, ys in (("n", self.plan.n_lane, LANE_N), ("p", self.plan.p_lane, LANE_P)):
            for net, a, b in lanes:
                xa, xb = self._lane_x(a, pads), self._lane_x(b, pads)
                out.append((side, net, min(xa[0], xb[0]), max(xa[1], xb[1]), ys, (a, b)))
        return out

    def _role(self, side, j, net, lanes):
        p = self.plan
        if net == ("VGND" if side == "n" else "VPWR"):
            return "rail"
        if any(l[0] == side and l[1] == net and l[2] <= self._col_x(j) - 85 and self._col_x(j) + 85 <= l[3]
               for l in lanes):
            return "lane"
        if (j == 0 and net == p.left) or (j == len(p.gates) and net == p.right):
            return "edge"
        uses = p.ncols.count(net) + p.pcols.count(net)
        if uses == 1 and net not in self.topo.inputs + self.topo.outputs and \
                net not in [g.net for g in p.gates]:
            return None  # an inner node of a series stack needs no contact
        raise LayoutError(f"{self.cell.name}: {side} column {j} ({net}) reaches no rail, lane or edge track")

    # -- drawing ----------------------------------------------------------
    def draw(self):
        c, p = self.cell, self.plan
        self._check_columns()
        pads = {}
        for i, g in enumerate(p.gates):
            if g.pad:
                pads[i] = self._gate_x(i) + g.pad_shift
        lanes = self._lanes(pads)
        col_li = {}  # (side, j) -> strip y span, for edge jogs
        ngate = len(p.gates)
        # transistors and their contacts
        for i, g in enumerate(p.gates):
            for side, dev, cols, tmpl in (("n", g.n, p.ncols, "nmos"), ("p", g.p, p.pcols, "pmos")):
                size = self._size(dev)
                contacts = []
                for j in (i, i + 1):
                    if j == i + 1 and i != ngate - 1:
                        contacts.append(None)  # the next transistor draws this column
                        continue
                    contacts.append(self._column(side, j, cols[j], lanes, col_li))
                try:
                    inst = self.templates[tmpl].generate(
                        name=f"{dev}", params=dict(w=size["w"], l=size["l"], gate_to=row.PAD_Y,
                                                   contacts=contacts, ends=(i == 0, i == ngate - 1)))
                except ValueError as e:
                    raise LayoutError(f"{c.name}: {dev} (group {self.dev[dev][1]}): {e}") from None
                c.dsn.place(inst=inst, grid=self.place_grid, mn=[p.first_col + i, 0])
        self._poly_contacts(pads)
        self._li_wiring(pads, lanes, col_li)
        self._template_layers()
        self._pins(pads)
        return c

    def _column(self, side, j, net, lanes, col_li):
        """Contacts of column j on one side; also records and draws its li1 strip."""
        p = self.plan
        role = self._role(side, j, net, lanes)
        if role is None:
            return None
        # the narrower of the two transistors that share the column bounds it
        widths = []
        for i in (j - 1, j):
            if 0 <= i < len(p.gates):
                g = p.gates[i]
                widths.append(self._size(g.n if side == "n" else g.p)["w"])
        w = min(widths)
        diff = (row.NDIFF_BOTTOM, row.NDIFF_BOTTOM + w) if side == "n" else (row.PDIFF_TOP - w, row.PDIFF_TOP)
        x = self._col_x(j)
        crosses = any(l[0] == side and l[2] < x + 85 + LI_S and x - 85 - LI_S < l[3] and l[1] != net
                      for l in lanes)
        wins = _contact_windows(side, role, diff, crosses)
        y0, y1 = wins[0][0] - LI_E, wins[-1][1] + LI_E
        if role == "rail":
            if side == "n":
                y0 = row.VGND_LI1[0]
            else:
                y1 = row.VPWR_LI1[1]
        elif role == "lane":
            if side == "n":
                y1 = max(y1, LANE_N[1])
            else:
                y0 = min(y0, LANE_P[0])
        self.cell.rect("li1", [[x - HALF_LICON, y0], [x + HALF_LICON, y1]], net)
        col_li[(side, j)] = (net, y0, y1)
        return (net, wins)

    def _poly_contacts(self, pads):
        c, p = self.cell, self.plan
        for i, x in pads.items():
            inst = self.templates["polycon"].generate(name=f"PC{i}", params=dict(x=x, y=row.PAD_Y))
            c.dsn.append(inst)
        for i, g in enumerate(p.gates):
            if g.pad:
                continue
            if i == 0:
                raise LayoutError(f"{c.name}: gate 0 has no left neighbour to join")
            # a poly bar over the middle band joins this gate to its left neighbour
            l = self._size(g.n)["l"]
            x0 = (self._gate_x(i - 1) - l // 2) // 5 * 5
            x1 = (self._gate_x(i) - l // 2) // 5 * 5 + l
            ey = rule("poly_encl_licon_1dir")
            c.rect("poly", [[x0, PAD_LI[0] - ey], [x1, PAD_LI[1] + ey]], p.gates[i].net)

    def _li_wiring(self, pads, lanes, col_li):
        c, p = self.cell, self.plan
        # lanes
        for side, net, x0, x1, ys, _ in lanes:
            c.rect("li1", [[x0, ys[0]], [x1, ys[1]]], net)
        # pads joined to lanes run vertically from lane to lane
        joined = {}
        for side, net, x0, x1, ys, ends in lanes:
            for e in ends:
                if isinstance(e, str) and e.startswith("g"):
                    joined.setdefault(int(e[1:]), []).append(ys)
        band = []  # (x0, x1) of li1 crossing the poly-contact track
        for i, spans in joined.items():
            x = pads[i]
            y0 = min([PAD_LI[0]] + [s[0] for s in spans])
            y1 = max([PAD_LI[1]] + [s[1] for s in spans])
            c.rect("li1", [[x - HALF_LICON, y0], [x + HALF_LICON, y1]], p.gates[i].net)
            if y0 < PAD_LI[0] - LI_E or y1 > PAD_LI[1] + LI_E:
                band.append((x - HALF_LICON, x + HALF_LICON, p.gates[i].net))
            if not (y0 <= PAD_LI[0] - LI_E and y1 >= PAD_LI[1] + LI_E):
                # joined on one side only: li.5 wants 0.08 past the licon on
                # two adjacent edges, so the pad widens by 0.08 left and right
                c.rect("li1", [[x - HALF_LICON - LI_E, PAD_LI[0]], [x + HALF_LICON + LI_E, PAD_LI[1]]],
                       p.gates[i].net)
                band.append((x - HALF_LICON - LI_E, x + HALF_LICON + LI_E, p.gates[i].net))
        # edge tracks
        for edge, net, j in (("L", p.left, 0), ("R", p.right, len(p.gates))):
            if net is None:
                continue
            tx = self._lane_x(edge, pads)
            spans = []
            for side in ("n", "p"):
                info = col_li.get((side, j))
                if info and info[0] == net and self._role(side, j, net, lanes) == "edge":
                    # the strip and the edge track are one li1 block over the
                    # strip's height: no notch narrower than li.3 between them
                    _, y0, y1 = info
                    jy = (y0, y1)
                    cx = self._col_x(j)
                    c.rect("li1", [[min(tx[0], cx - 85), jy[0]], [max(tx[1], cx + 85), jy[1]]], net)
                    spans.append(jy)
            for side, lnet, x0, x1, ys, ends in lanes:
                if lnet == net and edge in ends:
                    spans.append(ys)
            if not spans:
                raise LayoutError(f"{c.name}: edge track {edge} ({net}) joins nothing")
            y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
            c.rect("li1", [[tx[0], y0], [tx[1], y1]], net)
            if y0 < PAD_LI[1] and y1 > PAD_LI[0]:
                band.append((tx[0], tx[1], net))
        # free input pads: li1 long enough for li.6, clear of their neighbours
        self._free_pads(pads, joined, band)

    def _free_pads(self, pads, joined, band):
        """li1 of each input pad: covers its licon and pin track, li.6 long, li.3 clear."""
        c, p = self.cell, self.plan
        for x, i in sorted((x, i) for i, x in pads.items() if i not in joined):
            track = self._gate_x(i)
            # li.5: 0.08 past the licon on both x sides, as the lanes leave
            # no room above or below it
            base = (min(x - LI_E, track) - HALF_LICON, max(x + LI_E, track) + HALF_LICON)
            left = max([b[1] + LI_S for b in band if b[1] <= base[0]] + [LI_S // 2])
            right = min([b[0] - LI_S for b in band if b[0] >= base[1]] + [self.width - LI_S // 2])
            grow = max(0, MIN_LI_LEN - (base[1] - base[0]))
            lo = base[0] - (grow // 2) // 5 * 5
            hi = lo + max(MIN_LI_LEN, base[1] - base[0])
            if lo < left:
                lo, hi = left, left + (hi - lo)
            if hi > right:
                lo, hi = lo - (hi - right), right
            if lo < left or lo > base[0] or hi < base[1]:
                raise LayoutError(f"{c.name}: no room for gate {i}'s li1 pad between {left} and {right}")
            c.rect("li1", [[lo, PAD_LI[0]], [hi, PAD_LI[1]]], p.gates[i].net)
            band.append((lo, hi, p.gates[i].net))
        band.sort()
        for a, b in zip(band, band[1:]):
            if a[2] != b[2] and b[0] - a[1] < LI_S:
                raise LayoutError(f"{c.name}: li1 on the poly-contact track {a} and {b} closer than li.3")

    def _template_layers(self):
        """Rails, wells, implants, npc, boundary and marker of the row template."""
        c, W = self.cell, self.width
        c.rect("met1", [[0, row.VGND_MET1[0]], [W, row.VGND_MET1[1]]], "VGND")
        c.rect("met1", [[0, row.VPWR_MET1[0]], [W, row.VPWR_MET1[1]]], "VPWR")
        c.rect("li1", [[0, row.VGND_LI1[0]], [W, row.VGND_LI1[1]]], "VGND")
        c.rect("li1", [[0, row.VPWR_LI1[0]], [W, row.VPWR_LI1[1]]], "VPWR")
        h = rule("mcon_size") // 2
        for k in range(W // row.SITE_W):
            x = row.RAIL_MCON_X0 + k * row.SITE_W
            for y in (0, row.CELL_H):
                c.rect("mcon", [[x - h, y - h], [x + h, y + h]])
        o = row.NWELL_X_OVERHANG
        c.rect("nwell", [[-o, row.NWELL_Y[0]], [W + o, row.NWELL_Y[1]]], "VPB")
        c.rect("hvtp", [[0, row.HVTP_Y[0]], [W, row.HVTP_Y[1]]])
        c.rect("psdm", [[0, row.PSDM_Y[0]], [W, row.PSDM_Y[1]]])
        c.rect("nsdm", [[0, row.NSDM_Y[0]], [W, row.NSDM_Y[1]]])
        c.rect("npc", [[0, row.NPC_Y[0]], [W, row.NPC_Y[1]]])
        c.rect("areaid.standardc", [[0, 0], [W, row.CELL_H]])
        c.rect("prBoundary", [[0, 0], [W, row.CELL_H]], purpose="boundary")
        c.rect("boundary", [[0, 0], [W, row.CELL_H]])

    def _pins(self, pads):
        c = self.cell
        W = self.width
        c.pin("met1", [[0, row.VGND_MET1[0]], [W, row.VGND_MET1[1]]], "VGND")
        c.pin("met1", [[0, row.VPWR_MET1[0]], [W, row.VPWR_MET1[1]]], "VPWR")
        x = row.PIN_TRACK_X0
        c.label("met1", [x, 0], "VGND")
        c.label("met1", [x, row.CELL_H], "VPWR")
        h = LI_W // 2
        c.pin("nwell", [[x - h, row.VPWR_LI1[0]], [x + h, row.VPWR_LI1[1]]], "VPB")
        c.label("nwell", [x, row.CELL_H], "VPB")
        c.pin("pwell", [[x - h, row.VGND_LI1[0]], [x + h, row.VGND_LI1[1]]], "VNB")
        c.label("pwell", [x, 0], "VNB")
        for net in self.topo.inputs + self.topo.outputs:
            for xy in c.li.get(net, []):
                c.pin("li1", xy, net)
            c.label("li1", [self._pin_track(net, pads), row.PAD_Y], net)

    def _pin_track(self, net, pads):
        """x of a li1 track where the router can land on the pin at y 1.19."""
        p = self.plan
        if net == p.left:
            return grids.track_x("li1", 0)
        if net == p.right:
            return self.width - row.SITE_W // 2
        for i, g in enumerate(p.gates):
            if g.net == net and g.pad:
                return self._gate_x(i)
        raise LayoutError(f"{self.cell.name}: pin {net} reaches no li1 track")


def generate(table):
    """The laygo2 design and per-net li1 of a cell from its size table."""
    return RowCellGenerator(table).draw()
