"""Liberty delay and transition tables against fresh ngspice runs, read
between grid points as OpenSTA reads them (bilinear in the index values).

    python -m nodomainleak.char.resimulate [--lib-dir lib] [--jobs N] CELL ...

The command re-simulates every timing table of each cell at each locked
corner at the geometric middle of every four neighbouring grid points,
prints the misses (or else the reading nearest its tolerance) and exits 1
if any reading misses; tests/test_between_points.py gives it points of its
own.  A reading agrees within 5% or 2 ps of ngspice.

The runs are this module's own deck, apart from the characteriser's: the
netlist `signoff extract` wrote (build/extracted/CELL.spice), the related
pin a straight ramp of slew / 0.6 from 0 V to its level (a shifter's A:
lowvdd), rising and then falling, every other input held in each side
state in which the output follows it, the output into a linear capacitor;
delay from 50% to 50% of each pin's swing, transition 20-80% of vdd.  Each
figure is the greatest over the side states, as the Liberty keeps it.
Each point runs at a step and at half that step; the half step's figure
stands if the two differ by less than 1%, and the point is undecided (an
error) otherwise.  A run whose output has not settled within 2% of vdd of
its rail at the end of either half is an error, as is a missing netlist,
table or figure.
"""

import argparse
import concurrent.futures
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, simulate
from .deck import ports
from .. import libertyfile, logic, sizetable

ROOT = Path(__file__).resolve().parents[3]
LIB_DIR = "lib"
TOLERANCE = 0.05  # share of ngspice's figure
TOLERANCE_NS = 0.002  # or 2 ps, whichever is larger
STEP_CHANGE = 0.01  # share a figure may move when the step halves
EDGE_STEPS = 40  # steps across the faster output edge of the table, at least
STEP_S = (0.05e-12, 5e-12)  # least and greatest first step
T0 = 0.1e-9  # s, the related pin's first edge starts here
SETTLE_S = 2e-9  # s, hold after each ramp at no load
SETTLE_OHM = 100e3  # s per F of load, added to the hold
SETTLED = 0.02  # share of vdd: the output's distance from its rail at a half's end
TIMEOUT_S = 3600
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ResimError(RuntimeError):
    """A reading that could not be re-simulated or compared."""


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    pin: str  # the related pin
    slew_ns: float
    load_pf: float

    def __str__(self):
        return f"{self.cell} {self.pin} at {self.corner}, slew {self.slew_ns:.4g} ns, load {self.load_pf * 1e3:.4g} fF"


@dataclass
class Reading:
    point: Point
    figure: str  # one of FIGURES
    table_ns: float
    ngspice_ns: float

    @property
    def error(self):
        return self.table_ns - self.ngspice_ns

    @property
    def ok(self):
        return within(self.table_ns, self.ngspice_ns)


# -- rules ----------------------------------------------------------------------

def within(table_ns, ngspice_ns):
    """The table agrees with ngspice within 5% or 2 ps."""
    return abs(table_ns - ngspice_ns) <= max(TOLERANCE * abs(ngspice_ns), TOLERANCE_NS)


def share(reading):
    """A reading's distance from ngspice as a share of its tolerance: above 1 misses."""
    return abs(reading.error) / max(TOLERANCE * abs(reading.ngspice_ns), TOLERANCE_NS)


def settled_figure(coarse, fine, what):
    """The fine step's figure where halving the step moved it less than 1%."""
    if not abs(coarse - fine) < STEP_CHANGE * abs(fine):
        raise ResimError(f"{what}: {coarse * 1e3:.5g} ps at the step and {fine * 1e3:.5g} ps at half of it, "
                         f"{STEP_CHANGE:.0%} or more apart: undecided")
    return fine


def greatest(values, what):
    """The greatest figure over the side states."""
    if not values:
        raise ResimError(f"{what}: no side state simulated")
    return max(values)


def sides(function, inputs, pin):
    """[(side state, output edge on the pin's rise)] in which the output
    follows `pin`, from the function's truth table."""
    table = dict(zip(_states(inputs), logic.truth_table(function, inputs)))
    others = [p for p in inputs if p != pin]
    found = []
    for side in _states(others):
        low = table[tuple(sorted({**dict(side), pin: 0}.items()))]
        high = table[tuple(sorted({**dict(side), pin: 1}.items()))]
        if low != high:
            found.append((dict(side), "rise" if high else "fall"))
    if not found:
        raise ResimError(f"the output of {function} does not follow {pin}")
    return found


def _states(inputs):
    states = [()]
    for p in inputs:
        states = [s + ((p, b),) for s in states for b in (0, 1)]
    return [tuple(sorted(s)) for s in states]


def middles(index):
    """Geometric middles of neighbouring index points."""
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


# -- the Liberty ------------------------------------------------------------------

def library_path(corner, lib_dir=LIB_DIR, root=ROOT):
    return Path(root) / lib_dir / f"nodomainleak__{corner}.lib"


def tables(lib_path, cell, pin, output):
    """{figure: (index_1, index_2, rows)} of the arc pin -> output."""
    lib = libertyfile.read(lib_path, [cell])
    return {f: libertyfile.table(lib, lib_path, cell, pin, output, f) for f in FIGURES}


