"""reports/kit_comparison.md: each clamp beside its nearest kit cell, at
every locked corner and three loads, with the targets; and the [[spec]]
rows that make signoff keep the bench's figures.

Reads spec/values.csv and report.json of signoff's run folder
(build/signoff/nodomainleak/), as report.refpoint does: the bench's figures
are the values of its [[spec]] rows (kitcmp_FIGURE, no limit: signoff
writes a figure to spec/values.csv only under a row), of netlist `layout`
(the netlists of `signoff extract`, ours and the kit's), at every corner of
the locked limits.  Our area is the run's CELL.area_um2, the kit cell's the
SIZE of its LEF macro (report.area).  Per cell and corner the table gives
ours, the kit's, ours/kit's and the target (TARGETS, issue 10) with met or
miss for: area, leakage in each input state and their mean, each arc's rise
and fall delay and transition at each load, the pin capacitance of A and
SLEEP; and each arc's energy per cycle, printed without a target.  A list
of every miss follows.

A missing file, row, corner, figure, netlist column or area, a row of any
netlist but `layout`, a value that is no positive finite number, an input
of the run that changed since (report.run), or a values file that is not of
the run (`same_run`), is an error.

    python -m nodomainleak.report.kitcompare [--run build/signoff/nodomainleak] [--out reports/kit_comparison.md]
    python -m nodomainleak.report.kitcompare --rows [--out signoff/kit_comparison.toml]
    python -m nodomainleak.report.kitcompare --deck [--out benches/kit_comparison.sp]

--deck writes the bench from PAIRS (report.kitdeck).  --rows writes the bench's [[spec]] rows (ROWS_FILE, included by
signoff/nodomainleak.toml), one for each figure the deck prints, and after
them the rows of the shifters' bench (report.shifterbench).
"""

import argparse
import collections
import math
import pathlib
import sys

from . import area, cli, kitdeck, refpoint, run, shifterbench
from . import values as spec_values
from .cli import ReportError

VALUES = spec_values.VALUES  # spec/values.csv in the run folder
ROWS_FILE = "signoff/kit_comparison.toml"
ROWS_COMMAND = "python -m nodomainleak.report.kitcompare --rows"
BENCH = "kit_comparison"  # the [[bench]] name in signoff/nodomainleak.toml
ROW_PREFIX = "kitcmp_"  # [[spec]] row kitcmp_FIGURE holds kit_comparison.FIGURE
# the middle load in fF: the kit cell's middle index_2 at tt_025C_1v80
Pair = kitdeck.Pair
PAIRS = (
    Pair("ndl__clamplo_1", "lo", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "kit0", 9.2028, "low", True),
    Pair("ndl__clamphi_1", "hi", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "kit1", 9.0776, "high", True),
)
MIDDLE_FF = kitdeck.middle_ff(PAIRS)
STATES = (  # the bench's state name, and its words
    ("a0s0", "A = 0, SLEEP = 0"),
    ("a0s1", "A = 0, SLEEP = 1"),
    ("a1s0", "A = 1, SLEEP = 0"),
    ("a1s1", "A = 1, SLEEP = 1"),
)
ARCS = (("a", "A -> X", "A"), ("sleep", "SLEEP -> X", "SLEEP"))  # name, words, input pin
EDGES = ("rise", "fall")
LOADS = ("c2", "c9", "c30")  # the bench's loads: 2 fF, the middle load, 30 fF

# The most ours/kit's may be, by kind of figure (issue 10); None: printed, no target.
TARGETS = {
    "area": 1.0,
    "leakage": 1.5,  # each input state
    "leakage_mean": 1.0,  # the mean of the four states
    "timing": 1.1,  # each delay and transition, arc, edge and load
    "pin": 1.2,  # pin capacitance of A and of SLEEP
    "energy": None,
}

Figure = collections.namedtuple("Figure", "name words unit kind")


def load_ff(prefix, load):
    """A bench load name's capacitance in fF beside a cell prefix."""
    return {"c2": 2.0, "c9": MIDDLE_FF[prefix], "c30": 30.0}[load]


def load_words(prefix, load):
    return f"{load_ff(prefix, load):g} fF"


