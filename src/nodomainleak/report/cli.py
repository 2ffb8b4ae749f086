"""The command line every report writer shares: read an input, write a table."""

import argparse
import pathlib
import subprocess
import sys


class ReportError(ValueError):
    """An input a report can't be made from."""


def commit():
    """The short hash of HEAD, which the report names as its run."""
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv, module, doc, default_in, default_out, make_text, errors=()):
    """Parse --input and --out, write make_text(input, commit) to out; 1 on a bad input."""
    ap = argparse.ArgumentParser(prog=f"python -m {module}", description=doc.splitlines()[0])
    ap.add_argument("--input", default=default_in)
    ap.add_argument("--out", default=default_out)
    a = ap.parse_args(argv)
    try:
        text = make_text(a.input, commit())
    except (ReportError, OSError) + tuple(errors) as e:
        print(f"{module}: {e}", file=sys.stderr)
        return 1
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0
