"""reports/nand2slp_comparison.md: ndl__nand2slp_1 beside nand2_1, the cell
it replaces, and a21oi_1, the kit cell of its form, at every locked corner.

Reads spec/values.csv and report.json of signoff's run folder, as
report.shiftcompare does: the figures of the nand2slp_kit_comparison bench
are the values of its [[spec]] rows (nandcmp_FIGURE, no limit, written into
kit_comparison.toml by `python -m nodomainleak.report.kitcompare --rows`)
and of the goal's row (nandbench.GOAL_ROW, in signoff/nodomainleak.toml),
all of one netlist, `layout` or `schematic`.  Our area is the run's
CELL.area_um2, or in a schematic run the size table's sites times the
unithd site (marked so); the kit cells' the SIZE of their LEF macros.

Targets, ours/nand2_1's at most (TARGETS): each delay and transition of the
A and B arcs 1.1 at every load and edge, A's and B's pin capacitance 1.2,
each SLEEP = 0 state's leakage 1.5 (against nand2_1's state of the same A
and B) and their mean 1.0 (against nand2_1's four).  Area, energy, the
SLEEP = 1 states, the SLEEP arc and pin are printed without a target, and
a21oi_1 beside every figure.  The goal: the mean of the four SLEEP = 1
states at most 0.2x nand2_1's worst state; the deck's ratio must be the
one of its printed states, and its means the means of its states.

A missing file, row, corner, figure, netlist column or area, rows of mixed
or unknown netlists, a value that is no positive finite number, an input of
the run that changed since (report.run), or a values file that is not of
the run (values.same_run), is an error.

    python -m nodomainleak.report.nandcompare [--run build/signoff/nodomainleak] [--out reports/nand2slp_comparison.md]
"""

import collections
import math
import pathlib
import sys

from .. import sizetable
from ..tech import row as tech_row
from . import area, cli, kitcompare, refpoint, run
from . import values as spec_values
from .cli import ReportError
from .kitcompare import mean, meets, ratio_text, value
from .nandbench import (AOI, AWAKE_MEAN, BENCH, DECK, GOAL, GOAL_FIGURE, GOAL_ROW, MIDDLE_FF, NAND, OURS, ROWS,
                        SLEEP_MEAN, asleep, beside, cell_of, figures_of, states_of)
from .shiftcompare import netlist_of

# The most ours/nand2_1's may be, by kind of figure; None: printed, no target.
TARGETS = {
    "area": None,
    "leakage": 1.5,  # each SLEEP = 0 state
    "leakage_mean": 1.0,  # the mean of the SLEEP = 0 states
    "leakage_sleep": None,
    "leakage_sleep_mean": None,  # the goal's, below
    "delay": 1.1,
    "transition": 1.1,
    "pin": 1.2,
    "energy": None,
}
ALL_ROWS = {**ROWS, GOAL_ROW: GOAL_FIGURE}
SAME = 1e-6  # the deck's ratio and means against those of its printed states

# nand: nand2_1's figure or None; target None where it has none
Line = collections.namedtuple("Line", "words unit kind ours nand ratio target met aoi")
Goal = collections.namedtuple("Goal", "sleep_mean worst_state worst ratio met")


# -- reading the run -----------------------------------------------------------

def read(values_path, corners, netlist=spec_values.EXTRACTED):
    """{(figure, corner): value} of the bench's rows and the goal's, all of `netlist`."""
    return kitcompare.read(values_path, corners, ALL_ROWS, netlist)


