"""Level-shifter generator: a row cell with the LOWVDD island (architecture section 2).

Draws a topology's ShifterPlan with the size table's W and L, as the
row-cell generator does (laygo2 design, the same templates, the same Cell):
the diffusion strips, each spacing the plan fixes checked against its rule;
gates, diffusion contacts and their li1; poly contacts; the plan's poly,
li1, mcons and met1; the LOWVDD island (n-well, n-tap, psdm round its PMOS,
hvtp round its PMOS gates); npc, measured against the gates and every
diffusion and tap licon; the row template split round the island (VPWR well
parts, their hvtp and psdm, nsdm with the island's p+ cut out); LOWVDD's
met2 stripe with its via1, met1 pad and mcon; the pins. The island is then
measured against its rules (nodomainleak.layout.island) and a break is an
error naming the rule. Before any of it, every device of the topology must
be drawn exactly once in the strips, with its drain, gate and source nets,
and no other device (device_problems).

All lengths are integer nm on the 5 nm grid, from the cell's lower left
corner.
"""

from ..tech import row, grids
from ..tech.rules import rule, on_grid
from ..tech.templates import LICON, via1_elements
from ..topologies import Col, Node, ShifterPlan
from . import island
from .rowcell import (RowCellGenerator, LayoutError, inside, LICON_PITCH, GATE_LICON, DIFF_LICON,
                      DIFF_LICON_1DIR, EDGE_DIFF, POLY_W, MCON, N_LICON_LOW, P_LICON_HIGH)

SDM_E = rule("sdm_encl_diff")  # implants round a diffusion, as the kit's cells draw them
HVTP_E = rule("hvtp_encl_gate")  # hvtp.3
LOWVDD = "LOWVDD"


def _touch(a, b):
    """True when two rects overlap or share an edge: drawn poly joins there."""
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


def contact_poly(c):
    """The poly pad of a floorplan's poly contact: 0.05 past its licon, 0.08 along c.poly (licon.8, licon.8a)."""
    ex, ey = rule("poly_encl_licon"), rule("poly_encl_licon_1dir")
    if c.poly == "x":
        ex, ey = ey, ex
    return ((c.x - ex, c.y - ey), (c.x + LICON + ex, c.y + LICON + ey))


def device_problems(devices, plan, sizes):
    """Every way the floorplan's strips differ from the topology's devices, as
    text naming the device; empty when each device is drawn exactly once and
    no other is.  devices: the topology's (name, group, drain, gate, source);
    sizes: name -> (W, L) in nm.  A drawn device's drain and source are the
    strip's columns on its two sides, its gate net the floorplan's poly and
    poly contacts that touch its gate poly (poly.8 past the diffusion)."""
    want = {d[0]: d for d in devices}
    drawn = {}
    out = []
    for k, s in enumerate(plan.strips):
        for i, (name, x) in enumerate(s.gates):
            if name not in want:
                out.append(f"strip {k} draws {name}, which the topology has not")
                continue
            if name in drawn:
                out.append(f"{name} is drawn twice, in strips {drawn[name][0]} and {k}")
                continue
            drawn[name] = (k, s, i, x)
    for name, (_, _, drain, gate, source) in want.items():
        if name not in drawn:
            out.append(f"{name} ({drain}, {gate}, {source}) is drawn in no strip")
            continue
        k, s, i, x = drawn[name]
        if len(s.cols) != len(s.gates) + 1:
            out.append(f"{name}'s nets can't be read: strip {k} has {len(s.cols)} columns for "
                       f"{len(s.gates)} gates")
            continue
        if name not in sizes:
            out.append(f"{name} has no W and L in the size table")
            continue
        left, right = s.cols[i].net, s.cols[i + 1].net
        if {drain, source} != {left, right}:
            out.append(f"{name} is drawn between {left} and {right} in strip {k}, the topology's drain "
                       f"and source are {drain} and {source}")
        w, l = sizes[name]
        cap = rule("poly_endcap")
        y0, y1 = (s.edge, s.edge + w) if s.bottom else (s.edge - w, s.edge)
        poly = ((x, y0 - cap), (x + l, y1 + cap))
        nets = {net for net, xy in plan.poly if _touch(poly, xy)}
        nets |= {c.net for c in plan.pads if _touch(poly, contact_poly(c))}
        if not nets:
            out.append(f"{name}'s gate touches none of the floorplan's poly or poly contacts")
        elif nets != {gate}:
            out.append(f"{name}'s gate is drawn on {', '.join(sorted(nets))}, the topology's is {gate}")
    return out


