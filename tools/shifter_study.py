"""The shifter core study: lowest switching LOWVDD of DCVS core variants.

Run from the project folder:

    .venv/bin/python tools/shifter_study.py [--jobs N] > reports/shifter_study.md

Each variant is a schematic (no layout) of the low-to-high shifter: the
input inverter on LOWVDD (hvt pfet, nfet W 0.42), a DCVS core of two
nfet_01v8 and two cross-coupled pfet_01v8_hvt (W 0.42, L 0.15), with or
without the input-gated series pull-ups of topology dcvs_ls, and the output
inverter (hvt pfet W 1.0, nfet W 0.65) on n1 into 5 fF, as when the core
was chosen.  The rows "size table" are the netlists that
nodomainleak.views.schematic writes from cells/ndl__lsbuflh_1.toml and
cells/ndl__lsbuflhen_1.toml (EN = VPWR), whose output is n2 through a
buffer and the output inverter.

"Switches" is the definition of architecture section 7: after each edge of
A (0 <-> LOWVDD, 20 ps ramps, 20 ns apart), X lies within 10% of its rail
10 ns later.  LOWVDD is bisected between 0.3 and 1.3 V until the bracket is
under 10 mV; the table gives its upper end (the lowest LOWVDD seen to
switch).  gmin 1e-15 as every deck of the project.
"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

from nodomainleak import sizetable
from nodomainleak.char import ngspice
from nodomainleak.report.cli import commit
from nodomainleak.views import schematic

CORNERS = [("tt", 25, 1.80), ("ss", 100, 1.60), ("tt", -40, 1.95), ("ss", -40, 1.95),
           ("sf", -40, 1.95), ("fs", -40, 1.95), ("ff", -40, 1.95)]
LO, HI, STEP = 0.3, 1.3, 0.01
SETTLE_NS = 10

PFET, NFET = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"


def variant(name, wpi, wn, series):
    """A made-up shifter subckt with the size-table cells' ports."""
    lines = [f".subckt {name} A LOWVDD VGND VNB VPB VPWR X",
             f"XMP_I AB A LOWVDD LOWVDD {PFET} w={wpi} l=0.15",
             f"XMN_I AB A VGND VNB {NFET} w=0.42 l=0.15",
             f"XMN_1 n1 A VGND VNB {NFET} w={wn} l=0.15",
             f"XMN_2 n2 AB VGND VNB {NFET} w={wn} l=0.15"]
    if series:
        lines += [f"XMP_1S s1 A VPWR VPB {PFET} w=0.42 l=0.15",
                  f"XMP_1 n1 n2 s1 VPB {PFET} w=0.42 l=0.15",
                  f"XMP_2S s2 AB VPWR VPB {PFET} w=0.42 l=0.15",
                  f"XMP_2 n2 n1 s2 VPB {PFET} w=0.42 l=0.15"]
    else:
        lines += [f"XMP_1 n1 n2 VPWR VPB {PFET} w=0.42 l=0.15",
                  f"XMP_2 n2 n1 VPWR VPB {PFET} w=0.42 l=0.15"]
    lines += [f"XMN_X X n1 VGND VNB {NFET} w=0.65 l=0.15",
              f"XMP_X X n1 VPWR VPB {PFET} w=1.0 l=0.15", ".ends"]
    return "\n".join(lines)


def size_table_cell(name):
    table = sizetable.load(pathlib.Path("cells") / f"{name}.toml")
    return schematic.write(table), schematic.ports(table)


def deck(subckt, ports, process, temp, vdd):
    """A bisection deck printing lvmin = the lowest LOWVDD seen to switch."""
    conn = {"A": "A", "EN": "VPWR", "LOWVDD": "LOWVDD", "VGND": "0", "VNB": "0",
            "VPB": "VPWR", "VPWR": "VPWR", "X": "X"}
    name = subckt.split(".subckt", 1)[1].split()[0]
    on, settle = 1, 1 + SETTLE_NS
    return "\n".join(ngspice.deck_header(process, temp, vdd) + [
        subckt,
        f"VPWR VPWR 0 {vdd}",
        "VLOW LOWVDD 0 1.2",
        # A follows LOWVDD: a unit pulse scaled by it
        f"VR ar 0 PULSE(0 1 {on}n 20p 20p 20n 40n)",
        "BA A 0 V=V(ar)*V(LOWVDD)",
        f"XDUT {' '.join(conn[p] for p in ports)} {name}",
        "CL X 0 5f",
        ".control",
        f"let lo = {LO}",
        f"let hi = {HI}",
        f"while hi - lo gt {STEP}",
        "  let mid = (lo + hi) / 2",
        "  alter VLOW dc = mid",
        "  tran 10p 40n",
        # uniform 10 ps steps, so the sample at t is v(x)[t / 10 ps]; a
        # meas would print each try
        "  linearize v(x)",
        f"  let xr = v(x)[{settle * 100}]",
        f"  let xf = v(x)[{(settle + 20) * 100}]",
        f"  let ok = (xr gt 0.9 * {vdd}) & (xf lt 0.1 * {vdd})",
        "  if ok",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  destroy all",
        "end",
        'echo "lvmin = $&hi"',
        ".endc",
        ".end"])


def lowest(args):
    subckt, ports, corner = args
    with tempfile.TemporaryDirectory() as d:
        return ngspice.run(deck(subckt, ports, *corner), d, expect=["lvmin"])["lvmin"]


def rows():
    out = []
    for wn in (0.65, 1.0, 1.3):
        out.append((f"plain core, core nfets W {wn}, MP_I W 0.55",
                    variant("v", 0.55, wn, False), ["A", "LOWVDD", "VGND", "VNB", "VPB", "VPWR", "X"]))
    for wn in (0.65, 1.0):
        out.append((f"series pull-ups, core nfets W {wn}, MP_I W 1.0",
                    variant("v", 1.0, wn, True), ["A", "LOWVDD", "VGND", "VNB", "VPB", "VPWR", "X"]))
    for cell in ("ndl__lsbuflh_1", "ndl__lsbuflhen_1"):
        text, ports = size_table_cell(cell)
        out.append((f"size table {cell}", text, ports))
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    jobs = ap.parse_args(argv).jobs
    rev = commit()
    variants = rows()
    work = [(text, ports, c) for _, text, ports in variants for c in CORNERS]
    with concurrent.futures.ProcessPoolExecutor(jobs) as ex:
        got = list(ex.map(lowest, work))
    head = " | ".join(f"{p} {t} C {v:.2f} V" for p, t, v in CORNERS)
    print("<!-- generated by tools/shifter_study.py; do not edit -->")
    print("# Shifter core study: lowest switching LOWVDD (V), schematics\n")
    print(f"Made at commit {rev} by `.venv/bin/python tools/shifter_study.py > "
          "reports/shifter_study.md`; the definition and circuits are in the tool's docstring.\n")
    print(f"| variant | {head} |")
    print("|---|" + "---|" * len(CORNERS))
    for i, (label, _, _) in enumerate(variants):
        vals = got[i * len(CORNERS):(i + 1) * len(CORNERS)]
        print(f"| {label} | " + " | ".join(f"{v:.3f}" for v in vals) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