def areas(report, netlist, tables_dir="cells", report_path="report.json"):
    """({cell: area um2}, source of ours): ours the run's CELL.area_um2
    ('layout'), which a run of extracted rows must give, or in a schematic
    run the size table's sites x the unithd site ('size table'); the kit
    cells' from their LEF SIZE."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"{report_path}: no figures section (an object of name: number)")
    lef = area.kit_dir() / "lef/sky130_fd_sc_hd.lef"
    out = {}
    for prefix in (NAND, AOI):
        w, h = area.kit_lef_size(cell_of(prefix), lef)
        out[cell_of(prefix)] = w * h
    ours = cell_of(OURS)
    key = f"{ours}.area_um2"
    if key in figures:
        a = figures[key]
        if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
            raise ReportError(f"{report_path}: {key} = {a!r} is not an area")
        out[ours] = float(a)
        return out, "layout"
    if netlist == spec_values.EXTRACTED:
        raise ReportError(f"{report_path}: no figure {key}, though the rows of {BENCH} are of its layout")
    table = sizetable.load(pathlib.Path(tables_dir) / f"{ours}.toml")
    out[ours] = tech_row.cell_width(table["sites"]) * tech_row.CELL_H * 1e-6
    return out, "size table"


def check_netlist(netlist, report, report_path="report.json"):
    """Schematic rows only while our cell has no drawn area in the run."""
    figures = report.get("figures") if isinstance(report.get("figures"), dict) else {}
    if netlist != spec_values.EXTRACTED and f"{cell_of(OURS)}.area_um2" in figures:
        raise ReportError(f"{report_path}: {cell_of(OURS)} has a layout in this run, but the rows of {BENCH} "
                          f"are of the netlist '{netlist}'; run signoff again")


# -- judging -------------------------------------------------------------------

def _line(words, unit, kind, ours, nand, aoi):
    target = TARGETS[kind] if nand is not None else None
    r = None if nand is None else ours / nand
    return Line(words, unit, kind, ours, nand, r, target, None if target is None else meets(r, target), aoi)


def nand_states(values, corner):
    """{state: pW} of nand2_1's four states."""
    return {s: value(values, f"{NAND}_leak_{s}_pw", corner) for s, _ in states_of(NAND)}


def _check_same(name, deck, want, corner):
    if not math.isclose(deck, want, rel_tol=SAME):
        raise ReportError(f"{name} at {corner}: the deck's {deck:.7g} is not {want:.7g}, the figure of its "
                          "printed states; run signoff again")


def goal(values, corner):
    """Goal of one corner: the sleep mean over nand2_1's worst state, the deck's
    ratio held to the one of its states."""
    states = nand_states(values, corner)
    worst_state = max(states, key=lambda s: states[s])
    sleep_mean = mean(value(values, f"{OURS}_leak_{s}_pw", corner) for s, _ in states_of(OURS) if asleep(s))
    _check_same(SLEEP_MEAN, value(values, SLEEP_MEAN, corner), sleep_mean, corner)
    r = sleep_mean / states[worst_state]
    _check_same(GOAL_FIGURE, value(values, GOAL_FIGURE, corner), r, corner)
    return Goal(sleep_mean, worst_state, states[worst_state], r, meets(r, GOAL))


def lines_of(corner, values, cell_areas):
    """[Line] of our cell at one corner, in the table's order."""
    out = [_line("area", "um2", "area", cell_areas[cell_of(OURS)], cell_areas[cell_of(NAND)],
                 cell_areas[cell_of(AOI)])]
    for f in figures_of(OURS):
        ours = value(values, f.name, corner)
        if f.name == AWAKE_MEAN:
            awake = mean(value(values, f"{OURS}_leak_{s}_pw", corner) for s, _ in states_of(OURS) if not asleep(s))
            _check_same(AWAKE_MEAN, ours, awake, corner)
            nand = mean(nand_states(values, corner).values())
            aoi = mean(value(values, f"{AOI}_leak_{s}_pw", corner) for s, _ in states_of(AOI) if not asleep(s))
        elif f.name == SLEEP_MEAN:
            nand = None
            aoi = mean(value(values, f"{AOI}_leak_{s}_pw", corner) for s, _ in states_of(AOI) if asleep(s))
        else:
            other = beside(f.name, NAND)
            nand = None if other is None else value(values, other, corner)
            aoi = value(values, beside(f.name, AOI), corner)
        out.append(_line(f.words, f.unit, f.kind, ours, nand, aoi))
    return out


def all_lines(values, cell_areas, corners):
    return {corner: lines_of(corner, values, cell_areas) for corner in corners}


def worst(lines, kinds):
    """The judged line of these kinds with the greatest ours/nand2_1's (the first of equals)."""
    found = [l for l in lines if l.kind in kinds and l.met is not None]
    if not found:
        raise ReportError(f"no judged figure of {kinds}")
    out = found[0]
    for l in found[1:]:
        if l.ratio > out.ratio:
            out = l
    return out


# -- the report ----------------------------------------------------------------

_FORMAT = {"ps": "{:.1f}", "fJ": "{:.2f}", "pW": "{:.3f}", "um2": "{:.3f}", "fF": "{:.3f}"}


