"""make char: characterise cells at the locked corners into build/char/.

    python -m nodomainleak.char.simulate [--jobs N] [--corner NAME ...] CELL ...

One ngspice process per cell and corner (deck.py), a pool of N workers
(default: the cores this process may use), OMP_NUM_THREADS=1.  The netlist
is build/extracted/CELL.spice from `signoff extract`, the one signoff's
arcs check simulates.  Writes build/char/CORNER/CELL.json (measurements.py)
and leaves the deck and log in build/char/CORNER/CELL.run/.  A failed run,
a figure ngspice did not print or a window in which the output did not
settle stops the build, naming cell, corner and ngspice's message; nothing
is written for that cell and corner.

Supplies: VPWR and VPB at the corner's vdd, VGND and VNB at 0 V, LOWVDD
(the level shifters') at the corner's parameter lowvdd.  Each input swings
from 0 V to the supply its driver sits on (topologies: Topology.domains;
a shifter's A is on LOWVDD), VPWR otherwise.

Definitions (the measurement file's docstring gives the units):
- delay: related pin at 50% of its own swing (A of a shifter: lowvdd / 2)
  to the output at 50% of vdd; transition: the output from 20% to 80%
  (rise) or 80% to 20% (fall) of vdd;
- energy of an edge: each supply's volts times the charge it gives over
  the edge's window (from the start of the input edge to the start of the
  next one, or the end), less the leakage power of the state the edge
  ends in times the window, less C_load vdd^2 when the output rises;
- pin capacitance: the charge the input's source gives over the window of
  its rising (falling) edge, over the input's own swing, at the middle
  grid point, the greatest over the arc's side states;
- leakage: the sum over the supplies above 0 V of volts times current at
  the operating point of each input state (`op`, gmin 1e-15), in nW;
- step: a run's figures come from a transient whose largest step spans
  the faster output edge at least MIN_EDGE_STEPS times (deck.EDGE_STEPS
  asked), else the run is an error.
Where an arc has several side states each is simulated and the table keeps
the greatest value at each point (the slowest side state).

signoff's arcs check was read on the first run before the energy
definition was fixed: it compares each pin's rise plus fall energy with
"the supplies give ... beyond leakage and the load's CV2", simulating each
edge from its operating point; the output energies agreed within 1.6%
(docs: Characterisation, "What signoff's arcs check judged").
"""

import argparse
import concurrent.futures
import hashlib
import os
import sys
import tomllib
from pathlib import Path

from . import arcs as arcs_mod
from . import deck, grid, measurements, ngspice
from .. import sizetable, topologies

ROOT = Path(__file__).resolve().parents[3]
LIMITS = "signoff/nodomainleak.limits.toml"
SETTLED = 0.02  # share of vdd: the output's distance from its rail at a window's end
# steps across the faster output edge (20-80%) of an arc's run, at least:
# half deck.EDGE_STEPS, as the first transient's edge can be the longer
MIN_EDGE_STEPS = 5
TIMEOUT_S = 1800


class CharError(RuntimeError):
    """A cell that could not be characterised at a corner."""


def corners(root=ROOT):
    data = tomllib.loads((Path(root) / LIMITS).read_text())
    return {c["name"]: c for c in data.get("corner", [])}


def supplies(table, corner):
    """Volts of each supply pin at a limits [[corner]]: VPWR and VPB at its
    vdd, the grounds at 0, LOWVDD at its params.lowvdd (architecture
    section 5)."""
    vdd = corner["vdd"]
    volts = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    if "LOWVDD" in table["pins"]["supplies"]:
        lowvdd = corner.get("params", {}).get("lowvdd")
        if isinstance(lowvdd, bool) or not isinstance(lowvdd, (int, float)) or not lowvdd > 0:
            raise CharError(f"{table['name']}: corner {corner.get('name')} gives LOWVDD no level "
                            f"(params.lowvdd is {lowvdd!r}, not a number above 0 V)")
        volts["LOWVDD"] = float(lowvdd)
    unknown = [s for s in table["pins"]["supplies"] if s not in volts]
    if unknown:
        raise CharError(f"{table['name']}: no level known for supplies {unknown}")
    return {s: volts[s] for s in table["pins"]["supplies"]}


def input_levels(table, volts):
    """Volts of each input's 1: the supply its driver sits on, from the
    topology's domains (a shifter's A: LOWVDD), else VPWR."""
    domains = topologies.get(table["topology"]).domains
    levels = {}
    for pin in table["pins"]["inputs"]:
        supply = domains.get(pin, "VPWR")
        if supply not in volts:
            raise CharError(f"{table['name']}: input {pin} is on {supply}, which is no supply of the cell")
        levels[pin] = volts[supply]
    return levels


def settle_s(table):
    """Settling time at no load of the cell's runs: a level shifter's (an
    input on LOWVDD) is longer (deck.SETTLE_SHIFTER_S)."""
    domains = topologies.get(table["topology"]).domains
    shifter = any(domains.get(p) == "LOWVDD" for p in table["pins"]["inputs"])
    return deck.SETTLE_SHIFTER_S if shifter else deck.SETTLE_S


