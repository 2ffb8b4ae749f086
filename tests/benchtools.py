"""What the bench tests share: the locked corners, a netlist's subckt, a
bench's lines and its pin capacitance lines on a plain capacitor.

The tests run the benches themselves through nodomainleak.char.ngspice on
the generated schematics and the kit's spice, beside signoff's runs on
extracted netlists.
"""

import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
KIT_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def locked_corners():
    """[(name, process, temp, vdd)] of the [[corner]] tables of the locked limits file."""
    corners = tomllib.loads(LIMITS.read_text()).get("corner")
    assert corners, f"{LIMITS}: no [[corner]] table"
    return [(c["name"], c["process"], c["temp"], c["vdd"]) for c in corners]


def subckt(text, cell, source):
    """The `.subckt cell ... .ends` block of a netlist text."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", text,
                      flags=re.M | re.S | re.I)
    assert match, f"{source}: no .subckt {cell}"
    return match.group(0)


def bench_lines(bench, pattern, count):
    """The bench's lines that match `pattern`, which must be `count` lines."""
    found = [l for l in pathlib.Path(bench).read_text().splitlines() if re.search(pattern, l)]
    assert len(found) == count, f"{bench}: {len(found)} lines match {pattern!r}, not {count}: {found}"
    return found


def capacitor_deck(bench, measure, cap_f, swing, level, ref, var):
    """The bench's pin capacitance lines on a plain capacitor of cap_f F: its
    slew, its reference source `ref` and VIN, the input swing's .param
    `swing` = level and nutmeg variable `var`, its tran, and `measure`, the
    bench's charge and pin capacitance lines renamed cap_."""
    def lines(pattern, count):
        return bench_lines(bench, pattern, count)
    return [
        f"* the {pathlib.Path(bench).stem} bench's pin capacitance lines on a plain capacitor",
        f".param {swing}={level:g}",
        *lines(r"^\.param (slew|tr)=", 2),
        *lines(rf"^{ref} ", 1),
        *lines(r"^VIN ", 1),
        "VQ_CAP in q_cap 0",
        f"CCAP q_cap 0 {cap_f:g}",
        ".control",
        "op",
        *lines(rf"^(let|set) {var} = ", 2),
        *lines(r"^tran ", 1),
        *measure,
        "print cap_pin_ff",
        ".endc",
        ".end",
    ]


def once_per_corner(tmp_path_factory, label, simulate):
    """run(corner): simulate(process, temp, vdd, workdir) at a locked corner,
    once per corner however many tests ask, in a folder of its own."""
    done = {}

    def run(corner):
        if corner not in done:
            name, process, temp, vdd = next(c for c in locked_corners() if c[0] == corner)
            done[corner] = simulate(process, temp, vdd, tmp_path_factory.mktemp(f"{label}_{name}"))
        return done[corner]
    return run
