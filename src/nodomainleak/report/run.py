"""signoff's report.json of a run folder, and the input files it lists.

report.json is an object; its `inputs` section maps each file the run read
(a path relative to the project's root) to the sha256 hex of its bytes.  A
report is made only from a run whose inputs are still the files on disk: a
listed file that is missing or has another hash, or no `inputs` section,
is an error naming the file.
"""

import hashlib
import json
import pathlib
import re

from .cli import ReportError

REPORT = "report.json"
_SHA256 = re.compile(r"[0-9a-f]{64}")


def load_report(report_path):
    """signoff's report.json as a dict; a missing, garbled or non-object file is an error."""
    try:
        data = json.loads(pathlib.Path(report_path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{report_path}: no signoff report; run signoff first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ReportError(f"{report_path}: not JSON: {e}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{report_path}: a {type(data).__name__}, not signoff's report object")
    return data


def check_inputs(report, report_path, root="."):
    """Raise ReportError unless every file in report['inputs'] has its listed sha256 under root."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ReportError(f"{report_path}: no inputs section (path: sha256), so the files the run "
                          "read can't be compared with the ones on disk; run signoff again")
    root = pathlib.Path(root)
    for rel, want in inputs.items():
        if pathlib.PurePath(rel).is_absolute() or ".." in pathlib.PurePath(rel).parts:
            raise ReportError(f"{report_path}: input '{rel}' is not a path inside the project")
        if not isinstance(want, str) or not _SHA256.fullmatch(want):
            raise ReportError(f"{report_path}: input {rel}: {want!r} is not a sha256 hex digest")
        try:
            with open(root / rel, "rb") as f:
                got = hashlib.file_digest(f, "sha256").hexdigest()
        except FileNotFoundError:
            raise ReportError(f"{rel}: listed in {report_path} as an input of the run, "
                              "but missing; run signoff again") from None
        if got != want:
            raise ReportError(f"{rel}: changed since the run of {report_path} (sha256 {got[:12]}, "
                              f"the run read {want[:12]}); run signoff again")


def checked_report(run_dir, root="."):
    """The report.json of a run folder, after its inputs are compared with the files under root."""
    path = pathlib.Path(run_dir) / REPORT
    report = load_report(path)
    check_inputs(report, path, root)
    return report
