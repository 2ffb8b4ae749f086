"""The sleep-forced NAND2 study: static leakage of its two forms.

Run from the project folder:

    .venv/bin/python tools/nand2slp_study.py [--jobs N] > reports/nand2slp_study.md

Each form is a schematic (no layout) taken device for device from the kit's
netlist, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice,
with the kit's sizes and its order of series devices:

- forced low, Y = !((A & B) | SLEEP): sky130_fd_sc_hd__a21oi_1 with A on A1,
  B on A2, SLEEP on B1 (6 devices);
- forced high, Y = !(A & B & !SLEEP): sky130_fd_sc_hd__nand3b_1 with SLEEP
  on A_N, A on B, B on C (8 devices; A_N's inverter output is SB);
- sky130_fd_sc_hd__nand2_1 itself, the reference.

Leakage is the static current drawn from VPWR and VPB together, each on a
DC source of its own, by `op` in every input state (the characteriser's
leakage operating points, nodomainleak.char.deck), in pA.  Every state's Y
must sit within OFF_RAIL of its rail, or the study fails.  One deck a
corner (tt 25 C and tt 100 C, 1.80 V; gmin 1e-15 as every deck of the
project) holds the three, each on supplies of its own, and the hand
check's single off devices.  The kit's Liberty figures of the same states
(nW over vdd) are printed beside, read, not simulated.
"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import re
import sys
import tempfile

from nodomainleak import libertyfile
from nodomainleak.char import kitlib, ngspice
from nodomainleak.report.cli import commit

CORNERS = [("tt", 25, 1.80), ("tt", 100, 1.80)]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["A", "B", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = ("VPWR", "VPB")
OFF_RAIL = 1e-3  # V
REFERENCES = ("off_n", "off_p", "off_p042")
GOAL = 0.2  # sleep mean over nand2_1's worst state

# form -> (kit cell, kit pin -> our net, kit internal net -> our name, Y(a, b, sleep))
FORMS = {
    "forced low": ("a21oi_1", {"A1": "A", "A2": "B", "B1": "SLEEP"},
                   {"a_113_297#": "p1", "a_199_47#": "n1"},
                   lambda a, b, s: int(not ((a and b) or s))),
    "forced high": ("nand3b_1", {"A_N": "SLEEP", "B": "A", "C": "B"},
                    {"a_53_93#": "SB", "a_316_47#": "n1", "a_232_47#": "n2"},
                    lambda a, b, s: int(not (a and b and not s))),
    "nand2_1": ("nand2_1", {"A": "A", "B": "B"},
                {"a_113_47#": "n1"},
                lambda a, b, s: int(not (a and b))),
}
SLEEPERS = ("forced low", "forced high")
KEYS = {"forced low": "lo", "forced high": "hi", "nand2_1": "nand2"}
RAILS = {"VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR", "Y": "Y"}


class StudyError(RuntimeError):
    """A netlist, run or state the study cannot take as a figure."""


def kit_text():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError(f"PDK_ROOT is not set; the kit's netlist is $PDK_ROOT/{KIT_SPICE}")
    path = pathlib.Path(root) / KIT_SPICE
    if not path.is_file():
        raise StudyError(f"no file $PDK_ROOT/{KIT_SPICE}")
    return path.read_text()


def _microns(word, source):
    # the kit writes 0.65 um as w=650000u (its models scale by 1u)
    match = re.fullmatch(r"([lw])=([0-9.eE+-]+)u", word)
    if not match:
        raise StudyError(f"{source}: size {word!r} is not w=...u or l=...u")
    return match.group(1), round(float(match.group(2)) * 1e-6, 6)


def kit_devices(text, cell):
    """(ports, [(d, g, s, b, model, w, l)]) of sky130_fd_sc_hd__<cell>, sizes in um."""
    name = f"sky130_fd_sc_hd__{cell}"
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b", text,
                      flags=re.M | re.S | re.I)
    if not match:
        raise StudyError(f"$PDK_ROOT/{KIT_SPICE}: no .subckt {name}")
    devices = []
    for line in match.group(2).strip().splitlines():
        words = line.split()
        if len(words) != 8 or not words[0].startswith("X"):
            raise StudyError(f"{name}: unexpected line {line!r}")
        sizes = dict(_microns(w, name) for w in words[6:])
        if set(sizes) != {"w", "l"}:
            raise StudyError(f"{name}: unexpected line {line!r}")
        devices.append((*words[1:6], sizes["w"], sizes["l"]))
    return match.group(1).split(), devices


def form_devices(form, text):
    """The form's devices on our nets: [(d, g, s, b, model, w, l)]."""
    cell, pins, internal, _ = FORMS[form]
    ports, devices = kit_devices(text, cell)
    nets = {**RAILS, **pins, **internal}
    unknown = sorted(({n for d in devices for n in d[:4]} | set(ports)) - set(nets))
    if unknown:
        raise StudyError(f"{form}: kit nets {unknown} of sky130_fd_sc_hd__{cell} have no name here")
    return [tuple(nets[n] for n in d[:4]) + d[4:] for d in devices]


