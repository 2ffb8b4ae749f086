"""reports/shifter_comparison.md: each level shifter beside the kit's, at
every locked corner and three loads, with the targets, and the lowest LOWVDD
at both VPWR levels.

Reads spec/values.csv and report.json of signoff's run folder, as
report.kitcompare does: the figures of the shifter_kit_comparison bench
(benches/shifter_kit_comparison.sp) are the values of its [[spec]] rows
(shiftcmp_FIGURE, no limit, written into kit_comparison.toml by
`python -m nodomainleak.report.kitcompare --rows`), at every corner of the
locked limits.  ndl__lsbuflh_1 and ndl__lsbuflhen_1 (EN = 1 on the A arc)
each stand beside sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, simulated
by the same deck with LOWVDD (the kit's LOWLVPWR) at the corner's lowvdd.

All the bench's rows must be of one netlist: `layout` (signoff's
extraction) or `schematic` (a cell without layout); then the report says in
its title and tables that every figure of the bench is of the schematics,
and a run whose report.json has a drawn area (CELL.area_um2) of a shifter
must give the layout's rows.  Our area is that figure when the
run has it, else the size table's sites times the unithd site (marked so);
the kit's is the SIZE of its LEF macro.

Targets, ours/kit's at most (TARGETS): area 0.5 (a goal), leakage 1.5 in
each input state (against the kit's state of the same A) and 1.0 for the
mean of the states, each delay and output transition 1.1 at every load
("drives at least as the kit's"), A's pin capacitance 1.2; energy per cycle
is printed without a target.  Every miss is listed, with a pending row
proposed for it.

The lowest LOWVDD that switches comes from the lowvdd_min bench of the same
run: the rows of signoff/nodomainleak.toml (and its includes) whose figures
are lowvdd_min.NAME, NAME one of LOWVDD_MIN's (the corner's vdd) and
NAME_1v95 (VPWR 1.95 V).  A run without them is an error.

A missing file, row, corner, figure, netlist column or area, rows of mixed
or unknown netlists, a value that is no positive finite number, an input of
the run that changed since (report.run), or a values file that is not of
the run (values.same_run), is an error.

    python -m nodomainleak.report.shiftcompare [--run build/signoff/nodomainleak] [--out reports/shifter_comparison.md]
"""

import math
import pathlib
import sys
import tomllib

from .. import sizetable
from ..tech import row as tech_row
from . import area, cli, kitcompare, refpoint, run
from . import values as spec_values
from .cli import ReportError
from .kitcompare import _worst_text, corner_sections, mean, ratio_text, value
from .shifterbench import BENCH, DECK, KIT, KIT_CELL, MIDDLE_FF, OURS, ROWS, STATES, figures_of, kit_figure, kit_name

CONFIG = "signoff/nodomainleak.toml"
NETLISTS = (spec_values.EXTRACTED, "schematic")  # signoff's netlist column: extraction or schematic

# The most ours/kit's may be, by kind of figure; None: printed, no target.
TARGETS = {
    "area": 0.5,  # a goal: the kit's cell is double height
    "leakage": 1.5,  # each input state, against the kit's state of the same A
    "leakage_mean": 1.0,  # the mean of the states
    "delay": 1.1,
    "transition": 1.1,  # at every load: drives at least as the kit's
    "pin": 1.2,
    "energy": None,
}

# lowvdd_min's figures: (cell, NAME); NAME at the corner's vdd, NAME_1v95 at VPWR 1.95 V
LOWVDD_MIN_BENCH = "lowvdd_min"
LOWVDD_MIN = (("ndl__lsbuflh_1", "lsbuflh_1"), ("ndl__lsbuflhen_1", "lsbuflhen_1"), (KIT_CELL, "kit"))
HIGH_VPWR = "_1v95"


# -- reading the run -----------------------------------------------------------

