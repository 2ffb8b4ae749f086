"""The project's one way to run ngspice (45) in batch and read its figures.

A deck starts with `deck_header(process, temp, vdd)` and prints every figure
it reports as a line `name = number` from a `.control` block (`print x`,
`echo "x = $&x"`, `meas ...`).  `run` fails loudly on every sign of a bad
run; it never returns a zero or a default in place of a figure.
"""

import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# The kit's combined models (continuous + legacy): they load several times
# faster than libs.tech/ngspice's.  Units are um (.option scale=1.0u in
# continuous/models_global.spice), devices are subcircuits (X...).
_MODELS_IN_KIT = "sky130A/libs.tech/combined/sky130.lib.spice"
MODELS = (Path(os.environ["PDK_ROOT"]) / _MODELS_IN_KIT
          if os.environ.get("PDK_ROOT") else None)

# Design review R3: ngspice's default gmin (1e-12 S) across each junction
# adds ~1.8 pA at 1.8 V, 18x an off sky130_fd_pr__nfet_01v8's current.
GMIN = 1e-15

# The kit's combined/spinit, which ngspice reads as .spiceinit from the
# working directory (before the one in $HOME): BSIM "nf vs W" compatibility
# and no model check, which speeds up loading.  num_threads=1: ngspice 45
# otherwise runs a second thread whatever OMP_NUM_THREADS says (seen: two
# threads per process, 57 s of CPU in 34 s); one thread a run, as signoff's
# own runs (design review, second review's notes).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

DEFAULT_TIMEOUT_S = 300

# A line with any of these marks a failed run (ngspice 45 exits 0 after most
# of them in batch mode).
FAILURE_MARKS = (
    "Error",  # "Error: ...", "Error on line ..."
    "ERROR",  # "ERROR, library file ..., section definition xx not found"
    "error:",
    "could not find a valid modelname",
    "unknown subckt",
    "is not a valid",  # "'r1 a 0' is not a valid resistor instance line, ignored!"
    "failed!",  # "meas tran x when ... failed!"
)

# `print x` gives "x = 1.2e-13"; `meas` gives "x = 1.2e-09 targ= ... trig= ...";
# the figure is the first word after the first "=".
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=(.*)$")


class NgspiceError(RuntimeError):
    """A deck that did not give all its figures as finite numbers."""


@functools.lru_cache(maxsize=None)
def _sections(models):
    """The `.lib <name>` sections of a model library file, in order."""
    text = Path(models).read_text()
    return tuple(re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.M | re.I))


def processes():
    """Process corners (library sections) of MODELS, e.g. 'tt', 'ss', 'ff'."""
    if MODELS is None:
        raise NgspiceError("PDK_ROOT is not set; the models are "
                           f"$PDK_ROOT/{_MODELS_IN_KIT}")
    if not MODELS.is_file():
        raise NgspiceError(f"model library {MODELS} does not exist")
    return _sections(str(MODELS))


def deck_header(process, temp, vdd):
    """The lines every own deck starts with, title line first."""
    known = processes()
    if process not in known:
        raise ValueError(f"process {process!r} is not a section of {MODELS}; "
                         f"sections: {', '.join(known)}")
    for name, value in (("temp", temp), ("vdd", vdd)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    return [
        f"* nodomainleak deck: {process}, {temp:g} C, vdd {vdd:g} V",
        f'.lib "{MODELS}" {process}',
        f".temp {temp:g}",
        f".option gmin={GMIN:g}",
        f".param vdd={vdd:g}",
    ]


def _fail(deck, reason, lines=()):
    quoted = "".join(f"\n    | {line}" for line in lines)
    raise NgspiceError(f"ngspice deck {deck}: {reason}{quoted}")


def _figures(deck, stdout):
    figures = {}
    for line in stdout.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2).split()
        word = rest[0] if rest else ""
        try:
            value = float(word)
        except ValueError:
            _fail(deck, f"figure {name} is not a number", [line])
        if not math.isfinite(value):
            _fail(deck, f"figure {name} is not finite", [line])
        if name in figures:
            _fail(deck, f"figure {name} is printed twice", [line])
        figures[name] = value
    return figures


def run(deck_text, workdir, expect=(), timeout_s=DEFAULT_TIMEOUT_S, name="deck"):
    """Run one deck with `ngspice -b` in workdir; return {figure: float}.

    Writes workdir/<name>.sp and workdir/<name>.log (stdout, then stderr).
    Raises NgspiceError naming the deck on: no ngspice on PATH, a time-out,
    a non-zero exit, any line with a FAILURE_MARKS text, a figure line whose
    value is not a finite number, or a name of `expect` not printed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    (workdir / ".spiceinit").write_text(SPICEINIT)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    exe = shutil.which("ngspice", path=env.get("PATH", ""))
    if exe is None:
        _fail(deck, f"ngspice is not on PATH ({env.get('PATH', '')})")
    try:
        done = subprocess.run([exe, "-b", deck.name], cwd=workdir, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=timeout_s)
    except subprocess.TimeoutExpired:
        _fail(deck, f"ngspice did not finish in {timeout_s} s")
    (workdir / f"{name}.log").write_text(done.stdout + done.stderr)

    lines = (done.stdout + "\n" + done.stderr).splitlines()
    bad = []
    for i, line in enumerate(lines):
        if any(mark in line for mark in FAILURE_MARKS):
            bad.append(line)
            # "Error on line 3 or its substitute:" names the line next
            if line.rstrip().endswith(":") and i + 1 < len(lines):
                bad.append(lines[i + 1])
    if done.returncode != 0:
        _fail(deck, f"ngspice exited with {done.returncode}",
              bad or lines[-10:])
    if bad:
        _fail(deck, "ngspice reported errors", bad)

    figures = _figures(deck, done.stdout)
    missing = [n for n in expect if n not in figures]
    if missing:
        _fail(deck, f"figures not printed: {', '.join(missing)}")
    return figures
