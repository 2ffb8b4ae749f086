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

import pathlib
import sys
import tomllib

from . import cli, run
from . import values as spec_values
from .cli import ReportError

VALUES = spec_values.VALUES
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
    return spec_values.read(values_path, corners, ROWS, kind="ratio")


def same_run(report, vals, corners):
    """spec/values.csv is of the run whose report.json names the inputs."""
    spec_values.same_run(report, vals, corners, ROWS)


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