def readings(arc_tables, slew_ns, load_pf):
    """{figure: table value} at one point, bilinear."""
    return {f: libertyfile.bilinear(*t, slew_ns, load_pf) for f, t in arc_tables.items()}


def first_step(table, ramp_s):
    """The first step of a point, from the table's faster edge there."""
    edge = min(table["rise_transition"], table["fall_transition"]) * 1e-9
    if not edge > 0:
        raise ResimError(f"the table gives an edge of {edge * 1e12:g} ps")
    return min(max(edge / EDGE_STEPS, STEP_S[0]), STEP_S[1], ramp_s / 20)


# -- the deck ---------------------------------------------------------------------

@dataclass
class Run:
    name: str
    point: Point
    side: dict
    out_rise: str  # the output's edge on the pin's rise
    step: float
    halved: bool  # the run at half the point's first step
    ramp: float
    hold: float

    @property
    def stop(self):
        return T0 + 2 * (self.ramp + self.hold)


def deck(cell, netlist, corner, table, volts, levels, runs):
    """The deck text of one cell at one corner."""
    inputs, output = table["pins"]["inputs"], table["pins"]["outputs"][0]
    order = ports(netlist, cell)
    vdd = corner["vdd"]
    lines = ngspice.deck_header(corner["process"], corner["temp"], vdd)
    lines[0] = f"* nodomainleak re-simulation of Liberty tables: {cell}, {corner['name']}"
    lines.append(f'.include "{Path(netlist).resolve()}"')
    lines += [f"V{s} {s} 0 {v:.10g}" for s, v in volts.items()]
    lines += [f"VIN_{p} in_{p} 0 PULSE(0 0 0 1p 1p 1 2)" for p in inputs]
    nodes = [f"in_{p}" if p in inputs else "out" if p == output else p for p in order]
    lines += [f"XDUT {' '.join(nodes)} {cell}", "CLOAD out 0 1f", ".control", "set numdgt=10"]
    half, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for run in runs:
        pin = run.point.pin
        level = levels[pin]
        for p in inputs:
            if p == pin:
                lines.append(f"alter @VIN_{p}[pulse] = [ 0 {level:.10g} {T0:.10g} {run.ramp:.10g} "
                             f"{run.ramp:.10g} {run.hold:.10g} 1 ]")
            else:
                v = levels[p] if run.side[p] else 0.0
                lines.append(f"alter @VIN_{p}[pulse] = [ {v:.10g} {v:.10g} 0 1e-12 1e-12 1 2 ]")
        lines.append(f"alter CLOAD {run.point.load_pf * 1e-12:.10g}")
        lines.append(f"tran {run.step:.6g} {run.stop:.10g} 0 {run.step:.6g}")
        out_fall = "fall" if run.out_rise == "rise" else "rise"
        r = run.name
        for k, (in_edge, out_edge) in enumerate((("rise", run.out_rise), ("fall", out_fall)), 1):
            a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
            lines.append(f"meas tran {r}_d{k} trig v(in_{pin}) val={level / 2:.10g} {in_edge}=1 "
                         f"targ v(out) val={half:.10g} {out_edge}=1")
            lines.append(f"meas tran {r}_t{k} trig v(out) val={a:.10g} {out_edge}=1 targ v(out) val={b:.10g} {out_edge}=1")
        lines.append(f"meas tran {r}_v1 find v(out) at={T0 + run.ramp + run.hold - run.step:.10g}")
        lines.append(f"meas tran {r}_v2 find v(out) at={run.stop - run.step:.10g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _corner(name, root):
    try:
        corners = tomllib.loads((Path(root) / simulate.LIMITS).read_text())["corner"]
        return next(c for c in corners if c["name"] == name)
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError):
        raise ResimError(f"corner {name} is no [[corner]] of {simulate.LIMITS}") from None


def simulate_points(points, lib_dir=LIB_DIR, root=ROOT, workdir=None):
    """[Reading] of every figure at each point; the points are of one cell
    and one corner, and one ngspice process runs them all."""
    if not points:
        raise ResimError("no point given")
    cells = {(p.cell, p.corner) for p in points}
    if len(cells) != 1:
        raise ResimError(f"points of {sorted(cells)}: one cell and corner a call")
    (cell, corner_name), = cells
    root = Path(root)
    corner = _corner(corner_name, root)
    netlist = root / "build/extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise ResimError(f"{netlist} does not exist; run signoff extract (make extract)")
    table = sizetable.load(root / "cells" / f"{cell}.toml")
    output = table["pins"]["outputs"][0]
    volts = simulate.supplies(table, corner)
    levels = simulate.input_levels(table, volts)
    lib_path = library_path(corner_name, lib_dir, root)
    runs, read = [], {}
    for n, point in enumerate(points):
        if point.pin not in table["pins"]["inputs"]:
            raise ResimError(f"{point}: {point.pin} is no input of {cell}")
        read[point] = readings(tables(lib_path, cell, point.pin, output), point.slew_ns, point.load_pf)
        ramp = point.slew_ns * 1e-9 / 0.6
        hold = SETTLE_S + SETTLE_OHM * point.load_pf * 1e-12 + ramp
        step = first_step(read[point], ramp)
        for m, (side, out_rise) in enumerate(sides(table["function"], table["pins"]["inputs"], point.pin)):
            for k, h in enumerate((step, step / 2)):
                runs.append(Run(f"p{n}_{m}_{k}", point, side, out_rise, h, k == 1, ramp, hold))
    workdir = Path(workdir) if workdir else root / "build/resimulate" / corner_name
    text = deck(cell, netlist, corner, table, volts, levels, runs)
    expect = [f"{r.name}_{w}" for r in runs for w in ("d1", "t1", "d2", "t2", "v1", "v2")]
    try:
        figures = ngspice.run(text, workdir, expect=expect, timeout_s=TIMEOUT_S, name=cell)
    except ngspice.NgspiceError as e:
        raise ResimError(f"{cell} at {corner_name}: {e}") from None
    return compare(points, runs, figures, read, corner["vdd"])