def subckt(form, text):
    """The form's subckt and name, ports PORTS (nand2_1's without SLEEP)."""
    name = "ndl_study_" + KEYS[form]
    ports = [p for p in PORTS if p != "SLEEP" or form != "nand2_1"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for d, g, s, b, model, w, l in form_devices(form, text):
        kind = "N" if "nfet" in model else "P"
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"XM{kind}{counts[kind]} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
    return "\n".join(lines + [".ends"]), name, ports


def nfet_order(form, text):
    """Gate nets of the series nfets from Y down to VGND."""
    nfets = [d for d in form_devices(form, text) if "nfet" in d[4]]
    order, node, used = [], "Y", set()
    while node != "VGND":
        step = [i for i, d in enumerate(nfets) if i not in used and node in (d[0], d[2])
                and {d[0], d[2]} != {"Y", "VGND"}]
        if len(step) != 1:
            raise StudyError(f"{form}: no single series nfet at {node}")
        i = step[0]
        used.add(i)
        order.append(nfets[i][1])
        node = nfets[i][2] if nfets[i][0] == node else nfets[i][0]
    return order


def states(form):
    """Input states (a, b, sleep): sleep first for the forms, then awake."""
    if form == "nand2_1":
        return [(a, b, 0) for a, b in itertools.product((0, 1), repeat=2)]
    return [(a, b, s) for s in (1, 0) for a, b in itertools.product((0, 1), repeat=2)]


def deck(text, process, temp, vdd):
    """One corner's deck: every form on supplies of its own, inputs shared,
    and the two reference devices of the hand check."""
    lines = ngspice.deck_header(process, temp, vdd)
    for form, key in KEYS.items():
        body, name, ports = subckt(form, text)
        nets = {"VGND": "0", "VNB": "0", "VPB": f"VPB_{key}", "VPWR": f"VPWR_{key}", "Y": f"Y_{key}"}
        lines += [body, *(f"V{s}_{key} {s}_{key} 0 {vdd:g}" for s in SUPPLIES),
                  f"X{key} {' '.join(nets.get(p, p) for p in ports)} {name}"]
    lines += ["VA A 0 0", "VB B 0 0", "VSLEEP SLEEP 0 0",
              f"VDN dn 0 {vdd:g}", "XMN dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
              f"VSP sp 0 {vdd:g}", "XMP 0 sp sp sp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
              f"VSQ sq 0 {vdd:g}", "XMQ 0 sq sq sq sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
              ".control", "set numdgt=10", "op",
              "let off_n = -i(VDN) * 1e12", "print off_n",
              "let off_p = -i(VSP) * 1e12", "print off_p",
              "let off_p042 = -i(VSQ) * 1e12", "print off_p042"]
    for a, b, s in states("forced low"):
        lines += [f"alter VA dc = {a * vdd:g}", f"alter VB dc = {b * vdd:g}",
                  f"alter VSLEEP dc = {s * vdd:g}", "op"]
        for form, key in KEYS.items():
            if (a, b, s) not in states(form):
                continue
            k = states(form).index((a, b, s))
            for supply in SUPPLIES:
                lines += [f"let {key}_s{k}_i_{supply.lower()} = i(V{supply}_{key})",
                          f"print {key}_s{k}_i_{supply.lower()}"]
            lines += [f"let {key}_s{k}_v = v(Y_{key})", f"print {key}_s{k}_v"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures_to_states(form, figures, vdd):
    """{(a, b, sleep): leakage pA} from a run's figures; an off-rail Y fails."""
    function, key = FORMS[form][3], KEYS[form]
    out = {}
    for k, state in enumerate(states(form)):
        names = [f"{key}_s{k}_i_{s.lower()}" for s in SUPPLIES] + [f"{key}_s{k}_v"]
        missing = [n for n in names if n not in figures]
        if missing:
            raise StudyError(f"{form}: figures not printed: {', '.join(missing)}")
        rail = vdd * function(*state)
        if abs(figures[names[-1]] - rail) > OFF_RAIL:
            raise StudyError(f"{form}: state A B SLEEP = {state}: Y = {figures[names[-1]]:.6g} V, "
                             f"not within {OFF_RAIL:g} V of {rail:g} V")
        # a source's current flows into its + node: drawn current is -i
        pa = -sum(figures[n] for n in names[:-1]) * 1e12
        if not pa > 0:
            raise StudyError(f"{form}: state {state}: leakage {pa:.6g} pA is not above 0")
        out[state] = pa
    return out


def corner_run(text, corner, workdir):
    """({form: {state: pA}}, {"off_n": pA, "off_p": pA}) at one corner."""
    figures = ngspice.run(deck(text, *corner), workdir, expect=REFERENCES,
                          name=f"nand2slp_{corner[0]}_{corner[1]}")
    refs = {n: figures[n] for n in REFERENCES}
    for name, value in refs.items():
        if not value > 0:
            raise StudyError(f"reference {name} = {value:.6g} pA is not above 0")
    return {f: figures_to_states(f, figures, corner[2]) for f in FORMS}, refs


def leakage(args):
    text, corner = args
    with tempfile.TemporaryDirectory() as d:
        return corner_run(text, corner, d)


def mean(values):
    values = list(values)
    if not values:
        raise StudyError("mean of no values")
    return sum(values) / len(values)


def worst(values):
    values = list(values)
    if not values:
        raise StudyError("worst of no values")
    return max(values)


def corner_name(corner):
    process, temp, vdd = corner
    return f"{process}_{temp:03d}C_{vdd:.2f}".replace(".", "v")


def when(form, state, text):
    """The kit cell's Liberty state of our state, its pins in the kit's order."""
    cell, pins, _, _ = FORMS[form]
    ours = dict(zip(("A", "B", "SLEEP"), state))
    ports, _ = kit_devices(text, cell)
    return "&".join(("" if ours[pins[p]] else "!") + p for p in ports if p in pins)


def kit_liberty(corner, text):
    """{(form, state): pA} of the kit's Liberty at the corner: nW / vdd."""
    lib = kitlib.path(corner_name(corner))
    watts = kitlib.unit_in_watts(kitlib.leakage_unit(lib))
    out = {}
    for form, (cell, _, _, _) in FORMS.items():
        group = kitlib.library(lib, [f"sky130_fd_sc_hd__{cell}"])
        for state in states(form):
            value = libertyfile.leakage_when(group, lib, f"sky130_fd_sc_hd__{cell}", when(form, state, text))
            out[(form, state)] = value * watts / corner[2] * 1e12
    return out


def label(corner):
    process, temp, vdd = corner
    return f"{process} {temp} C {vdd:.2f} V"


def summary(got):
    """Sleep and awake means, nand2_1's worst state and the ratios, per
    corner; got: {(form, corner): {state: pA}}."""
    sleep = {(f, c): mean(v for st, v in got[(f, c)].items() if st[2] == 1)
             for f in SLEEPERS for c in CORNERS}
    awake = {(f, c): mean(v for st, v in got[(f, c)].items() if st[2] == 0)
             for f in FORMS for c in CORNERS}
    nand_worst = {c: worst(got[("nand2_1", c)].values()) for c in CORNERS}
    ratio = {(f, c): sleep[(f, c)] / nand_worst[c] for f in SLEEPERS for c in CORNERS}
    chosen = min(SLEEPERS, key=lambda f: mean(sleep[(f, c)] for c in CORNERS))
    return sleep, awake, nand_worst, ratio, chosen


def _row(name, values, fmt="{:.2f}", both=True):
    values = list(values)
    tail = [fmt.format(mean(values))] if both else [""]
    return f"| {name} | " + " | ".join([fmt.format(v) for v in values] + tail) + " |"


def state_table(got, corner):
    out = ["| A B | forced low, SLEEP 1 | forced high, SLEEP 1 | forced low, SLEEP 0 "
           "| forced high, SLEEP 0 | nand2_1 |", "|---|---|---|---|---|---|"]
    for a, b in itertools.product((0, 1), repeat=2):
        cells = [got[(f, corner)][(a, b, s)] for s in (1, 0) for f in SLEEPERS]
        cells.append(got[("nand2_1", corner)][(a, b, 0)])
        out.append(f"| {a} {b} | " + " | ".join(f"{v:.2f}" for v in cells) + " |")
    return out


def summary_table(got):
    sleep, awake, nand_worst, ratio, chosen = summary(got)
    out = [f"| figure | {' | '.join(label(c) for c in CORNERS)} | both corners |",
           "|---|" + "---|" * (len(CORNERS) + 1)]
    out += [_row(f"{f}, mean of the SLEEP = 1 states", (sleep[(f, c)] for c in CORNERS)) for f in SLEEPERS]
    out.append(_row("nand2_1, worst state", (nand_worst[c] for c in CORNERS)))
    out += [_row(f"{f}, sleep mean / nand2_1 worst", (ratio[(f, c)] for c in CORNERS), "{:.3f}x", False)
            for f in SLEEPERS]
    out += [_row(f"{f}, mean of the SLEEP = 0 states", (awake[(f, c)] for c in CORNERS)) for f in FORMS]
    out += [_row(f"{f}, awake mean / nand2_1 mean", (awake[(f, c)] / awake[("nand2_1", c)] for c in CORNERS),
                 "{:.3f}x", False) for f in SLEEPERS]
    out.append("")
    for f in SLEEPERS:
        verdict = "met" if all(ratio[(f, c)] <= GOAL for c in CORNERS) else "missed"
        out.append(f"- {f}: sleep mean at most {GOAL:g}x nand2_1's worst state at both corners: {verdict}.")
    return out, chosen


def report(got, refs, kit, orders, rev):
    """Markdown lines and the chosen form; got and kit: {(form, corner): {state: pA}}."""
    head = " | ".join(label(c) for c in CORNERS)
    out = ["<!-- generated by tools/nand2slp_study.py; do not edit -->",
           "# Sleep-forced NAND2 study: static leakage (pA), schematics", "",
           f"Made at commit {rev} by `.venv/bin/python tools/nand2slp_study.py > "
           "reports/nand2slp_study.md`; the forms and the definition are in the tool's docstring.  "
           f"Every state's Y lay within {OFF_RAIL * 1e3:g} mV of its rail.", "",
           "Series nfets, Y to VGND (the kit's order): "
           + "; ".join(f"{f}: {' - '.join(o)}" for f, o in orders.items()) + ".", ""]
    for corner in CORNERS:
        out += [f"## {label(corner)}", ""] + state_table(got, corner) + [""]
    lines, chosen = summary_table(got)
    out += ["## Summary", ""] + lines + [
        "", f"Chosen form: **{chosen}**, the lower mean of the SLEEP = 1 states over both corners.", ""]
    out += ["## Hand check", "",
            "One off device in a deck of its own (Vgs = 0, |Vds| = 1.80 V, source and body at "
            "their rail), beside the state in which it is the only path with |Vds| = 1.80 V.", "",
            f"| device or state | {head} |", "|---|" + "---|" * len(CORNERS)]
    for name, key, form, state in (
            ("nfet_01v8 W 0.65", "off_n", "nand2_1", (0, 1, 0)),
            ("pfet_01v8_hvt W 1.0", "off_p", "forced low", (0, 0, 1)),
            ("pfet_01v8_hvt W 0.42", "off_p042", "forced high", (0, 0, 1))):
        out.append(f"| {name} | " + " | ".join(f"{refs[c][key]:.2f}" for c in CORNERS) + " |")
        out.append(f"| {form}, A B SLEEP = {' '.join(map(str, state))} | "
                   + " | ".join(f"{got[(form, c)][state]:.2f}" for c in CORNERS) + " |")
    out += ["", "In the first state A's nfet sits at Y over B's on nfet; in the second SLEEP's pfet "
            "sits between the on A and B pfets and Y; in the third the inverter's pfet is off "
            "beside three off nfets in series.", ""]
    out += ["## The kit's Liberty", "",
            "The same states read from the kit's Liberty (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
            "sky130_fd_sc_hd__tt_025C_1v80.lib` and `__tt_100C_1v80.lib`, a21oi_1, nand3b_1 and nand2_1 "
            "under the pin maps above), nW over 1.80 V; not simulated here.", ""]
    for corner in CORNERS:
        out += [f"### {label(corner)}", ""] + state_table(kit, corner) + [""]
    lines, kit_chosen = summary_table(kit)
    out += lines + ["", f"On the kit's figures the lower sleep mean over both corners is {kit_chosen}'s; "
                    "the choice above is the simulation's."]
    return out, chosen


def run_all(jobs):
    text = kit_text()
    with concurrent.futures.ProcessPoolExecutor(jobs) as ex:
        results = list(ex.map(leakage, [(text, c) for c in CORNERS]))
    got = {(f, c): r[0][f] for c, r in zip(CORNERS, results) for f in FORMS}
    refs = {c: r[1] for c, r in zip(CORNERS, results)}
    kit = {}
    for c in CORNERS:
        figures = kit_liberty(c, text)
        kit.update({(f, c): {st: figures[(f, st)] for st in states(f)} for f in FORMS})
    orders = {f: nfet_order(f, text) for f in FORMS}
    return got, refs, kit, orders


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    jobs = ap.parse_args(argv).jobs
    rev = commit()
    got, refs, kit, orders = run_all(jobs)
    lines, _ = report(got, refs, kit, orders, rev)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
