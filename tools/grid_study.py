"""How many index points the characterisation grids need: each arc of each
cell simulated on a 17 x 17 grid (eight geometric steps on either side of
the kit's middle point), then every candidate grid read bilinearly, as
OpenSTA reads a table, against it; reports/grid_study.md.

    .venv/bin/python tools/grid_study.py [--jobs N] [--out reports/grid_study.md]

The dense runs are the characteriser's own decks (nodomainleak.char.deck)
on build/extracted/CELL.spice; a candidate (steps below and above the
middle, slews and loads) takes its points from a cubic in the logarithm of
slew and load through the four nearest dense points, and is read at four
points between each pair of its own.  The worst reading of each arc is
given as a share of the tolerance, max(5% of the figure, 2 ps).
"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

from nodomainleak import sizetable
from nodomainleak.char import arcs as arcs_mod
from nodomainleak.char import deck, grid, ngspice, simulate

ROOT = Path(__file__).resolve().parents[1]
DENSE_STEPS = 8
CANDIDATES = ((2, 2, 2, 2), (4, 4, 4, 4), (4, 8, 4, 4), (6, 6, 4, 4), (4, 10, 4, 4), (4, 10, 4, 6))
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUB = 4


def axis(first, mid, last, below, above):
    return ([first * (mid / first) ** (k / below) for k in range(below)]
            + [mid * (last / mid) ** (k / above) for k in range(above + 1)])


def dense(cell, corner_name, arc_key, side_index):
    """{figure: rows} of one arc in one side state on the dense grid."""
    t = sizetable.load(ROOT / "cells" / f"{cell}.toml")
    c = simulate.corners(ROOT)[corner_name]
    slews, loads = grid.grid(cell, corner_name)
    slews = axis(slews[0], slews[grid.MIDDLE], slews[-1], DENSE_STEPS, DENSE_STEPS)
    loads = axis(loads[0], loads[grid.MIDDLE], loads[-1], DENSE_STEPS, DENSE_STEPS)
    inputs, output = t["pins"]["inputs"], t["pins"]["outputs"][0]
    (arc,) = [a for a in arcs_mod.arcs(t["function"], inputs, output) if a.key() == arc_key]
    side = arc.sides[side_index]
    runs = []
    for i, s in enumerate(slews):
        for j, l in enumerate(loads):
            run = deck.Run(len(runs), arc.related_pin, dict(side), s, l,
                           out_first=arcs_mod.output_edge(arc, side, "rise"), settle_s=simulate.settle_s(t))
            run.key = (i, j)
            runs.append(run)
    volts = simulate.supplies(t, c)
    text = deck.write(cell, ROOT / "build/extracted" / f"{cell}.spice", {"inputs": inputs, "output": output},
                      volts, (c["process"], c["temp"]), runs, [], c["vdd"], levels=simulate.input_levels(t, volts))
    work = ROOT / "build/grid_study" / corner_name / f"{cell}_{arc.related_pin}_{side_index}"
    figures = ngspice.run(text, work, expect=simulate._expected(runs, [], volts), timeout_s=36000, name=cell)
    tables = {f: [[None] * len(loads) for _ in slews] for f in FIGURES}
    for run in runs:
        edges = (run.out_first, "fall" if run.out_first == "rise" else "rise")
        for k, edge in enumerate(edges, 1):
            i, j = run.key
            tables[f"cell_{edge}"][i][j] = figures[f"{run.name}_d{k}"] * 1e9
            tables[f"{edge}_transition"][i][j] = figures[f"{run.name}_t{k}"] * 1e9
    return slews, loads, tables


def cubic(xs, ys, x):
    """Lagrange cubic in log x through the four points of xs nearest x."""
    lx, t = [math.log(v) for v in xs], math.log(x)
    k = min(max(sum(1 for v in lx[1:-1] if v <= t) - 1, 0), len(xs) - 4)
    total = 0.0
    for i in range(k, k + 4):
        w = 1.0
        for m in range(k, k + 4):
            if m != i:
                w *= (t - lx[m]) / (lx[i] - lx[m])
        total += w * ys[i]
    return total


def truth(slews, loads, rows, x, y):
    return cubic(loads, [cubic(slews, [r[j] for r in rows], x) for j in range(len(loads))], y)


def bilinear(xs, ys, rows, x, y):
    i = min(max(sum(1 for v in xs[1:-1] if v <= x), 0), len(xs) - 2)
    j = min(max(sum(1 for v in ys[1:-1] if v <= y), 0), len(ys) - 2)
    u, w = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - w) * rows[i][j] + (1 - u) * w * rows[i][j + 1]
            + u * (1 - w) * rows[i + 1][j] + u * w * rows[i + 1][j + 1])


def between(points):
    return sorted({a * (b / a) ** (k / SUB) for a, b in zip(points, points[1:]) for k in range(SUB)} | {points[-1]})


def worst(slews, loads, rows, candidate):
    """(share of the tolerance, slew, load) of the candidate's worst reading."""
    below_s, above_s, below_l, above_l = candidate
    xs = axis(slews[0], slews[DENSE_STEPS], slews[-1], below_s, above_s)
    ys = axis(loads[0], loads[DENSE_STEPS], loads[-1], below_l, above_l)
    table = [[truth(slews, loads, rows, x, y) for y in ys] for x in xs]
    found = (-1.0, xs[0], ys[0])
    for x in between(xs):
        for y in between(ys):
            want = truth(slews, loads, rows, x, y)
            share = abs(bilinear(xs, ys, table, x, y) - want) / max(0.05 * abs(want), 0.002)
            found = max(found, (share, x, y))
    return found


