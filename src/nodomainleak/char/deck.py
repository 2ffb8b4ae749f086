"""The characterisation deck of one cell at one corner.

One ngspice process per cell and corner, every sweep in one `.control`
block, so the models load once (design review R6).  The cell is the netlist
`signoff extract` wrote; each input has its own PULSE source and each
supply its own DC source, so charge is read per source.

A run is one transient at one (slew, load) point: the related pin rises at
T0 along a straight ramp of slew / 0.6 (the slew is 20-80%, as the kit's
driver waveform), holds for the settling time, falls the same way and
holds again; `alter` sets the sources and the load between runs.  The
settling time grows with the load (SETTLE_S, or SETTLE_SHIFTER_S for a
level shifter, + SETTLE_OHM * load), and each
run measures the output at the end of both halves, so a window too short
for a point is an error (simulate.py), not a figure.  The transient's
largest step follows the ramp and the hold (`timing`); where the faster
output edge spans fewer than EDGE_STEPS of it, the run is repeated at
that edge / EDGE_STEPS, and every figure of the run comes from the second
transient; the step used is printed as r<run>_h.

Each input swings from 0 V to its own level: its driver's supply (a level
shifter's A: LOWVDD), VPWR otherwise.  The related pin's delay threshold is
50% of its own swing (A's is lowvdd / 2), the output's 50% of vdd, as the
Liberty's thresholds and signoff's arcs check read a pin whose levels are
not 0..vdd.

Figures are printed as `r<run>_<what> = number` by `meas` and `print`, in
lower case as ngspice prints every name.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice

T0 = 0.05e-9  # s, input edge start: the operating point first
# s, settling time at no load: over twice the slowest row-cell edge at the
# least load, X's fall in ndl__clamphi_2 at ss_100C_1v60 (0.51 ns: Z rises
# through two series hvt pull-ups at W 0.42 onto two output gates); 0.4 ns
# left that run's output short of its rail, which failed the deck
SETTLE_S = 1.2e-9
# a level shifter's: about 3x its slowest edge at the least load, A's fall
# in ndl__lsbuflh_1 at ss_100C_1v60 (0.51 ns, 10 ps slew, 0.5 fF; the DCVS
# core's nfet has only lowvdd = 1.08 V of gate drive)
SETTLE_SHIFTER_S = 1.5e-9
SETTLE_OHM = 100e3  # ohm: settling time per farad of load (about 6 tau of the weakest output: clamplo's X rise at ss, 17 kohm)
THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8}  # the kit's Liberty header
# steps across the faster output edge (20-80%): `meas` reads a crossing
# between two steps, and a 10 ps step made an 18 ps edge 19.9 ps; ten
# read every edge of ndl__nand2slp_1 at ss within 0.5% of forty, and
# twenty cost a quarter more CPU
EDGE_STEPS = 10


@dataclass
class Run:
    """One transient: related pin `pin` rises then falls with `side` held."""
    index: int
    pin: str
    side: dict  # other input -> 0/1
    slew_ns: float
    load_pf: float
    out_first: str = None  # output edge on the input's rise: 'rise', 'fall' or None (held)
    windows: tuple = field(default=())  # ((start, end), (start, end)) in s
    settle_s: float = SETTLE_S  # settling time at no load

    @property
    def name(self):
        return f"r{self.index}"


def ports(netlist, cell):
    """The port order of .subckt cell in the netlist file."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)$", text, flags=re.M | re.I)
    if match is None:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def timing(run):
    """(ramp, hold, tstop, step) in s for one run's point."""
    ramp = run.slew_ns * 1e-9 / (THRESHOLDS["slew_high"] - THRESHOLDS["slew_low"])
    hold = run.settle_s + SETTLE_OHM * run.load_pf * 1e-12 + ramp
    tstop = T0 + 2 * (ramp + hold)
    # the largest step: ramp / 40 or hold / 4000, whichever is longer,
    # within 0.2 to 10 ps; a long hold (a slow output at a large load) so
    # leaves a short ramp fewer than 40 steps (1.8 at 0.01 ns, 0.363 pF)
    step = min(10e-12, max(0.2e-12, ramp / 40, hold / 4000))
    return ramp, hold, tstop, step


def _refine(r, out, edges, lo, hi, step, tstop):
    """Control lines that run the transient again with a step of the
    faster output edge / EDGE_STEPS where the first step is longer, and
    print the step the figures come from as r<run>_h."""
    lines = []
    for k, (_, out_edge) in enumerate(edges, 1):
        a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
        lines.append(f"meas tran {r}_e{k} trig {out} val={a:.10g} {out_edge}=1 "
                     f"targ {out} val={b:.10g} {out_edge}=1")
    lines += [f"let {r}_h = {r}_e1 / {EDGE_STEPS}",
              f"if {r}_e2 / {EDGE_STEPS} < {r}_h", f"let {r}_h = {r}_e2 / {EDGE_STEPS}", "end",
              f"if {r}_h > {step:.4g}", f"let {r}_h = {step:.4g}", "end",
              f"set {r}_step = $&{r}_h",
              f"if {r}_h < {step:.4g}", f"tran ${r}_step {tstop:.10g} 0 ${r}_step", "end",
              f'echo "{r}_h = ${r}_step"']
    return lines


