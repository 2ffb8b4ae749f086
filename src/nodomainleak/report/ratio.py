"""reports/ratio.md: rise/fall delay ratio of every timing arc of the
committed Liberty, at every point of its tables, at each locked corner.

Reads lib/nodomainleak__CORNER.lib for every corner of the locked limits
(signoff/nodomainleak.limits.toml) and every cell each file holds.  At each
index_1 (input slew) and index_2 (load) point of an arc related_pin -> pin
the ratio is cell_rise[i][j] / cell_fall[i][j]: a positive_unate arc pairs
the output's rise with the input's rise, a negative_unate one with its
fall, and both tables are read at the same point either way.  Band
0.8..1.25 (architecture section 7, ratio row); a point's distance from it
is max(r / 1.25, 0.8 / r), and the worst point is the furthest.  Where
either delay is 0 or negative (an output that crosses 50% before a slow
input does) the point has no ratio: it counts as outside the band and as
the worst point, and the report names it.

A missing file, cell_rise or cell_fall table, a table of the wrong shape,
cell_rise and cell_fall on different indexes, a delay that is no number,
an arc that is non_unate or has no timing_sense, a cell without timing
arcs, is an error.  signoff/pending must hold a row
ratio:CELL:PIN (PIN the related pin) for each arc out of band at any point
at either corner, and no ratio: row for any other (`pending_misses`); the
report lists a disagreement and the command then exits 1.

    python -m nodomainleak.report.ratio [--lib lib] [--out reports/ratio.md]
"""

import argparse
import collections
import pathlib
import sys

from . import cli, refpoint
from .. import libertyfile
from ..char.grid import MIDDLE
from ..libertyfile import LibertyError
from .cli import ReportError

LIB_DIR = "lib"
LIBRARY = "nodomainleak"
PENDING = "signoff/pending"
BAND = refpoint.BAND
SENSES = {"positive_unate": "rise", "negative_unate": "fall"}  # the input's edge under the output's rise
COMMAND = "python -m nodomainleak.report.ratio"

Arc = collections.namedtuple("Arc", "corner cell related pin sense index_1 index_2 ratios")
Point = collections.namedtuple("Point", "ratio slew load")  # load in pF, as the Liberty; ratio None: a delay <= 0


def library_path(corner, lib_dir=LIB_DIR):
    return pathlib.Path(lib_dir) / f"{LIBRARY}__{corner}.lib"


# -- the Liberty --------------------------------------------------------------

def _name(group, path, where):
    if len(group.args) != 1:
        raise LibertyError(f"{path}: {where} has {len(group.args)} names, not one")
    return libertyfile.text_of(group.args[0])


def timing_arcs(lib, path):
    """[(cell, related pin, pin, timing_sense)] of every timing group of every cell."""
    arcs = []
    for cell_group in lib.get_groups("cell"):
        cell = _name(cell_group, path, "a cell")
        found = 0
        for pin_group in cell_group.get_groups("pin"):
            pin = _name(pin_group, path, f"a pin of cell {cell}")
            for timing in pin_group.get_groups("timing"):
                where = f"cell {cell} pin {pin} timing group"
                related = libertyfile.text_of(libertyfile.attribute(timing, "related_pin", path, where))
                senses = timing.get_attributes("timing_sense")
                if not senses:
                    raise LibertyError(f"{path}: cell {cell} arc {related}->{pin} has no timing_sense")
                sense = libertyfile.text_of(libertyfile.attribute(timing, "timing_sense", path, where))
                if sense not in SENSES:
                    raise LibertyError(f"{path}: cell {cell} arc {related}->{pin} is {sense}: the input "
                                       "edge of cell_rise and cell_fall is known only for a unate arc")
                arcs.append((cell, related, pin, sense))
                found += 1
        if not found:
            raise LibertyError(f"{path}: cell {cell} has no timing arc")
    if not arcs:
        raise LibertyError(f"{path}: no cell")
    return arcs


