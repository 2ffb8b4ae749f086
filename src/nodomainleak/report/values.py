"""spec/values.csv of a signoff run: the bench figures a report is made of.

signoff writes one line per [[spec]] row and corner (row, where, value,
unit, netlist).  `read` takes the rows a report names at every corner it
names and refuses a run folder that can't give them: no file, no netlist
column, a row of any netlist but `layout` (the netlists of `signoff
extract`), a value that is no positive finite number, a row given twice, or
a row or corner missing; a report of another netlist's rows names it
(`netlist`).  `same_run` ties the file to the report.json of
its run: signoff does not hash values.csv, and `signoff sim` rewrites it
alone, so each row's figure in report.json (spec.ROW) must be one of its
values.
"""

import csv
import math

from .cli import ReportError

VALUES = "spec/values.csv"  # in the run folder
EXTRACTED = "layout"  # signoff's netlist column for the netlists of `signoff extract`


def records(values_path):
    """The lines of the values file as dicts, and its columns."""
    try:
        with open(values_path, newline="") as f:
            reader = csv.DictReader(f)
            return list(reader), reader.fieldnames or []
    except FileNotFoundError:
        raise ReportError(f"{values_path}: no spec values; run signoff first") from None


def read(values_path, corners, rows, kind="positive figure", netlist=EXTRACTED):
    """{(row, corner): value} for every row of `rows` at every corner, each
    of `netlist`."""
    lines, columns = records(values_path)
    if "netlist" not in columns:
        raise ReportError(f"{values_path}: no netlist column, so the rows can't be told to be "
                          f"of the extracted netlists ({EXTRACTED}); run signoff again")
    out = {}
    wanted = f"the extracted one ({EXTRACTED})" if netlist == EXTRACTED else netlist
    for r in lines:
        row, where = r.get("row"), r.get("where")
        if row not in rows:
            continue
        if r["netlist"] != netlist:
            raise ReportError(f"{values_path}: {row} at {where} was simulated on the netlist "
                              f"'{r['netlist']}', not {wanted}; run signoff again")
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{values_path}: {row} at {where}: '{r.get('value')}' is not a number") from None
        if not math.isfinite(v) or v <= 0:
            raise ReportError(f"{values_path}: {row} at {where}: {v} is not a {kind}")
        if (row, where) in out:
            raise ReportError(f"{values_path}: {row} at {where} stands twice")
        out[(row, where)] = v
    for row in rows:
        for corner in corners:
            if (row, corner) not in out:
                raise ReportError(f"{values_path}: no value of {row} at {corner}")
    return out


def same_run(report, values, corners, rows):
    """Every row's spec.ROW figure in report.json is one of its values."""
    figures = report.get("figures")
    for row in rows:
        fig = figures.get(f"spec.{row}") if isinstance(figures, dict) else None
        if isinstance(fig, bool) or not isinstance(fig, (int, float)):
            raise ReportError(f"report.json has no figure spec.{row}, so {VALUES} can't be tied to its run")
        if not any(math.isclose(fig, values[(row, c)], rel_tol=1e-9) for c in corners):
            raise ReportError(f"{VALUES} is not of the run of report.json: its spec.{row} = {fig} is none "
                              f"of the values' {[values[(row, c)] for c in corners]}; run signoff again")