def _records(values_path):
    records, columns = spec_values.records(values_path)
    for column in ("row", "where", "value", "netlist"):
        if column not in columns:
            raise ReportError(f"{values_path}: no {column} column; run signoff again")
    return records


def netlist_of(values_path, rows):
    """The one netlist that the values file's rows of `rows` are of."""
    found = {r["netlist"] for r in _records(values_path) if r["row"] in rows}
    if not found:
        raise ReportError(f"{values_path}: none of the {len(rows)} rows {sorted(rows)[:2]}...; run signoff again")
    if len(found) > 1:
        raise ReportError(f"{values_path}: the rows {sorted(rows)[:2]}... are of several netlists ({sorted(found)})")
    netlist = found.pop()
    if netlist not in NETLISTS:
        raise ReportError(f"{values_path}: rows of the netlist '{netlist}', neither of {NETLISTS}")
    return netlist


def read(values_path, corners, rows=ROWS, netlist=spec_values.EXTRACTED):
    """{(figure, corner): value} for every row of `rows` at every corner, all of
    `netlist`: kitcompare.read, after the columns the bench's rows need."""
    _records(values_path)
    return kitcompare.read(values_path, corners, rows, netlist)


def lowvdd_min_rows(config=CONFIG):
    """{row: figure name} of the configuration's rows of lowvdd_min's figures
    (the file and its includes); every figure of LOWVDD_MIN must have one."""
    want = {f"{LOWVDD_MIN_BENCH}.{name}{v}": f"{name}{v}" for _, name in LOWVDD_MIN for v in ("", HIGH_VPWR)}
    out = {}
    for path in [config] + _includes(config):
        try:
            specs = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except FileNotFoundError:
            raise ReportError(f"{path}: no such configuration file") from None
        except tomllib.TOMLDecodeError as e:
            raise ReportError(f"{path}: not TOML: {e}") from None
        for s in specs:
            if s.get("figure") in want:
                out[s["name"]] = want[s["figure"]]
    missing = sorted(set(want.values()) - set(out.values()))
    if missing:
        raise ReportError(f"{config}: no [[spec]] row of {LOWVDD_MIN_BENCH}'s figure(s) {missing}, so the "
                          "run has no lowest LOWVDD; the lowvdd_min bench and its rows come first")
    return out


def _includes(config):
    try:
        inc = tomllib.loads(pathlib.Path(config).read_text()).get("include", [])
    except FileNotFoundError:
        raise ReportError(f"{config}: no such configuration file") from None
    return [inc] if isinstance(inc, str) else list(inc)


def areas(report, tables_dir="cells", report_path="report.json"):
    """{cell: (our area, kit area, source)} in um2: the run's CELL.area_um2 (source
    'layout') or, with no layout, the size table's sites x the unithd site
    (source 'size table'); the kit's from its LEF SIZE."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"{report_path}: no figures section (an object of name: number)")
    w, h = area.kit_lef_size(KIT_CELL, area.kit_dir() / "lef/sky130_fd_sc_hd.lef")
    out = {}
    for cell, _ in OURS:
        key = f"{cell}.area_um2"
        if key in figures:
            a = figures[key]
            if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
                raise ReportError(f"{report_path}: {key} = {a!r} is not an area")
            out[cell] = (float(a), w * h, "layout")
        else:
            table = sizetable.load(pathlib.Path(tables_dir) / f"{cell}.toml")
            out[cell] = (tech_row.cell_width(table["sites"]) * tech_row.CELL_H * 1e-6, w * h, "size table")
    return out


# -- judging -------------------------------------------------------------------

def judge(words, unit, ours, kit, kind):
    """kitcompare.judge against this report's TARGETS."""
    return kitcompare.judge(words, unit, ours, kit, kind, TARGETS)