def plan(table, slews, loads):
    """The runs of one cell: every arc and side state over the grid, and
    every input's held states over the slews at the middle load."""
    inputs, output = table["pins"]["inputs"], table["pins"]["outputs"][0]
    settle = settle_s(table)
    runs = []
    for arc in arcs_mod.arcs(table["function"], inputs, output):
        for side in arc.sides:
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    run = deck.Run(len(runs), arc.related_pin, dict(side), slew, load,
                                   out_first=arcs_mod.output_edge(arc, side, "rise"), settle_s=settle)
                    run.key = ("arc", arc.key(), i, j)
                    runs.append(run)
    for pin in inputs:
        for side in arcs_mod.held_states(table["function"], inputs, pin):
            for i, slew in enumerate(slews):
                run = deck.Run(len(runs), pin, dict(side), slew, loads[grid.MIDDLE], settle_s=settle)
                run.key = ("held", pin, i, None)
                runs.append(run)
    return runs


def _expected(runs, states, supply_volts):
    names = []
    powered = [s for s, v in supply_volts.items() if v]
    for run in runs:
        if run.out_first is not None:
            names += [f"{run.name}_{w}{k}" for w in ("d", "t") for k in (1, 2)] + [f"{run.name}_h"]
        names += [f"{run.name}_{w}{k}" for w in ("qin", "v") for k in (1, 2)]
        names += [f"{run.name}_q{k}_{s.lower()}" for k in (1, 2) for s in powered]
    for k in range(len(states)):
        names += [f"s{k}_i_{s.lower()}" for s in powered] + [f"s{k}_v"]
    return names


def _empty():
    return [[None] * grid.LOAD_POINTS for _ in range(grid.SLEW_POINTS)]


def _keep_greatest(table, i, j, value):
    if table[i][j] is None or value > table[i][j]:
        table[i][j] = value


def assemble(table, corner, netlist, slews, loads, runs, states, figures):
    """The measurement file's data from one deck's figures."""
    cell, vdd = table["name"], corner["vdd"]
    inputs, output = table["pins"]["inputs"], table["pins"]["outputs"][0]
    volts = supplies(table, corner)
    levels = input_levels(table, volts)
    powered = {s: v for s, v in volts.items() if v}

    def where(run):
        return f"{cell} at {corner['name']}, run {run.name} ({run.pin} with {run.side}, slew {run.slew_ns:g} ns, load {run.load_pf:g} pF)"

    # leakage per state, W; the power of the state each edge ends in
    leak_w = {}
    out_level = {}
    for k, state in enumerate(states):
        leak_w[tuple(state[p] for p in inputs)] = -sum(v * figures[f"s{k}_i_{s.lower()}"] for s, v in powered.items())
        out_level[tuple(state[p] for p in inputs)] = figures[f"s{k}_v"]

    def leak_after(run, high):
        state = {**run.side, run.pin: high}
        return leak_w[tuple(state[p] for p in inputs)]

    arcs = {}
    for arc in arcs_mod.arcs(table["function"], inputs, output):
        arcs[arc.key()] = {"related_pin": arc.related_pin, "pin": arc.pin, "sense": arc.sense,
                           **{t: _empty() for t in measurements.TABLES}}
    input_energy = {}
    caps = {p: {"rise": None, "fall": None} for p in inputs}
    for run in runs:
        kind, key, i, j = run.key
        rails = {}
        if run.out_first is not None:
            rails = {1: run.out_first, 2: "fall" if run.out_first == "rise" else "rise"}
        energies = {}
        for k, (start, end) in enumerate(run.windows, 1):
            settled = figures[f"{run.name}_v{k}"]
            if kind == "arc":
                target = vdd if rails[k] == "rise" else 0.0
            else:
                state = {**run.side, run.pin: 1 if k == 1 else 0}
                target = out_level[tuple(state[p] for p in inputs)]
            if abs(settled - target) > SETTLED * vdd:
                raise CharError(f"{where(run)}: the output is at {settled:.4g} V at the end of window {k} "
                                f"({end * 1e9:.3g} ns), not within {SETTLED:.0%} of vdd of {target:g} V: "
                                "the window is too short for this point (deck.SETTLE_OHM)")
            supplied = -sum(v * figures[f"{run.name}_q{k}_{s.lower()}"] for s, v in powered.items())
            energy = supplied - leak_after(run, 1 if k == 1 else 0) * (end - start)
            if kind == "arc" and rails[k] == "rise":
                energy -= run.load_pf * 1e-12 * vdd ** 2
            energies[k] = energy * 1e12  # J -> pJ
        if kind == "arc":
            step, edge = figures[f"{run.name}_h"], min(figures[f"{run.name}_t1"], figures[f"{run.name}_t2"])
            if not 0 < step <= edge / MIN_EDGE_STEPS:
                raise CharError(f"{where(run)}: the step, {step * 1e12:.4g} ps, does not resolve the faster "
                                f"output edge, {edge * 1e12:.4g} ps, in {MIN_EDGE_STEPS} steps")
            entry = arcs[key]
            for k in (1, 2):
                edge = rails[k]
                _keep_greatest(entry[f"cell_{edge}"], i, j, figures[f"{run.name}_d{k}"] * 1e9)
                _keep_greatest(entry[f"{edge}_transition"], i, j, figures[f"{run.name}_t{k}"] * 1e9)
                _keep_greatest(entry[f"{edge}_energy"], i, j, energies[k])
            if i == grid.MIDDLE and j == grid.MIDDLE:
                for k, edge in ((1, "rise"), (2, "fall")):
                    charge = -figures[f"{run.name}_qin{k}"] if edge == "rise" else figures[f"{run.name}_qin{k}"]
                    cap = charge / levels[run.pin] * 1e12  # over the pin's own swing; F -> pF
                    if caps[run.pin][edge] is None or cap > caps[run.pin][edge]:
                        caps[run.pin][edge] = cap
        else:
            pin_energy = input_energy.setdefault(key, {"rise": [None] * grid.SLEW_POINTS,
                                                       "fall": [None] * grid.SLEW_POINTS})
            for k, edge in ((1, "rise"), (2, "fall")):
                old = pin_energy[edge][i]
                pin_energy[edge][i] = energies[k] if old is None else max(old, energies[k])

    with open(netlist, "rb") as f:
        digest = hashlib.sha256(f.read()).hexdigest()
    data = {
        "format": measurements.FORMAT,
        "generator": "nodomainleak.char.simulate",
        "cell": cell,
        "corner": {k: corner[k] for k in ("name", "process", "temp", "vdd")},
        "netlist": {"path": str(netlist), "sha256": digest},
        "inputs": inputs, "output": output, "function": table["function"],
        "supplies": volts,
        "input_levels": levels,
        "thresholds_pct": {k: v * 100 for k, v in deck.THRESHOLDS.items()},
        "slew_ns": slews, "load_pf": loads,
        "arcs": arcs,
        "input_energy": input_energy,
        "pin_capacitance": caps,
        "leakage": [{"state": state, "value": leak_w[tuple(state[p] for p in inputs)] * 1e9}
                    for state in states],
    }
    return measurements.validate(data, f"{cell} at {corner['name']}")