def ratio_table(lib, path, cell, related, pin):
    """(index_1, index_2, rows of cell_rise / cell_fall) of one arc; None
    where either delay is not positive."""
    rise_1, rise_2, rise = libertyfile.table(lib, path, cell, related, pin, "cell_rise")
    fall_1, fall_2, fall = libertyfile.table(lib, path, cell, related, pin, "cell_fall")
    where = f"{path}: cell {cell} arc {related}->{pin}"
    if rise_1 != fall_1 or rise_2 != fall_2:
        raise LibertyError(f"{where}: cell_rise and cell_fall have different indexes "
                           f"({rise_1} x {rise_2} against {fall_1} x {fall_2})")
    return rise_1, rise_2, [[r / f if r > 0 and f > 0 else None for r, f in zip(rr, ff)]
                            for rr, ff in zip(rise, fall)]


def read(path, corner):
    """[Arc] of every cell of one Liberty file."""
    lib = libertyfile.read(path)
    arcs = []
    for cell, related, pin, sense in timing_arcs(lib, path):
        index_1, index_2, ratios = ratio_table(lib, path, cell, related, pin)
        arcs.append(Arc(corner, cell, related, pin, sense, index_1, index_2, ratios))
    return arcs


def read_all(corners, lib_dir=LIB_DIR):
    return [a for c in corners for a in read(library_path(c, lib_dir), c)]


# -- the figures ----------------------------------------------------------------

def inside(r):
    return r is not None and BAND[0] <= r <= BAND[1]


def distance(r):
    """How far r lies from the band, as a factor: at most 1 inside it; no
    ratio (a delay <= 0) lies furthest."""
    return float("inf") if r is None else max(r / BAND[1], BAND[0] / r)


def points(arc):
    """[Point] in the table's order, index_1 outer."""
    return [Point(r, s, c) for s, row in zip(arc.index_1, arc.ratios) for c, r in zip(arc.index_2, row)]


def middle(arc, at=(MIDDLE, MIDDLE)):
    """The point at index_1[i], index_2[j]: by default the kit comparison
    point of the library's grids (nodomainleak.char.grid)."""
    (i, j), n1, n2 = at, len(arc.index_1), len(arc.index_2)
    if not (0 <= i < n1 and 0 <= j < n2):
        raise LibertyError(f"cell {arc.cell} arc {arc.related}->{arc.pin} at {arc.corner}: "
                           f"a table of {n1} x {n2} has no point index_1[{i}], index_2[{j}]")
    return Point(arc.ratios[i][j], arc.index_1[i], arc.index_2[j])


def _defined(arc):
    pts = [p for p in points(arc) if p.ratio is not None]
    if not pts:
        raise LibertyError(f"cell {arc.cell} arc {arc.related}->{arc.pin} at {arc.corner}: "
                           "no point with both delays positive")
    return pts


def least(arc):
    """The least ratio of the points with both delays positive."""
    return min(_defined(arc), key=lambda p: p.ratio)


def greatest(arc):
    return max(_defined(arc), key=lambda p: p.ratio)


def worst(arc):
    """The point furthest from the band; the first in the table's order on a tie."""
    return max(points(arc), key=lambda p: distance(p.ratio))


def outside(arc):
    """(points outside the band, points)."""
    pts = points(arc)
    return sum(not inside(p.ratio) for p in pts), len(pts)


def out_of_band(arcs):
    return [a for a in arcs if outside(a)[0]]


def key(arc):
    return f"ratio:{arc.cell}:{arc.related}"


# -- signoff/pending ------------------------------------------------------------

