"""reports/refpoint.md: rise/fall delay ratio of every clamp arc at the kit's
middle table point, at each corner, from signoff's run of benches/refpoint.sp.

Reads build/signoff/nodomainleak/spec/values.csv (written by `signoff run`
or `signoff sim ... refpoint`).  A missing file, row or corner, or a value
that is no number, is an error.

    python -m nodomainleak.report.refpoint [--input values.csv] [--out reports/refpoint.md]
"""

import csv
import math
import sys

from . import cli
from .cli import ReportError

VALUES = "build/signoff/nodomainleak/spec/values.csv"
ROWS = {  # spec row: (cell, arc)
    "clamplo_a_ratio": ("ndl__clamplo_1", "A -> X"),
    "clamplo_sleep_ratio": ("ndl__clamplo_1", "SLEEP -> X"),
    "clamphi_a_ratio": ("ndl__clamphi_1", "A -> X"),
    "clamphi_sleep_ratio": ("ndl__clamphi_1", "SLEEP -> X"),
}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
BAND = (0.8, 1.25)


def read(values_path):
    """{(row, corner): ratio} for every refpoint row at every corner."""
    try:
        with open(values_path, newline="") as f:
            records = list(csv.DictReader(f))
    except FileNotFoundError:
        raise ReportError(f"{values_path}: no spec values; run signoff first") from None
    out = {}
    for r in records:
        if r.get("row") in ROWS:
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{values_path}: {r.get('row')} at {r.get('where')}: "
                                  f"'{r.get('value')}' is not a number") from None
            if not math.isfinite(v) or v <= 0:
                raise ReportError(f"{values_path}: {r['row']} at {r['where']}: {v} is not a ratio")
            out[(r["row"], r["where"])] = v
    for row in ROWS:
        for corner in CORNERS:
            if (row, corner) not in out:
                raise ReportError(f"{values_path}: no value of {row} at {corner}")
    return out


def render(values, rev):
    lines = [
        "# Rise/fall delay ratio at the reference point",
        "",
        "Delay at 50% of X's rise over X's fall, input slew 0.1225 ns (20-80%,",
        "straight ramp), load 9.08 fF: the middle table point of the kit's",
        "lpflow_inputiso1p_1.  Simulated by `benches/refpoint.sp` on the netlists",
        "of `signoff extract`, in `signoff run signoff/nodomainleak.toml` at commit",
        f"{rev}; table by `python -m nodomainleak.report.refpoint`.  Band "
        f"{BAND[0]}..{BAND[1]} (architecture section 7, ratio row).",
        "",
        "| cell | arc | " + " | ".join(CORNERS) + " | in band |",
        "|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for row, (cell, arc) in ROWS.items():
        vals = [values[(row, c)] for c in CORNERS]
        ok = all(BAND[0] <= v <= BAND[1] for v in vals)
        lines.append(f"| {cell} | {arc} | " + " | ".join(f"{v:.3f}" for v in vals) +
                     f" | {'yes' if ok else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return cli.main(argv, "nodomainleak.report.refpoint", __doc__, VALUES, "reports/refpoint.md",
                    lambda path, rev: render(read(path), rev))


if __name__ == "__main__":
    sys.exit(main())