def met_text(line):
    return "printed" if line.met is None else ("met" if line.met else "**miss**")


def _worst_text(lines, kinds):
    w = worst(lines, kinds)
    return f"{w.words}: {ratio_text(w)} ({met_text(w)})"


def goal_text(g):
    return "met" if g.met else "**miss**"


def summary(lines, goals):
    out = ["| corner | met | worst SLEEP = 0 leakage state | worst delay | worst transition | worst pin "
           "| goal, sleep mean / nand2_1's worst |", "|---|---|---|---|---|---|---|"]
    for corner, ls in lines.items():
        judged = [l for l in ls if l.met is not None]
        g = goals[corner]
        out.append(f"| {corner} | {sum(l.met for l in judged)} of {len(judged)} "
                   f"| {_worst_text(ls, ('leakage',))} | {_worst_text(ls, ('delay',))} "
                   f"| {_worst_text(ls, ('transition',))} | {_worst_text(ls, ('pin',))} "
                   f"| {g.ratio:.3f} ({goal_text(g)}) |")
    return out


def goal_table(goals):
    out = ["| corner | SLEEP = 1 mean, pW | nand2_1's worst state | pW | ratio | goal | |",
           "|---|---|---|---|---|---|---|"]
    for corner, g in goals.items():
        state = f"A = {g.worst_state[1]}, B = {g.worst_state[3]}"
        out.append(f"| {corner} | {g.sleep_mean:.3f} | {state} | {g.worst:.3f} | {g.ratio:.3f} "
                   f"| ≤ {GOAL:g} | {goal_text(g)} |")
    return out


def _cell(fmt, v):
    return "—" if v is None else fmt.format(v)


def corner_table(corner, lines):
    out = [f"## {corner}", "",
           "| figure | unit | ours | nand2_1 | ours/nand2_1 | target | | a21oi_1 | ours/a21oi_1 |",
           "|---|---|---|---|---|---|---|---|---|"]
    for l in lines:
        f = _FORMAT[l.unit]
        r = "—" if l.ratio is None else ratio_text(l)
        t = "—" if l.target is None else f"≤ {l.target:g}"
        out.append(f"| {l.words} | {l.unit} | {f.format(l.ours)} | {_cell(f, l.nand)} | {r} | {t} "
                   f"| {met_text(l) if l.nand is not None else 'printed'} | {f.format(l.aoi)} "
                   f"| {l.ours / l.aoi:.3f} |")
    return out


def misses(lines, goals):
    out = []
    for corner, ls in lines.items():
        for l in ls:
            if l.met is False:
                f = _FORMAT[l.unit]
                out.append(f"- {corner}: {l.words}: {f.format(l.ours)} against nand2_1's {f.format(l.nand)} "
                           f"{l.unit}, {ratio_text(l)}x (target ≤ {l.target:g}x)")
        g = goals[corner]
        if not g.met:
            out.append(f"- {corner}: goal: the SLEEP = 1 mean {g.sleep_mean:.3f} pW is {g.ratio:.3f}x nand2_1's "
                       f"worst state (A = {g.worst_state[1]}, B = {g.worst_state[3]}, {g.worst:.3f} pW), "
                       f"goal ≤ {GOAL:g}x")
    return out


def pending_rows(lines, goals):
    """A proposed signoff/pending row for each kind that misses, its corners and figures."""
    keys = {"leakage": "leakage", "leakage_mean": "leakage", "delay": "timing", "transition": "timing", "pin": "pin"}
    out = {}
    cell = cell_of(OURS)
    for corner, ls in lines.items():
        for l in ls:
            if l.met is False:
                out.setdefault(f"kit_comparison:{cell}:{keys[l.kind]}", []).append(
                    f"{corner} {l.words} {ratio_text(l)}x (≤ {l.target:g}x)")
        g = goals[corner]
        if not g.met:
            out.setdefault(f"goal:{BENCH}:{GOAL_ROW}", []).append(f"{corner} {g.ratio:.3f}x (≤ {GOAL:g}x)")
    return [f"    {key}  {'; '.join(reasons)}" for key, reasons in out.items()]