def pending_rows(path=PENDING):
    """{key: reason} of the ratio: rows of a pending list."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: no pending list") from None
    rows = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("ratio:"):
            continue
        parts = line.split(None, 1)
        if len(parts[0].split(":")) != 3 or not all(parts[0].split(":")):
            raise ReportError(f"{path}:{n}: {parts[0]} is not ratio:CELL:PIN")
        if len(parts) < 2 or not parts[1].strip():
            raise ReportError(f"{path}:{n}: {parts[0]} has no reason")
        if parts[0] in rows:
            raise ReportError(f"{path}:{n}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def pending_misses(arcs, path=PENDING):
    """What the pending list and the Liberty disagree on: [message]."""
    missed = {key(a) for a in out_of_band(arcs)}
    known = {key(a) for a in arcs}
    rows = pending_rows(path)
    got = [f"{k}: out of band in the Liberty, no row in {path}" for k in sorted(missed - set(rows))]
    for k in sorted(set(rows) - missed):
        if k in known:
            got.append(f"{k}: a row in {path}, but in band at every point of every corner")
        else:
            got.append(f"{k}: a row in {path}, but the Liberty has no such cell and related pin")
    return got


# -- the report -----------------------------------------------------------------

def _at(p):
    r = "no ratio, a delay <= 0" if p.ratio is None else f"{p.ratio:.3f}"
    return f"{r} ({p.slew:g}, {p.load * 1e3:.4g})"


def _arc(arc):
    return f"{arc.related} -> {arc.pin}"


def render(arcs, rev, sources, misses):
    """sources: [(file as shown, its words)]; misses: pending_misses' list."""
    lines = [
        "# Rise/fall delay ratio over the Liberty's tables",
        "",
        f"Generated by `{COMMAND}` at commit {rev} from",
        *[f"{shown} ({words})," for shown, words in sources[:-1]],
        f"{sources[-1][0]} ({sources[-1][1]}).",
        "cell_rise over cell_fall of every timing arc at each index_1 (input slew,",
        "ns) and index_2 (load, fF) point, both tables at the same point: a",
        "positive_unate arc's output rises on the input's rise, a negative_unate",
        "arc's on its fall.  Band "
        f"{BAND[0]}..{BAND[1]} (architecture section 7, ratio row); the middle",
        "point is the kit comparison point of the cell's grid.  Worst: the point",
        f"furthest from the band, max(r/{BAND[1]}, {BAND[0]}/r).  Each figure with its",
        "(slew ns, load fF).",
        "",
        "| corner | cell | arc | sense | middle | least | greatest | outside the band | worst |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for a in arcs:
        n, total = outside(a)
        lines.append(f"| {a.corner} | {a.cell} | {_arc(a)} | {a.sense} | {_at(middle(a))} | {_at(least(a))} | "
                     f"{_at(greatest(a))} | {n}/{total} | {_at(worst(a))} |")
    lines += ["", "## Out of band", ""]
    missed = out_of_band(arcs)
    if missed:
        lines += ["Every arc whose ratio leaves the band at one point or more.", "",
                  "| cell | arc | corner | worst | outside the band | middle in band | pending row |",
                  "|---|---|---|---|---|---|---|"]
        for a in sorted(missed, key=lambda a: (a.cell, a.related, a.pin)):
            n, total = outside(a)
            lines.append(f"| {a.cell} | {_arc(a)} | {a.corner} | {_at(worst(a))} | {n}/{total} | "
                         f"{'yes' if inside(middle(a).ratio) else 'no'} | `{key(a)}` |")
    else:
        lines.append("None: every arc is in band at every point.")
    lines += ["", "## signoff/pending", ""]
    if misses:
        lines += ["The pending list and the Liberty disagree:", ""] + [f"- {m}" for m in misses]
    else:
        lines.append("Every cell and related pin out of band at either corner has its row "
                     "`ratio:CELL:PIN`, and every `ratio:` row names one.")
    return "\n".join(lines) + "\n"


def last_commit(path):
    """The short hash of the last commit that changed path ('not committed' if none)."""
    rev = cli._git(".", "log", "-1", "--format=%h", "--", str(path)).strip()
    return f"last changed at commit {rev}" if rev else "not committed"


def text(lib_dir=LIB_DIR, rev=None, pending=PENDING):
    """(report text, pending_misses) of the Liberty files in lib_dir."""
    corners = refpoint.locked_corners()
    paths = [library_path(c, lib_dir) for c in corners]
    arcs = read_all(corners, lib_dir)
    misses = pending_misses(arcs, pending)
    sources = [(cli.shown(p), last_commit(p)) for p in paths]
    return render(arcs, rev or cli.commit(), sources, misses), misses


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=LIB_DIR, help=f"the folder of the Liberty files (default {LIB_DIR})")
    ap.add_argument("--out", default="reports/ratio.md")
    a = ap.parse_args(argv)
    try:
        report, misses = text(a.lib)
    except (ReportError, LibertyError, OSError) as e:
        print(f"{COMMAND}: {e}", file=sys.stderr)
        return 1
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report)
    print(report, end="")
    if misses:
        print(f"{COMMAND}: signoff/pending and the Liberty disagree on {len(misses)} arcs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