def figures_of(prefix):
    """[Figure] the bench prints for one cell prefix, in the table's order."""
    out = [Figure(f"{prefix}_leak_{s}_pw", f"leakage, {words}", "pW", "leakage") for s, words in STATES]
    for arc, words, _ in ARCS:
        for load in LOADS:
            at = load_words(prefix, load)
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_{load}_ps", f"{words} delay, X {edge}, {at}", "ps", "timing"))
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_tr_{load}_ps", f"{words} transition, X {edge}, {at}",
                                  "ps", "timing"))
    for arc, _, pin in ARCS:
        out.append(Figure(f"{prefix}_{arc}_pin_ff", f"{pin} pin capacitance", "fF", "pin"))
    for arc, words, _ in ARCS:
        out.append(Figure(f"{prefix}_{arc}_cycle_c9_fj", f"{words} energy per cycle, {load_words(prefix, 'c9')}",
                          "fJ", "energy"))
    return out


def row_of(figure):
    return ROW_PREFIX + figure


PREFIXES = tuple(c.prefix for c in kitdeck.cells_of(PAIRS))
ROWS = {row_of(f.name): f.name for p in PREFIXES for f in figures_of(p)}


# -- the [[spec]] rows ---------------------------------------------------------

def rows_text():
    """The TOML of ROWS_FILE: one limitless stretch [[spec]] row per bench figure."""
    lines = [
        f"# Generated by `{ROWS_COMMAND}`: do not edit, run it again.",
        f"# The [[spec]] rows of the {BENCH} bench (benches/kit_comparison.sp), one",
        "# for each figure it prints, included by signoff/nodomainleak.toml.  No",
        "# limit: they gate nothing; signoff writes a bench's figure to",
        "# spec/values.csv only under a row, and the report",
        "# (python -m nodomainleak.report.kitcompare) reads them there and judges",
        "# them against the targets.",
    ]
    names = {c.prefix: kit_name(c.name) for c in kitdeck.cells_of(PAIRS)}
    for prefix in PREFIXES:
        for f in figures_of(prefix):
            lines += ["", "[[spec]]", f'name = "{row_of(f.name)}"', f'figure = "{BENCH}.{f.name}"',
                      f'unit = "{f.unit}"', "stretch = true", f'about = "{names[prefix]} {f.words}"']
    # the shifters' bench shares the file (one include)
    return "\n".join(lines + shifterbench.rows_lines()) + "\n"


# -- reading the run -----------------------------------------------------------

def read(values_path, corners, rows=ROWS, netlist=spec_values.EXTRACTED):
    """{(figure, corner): value} for every row at every corner, all of `netlist`."""
    return {(rows[row], corner): v
            for (row, corner), v in spec_values.read(values_path, corners, rows, netlist=netlist).items()}


def same_run(report, vals, corners, rows=ROWS):
    """spec/values.csv is of the run of report.json (report.values.same_run)."""
    spec_values.same_run(report, {(row, c): vals[(f, c)] for row, f in rows.items() for c in corners}, corners, rows)


def areas(report, report_path="report.json"):
    """{cell: (our area, kit area)} in um2: the run's CELL.area_um2 and the kit's LEF SIZE."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"{report_path}: no figures section (an object of name: number)")
    lef = area.kit_dir() / "lef/sky130_fd_sc_hd.lef"
    out = {}
    for pair in PAIRS:
        cell = pair.cell
        key = f"{cell}.area_um2"
        a = figures.get(key)
        if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
            raise ReportError(f"{report_path}: {key} = {a!r} is not an area")
        w, h = area.kit_lef_size(pair.kit_cell, lef)
        out[cell] = (float(a), w * h)
    return out


def value(values, figure, corner):
    """One figure at one corner; a missing one is an error."""
    try:
        return values[(figure, corner)]
    except KeyError:
        raise ReportError(f"no figure {figure} at {corner}") from None


# -- judging -------------------------------------------------------------------

def ratio(ours, kit):
    """Ours over the kit's."""
    return ours / kit


def mean(values):
    values = list(values)
    if not values:
        raise ReportError("the mean of no values")
    return sum(values) / len(values)


def meets(r, target):
    """ours/kit's within the target: at most it (a NaN never meets)."""
    return r <= target


Judged = collections.namedtuple("Judged", "words unit ours kit ratio kind target met")