def compare(points, runs, figures, read, vdd):
    """[Reading] from the runs' figures (s, V) and the tables' readings (ns)."""
    found = {}
    for run in runs:
        what = f"{run.point} with {run.side}"
        rails = (vdd, 0.0) if run.out_rise == "rise" else (0.0, vdd)
        for k, rail in enumerate(rails, 1):
            v = figures[f"{run.name}_v{k}"]
            if abs(v - rail) > SETTLED * vdd:
                raise ResimError(f"{what}: the output is at {v:.4g} V at the end of half {k}, not within "
                                 f"{SETTLED:.0%} of vdd of {rail:g} V")
        out_fall = "fall" if run.out_rise == "rise" else "rise"
        by_figure = {f"cell_{run.out_rise}": "d1", f"{run.out_rise}_transition": "t1",
                     f"cell_{out_fall}": "d2", f"{out_fall}_transition": "t2"}
        side = tuple(sorted(run.side.items()))
        for figure, name in by_figure.items():
            found.setdefault((run.point, figure, side), [None, None])[run.halved] = figures[f"{run.name}_{name}"] * 1e9
    result = []
    for point in points:
        for figure in FIGURES:
            values = []
            for (p, f, side), (coarse, fine) in found.items():
                if p == point and f == figure:
                    if coarse is None or fine is None:
                        raise ResimError(f"{point} {figure} with {dict(side)}: not run at both steps")
                    values.append(settled_figure(coarse, fine, f"{point} {figure} with {dict(side)}"))
            result.append(Reading(point, figure, read[point][figure], greatest(values, f"{point} {figure}")))
    return result


# -- every middle -------------------------------------------------------------------

def every_middle(cell, corner, pin, lib_dir=LIB_DIR, root=ROOT):
    """Points of the arc pin -> output at the geometric middle of every four
    neighbouring grid points."""
    table = sizetable.load(Path(root) / "cells" / f"{cell}.toml")
    index_1, index_2, _ = tables(library_path(corner, lib_dir, root), cell, pin, table["pins"]["outputs"][0])["cell_rise"]
    return [Point(cell, corner, pin, s, l) for s in middles(index_1) for l in middles(index_2)]


def related_pins(cell, root=ROOT):
    """The inputs that the cell's output follows."""
    table = sizetable.load(Path(root) / "cells" / f"{cell}.toml")
    pins = []
    for pin in table["pins"]["inputs"]:
        try:
            sides(table["function"], table["pins"]["inputs"], pin)
        except ResimError:
            continue
        pins.append(pin)
    return pins


def _job(args):
    cell, corner, pin, lib_dir, root = args
    try:
        workdir = Path(root) / "build/resimulate" / corner / pin
        return simulate_points(every_middle(cell, corner, pin, lib_dir, root), lib_dir, root, workdir), None
    except (ResimError, libertyfile.LibertyError, ValueError, OSError) as e:
        return None, f"{cell} {pin} at {corner}: {e}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodomainleak.char.resimulate", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib-dir", default=LIB_DIR)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    jobs = [(c, k, p, args.lib_dir, args.root) for k in simulate.corners(args.root)
            for c in args.cells for p in related_pins(c, args.root)]
    failed, found = 0, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for readings, error in pool.map(_job, jobs):
            if error:
                failed += 1
                print(f"nodomainleak.char.resimulate: {error}", file=sys.stderr)
                continue
            found += readings
    found.sort(key=share, reverse=True)
    misses = [r for r in found if not r.ok]
    print("| point | figure | table ps | ngspice ps | error | share of the tolerance |")
    print("|---|---|---|---|---|---|")
    for r in misses or found[:1]:
        print(f"| {r.point} | {r.figure} | {r.table_ns * 1e3:.4g} | {r.ngspice_ns * 1e3:.4g} | "
              f"{r.error / r.ngspice_ns:+.1%} | {share(r):.2f} |")
    print(f"{len(found)} readings, {len(misses)} beyond 5% or 2 ps, {failed} runs failed")
    return 1 if failed or misses or not found else 0


if __name__ == "__main__":
    sys.exit(main())