def slowest(one, other):
    """Each point's greater value of two side states' tables, as the Liberty keeps."""
    return [[max(a, b) for a, b in zip(r, s)] for r, s in zip(one, other)]


def jobs():
    for corner_name in simulate.corners(ROOT):
        for path in sorted((ROOT / "cells").glob("*.toml")):
            t = sizetable.load(path)
            for arc in arcs_mod.arcs(t["function"], t["pins"]["inputs"], t["pins"]["outputs"][0]):
                for side_index in range(len(arc.sides)):
                    yield t["name"], corner_name, arc.key(), side_index


def _run(job):
    return job, dense(*job)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(ROOT / "reports/grid_study.md"))
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip() or "unknown"
    arcs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for (cell, corner_name, key, _), (slews, loads, tables) in pool.map(_run, list(jobs())):
            kept = arcs.setdefault((cell, corner_name, key), (slews, loads, {f: None for f in FIGURES}))[2]
            for f in FIGURES:
                kept[f] = tables[f] if kept[f] is None else slowest(kept[f], tables[f])
    names = ["-".join(map(str, c)) for c in CANDIDATES]
    lines = ["# Grid study", "",
             f"Generated by `.venv/bin/python tools/grid_study.py` at commit {rev}.  Each arc",
             "on a 17 x 17 grid of the characteriser's decks; each candidate grid",
             "(steps below-above the kit's middle point, slews then loads) read",
             "bilinearly at four points between each pair of its own points, against",
             "a cubic in log slew and log load through the dense points.  Worst",
             "reading of the arc's four tables, as a share of max(5%, 2 ps); above 1",
             "misses.  In brackets: its table, slew ns and load fF.", "",
             "| cell | corner | arc | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for (cell, corner_name, key), (slews, loads, tables) in sorted(arcs.items()):
        cells = []
        for c in CANDIDATES:
            share, x, y, f = max((worst(slews, loads, tables[f], c) + (f,) for f in FIGURES), key=lambda w: w[0])
            cells.append(f"{share:.2f} ({f}, {x:.3g}, {y * 1e3:.3g})")
        lines.append(f"| {cell} | {corner_name} | {key} | " + " | ".join(cells) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
