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
must sit within OFF_RAIL of its rail, or the study fails.  gmin 1e-15 as
every deck of the project.
"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import re
import sys
import tempfile

from nodomainleak.char import ngspice
from nodomainleak.report.cli import commit

CORNERS = [("tt", 25, 1.80), ("tt", 100, 1.80)]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["A", "B", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = ("VPWR", "VPB")
OFF_RAIL = 1e-3  # V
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
    unknown = sorted({n for d in devices for n in d[:4]} - set(nets) | set(ports) - set(nets))
    if unknown:
        raise StudyError(f"{form}: kit nets {unknown} of sky130_fd_sc_hd__{cell} have no name here")
    return [tuple(nets[n] for n in d[:4]) + d[4:] for d in devices]


def subckt(form, text):
    """The form's subckt, ports PORTS, named ndl_study_<form>."""
    name = "ndl_study_" + form.replace(" ", "_")
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    counts = {}
    for d, g, s, b, model, w, l in form_devices(form, text):
        kind = "N" if "nfet" in model else "P"
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"XM{kind}{counts[kind]} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
    return "\n".join(lines + [".ends"]), name


def nfet_order(form, text):
    """Gate nets of the series nfets from Y down to VGND."""
    nfets = [d for d in form_devices(form, text) if "nfet" in d[4]]
    order, node, used = [], "Y", set()
    while node != "VGND":
        step = [i for i, d in enumerate(nfets) if i not in used and node in (d[0], d[2])
                and (d[0], d[2]) != ("Y", "VGND") and (d[2], d[0]) != ("Y", "VGND")]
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


def deck(form, text, process, temp, vdd):
    body, name = subckt(form, text)
    lines = ngspice.deck_header(process, temp, vdd) + [
        body,
        *(f"V{s} {s} 0 {vdd:g}" for s in SUPPLIES),
        "VA A 0 0", "VB B 0 0", "VSLEEP SLEEP 0 0",
        f"XDUT A B SLEEP 0 0 VPB VPWR Y {name}",
        ".control", "set numdgt=10"]
    for k, (a, b, s) in enumerate(states(form)):
        lines += [f"alter VA dc = {a * vdd:g}", f"alter VB dc = {b * vdd:g}",
                  f"alter VSLEEP dc = {s * vdd:g}", "op"]
        for supply in SUPPLIES:
            lines += [f"let s{k}_i_{supply.lower()} = i(V{supply})", f"print s{k}_i_{supply.lower()}"]
        lines += [f"let s{k}_v = v(Y)", f"print s{k}_v"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures_to_states(form, figures, vdd):
    """{(a, b, sleep): leakage pA} from a run's figures; an off-rail Y fails."""
    function = FORMS[form][3]
    out = {}
    for k, state in enumerate(states(form)):
        names = [f"s{k}_i_{s.lower()}" for s in SUPPLIES] + [f"s{k}_v"]
        missing = [n for n in names if n not in figures]
        if missing:
            raise StudyError(f"{form}: figures not printed: {', '.join(missing)}")
        rail = vdd * function(*state)
        if abs(figures[f"s{k}_v"] - rail) > OFF_RAIL:
            raise StudyError(f"{form}: state A B SLEEP = {state}: Y = {figures[f's{k}_v']:.6g} V, "
                             f"not within {OFF_RAIL:g} V of {rail:g} V")
        # a source's current flows into its + node: drawn current is -i
        pa = -sum(figures[n] for n in names[:-1]) * 1e12
        if not pa > 0:
            raise StudyError(f"{form}: state {state}: leakage {pa:.6g} pA is not above 0")
        out[state] = pa
    return out


def leakage(args):
    form, text, corner = args
    with tempfile.TemporaryDirectory() as d:
        figures = ngspice.run(deck(form, text, *corner), d, name=form.replace(" ", "_"))
    return figures_to_states(form, figures, corner[2])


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


def reference_deck(process, temp, vdd):
    """One off nfet_01v8 W 0.65 and one off pfet_01v8_hvt W 1.0, |Vds| = vdd, Vgs = 0."""
    return "\n".join(ngspice.deck_header(process, temp, vdd) + [
        f"VDN dn 0 {vdd:g}",
        "XMN dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        f"VSP sp 0 {vdd:g}",
        "XMP 0 sp sp sp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        ".control", "set numdgt=10", "op",
        "let off_n = -i(VDN) * 1e12", "print off_n",
        "let off_p = -i(VSP) * 1e12", "print off_p",
        ".endc", ".end"]) + "\n"


def reference(corner):
    with tempfile.TemporaryDirectory() as d:
        return ngspice.run(reference_deck(*corner), d, expect=["off_n", "off_p"], name="reference")


def label(corner):
    process, temp, vdd = corner
    return f"{process} {temp} C {vdd:.2f} V"


def report(got, refs, orders, rev):
    """Markdown lines; got: {(form, corner): {state: pA}}."""
    out = ["<!-- generated by tools/nand2slp_study.py; do not edit -->",
           "# Sleep-forced NAND2 study: static leakage (pA), schematics", "",
           f"Made at commit {rev} by `.venv/bin/python tools/nand2slp_study.py > "
           "reports/nand2slp_study.md`; the forms and the definition are in the tool's docstring.  "
           f"Every state's Y lay within {OFF_RAIL * 1e3:g} mV of its rail.", "",
           "Series nfets, Y to VGND: " + "; ".join(f"{f}: {' - '.join(o)}" for f, o in orders.items())
           + " (the kit's order).", ""]
    for corner in CORNERS:
        out += [f"## {label(corner)}", "",
                "| A B | forced low, SLEEP 1 | forced high, SLEEP 1 | forced low, SLEEP 0 "
                "| forced high, SLEEP 0 | nand2_1 |", "|---|---|---|---|---|---|"]
        for a, b in itertools.product((0, 1), repeat=2):
            cells = [got[(f, corner)][(a, b, s)] for s in (1, 0) for f in ("forced low", "forced high")]
            cells.append(got[("nand2_1", corner)][(a, b, 0)])
            out.append(f"| {a} {b} | " + " | ".join(f"{v:.2f}" for v in cells) + " |")
        out.append("")
    sleep = {(f, c): mean(v for st, v in got[(f, c)].items() if st[2] == 1)
             for f in ("forced low", "forced high") for c in CORNERS}
    awake = {(f, c): mean(v for st, v in got[(f, c)].items() if st[2] == 0)
             for f in ("forced low", "forced high", "nand2_1") for c in CORNERS}
    nand_worst = {c: worst(got[("nand2_1", c)].values()) for c in CORNERS}
    head = " | ".join(label(c) for c in CORNERS)
    out += ["## Summary", "",
            f"| figure | {head} | both corners |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for f in ("forced low", "forced high"):
        vals = [sleep[(f, c)] for c in CORNERS]
        out.append(f"| {f}, mean of the SLEEP = 1 states | " + " | ".join(f"{v:.2f}" for v in vals)
                   + f" | {mean(vals):.2f} |")
    vals = [nand_worst[c] for c in CORNERS]
    out.append("| nand2_1, worst state | " + " | ".join(f"{v:.2f}" for v in vals) + f" | {mean(vals):.2f} |")
    ratios = {}
    for f in ("forced low", "forced high"):
        ratios[f] = [sleep[(f, c)] / nand_worst[c] for c in CORNERS]
        both = mean(sleep[(f, c)] for c in CORNERS) / mean(nand_worst[c] for c in CORNERS)
        out.append(f"| {f}, sleep mean / nand2_1 worst | " + " | ".join(f"{r:.3f}x" for r in ratios[f])
                   + f" | {both:.3f}x |")
    for f in ("forced low", "forced high", "nand2_1"):
        vals = [awake[(f, c)] for c in CORNERS]
        out.append(f"| {f}, mean of the SLEEP = 0 states | " + " | ".join(f"{v:.2f}" for v in vals)
                   + f" | {mean(vals):.2f} |")
    for f in ("forced low", "forced high"):
        vals = [awake[(f, c)] / awake[("nand2_1", c)] for c in CORNERS]
        out.append(f"| {f}, awake mean / nand2_1 mean | " + " | ".join(f"{v:.3f}x" for v in vals) + " |  |")
    chosen = min(("forced low", "forced high"), key=lambda f: mean(sleep[(f, c)] for c in CORNERS))
    out.append("")
    for f in ("forced low", "forced high"):
        verdict = "met" if all(r <= GOAL for r in ratios[f]) else "missed"
        out.append(f"- {f}: sleep mean at most {GOAL:g}x nand2_1's worst state at each corner: {verdict}.")
    out += [f"- Chosen form: **{chosen}**, the lower mean of the SLEEP = 1 states over both corners.", ""]
    out += ["## Hand check", "",
            "One off device in a deck of its own (Vgs = 0, |Vds| = 1.80 V, source and body at "
            "their rail), beside the state in which it is the only leaking path.", "",
            f"| device | state | {head} |", "|---|---|" + "---|" * len(CORNERS)]
    out.append("| nfet_01v8 W 0.65 | | " + " | ".join(f"{refs[c]['off_n']:.2f}" for c in CORNERS) + " |")
    out.append("| | nand2_1, A B = 0 1 (A's nfet at Y) | "
               + " | ".join(f"{got[('nand2_1', c)][(0, 1, 0)]:.2f}" for c in CORNERS) + " |")
    out.append("| pfet_01v8_hvt W 1.0 | | " + " | ".join(f"{refs[c]['off_p']:.2f}" for c in CORNERS) + " |")
    out.append("| | forced low, SLEEP 1, A B = 0 0 (SLEEP's pfet) | "
               + " | ".join(f"{got[('forced low', c)][(0, 0, 1)]:.2f}" for c in CORNERS) + " |")
    return out, chosen


def run_all(jobs):
    text = kit_text()
    work = [(f, text, c) for f in FORMS for c in CORNERS]
    with concurrent.futures.ProcessPoolExecutor(jobs) as ex:
        results = list(ex.map(leakage, work))
        refs = dict(zip(CORNERS, ex.map(reference, CORNERS)))
    got = {(f, c): r for (f, _, c), r in zip(work, results)}
    orders = {f: nfet_order(f, text) for f in FORMS}
    return got, refs, orders


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    jobs = ap.parse_args(argv).jobs
    rev = commit()
    got, refs, orders = run_all(jobs)
    lines, _ = report(got, refs, orders, rev)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
