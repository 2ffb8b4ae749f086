"""reports/refpoint.md: rise/fall delay ratio of every clamp arc at the kit's
middle table point, at each corner, from signoff's run of benches/refpoint.sp.

Reads spec/values.csv and report.json of signoff's run folder
(build/signoff/nodomainleak/).  `signoff sim` writes spec/values.csv too;
its netlist column says which netlist a row was simulated on: `layout`
for those of `signoff extract`, `schematic` under --schematic.  Every corner of the
locked limits (signoff/nodomainleak.limits.toml) is reported.  A missing
file, row, corner or netlist column, a row of any netlist but `layout`, a
value that is no number, an input of the run that changed since
(report.run), or a values file that is not of the run (`same_run`), is an
error.

    python -m nodomainleak.report.refpoint [--run build/signoff/nodomainleak] [--out reports/refpoint.md]
"""

import csv
import math
import pathlib
import sys
import tomllib

from . import cli, run
from .cli import ReportError

VALUES = "spec/values.csv"  # in the run folder
EXTRACTED = "layout"  # signoff's netlist column for the netlists of `signoff extract`
ROWS = {  # spec row: (cell, arc)
    "clamplo_a_ratio": ("ndl__clamplo_1", "A -> X"),
    "clamplo_sleep_ratio": ("ndl__clamplo_1", "SLEEP -> X"),
    "clamphi_a_ratio": ("ndl__clamphi_1", "A -> X"),
    "clamphi_sleep_ratio": ("ndl__clamphi_1", "SLEEP -> X"),
}
LIMITS = "signoff/nodomainleak.limits.toml"  # the locked corners: every one is reported
BAND = (0.8, 1.25)


def locked_corners(limits_path=LIMITS):
    """Names of the [[corner]]s of the locked limits, in their order."""
    try:
        data = tomllib.loads(pathlib.Path(limits_path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{limits_path}: no locked limits file") from None
    except tomllib.TOMLDecodeError as e:
        raise ReportError(f"{limits_path}: not TOML: {e}") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners or \
            not all(isinstance(c, dict) and isinstance(c.get("name"), str) and c["name"] for c in corners):
        raise ReportError(f"{limits_path}: no [[corner]] with a name")
    return tuple(c["name"] for c in corners)


def read(values_path, corners):
    """{(row, corner): ratio} for every refpoint row at every corner."""
    try:
        with open(values_path, newline="") as f:
            reader = csv.DictReader(f)
            records = list(reader)
            columns = reader.fieldnames or []
    except FileNotFoundError:
        raise ReportError(f"{values_path}: no spec values; run signoff first") from None
    if "netlist" not in columns:
        raise ReportError(f"{values_path}: no netlist column, so the rows can't be told to be "
                          f"of the extracted netlists ({EXTRACTED}); run signoff again")
    out = {}
    for r in records:
        if r.get("row") in ROWS:
            if r["netlist"] != EXTRACTED:
                raise ReportError(f"{values_path}: {r['row']} at {r.get('where')} was simulated on the "
                                  f"netlist '{r['netlist']}', not the extracted one ({EXTRACTED}); "
                                  "run signoff again")
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{values_path}: {r.get('row')} at {r.get('where')}: "
                                  f"'{r.get('value')}' is not a number") from None
            if not math.isfinite(v) or v <= 0:
                raise ReportError(f"{values_path}: {r['row']} at {r['where']}: {v} is not a ratio")
            if (r["row"], r["where"]) in out:
                raise ReportError(f"{values_path}: {r['row']} at {r['where']} stands twice")
            out[(r["row"], r["where"])] = v
    for row in ROWS:
        for corner in corners:
            if (row, corner) not in out:
                raise ReportError(f"{values_path}: no value of {row} at {corner}")
    return out


def same_run(report, values, corners):
    """spec/values.csv is of the run whose report.json names the inputs:
    signoff does not hash values.csv, and `signoff sim` rewrites it alone, so
    each row's figure in report.json (spec.ROW) must be one of its values."""
    figures = report.get("figures")
    for row in ROWS:
        fig = figures.get(f"spec.{row}") if isinstance(figures, dict) else None
        if isinstance(fig, bool) or not isinstance(fig, (int, float)):
            raise ReportError(f"report.json has no figure spec.{row}, so {VALUES} can't be tied to its run")
        if not any(math.isclose(fig, values[(row, c)], rel_tol=1e-9) for c in corners):
            raise ReportError(f"{VALUES} is not of the run of report.json: its spec.{row} = {fig} is none "
                              f"of the values' {[values[(row, c)] for c in corners]}; run signoff again")


def render(values, rev, corners):
    lines = [
        "# Rise/fall delay ratio at the reference point",
        "",
        "Delay at 50% of X's rise over X's fall, input slew 0.1225 ns (20-80%,",
        "straight ramp), load 9.08 fF: the middle table point of the kit's",
        "lpflow_inputiso1p_1.  Simulated by `benches/refpoint.sp` on the netlists",
        "of `signoff extract` (spec/values.csv rows of netlist layout), in",
        f"`signoff run signoff/nodomainleak.toml` at commit {rev};",
        "table by `python -m nodomainleak.report.refpoint`.  Band "
        f"{BAND[0]}..{BAND[1]} (architecture section 7, ratio row).",
        "",
        "| cell | arc | " + " | ".join(corners) + " | in band |",
        "|---|---|" + "---|" * len(corners) + "---|",
    ]
    for row, (cell, arc) in ROWS.items():
        vals = [values[(row, c)] for c in corners]
        ok = all(BAND[0] <= v <= BAND[1] for v in vals)
        lines.append(f"| {cell} | {arc} | " + " | ".join(f"{v:.3f}" for v in vals) +
                     f" | {'yes' if ok else 'no'} |")
    return "\n".join(lines) + "\n"


def text(run_dir, rev):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    corners = locked_corners()
    values = read(pathlib.Path(run_dir) / VALUES, corners)
    same_run(report, values, corners)
    return render(values, rev, corners)


def main(argv=None):
    return cli.main(argv, "nodomainleak.report.refpoint", __doc__, "reports/refpoint.md", text)


if __name__ == "__main__":
    sys.exit(main())
