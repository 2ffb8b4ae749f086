"""reports/kit_comparison.md: each clamp beside its nearest kit cell, at
every locked corner, from signoff's run of benches/kit_comparison.sp.

Reads spec/values.csv and report.json of signoff's run folder
(build/signoff/nodomainleak/), as report.refpoint does: the bench's figures
are the values of its [[spec]] rows (kitcmp_FIGURE, no limit: signoff
writes a figure to spec/values.csv only under a row), of netlist `layout`
(the netlists of `signoff extract`, ours and the kit's), at every corner of
the locked limits.  Our area is the run's CELL.area_um2, the kit cell's the
SIZE of its LEF macro (report.area).  Per cell and corner the table gives
ours, the kit's and ours/kit's for: area, leakage in each input state and
their mean, each arc's rise and fall delay and transition, and each arc's
energy per cycle.

A missing file, row, corner, netlist column or area, a row of any netlist
but `layout`, a value that is no positive finite number, an input of the
run that changed since (report.run), or a values file that is not of the run
(`same_run`), is an error.

    python -m nodomainleak.report.kitcompare [--run build/signoff/nodomainleak] [--out reports/kit_comparison.md]
"""

import math
import pathlib
import sys

from . import area, cli, refpoint, run
from . import values as spec_values
from .cli import ReportError

VALUES = spec_values.VALUES  # spec/values.csv in the run folder
ROW_PREFIX = "kitcmp_"  # [[spec]] row kitcmp_FIGURE holds kit_comparison.FIGURE
# (our cell, our bench prefix, the kit cell's bench prefix); kit cells as report.area
PAIRS = (
    ("ndl__clamplo_1", "lo", "kit0"),
    ("ndl__clamphi_1", "hi", "kit1"),
)
STATES = (  # the bench's state name, and its words
    ("a0s0", "A = 0, SLEEP = 0"),
    ("a0s1", "A = 0, SLEEP = 1"),
    ("a1s0", "A = 1, SLEEP = 0"),
    ("a1s1", "A = 1, SLEEP = 1"),
)
ARCS = (("a", "A -> X"), ("sleep", "SLEEP -> X"))
EDGES = ("rise", "fall")


def figures_of(prefix):
    """[(bench figure, words, unit)] of one cell prefix, in the table's order."""
    out = [(f"{prefix}_leak_{s}_pw", f"leakage, {words}", "pW") for s, words in STATES]
    for arc, words in ARCS:
        for edge in EDGES:
            out.append((f"{prefix}_{arc}_{edge}_ps", f"{words} delay, X {edge}", "ps"))
        for edge in EDGES:
            out.append((f"{prefix}_{arc}_{edge}_tr_ps", f"{words} transition, X {edge}", "ps"))
    for arc, words in ARCS:
        out.append((f"{prefix}_{arc}_cycle_fj", f"{words} energy per cycle", "fJ"))
    return out


def row_of(figure):
    return ROW_PREFIX + figure


ROWS = {row_of(f): f for _, ours, kit in PAIRS for p in (ours, kit) for f, _, _ in figures_of(p)}


def read(values_path, corners, rows=ROWS):
    """{(figure, corner): value} for every row at every corner."""
    return {(rows[row], corner): v for (row, corner), v in spec_values.read(values_path, corners, rows).items()}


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
    for cell, _, _ in PAIRS:
        key = f"{cell}.area_um2"
        a = figures.get(key)
        if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
            raise ReportError(f"{report_path}: {key} = {a!r} is not an area")
        w, h = area.kit_lef_size(area.KIT_CELL[cell], lef)
        out[cell] = (float(a), w * h)
    return out


def ratio(ours, kit):
    """Ours over the kit's."""
    return ours / kit


def mean(values):
    values = list(values)
    if not values:
        raise ReportError("the mean of no values")
    return sum(values) / len(values)


_FORMAT = {"ps": "{:.1f}", "fJ": "{:.2f}", "pW": "{:.3f}", "um2": "{:.3f}"}


def _line(words, unit, ours, kit):
    f = _FORMAT[unit]
    return f"| {words} | {unit} | {f.format(ours)} | {f.format(kit)} | {ratio(ours, kit):#.3g} |"


def cell_table(cell, ours, kit, corner, values, cell_areas):
    kit_cell = area.KIT_CELL[cell]
    lines = [f"### {cell} beside {kit_cell.replace('sky130_fd_sc_hd__', '')}, {corner}", "",
             "| figure | unit | ours | kit's | ours/kit's |", "|---|---|---|---|---|",
             _line("area", "um2", *cell_areas[cell])]
    pairs = list(zip(figures_of(ours), figures_of(kit)))
    leak = [(o, k) for (o, _, _), (k, _, _) in pairs if o.startswith(f"{ours}_leak_")]
    for (o, words, unit), (k, _, _) in pairs:
        lines.append(_line(words, unit, values[(o, corner)], values[(k, corner)]))
        if (o, k) == leak[-1]:  # the states' mean follows the last state
            lines.append(_line("leakage, mean of the states", "pW",
                               mean(values[(o, corner)] for o, _ in leak),
                               mean(values[(k, corner)] for _, k in leak)))
    return lines


def render(values, cell_areas, rev, corners):
    lines = [
        "# The clamps beside the kit's cells at the reference point",
        "",
        f"Generated by `python -m nodomainleak.report.kitcompare` from spec/values.csv (rows of",
        "netlist layout) and report.json of",
        f"`signoff run signoff/nodomainleak.toml` at commit {rev}.  The figures are",
        "`benches/kit_comparison.sp`'s, simulated by signoff on the netlists of",
        "`signoff extract` of our cells and of the kit's, in one deck at each corner;",
        "kit areas from the SIZE of the kit's LEF macros.",
        "",
        "Input slew 0.1224745 ns (20-80%, straight ramp); load 9.2028 fF beside",
        "lpflow_inputiso0p_1 and 9.0776 fF beside lpflow_inputiso1p_1 (each kit",
        "cell's middle table point at tt_025C_1v80), the same at every corner.",
        "Delays 50% to 50%, transitions 20-80%.  Energy per cycle: what VPWR and VPB",
        "give over one input cycle, less the load's C vdd^2 and the leakage.  Leakage",
        "by .op: vdd times the current from VPWR and VPB.",
    ]
    for corner in corners:
        lines += ["", f"## {corner}"]
        for cell, ours, kit in PAIRS:
            lines += [""] + cell_table(cell, ours, kit, corner, values, cell_areas)
    return "\n".join(lines) + "\n"


def text(run_dir, rev):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    corners = refpoint.locked_corners()
    values = read(pathlib.Path(run_dir) / VALUES, corners)
    same_run(report, values, corners)
    return render(values, areas(report, pathlib.Path(run_dir) / run.REPORT), rev, corners)


def main(argv=None):
    return cli.main(argv, "nodomainleak.report.kitcompare", __doc__, "reports/kit_comparison.md", text)


if __name__ == "__main__":
    sys.exit(main())