def judged_of(cell, prefix, corner, values, cell_areas):
    """[Judged] of one shifter beside the kit's at one corner, in the table's order."""
    out = [judge("area", "um2", cell_areas[cell][0], cell_areas[cell][1], "area")]
    leak = []
    for f in figures_of(prefix):
        kit = value(values, kit_figure(f.name, prefix), corner)
        j = judge(f.words, f.unit, value(values, f.name, corner), kit, f.kind)
        out.append(j)
        if f.kind == "leakage":
            leak.append(j)
            if len(leak) == len(STATES[prefix]):  # the states' mean follows the last state
                kit_mean = mean(value(values, f"{KIT}_leak_{s}_pw", corner) for s, _ in STATES[KIT])
                out.append(judge("leakage, mean of the states", "pW", mean(j.ours for j in leak), kit_mean,
                                 "leakage_mean"))
    return out


def all_judged(values, cell_areas, corners):
    """{(corner, cell): [Judged]} of both shifters at every corner."""
    return {(corner, cell): judged_of(cell, prefix, corner, values, cell_areas)
            for corner in corners for cell, prefix in OURS}


# -- the report ----------------------------------------------------------------

def _beside(cell):
    """Each shifter stands beside the one kit shifter."""
    return kit_name(KIT_CELL)


def summary(judged):
    lines = ["| cell | corner | met | worst leakage state | worst delay | worst transition |",
             "|---|---|---|---|---|---|"]
    for (corner, cell), js in judged.items():
        targeted = [j for j in js if j.met is not None]
        lines.append(f"| {cell} | {corner} | {sum(j.met for j in targeted)} of {len(targeted)} "
                     f"| {_worst_text(js, ('leakage',))} | {_worst_text(js, ('delay',))} "
                     f"| {_worst_text(js, ('transition',))} |")
    return lines


def pending_rows(judged):
    """A proposed signoff/pending row for each cell, corner and kind that misses."""
    keys = {"area": "area", "leakage": "leakage", "leakage_mean": "leakage", "delay": "timing",
            "transition": "timing", "pin": "pin"}
    out = {}
    for (corner, cell), js in judged.items():
        for j in js:
            if j.met is False:
                key = f"kit_comparison:{cell}:{keys[j.kind]}"
                out.setdefault(key, []).append(f"{corner} {j.words} {ratio_text(j)}x (≤ {j.target:g}x)")
    return [f"    {key}  {'; '.join(reasons)}" for key, reasons in out.items()]


def lowvdd_table(lowest, corners):
    lines = ["| cell | corner | at the corner's VPWR | at VPWR 1.95 V |", "|---|---|---|---|"]
    for cell, name in LOWVDD_MIN:
        for corner in corners:
            lines.append(f"| {kit_name(cell)} | {corner} | {value(lowest, name, corner):.3f} "
                         f"| {value(lowest, name + HIGH_VPWR, corner):.3f} |")
    return lines


RUN_SOURCE = ["from spec/values.csv and report.json of `signoff run signoff/nodomainleak.toml`"]