def judge(words, unit, ours, kit, kind, targets=TARGETS):
    """One figure beside the kit's, against the target of its kind (met is None: no target)."""
    target = targets[kind]
    r = ratio(ours, kit)
    return Judged(words, unit, ours, kit, r, kind, target, None if target is None else meets(r, target))


def worst(judged):
    """The judged figure with the greatest ours/kit's (the first of equals)."""
    judged = list(judged)
    if not judged:
        raise ReportError("the worst of no figures")
    out = judged[0]
    for j in judged[1:]:
        if j.ratio > out.ratio:
            out = j
    return out


def judged_of(cell, ours, kit, corner, values, cell_areas):
    """[Judged] of one cell beside its kit cell at one corner, in the table's order."""
    out = [judge("area", "um2", *cell_areas[cell], "area")]
    leak = []
    for o, k in zip(figures_of(ours), figures_of(kit)):
        j = judge(o.words, o.unit, value(values, o.name, corner), value(values, k.name, corner), o.kind)
        out.append(j)
        if o.kind == "leakage":
            leak.append(j)
            if len(leak) == len(STATES):  # the states' mean follows the last state
                out.append(judge("leakage, mean of the states", "pW", mean(j.ours for j in leak),
                                 mean(j.kit for j in leak), "leakage_mean"))
    return out


def all_judged(values, cell_areas, corners):
    """{(corner, cell): [Judged]} of every pair at every corner."""
    return {(corner, cell): judged_of(cell, ours, kit, corner, values, cell_areas)
            for corner in corners for cell, ours, _, kit, *_ in PAIRS}


# -- the report ----------------------------------------------------------------

_FORMAT = {"ps": "{:.1f}", "fJ": "{:.2f}", "pW": "{:.3f}", "um2": "{:.3f}", "fF": "{:.3f}", "V": "{:.3f}"}


def ratio_text(j):
    """ours/kit's to 3 decimals, with more where 3 would hide a miss or a meet."""
    for digits in range(3, 10):
        text = f"{j.ratio:.{digits}f}"
        if j.met is None or meets(float(text), j.target) == j.met:
            return text
    return repr(j.ratio)


def target_text(j):
    return "none" if j.target is None else f"≤ {j.target:g}"


def met_text(j):
    return "printed" if j.met is None else ("met" if j.met else "**miss**")


def _line(j):
    f = _FORMAT[j.unit]
    return (f"| {j.words} | {j.unit} | {f.format(j.ours)} | {f.format(j.kit)} | {ratio_text(j)} "
            f"| {target_text(j)} | {met_text(j)} |")


def kit_name(cell):
    """A cell's name without the kit's library prefix (ours stay as they are)."""
    return cell.removeprefix("sky130_fd_sc_hd__")


def kit_of(cell):
    """The kit cell that our cell is judged against."""
    return kit_name(next(p.kit_cell for p in PAIRS if p.cell == cell and p.target))


def cell_table(cell, corner, judged, kit_of=kit_of):
    """kit_of: our cell -> the name of the kit cell it stands beside."""
    return [f"### {cell} beside {kit_of(cell)}, {corner}", "",
            "| figure | unit | ours | kit's | ours/kit's | target | |", "|---|---|---|---|---|---|---|"] \
        + [_line(j) for j in judged]


def corner_sections(judged, corners, cells, kit_of=kit_of):
    """A section per corner with the table of each cell; kit_of as cell_table's."""
    lines = []
    for corner in corners:
        lines += ["", f"## {corner}"]
        for cell in cells:
            lines += [""] + cell_table(cell, corner, judged[(corner, cell)], kit_of)
    return lines


def _worst_text(judged, kinds):
    w = worst(j for j in judged if j.kind in kinds)
    return f"{w.words}: {ratio_text(w)} ({met_text(w)})"


def summary(judged):
    lines = ["| cell | corner | met | worst leakage state | worst delay or transition | worst pin |",
             "|---|---|---|---|---|---|"]
    for (corner, cell), js in judged.items():
        targeted = [j for j in js if j.met is not None]
        met = sum(j.met for j in targeted)
        lines.append(f"| {cell} | {corner} | {met} of {len(targeted)} | {_worst_text(js, ('leakage',))} "
                     f"| {_worst_text(js, ('timing',))} | {_worst_text(js, ('pin',))} |")
    return lines