class ShifterGenerator(RowCellGenerator):
    """Draws a shifter from its size table and its topology's ShifterPlan."""

    def __init__(self, table):
        super().__init__(table)
        if not isinstance(self.plan, ShifterPlan):
            raise LayoutError(f"{table['name']}: topology {self.topo.name} has no shifter floorplan")
        if LOWVDD not in table["pins"]["supplies"]:
            raise LayoutError(f"{table['name']}: a shifter's supplies must hold LOWVDD")
        self.diffs = []  # (side, rect, strip index)
        self.pgates = []  # (rect, strip index): PMOS gates, diffusion under gate poly
        self.cell.vpb = []  # VPWR well parts, the LEF's VPB port
        self.cell.met1 = {}  # net -> inner met1 rects (OBS in the LEF)
        self.cell.power = {}  # net -> (layer, rects): LOWVDD's met2 stripe
        self.cell.symmetry = "Y"  # unflipped rows only (architecture section 2)

    def _check_table(self):
        """As a row cell's, with LOWVDD among the supplies."""
        t = self.t
        sup = t["pins"]["supplies"]
        if sorted(sup) != sorted(self.topo.supplies or []):
            raise LayoutError(f"{t['name']}: supplies {sup} differ from topology {self.topo.name}'s "
                              f"{self.topo.supplies}")
        pins = dict(t["pins"], supplies=[s for s in sup if s != LOWVDD])
        saved, self.t = t, dict(t, pins=pins)
        try:
            super()._check_table()
        finally:
            self.t = saved

    def _check_grid(self):
        p = self.plan
        nums = [v for r in (p.island, p.tap) for pt in r for v in pt]
        nums += [v for s in p.strips for v in [s.edge, s.x0, s.x1] + s.steps + [x for _, x in s.gates]]
        nums += [c.x for s in p.strips for c in s.cols if isinstance(c, Col)]
        nums += [v for c in p.pads for v in (c.x, c.y)]
        nums += [v for items in (p.poly, p.li, p.met1) for _, xy in items for pt in xy for v in pt]
        nums += [v for _, xy in p.mcons for v in xy]
        nums += [p.lowvdd_x, p.lowvdd_mcon_y, p.lowvdd_via_y, p.vpb_x]
        for v in nums:
            if v is None or not on_grid(v):
                self._fail(f"a floorplan number {v} is off the 5 nm grid (x.1b)")

    # -- strips ------------------------------------------------------------
    def _strip(self, k, s):
        """Diffusion rects and devices of one strip, each spacing checked."""
        if len(s.cols) != len(s.gates) + 1:
            self._fail(f"strip {k}: {len(s.gates)} gates need {len(s.gates) + 1} columns, not {len(s.cols)}")
        for end in (s.cols[0], s.cols[-1]):
            if not isinstance(end, Col):
                self._fail(f"strip {k} must start and end on a contact, not {end}")
        if s.x0 < EDGE_DIFF or s.x1 > self.width - EDGE_DIFF:
            self._fail(f"strip {k}'s diffusion {s.x0}..{s.x1} comes within difftap.3/2 = {EDGE_DIFF} nm "
                       f"of the cell's edges 0..{self.width}")
        devs = []
        for name, x in s.gates:
            if name not in self.dev:
                self._fail(f"strip {k} names {name}, which topology {self.topo.name} has not")
            size = self._size(name)
            kind = "n" if size["type"] == "nfet" else "p"
            if kind != s.side:
                self._fail(f"{name} is a {size['type']} on a {s.side} strip")
            if size["w"] < 420:
                self._fail(f"{name}: W {size['w']} nm is under 420 nm, the models' smallest bin")
            if size["l"] < POLY_W:
                self._fail(f"{name}: L {size['l']} nm is under poly.1a")
            devs.append((name, x, size["l"], size["w"]))
        # licon.11 between each contact and its gates; poly.2 across an inner node
        for i, c in enumerate(s.cols):
            if not isinstance(c, Col):
                a, b = devs[i - 1], devs[i]
                if b[1] - (a[1] + a[2]) < rule("poly_space"):
                    self._fail(f"{a[0]} and {b[0]} are {b[1] - a[1] - a[2]} nm apart, under poly.2's "
                               f"{rule('poly_space')}")
                continue
            if i > 0 and c.x < devs[i - 1][1] + devs[i - 1][2] + GATE_LICON:
                self._fail(f"contact {c.net} at x {c.x} is under licon.11's {GATE_LICON} nm from {devs[i - 1][0]}")
            if i < len(devs) and c.x + LICON > devs[i][1] - GATE_LICON:
                self._fail(f"contact {c.net} at x {c.x} is under licon.11's {GATE_LICON} nm from {devs[i][0]}")
        if s.cols[0].x - DIFF_LICON < s.x0 or s.cols[-1].x + LICON + DIFF_LICON > s.x1:
            self._fail(f"strip {k}'s end contacts lie less than licon.5a's {DIFF_LICON} nm inside {s.x0}..{s.x1}")
        # width steps: poly.7 of the wider diffusion past its gate, poly.4 from the narrower gate
        bounds = [s.x0] + list(s.steps) + [s.x1]
        if bounds != sorted(bounds):
            self._fail(f"strip {k}'s steps {s.steps} are not in order inside {s.x0}..{s.x1}")
        ext, space = rule("diff_ext_gate"), rule("poly_space_diff")
        rects = []
        for j in range(len(bounds) - 1):
            lo, hi = bounds[j], bounds[j + 1]
            here = [d for d in devs if lo <= d[1] and d[1] + d[2] <= hi]
            if not here:
                self._fail(f"strip {k}'s part {lo}..{hi} holds no gate")
            widths = {d[3] for d in here}
            if len(widths) != 1:
                self._fail(f"strip {k}'s part {lo}..{hi} holds gates of widths {sorted(widths)} with no step")
            w = widths.pop()
            y = (s.edge, s.edge + w) if s.bottom else (s.edge - w, s.edge)
            rects.append(((lo, y[0]), (hi, y[1]), w, here))
        for (_, _, wa, da), (lo, _, wb, db) in zip(rects, rects[1:]):
            a, b, x = da[-1], db[0], lo[0]
            if wa == wb:
                self._fail(f"a step at {x} between {a[0]} and {b[0]} of one width")
            # poly.7: the wider diffusion past its gate; poly.4: the step from the narrower gate
            need_a, need_b = (ext, space) if wa > wb else (space, ext)
            if x - a[1] - a[2] < need_a or b[1] - x < need_b:
                self._fail(f"a width step at x {x} between {a[0]} (W {wa}) and {b[0]} (W {wb}) needs poly.7's "
                           f"{ext} nm of the wider diffusion past its gate and poly.4's {space} nm to the "
                           f"narrower gate")
        rects = [r[:3] for r in rects]
        out = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1), _ in rects]
        for r in out:
            self.cell.rect("diff", r)
            self.diffs.append((s.side, r, k))
        # gate poly over each device's diffusion, poly.8 past it
        cap = rule("poly_endcap")
        for name, x, l, w in devs:
            y0, y1 = (s.edge, s.edge + w) if s.bottom else (s.edge - w, s.edge)
            self.cell.rect("poly", [[x, y0 - cap], [x + l, y1 + cap]], self.dev[name][3])
            if s.side == "p":
                self.pgates.append((((x, y0), (x + l, y1)), k))
        return out

    def _strip_contacts(self, s, region):
        for c in s.cols:
            if isinstance(c, Col):
                self._strip_contact(s, c, region)

    def _strip_contact(self, s, col, region):
        """licons stacked from the strip's anchored edge (a rail net from its
        rail's side), each licon.5a inside and licon.5c along x or y, and their li1."""
        rail = s.rail is not None and col.net == s.rail
        lo = s.edge + DIFF_LICON_1DIR if s.bottom else None
        if s.bottom:
            y = lo if (rail or s.side == "p") else max(lo, N_LICON_LOW)
            step = LICON_PITCH
        else:
            top = s.edge - DIFF_LICON_1DIR
            y = (top if rail else min(top, P_LICON_HIGH)) - LICON
            step = -LICON_PITCH
        y0, y1 = self._licon_stack(col, y, step, region, "contact")
        if rail:
            y0, y1 = (row.VGND_LI1[0], y1) if s.side == "n" else (y0, row.VPWR_LI1[1])
        self.cell.rect("li1", [[col.x, y0], [col.x + LICON, y1]], col.net)

    # -- poly contacts and wires ------------------------------------------------
    def _shifter_pads(self):
        pads = []
        diffs = [(side, r) for side, r, _ in self.diffs]
        for k, pad in enumerate(self.plan.pads):
            pads.append(self._polycon(k, pad, pad.net, diffs))
        return pads

    def _wires(self):
        p, c = self.plan, self.cell
        for net, xy in p.poly:
            c.rect("poly", [list(xy[0]), list(xy[1])], net)
        for net, xy in p.li:
            c.rect("li1", [list(xy[0]), list(xy[1])], net)
        for net, xy in p.met1:
            c.rect("met1", [list(xy[0]), list(xy[1])], net)
            c.met1.setdefault(net, []).append([list(xy[0]), list(xy[1])])
        for k, (net, (x, y)) in enumerate(p.mcons):
            self._mcon(net, x, y, f"MC{k}")

    def _mcon(self, net, x, y, name):
        """An mcon centred at (x, y) on the net's li1 (mcon.1), met1 round it (met1.4, m1.5)."""
        h = MCON // 2
        if not inside(((x - h, y - h), (x + h, y + h)), self.cell.li.get(net, [])):
            self._fail(f"mcon {name} of {net} at ({x}, {y}) does not lie on {net}'s li1")
        inst = self.templates["mcon"].generate(name=name, params=dict(x=x, y=y))
        self.cell.dsn.append(inst)
        m1 = inst.native_elements["m1"].xy.tolist()
        self.cell.met1.setdefault(net, []).append(m1)

    # -- the island and the row template round it ----------------------------------
    def _island(self):
        p, c = self.plan, self.cell
        c.rect("nwell", [list(p.island[0]), list(p.island[1])], LOWVDD)
        (tx0, ty0), (tx1, ty1) = p.tap
        inst = self.templates["ntap"].generate(
            name="TAP", params=dict(x0=tx0, x1=tx1, y0=ty0, y1=ty1, net=LOWVDD, along="y"))
        c.dsn.append(inst)
        for k, e in inst.native_elements.items():
            if k.startswith("licon"):
                (lx0, ly0), (lx1, ly1) = e.xy.tolist()
                self.licons.append(((lx0, ly0), (lx1, ly1)))  # npc keeps licon.4 from these too
        pdiffs = [r for side, r, k in self.diffs if side == "p" and self.plan.strips[k].bottom]
        if not pdiffs:
            self._fail("no pull-up strip stands in the island")
        x0 = min(r[0][0] for r in pdiffs) - SDM_E
        y0 = min(r[0][1] for r in pdiffs) - SDM_E
        x1 = max(r[1][0] for r in pdiffs) + SDM_E
        y1 = max(r[1][1] for r in pdiffs) + SDM_E
        self.island_implant = ((x0, y0), (x1, y1))
        c.rect("psdm", [[x0, y0], [x1, y1]])
        # hvtp reaches hvtp.3 past each gate, which spans its diffusion's height: so further than psdm
        self.island_gates = [g for g, k in self.pgates if self.plan.strips[k].bottom]
        gx0 = min([x0] + [g[0][0] - HVTP_E for g in self.island_gates])
        gy0 = min([y0] + [g[0][1] - HVTP_E for g in self.island_gates])
        gx1 = max([x1] + [g[1][0] + HVTP_E for g in self.island_gates])
        gy1 = max([y1] + [g[1][1] + HVTP_E for g in self.island_gates])
        self.island_hvtp = ((gx0, gy0), (gx1, gy1))
        c.rect("hvtp", [[gx0, gy0], [gx1, gy1]])
        # the tap's nsdm meets the island's psdm: no nsdm sliver between them (nsdm.1)
        c.rect("nsdm", [[tx0 - SDM_E, ty0 - SDM_E], [x0 if x0 > tx1 else tx1 + SDM_E, ty1 + SDM_E]])
        return pdiffs

    def _template_layers(self):
        """Rails, marker and boundary as the row template; the VPWR well, hvtp
        and psdm only over the well parts; nsdm over the pull-down band but
        the island's p+."""
        c, W, p = self.cell, self.width, self.plan
        self._rails()
        o = row.NWELL_X_OVERHANG
        self.wells = []
        for x0, x1 in p.wells:
            # a part that reaches a cell side keeps the template's overhang there
            x0 = -o if x0 is None else x0
            x1 = W + o if x1 is None else x1
            well = ((x0, row.NWELL_Y[0]), (x1, row.NWELL_Y[1]))
            self.wells.append(well)
            c.rect("nwell", [list(well[0]), list(well[1])], "VPB")
            c.vpb.append([list(well[0]), list(well[1])])
            c.rect("hvtp", [[max(x0, 0), row.HVTP_Y[0]], [min(x1, W), row.HVTP_Y[1]]])
            c.rect("psdm", [[max(x0, 0), row.PSDM_Y[0]], [min(x1, W), row.PSDM_Y[1]]])
        (hx0, hy0), (hx1, hy1) = self.island_implant
        n0, n1 = row.NSDM_Y
        if not (n0 < hy0 and hy1 >= n1):
            self._fail(f"the island's psdm {self.island_implant} must lie above nsdm's bottom {n0} and reach its top {n1}")
        for xy in (((0, n0), (hx0, n1)), ((hx1, n0), (W, n1)), ((hx0, n0), (hx1, hy0))):
            c.rect("nsdm", [list(xy[0]), list(xy[1])])
        self._outline()

    def _lowvdd(self):
        """LOWVDD's met2 stripe over the full height on a met2 track over the
        island, its via1, met1 pad and mcon down to the island's li1; the pad
        keeps m1.2 from the rails."""
        p, c = self.plan, self.cell
        ox, px, _, _ = grids.TRACKS["met2"]
        x = p.lowvdd_x
        if (x - ox) % px:
            self._fail(f"LOWVDD's stripe at x {x} is on no met2 track (x 230 + 460k)")
        (ix0, _), (ix1, _) = p.island
        if not ix0 <= x <= ix1:
            self._fail(f"LOWVDD's stripe at x {x} is not over the island {p.island}")
        via = via1_elements(x, p.lowvdd_via_y)
        sx0, sx1 = via["met2"].xy[0][0], via["met2"].xy[1][0]
        stripe = [[int(sx0), 0], [int(sx1), row.CELL_H]]
        c.rect("met2", stripe, LOWVDD)
        c.pin("met2", stripe, LOWVDD)
        c.label("met2", [x, row.CELL_H // 2], LOWVDD)
        c.power[LOWVDD] = ("met2", [stripe])
        inst = self.templates["via1"].generate(name="V1", params=dict(x=x, y=p.lowvdd_via_y))
        c.dsn.append(inst)
        self._mcon(LOWVDD, x, p.lowvdd_mcon_y, "MCL")
        pads = c.met1[LOWVDD] + [inst.native_elements["met1"].xy.tolist()]
        pad = [[min(r[0][0] for r in pads), min(r[0][1] for r in pads)],
               [max(r[1][0] for r in pads), max(r[1][1] for r in pads)]]
        c.rect("met1", pad, LOWVDD)
        c.met1[LOWVDD] = [pad]
        space = rule("m1_space")  # m1.2
        if pad[0][1] - row.VGND_MET1[1] < space or row.VPWR_MET1[0] - pad[1][1] < space:
            self._fail(f"LOWVDD's met1 pad {pad} comes within m1.2's {space} nm of a rail")

    def _measure_island(self, pdiffs):
        ndiffs = [r for side, r, _ in self.diffs if side == "n"]
        hvtps = [self.island_hvtp]
        tap = self.plan.tap
        bad = island.problems(self.plan.island, self.width, self.wells, ndiffs, pdiffs, self.island_gates, hvtps,
                              [tap])
        if bad:
            self._fail("LOWVDD island: " + "; ".join(bad))

    def _vpb_x(self, h):
        """VPB on a VPWR well part: the island's well is LOWVDD's."""
        xb = self.plan.vpb_x
        if not any(w[0][0] <= xb - h and xb + h <= w[1][0] for w in self.wells):
            self._fail(f"VPB's pin at x {xb} lies on no VPWR well part")
        return xb

    def _check_devices(self):
        sizes = {}
        for name in self.dev:
            size = self._size(name)
            if size["fingers"] != 1:
                self._fail(f"{name} asks {size['fingers']} fingers; the shifter's strips draw one gate "
                           f"per device")
            sizes[name] = (size["w"], size["l"])
        bad = device_problems(self.topo.devices, self.plan, sizes)
        if bad:
            self._fail(f"floorplan against topology {self.topo.name}: " + "; ".join(bad))

    def draw(self):
        self._check_grid()
        self._check_devices()
        regions = []
        for k, s in enumerate(self.plan.strips):
            regions.append(self._strip(k, s))
        for s, region in zip(self.plan.strips, regions):
            self._strip_contacts(s, region)
        pads = self._shifter_pads()
        self._wires()
        pdiffs = self._island()
        self._npc(pads)
        self._template_layers()
        self._lowvdd()
        self._measure_island(pdiffs)
        self._pins()
        self.cell.notes = self._notes()
        return self.cell

    def _notes(self):
        """The island's side and edges for the LEF's header (docs: Row template, LOWVDD island)."""
        (x0, y0), (x1, y1) = self.plan.island
        um = lambda v: f"{v / 1000:.3f}"
        side = "left" if x0 < self.width - x1 else "right"
        return [f"LOWVDD island at the {side} side: n-well x {um(x0)}..{um(x1)}, y {um(y0)}..{um(y1)};",
                f"{self.width // row.SITE_W} sites; the side against a centred island: Row template,",
                "section LOWVDD island.  Stand in unflipped rows only.  The cell is",
                "tapless and splits the row's VPWR well: place a kit tap between its",
                f"VPWR side (the {'right' if side == 'left' else 'left'}) and the next shifter's island."]


def generate(table):
    """The laygo2 design and per-net shapes of a shifter from its size table."""
    return ShifterGenerator(table).draw()