def run_words(report):
    """The command of the run: a partial run names the checks it ran."""
    checks = report.get("checks")
    if report.get("not_run") and isinstance(checks, dict) and checks:
        return f"`signoff run signoff/nodomainleak.toml --only {','.join(checks)}` (a partial run)"
    return "`signoff run signoff/nodomainleak.toml`"


def render(values, netlist, cell_areas, area_source, rev, corners, run_text="`signoff run signoff/nodomainleak.toml`"):
    lines = all_lines(values, cell_areas, corners)
    goals = {corner: goal(values, corner) for corner in corners}
    schematic = netlist != spec_values.EXTRACTED
    of = "the schematic of ours and the kit's spice netlists" if schematic else "signoff's extractions"
    ours_area = "its layout" if area_source == "layout" else "its size table (sites x 0.46 x 2.72 um, no layout yet)"
    out = [
        "# ndl__nand2slp_1 beside nand2_1 and a21oi_1" + (" (schematic-only figures)" if schematic else ""),
        "",
        "Generated by `python -m nodomainleak.report.nandcompare` from spec/values.csv and",
        f"report.json of {run_text} at commit {rev}.",
        f"The figures are `{DECK}`'s, simulated by signoff on {of}",
        f"(netlist column `{netlist}`) of ndl__nand2slp_1, nand2_1 and a21oi_1, in one deck at",
        "each corner; a21oi_1's A1, A2 and B1 take our A, B and SLEEP.  Areas: the kit",
        f"cells' from the SIZE of their LEF macros, ours from {ours_area}.",
        "",
        "Input slew 0.1224745 ns (20-80%, straight ramp); loads 2 fF, "
        f"{MIDDLE_FF:g} fF (nand2_1's",
        "middle index_2 at tt_025C_1v80) and 30 fF at every corner.  Delays input 50% to",
        "Y 50%, transitions 20-80%.  Arcs: A with B = 1, B with A = 1, both with",
        "SLEEP = 0; SLEEP with A = 1, B = 0, the slowest of the three side states",
        "that let Y follow it (with A = B = 1, Y stays at 0).  Pin capacitance: the",
        "charge the input's source gives over its rising swing and takes back over",
        f"its falling one, over vdd, the mean of the two, at {MIDDLE_FF:g} fF.  Energy per",
        f"cycle at {MIDDLE_FF:g} fF: what VPWR and VPB give over one input cycle, less the",
        "load's C vdd^2 and the leakage.  Leakage by .op (gmin 1e-15): vdd times the",
        "current from VPWR and VPB.",
        "",
        "Targets, ours/nand2_1's at most: each delay and transition of the A and B",
        "arcs 1.1, A's and B's pin capacitance 1.2, each SLEEP = 0 state's leakage 1.5",
        "against nand2_1's state of the same A and B, and their mean 1.0 against",
        "nand2_1's four.  Printed without a target: area, energy, the SLEEP = 1",
        "states, the SLEEP arc and pin, and a21oi_1 beside.  The goal: the mean of",
        f"the four SLEEP = 1 states at most {GOAL:g}x nand2_1's worst state (row",
        f"`{GOAL_ROW}`, the ratio computed in the deck).",
        "",
        "## Summary",
        "",
    ] + summary(lines, goals) + ["", "## Goal", ""] + goal_table(goals)
    for corner in corners:
        out += [""] + corner_table(corner, lines[corner])
    out += ["", "## Misses", ""] + (misses(lines, goals) or ["None."])
    rows = pending_rows(lines, goals)
    if rows:
        out += ["", "Proposed signoff/pending rows:", ""] + rows
    return "\n".join(out) + "\n"


def text(run_dir, rev):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    report_path = pathlib.Path(run_dir) / run.REPORT
    corners = refpoint.locked_corners()
    values_path = pathlib.Path(run_dir) / spec_values.VALUES
    netlist = netlist_of(values_path, ALL_ROWS)
    check_netlist(netlist, report, report_path)
    values = read(values_path, corners, netlist)
    kitcompare.same_run(report, values, corners, ALL_ROWS)
    cell_areas, source = areas(report, netlist, report_path=report_path)
    return render(values, netlist, cell_areas, source, rev, corners, run_words(report))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return cli.main(argv, "nodomainleak.report.nandcompare", __doc__, "reports/nand2slp_comparison.md", text,
                    (sizetable.SizeTableError,))


if __name__ == "__main__":
    sys.exit(main())