def _pulse(v1, v2, delay=0.0, ramp=1e-12, hold=1.0):
    return f"[ {v1:.10g} {v2:.10g} {delay:.10g} {ramp:.10g} {ramp:.10g} {hold:.10g} 1 ]"


def _level(bit, vdd):
    return vdd if bit else 0.0


def write(cell, netlist, pins, supplies, corner, runs, states, vdd, levels=None):
    """Deck text.  pins: {"inputs": [...], "output": "X"}; supplies: {name:
    volts}; corner: (process, temp); runs: [Run]; states: [{pin: 0/1}] for
    the leakage operating points, printed as s<k>_p_<supply>; levels:
    {input: volts of its 1} (default: vdd for every input)."""
    levels = {p: vdd for p in pins["inputs"]} if levels is None else levels
    missing = [p for p in pins["inputs"] if p not in levels]
    if missing:
        raise ValueError(f"{cell}: no level given for the inputs {missing}")
    order = ports(netlist, cell)
    known = set(pins["inputs"]) | {pins["output"]} | set(supplies)
    if set(order) != known:
        raise ValueError(f"{netlist}: {cell} has ports {order}, the size table gives {sorted(known)}")
    process, temp = corner
    lines = ngspice.deck_header(process, temp, vdd)
    lines[0] = f"* nodomainleak characterisation deck: {cell}, {process}, {temp:g} C, vdd {vdd:g} V"
    lines += [f'.include "{Path(netlist).resolve()}"']
    for name, volts in supplies.items():
        lines.append(f"V{name} {name} 0 {volts:.10g}")
    for pin in pins["inputs"]:
        lines.append(f"VIN_{pin} in_{pin} 0 PULSE(0 0 0 1p 1p 1 2)")
    nodes = [f"in_{p}" if p in pins["inputs"] else "out" if p == pins["output"] else p for p in order]
    lines += [f"XDUT {' '.join(nodes)} {cell}", "CLOAD out 0 1f", ".control", "set numdgt=10"]

    out = "v(out)"
    for run in runs:
        ramp, hold, tstop, step = timing(run)
        fall_start = T0 + ramp + hold
        run.windows = ((0.0, fall_start), (fall_start, tstop))
        r = run.name
        for pin in pins["inputs"]:
            if pin == run.pin:
                lines.append(f"alter @VIN_{pin}[pulse] = {_pulse(0.0, levels[pin], T0, ramp, hold)}")
            else:
                level = _level(run.side[pin], levels[pin])
                lines.append(f"alter @VIN_{pin}[pulse] = {_pulse(level, level)}")
        lines += [f"alter CLOAD {run.load_pf * 1e-12:.10g}",
                  f"tran {step:.4g} {tstop:.10g} 0 {step:.4g}"]
        half, lo, hi = (vdd * THRESHOLDS[k] for k in ("delay", "slew_low", "slew_high"))
        in_half = levels[run.pin] * THRESHOLDS["delay"]  # 50% of the related pin's own swing
        vin = f"v(in_{run.pin})"
        if run.out_first is not None:
            second = "fall" if run.out_first == "rise" else "rise"
            edges = (("rise", run.out_first), ("fall", second))
            lines += _refine(r, out, edges, lo, hi, step, tstop)
            for k, (in_edge, out_edge) in enumerate(edges, 1):
                lines.append(f"meas tran {r}_d{k} trig {vin} val={in_half:.10g} {in_edge}=1 "
                             f"targ {out} val={half:.10g} {out_edge}=1")
                a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
                lines.append(f"meas tran {r}_t{k} trig {out} val={a:.10g} {out_edge}=1 "
                             f"targ {out} val={b:.10g} {out_edge}=1")
        for k, (start, end) in enumerate(run.windows, 1):
            for name in supplies:
                if supplies[name]:
                    lines.append(f"meas tran {r}_q{k}_{name.lower()} integ i(V{name}) from={start:.10g} to={end:.10g}")
            lines.append(f"meas tran {r}_qin{k} integ i(VIN_{run.pin}) from={start:.10g} to={end:.10g}")
            # ngspice finds no point at exactly tstop: read one step before
            lines.append(f"meas tran {r}_v{k} find {out} at={end - step:.10g}")
    for k, state in enumerate(states):
        for pin in pins["inputs"]:
            level = _level(state[pin], levels[pin])
            lines.append(f"alter @VIN_{pin}[pulse] = {_pulse(level, level)}")
        lines.append("op")
        for name in supplies:
            if supplies[name]:
                lines.append(f"let s{k}_i_{name.lower()} = i(V{name})")
                lines.append(f"print s{k}_i_{name.lower()}")
        lines.append(f"let s{k}_v = {out}")
        lines.append(f"print s{k}_v")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
