"""The command line every report writer shares: read a signoff run, write a table.

Writers run from the project's root (as `make reports` does): signoff's run
folder, the input paths its report.json lists and the git work tree are all
read from there.
"""

import argparse
import os
import pathlib
import subprocess
import sys

RUN = "build/signoff/nodomainleak"  # the run folder of `signoff run signoff/nodomainleak.toml`
OWN_OUTPUTS = "reports"  # the writers' own outputs: writing them leaves the stamp clean


class ReportError(ValueError):
    """An input a report can't be made from."""


def _git(root, *args):
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except OSError as e:
        raise ReportError(f"git could not run in {root} ({e}); a report names the commit "
                          "it was made at") from None
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(args)} in {root} exited with {done.returncode}: "
                          f"{done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def commit(root="."):
    """The short hash of HEAD, with -dirty when the work tree differs from it.

    Changes under reports/ (the writers' own outputs) are left out, so that
    writing one report does not mark the next one dirty.
    """
    rev = _git(root, "rev-parse", "--short", "HEAD").strip()
    if not rev:
        raise ReportError(f"git rev-parse --short HEAD in {root} printed no hash")
    if _git(root, "status", "--porcelain", "--", f":(exclude){OWN_OUTPUTS}").strip():
        return rev + "-dirty"
    return rev


def shown(path, root="."):
    """A file as a report names it: `$PDK_ROOT/...` in the kit, its path from
    root in the project, else its name and "(outside the project)".  No report
    names an absolute path of the machine that made it."""
    p = pathlib.PurePath(path)
    if not p.is_absolute():
        if ".." in p.parts:
            raise ReportError(f"{path}: a relative path that leaves the project")
        return p.as_posix()
    for base, name in ((os.environ.get("PDK_ROOT"), "$PDK_ROOT"), (os.path.abspath(root), None)):
        if base and p.is_relative_to(base):
            rel = p.relative_to(base).as_posix()
            return f"{name}/{rel}" if name else rel
    return f"{p.name} (outside the project)"


def main(argv, module, doc, default_out, make_text, errors=()):
    """Parse --run and --out, write make_text(run folder, commit) to out; 1 on a bad input."""
    ap = argparse.ArgumentParser(prog=f"python -m {module}", description=doc.splitlines()[0])
    ap.add_argument("--run", default=RUN,
                    help=f"signoff's run folder, which holds report.json (default {RUN})")
    ap.add_argument("--out", default=default_out)
    a = ap.parse_args(argv)
    try:
        text = make_text(pathlib.Path(a.run), commit())
    except (ReportError, OSError) + tuple(errors) as e:
        print(f"{module}: {e}", file=sys.stderr)
        return 1
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0