def characterise(cell, corner_name, root=ROOT):
    """Simulate one cell at one corner and write its measurement file."""
    root = Path(root)
    try:
        corner = corners(root)[corner_name]
    except KeyError:
        raise CharError(f"corner {corner_name} is not a [[corner]] of {LIMITS}") from None
    table = sizetable.load(root / "cells" / f"{cell}.toml")
    netlist = root / "build/extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} does not exist; run signoff extract (make extract)")
    vdd = corner["vdd"]
    slews, loads = grid.grid(cell, corner_name)
    runs = plan(table, slews, loads)
    states = arcs_mod.states(table["pins"]["inputs"])
    volts = supplies(table, corner)
    pins = {"inputs": table["pins"]["inputs"], "output": table["pins"]["outputs"][0]}
    text = deck.write(cell, netlist, pins, volts, (corner["process"], corner["temp"]), runs, states, vdd,
                      levels=input_levels(table, volts))
    workdir = root / "build/char" / corner_name / f"{cell}.run"
    try:
        figures = ngspice.run(text, workdir, expect=_expected(runs, states, volts),
                              timeout_s=TIMEOUT_S, name=cell)
    except ngspice.NgspiceError as e:
        raise CharError(f"{cell} at {corner_name}: {e}") from None
    data = assemble(table, corner, netlist.relative_to(root), slews, loads, runs, states, figures)
    out = root / "build/char" / corner_name / f"{cell}.json"
    measurements.dump(data, out)
    return out


def cost_of(cell, corner_name, root=ROOT):
    """Transients of a cell at a corner times the lines of its netlist (0
    for a cell without one, which then fails in its own job)."""
    table = sizetable.load(Path(root) / "cells" / f"{cell}.toml")
    netlist = Path(root) / "build/extracted" / f"{cell}.spice"
    lines = len(netlist.read_text().splitlines()) if netlist.is_file() else 0
    return len(plan(table, *grid.grid(cell, corner_name))) * lines


def _job(args):
    cell, corner_name, root = args
    try:
        return str(characterise(cell, corner_name, root)), None
    except (CharError, ValueError, OSError) as e:
        return None, f"{e}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodomainleak.char.simulate", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    names = args.corner or list(corners(args.root))
    jobs = [(c, k, args.root) for k in names for c in args.cells]
    # the longest jobs first (transients times netlist lines, roughly their
    # CPU time), so that the last ones to end are short
    jobs.sort(key=lambda job: -cost_of(job[0], job[1], args.root))
    failed = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (cell, corner_name, _), (out, error) in zip(jobs, pool.map(_job, jobs)):
            if error is None:
                print(f"wrote {Path(out).relative_to(Path(args.root).resolve()) if Path(out).is_absolute() else out}")
            else:
                failed += 1
                print(f"nodomainleak.char.simulate: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