def render(values, netlist, cell_areas, lowest, lowest_netlist, rev, corners, source=RUN_SOURCE):
    judged = all_judged(values, cell_areas, corners)
    schematic = netlist != spec_values.EXTRACTED
    of = "the schematics" if schematic else "signoff's extractions"
    area_words = "; ".join(f"{cell}'s from {'its layout' if src == 'layout' else 'its size table (sites x 0.46 x 2.72 um, no layout yet)'}"
                           for cell, (_, _, src) in cell_areas.items())
    lines = [
        "# The level shifters beside the kit's" + (" (schematic-only figures)" if schematic else ""),
        "",
        "Generated by `python -m nodomainleak.report.shiftcompare`",
        *source[:-1], f"{source[-1]} at commit {rev}.  The",
        f"figures are `{DECK}`'s, simulated by signoff on {of}",
        f"(netlist column `{netlist}`) of ndl__lsbuflh_1, ndl__lsbuflhen_1 (EN = 1) and",
        f"{kit_name(KIT_CELL)}, in one deck at each corner, with LOWVDD (the kit's",
        "LOWLVPWR) at the corner's lowvdd: 1.20 V at tt_025C_1v80, 1.08 V at ss_100C_1v60.",
        f"Areas: the kit's from the SIZE of its LEF macro (double height); {area_words}.",
        "",
        "A swings 0..lowvdd with the kit cell's middle slew, 0.1224745 ns (20-80%,",
        f"straight ramp); loads 2 fF, {MIDDLE_FF:g} fF (the kit cell's middle index_2 at",
        "tt_025C_1v80) and 30 fF at every corner.  Delays from A's 50% (of lowvdd) to",
        "X's 50%, transitions 20-80% of vdd.  Pin capacitance of A: the charge its",
        "source gives over the rising swing and takes back over the falling one, each",
        f"over lowvdd, the mean of the two, at {MIDDLE_FF:g} fF.  Energy per cycle at",
        f"{MIDDLE_FF:g} fF: what VPWR, VPB and LOWVDD give over one cycle of A, less the",
        "load's C vdd^2 and the leakage.  Leakage by .op (gmin 1e-15): the power all",
        "supplies give, LOWVDD included; each of our states beside the kit's state",
        "of the same A, our mean over our states beside the kit's over its two.",
        "",
        "Targets, ours/kit's at most: area 0.5 (a goal), leakage 1.5 in each state",
        "and 1.0 for the mean, each delay and output transition 1.1 at every load,",
        "A's pin capacitance 1.2; energy per cycle is printed without a target.",
        "",
        "## Summary",
        "",
    ] + summary(judged)
    lines += corner_sections(judged, corners, [cell for cell, _ in OURS], _beside)
    lines += ["", "## Lowest LOWVDD that switches", "",
              f"The `{LOWVDD_MIN_BENCH}` bench's figures in the same run (netlist column",
              f"`{lowest_netlist}`), in V: at each corner's process and temperature, with",
              "VPWR at the corner's vdd and at 1.95 V.", ""] + lowvdd_table(lowest, corners)
    lines += ["", "## Misses", ""] + (kitcompare.misses(judged, _beside) or ["None."])
    rows = pending_rows(judged)
    if rows:
        lines += ["", "Proposed signoff/pending rows:", ""] + rows
    return "\n".join(lines) + "\n"


def check_netlist(netlist, report, report_path="report.json"):
    """Schematic rows only while no shifter has a drawn area in the run."""
    figures = report.get("figures") if isinstance(report.get("figures"), dict) else {}
    if netlist != spec_values.EXTRACTED:
        drawn = [c for c, _ in OURS if f"{c}.area_um2" in figures]
        if drawn:
            raise ReportError(f"{report_path}: {', '.join(drawn)} has a layout in this run, but the rows "
                              f"of {BENCH} are of the netlist '{netlist}'; run signoff again")


def text(run_dir, rev, config=CONFIG):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    corners = refpoint.locked_corners()
    values_path = pathlib.Path(run_dir) / spec_values.VALUES
    netlist = netlist_of(values_path, ROWS)
    check_netlist(netlist, report, pathlib.Path(run_dir) / run.REPORT)
    values = read(values_path, corners, ROWS, netlist)
    kitcompare.same_run(report, values, corners, ROWS)
    low_rows = lowvdd_min_rows(config)
    low_netlist = netlist_of(values_path, low_rows)
    lowest = read(values_path, corners, low_rows, low_netlist)
    kitcompare.same_run(report, lowest, corners, low_rows)
    return render(values, netlist, areas(report, report_path=pathlib.Path(run_dir) / run.REPORT),
                  lowest, low_netlist, rev, corners)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return cli.main(argv, "nodomainleak.report.shiftcompare", __doc__, "reports/shifter_comparison.md", text,
                    (sizetable.SizeTableError,))


if __name__ == "__main__":
    sys.exit(main())