def misses(judged, kit_of=kit_of):
    """Lines of every figure that misses its target; kit_of as cell_table's."""
    f = _FORMAT
    out = []
    for (corner, cell), js in judged.items():
        for j in js:
            if j.met is False:
                out.append(f"- {corner}, {cell} beside {kit_of(cell)}: {j.words}: "
                           f"{f[j.unit].format(j.ours)} against {f[j.unit].format(j.kit)} {j.unit}, "
                           f"{ratio_text(j)}x (target ≤ {j.target:g}x)")
    return out


def render(values, cell_areas, rev, corners):
    judged = all_judged(values, cell_areas, corners)
    lines = [
        "# The clamps beside the kit's cells at three loads",
        "",
        f"Generated by `python -m nodomainleak.report.kitcompare` from spec/values.csv (rows of",
        "netlist layout) and report.json of",
        f"`signoff run signoff/nodomainleak.toml` at commit {rev}.  The figures are",
        "`benches/kit_comparison.sp`'s, simulated by signoff on the netlists of",
        "`signoff extract` of our cells and of the kit's, in one deck at each corner;",
        "kit areas from the SIZE of the kit's LEF macros.",
        "",
        "Input slew 0.1224745 ns (20-80%, straight ramp); loads 2 fF, the middle load",
        "(9.2028 fF beside lpflow_inputiso0p_1 and 9.0776 fF beside",
        "lpflow_inputiso1p_1: each kit cell's middle table point at tt_025C_1v80)",
        "and 30 fF, the same at every corner.  Delays 50% to 50%, transitions 20-80%.",
        "Pin capacitance: the charge the input's source gives over its full rising",
        "swing and takes back over its falling one, each over vdd, the mean of the",
        "two, with the other input at the level that lets X follow and X at the",
        "middle load.  Energy per cycle at the middle load: what VPWR and VPB give",
        "over one input cycle, less the load's C vdd^2 and the leakage.  Leakage by",
        ".op: vdd times the current from VPWR and VPB.",
        "",
        "Targets, ours/kit's at most: area 1.0, leakage 1.5 in each state and 1.0",
        "for the mean of the states, each delay and transition 1.1, pin capacitance",
        "1.2; energy per cycle is printed without a target.",
        "",
        "## Summary",
        "",
    ] + summary(judged)
    lines += corner_sections(judged, corners, [p.cell for p in PAIRS])
    lines += ["", "## Misses", ""] + (misses(judged) or ["None."])
    return "\n".join(lines) + "\n"


def text(run_dir, rev):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    corners = refpoint.locked_corners()
    values = read(pathlib.Path(run_dir) / VALUES, corners)
    same_run(report, values, corners)
    return render(values, areas(report, pathlib.Path(run_dir) / run.REPORT), rev, corners)


def write_rows(argv):
    ap = argparse.ArgumentParser(prog=ROWS_COMMAND.removeprefix("python -m "),
                                 description="write the kit_comparison bench's [[spec]] rows")
    ap.add_argument("--rows", action="store_true", required=True)
    ap.add_argument("--out", default=ROWS_FILE)
    a = ap.parse_args(argv)
    pathlib.Path(a.out).write_text(rows_text())
    print(f"{a.out}: {len(ROWS)} rows of {BENCH}, {len(shifterbench.ROWS)} of {shifterbench.BENCH}")
    return 0


def write_deck(argv):
    ap = argparse.ArgumentParser(prog=kitdeck.DECK_COMMAND.removeprefix("python -m "),
                                 description="write the kit_comparison bench from the list of pairs")
    ap.add_argument("--deck", action="store_true", required=True)
    ap.add_argument("--out", default=kitdeck.DECK)
    a = ap.parse_args(argv)
    pathlib.Path(a.out).write_text(kitdeck.text(PAIRS))
    print(f"{a.out}: {len(PREFIXES)} cells, {len(ROWS)} figures")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--rows" in argv:
        return write_rows(argv)
    if "--deck" in argv:
        return write_deck(argv)
    return cli.main(argv, "nodomainleak.report.kitcompare", __doc__, "reports/kit_comparison.md", text)


if __name__ == "__main__":
    sys.exit(main())
