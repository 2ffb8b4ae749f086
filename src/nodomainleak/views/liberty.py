"""Liberty view of the library at one corner, from the measurement files.

    python -m nodomainleak.views.liberty --corner CORNER [--char build/char] [--out build/lib] [--root .] CELL...

reads build/char/CORNER/CELL.json (nodomainleak.char.measurements),
cells/CELL.toml and the netlist each file names (for its sha256), and writes build/lib/nodomainleak__CORNER.lib.  No
simulation: the characteriser's numbers go in as they are, in its units
(ns, pF, pJ, nW), which are the library's; tables keep the measurement
file's orientation, a row per input slew (index_1), a column per load
(index_2).

Rules of the mapping:
- the corner is a [[corner]] of the locked limits file, and each file's
  corner block (name, process, temp, vdd) is that corner's;
- nom_process is 1 at every corner, as in every one of the kit's Liberty files;
- cell_leakage_power is the mean of the states' leakage_power;
- an input pin's internal_power holds input_energy, with a `when` of the
  side states in which that input's edge leaves the output where it is;
- an output arc's internal_power holds rise_energy and fall_energy as the
  characteriser defines them (pJ = pF x V^2, the library's unit), unsplit;
- max_capacitance is the least load at which any output transition (either
  edge, any arc, any slew) reaches 1.5 ns, linear in load between grid
  points, or the last grid load if none exceeds 1.5 ns there;
- a cell whose inputs include SLEEP is an isolation cell: SLEEP is its
  enable pin, every other input a data pin;
- each file's netlist (netlist.path, relative to the project root) must
  exist and have the file's netlist.sha256: a measurement file older than
  its extracted netlist is refused, not written.

The command line then reads the written file back with liberty-parser
(nodomainleak.libertyfile) and holds every arc table and leakage figure to
the measurements (`read_back`); a difference fails `make lib`.
"""

import argparse
import hashlib
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from .. import libertyfile, logic, sizetable
from ..char import arcs as arcs_mod
from ..char import measurements
from ..tech.row import CELL_H, SITE_W

LIMITS = "signoff/nodomainleak.limits.toml"
MAX_TRANSITION = 1.5  # ns, the kit's default_max_transition
DELAY_TEMPLATE = "del_1_5_5"
POWER_OUT_TEMPLATE = "power_outputs_1"
POWER_IN_TEMPLATE = "power_inputs_1"
# pg_type and bias of each supply, as the kit's cells
PG_PINS = {
    "VPWR": ('pg_type : "primary_power";', 'related_bias_pin : "VPB";'),
    "VGND": ('pg_type : "primary_ground";', 'related_bias_pin : "VNB";'),
    "VPB": ('pg_type : "nwell";', 'physical_connection : "device_layer";'),
    "VNB": ('pg_type : "pwell";', 'physical_connection : "device_layer";'),
}
ENABLE_PIN = "SLEEP"  # an input of this name makes the cell an isolation cell


class LibraryError(ValueError):
    """Measurements, size tables or a corner that can't make the library."""


def num(value):
    """A number as the library prints it: 7 significant digits."""
    return f"{value:.7g}"


def _row(values):
    return '"' + ", ".join(num(v) for v in values) + '"'


# -- inputs -------------------------------------------------------------------

def corner_of(name, limits=LIMITS):
    """The [[corner]] named `name` of the limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise LibraryError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as e:
        raise LibraryError(f"{limits}: not TOML: {e}") from None
    corners = data.get("corner")
    if not isinstance(corners, list):
        raise LibraryError(f"{limits}: no [[corner]]")
    for corner in corners:
        if isinstance(corner, dict) and corner.get("name") == name:
            return corner
    known = [c.get("name") for c in corners if isinstance(c, dict)]
    raise LibraryError(f"corner {name} is no [[corner]] of {limits} (it has {known})")


def _check_corner(data, corner, path, cell):
    got = data["corner"]
    for key in ("name", "process", "temp", "vdd"):
        want = corner.get(key)
        if want is None:
            raise LibraryError(f"corner {corner.get('name')} of the limits file has no {key}")
        same = got[key] == want if key in ("name", "process") else float(got[key]) == float(want)
        if not same:
            raise LibraryError(f"{cell} at corner {corner['name']}: {path}: corner.{key} is "
                               f"{got[key]!r}, the limits file's corner has {want!r}")


def _check_cell(data, table, path, corner):
    """The file measured the cell the size table describes."""
    cell = table["name"]

    def refuse(what):
        raise LibraryError(f"{cell} at corner {corner}: {path}: {what}")

    if data["cell"] != cell:
        refuse(f"cell is {data['cell']!r}, not {cell!r}")
    pins = table["pins"]
    if data["inputs"] != pins["inputs"]:
        refuse(f"inputs {data['inputs']} are not the size table's {pins['inputs']}")
    if len(pins["outputs"]) != 1 or data["output"] != pins["outputs"][0]:
        refuse(f"output {data['output']!r} is not the size table's {pins['outputs']}")
    if logic.truth_table(data["function"], data["inputs"]) \
            != logic.truth_table(table["function"], pins["inputs"]):
        refuse(f"function {data['function']!r} is not the size table's {table['function']!r}")
    if sorted(data["supplies"]) != sorted(pins["supplies"]):
        refuse(f"supplies {sorted(data['supplies'])} are not the size table's {sorted(pins['supplies'])}")
    unknown = sorted(set(pins["supplies"]) - set(PG_PINS))
    if unknown:
        refuse(f"no pg_type is known for the supplies {unknown}")


def check_netlist(data, path, cell, corner, root):
    """The netlist the file was measured on is, byte for byte, the one at its
    netlist.path under root now (sha256)."""
    given = data["netlist"]
    netlist = Path(root) / given["path"]
    where = f"{cell} at corner {corner}: {path}: netlist.path {given['path']}"
    if not netlist.is_file():
        raise LibraryError(f"{where}: no such netlist ({netlist}); run make extract, then make char")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    if digest != given["sha256"]:
        raise LibraryError(f"{where}: the netlist's sha256 is {digest} now, the file's netlist.sha256 "
                           f"{given['sha256']}: measured on another netlist; run make char")


def load_cell(cell, corner, char_dir="build/char", cells_dir="cells", *, check_netlists=True, root="."):
    """The cell's size table and its measurement file at `corner` (a limits
    [[corner]] table), both checked, and the file's netlist compared with
    the one under root unless check_netlists is False (made-up files)."""
    name = corner["name"]
    try:
        table = sizetable.load(Path(cells_dir) / f"{cell}.toml")
    except sizetable.SizeTableError as e:
        raise LibraryError(f"{cell} at corner {name}: {e}") from None
    path = Path(char_dir) / name / f"{cell}.json"
    try:
        data = measurements.load(path)
    except measurements.MeasurementError as e:
        raise LibraryError(f"{cell} at corner {name}: {e}") from None
    _check_corner(data, corner, path, cell)
    _check_cell(data, table, path, name)
    if check_netlists:
        check_netlist(data, path, cell, name, root)
    return table, data


# -- figures ------------------------------------------------------------------

def max_capacitance(data, limit=MAX_TRANSITION):
    """The least load at which an output transition reaches `limit` (see the
    module's rules); an output past it at the first load is an error."""
    loads = data["load_pf"]
    best = loads[-1]
    for key, arc in data["arcs"].items():
        for name in ("rise_transition", "fall_transition"):
            for i, row in enumerate(arc[name]):
                if row[0] > limit:
                    raise LibraryError(
                        f"{data['cell']} at corner {data['corner']['name']}: {key} {name} at slew "
                        f"{num(data['slew_ns'][i])} ns is {num(row[0])} ns, over {num(limit)} ns "
                        f"already at the first load {num(loads[0])} pF")
                for j in range(1, len(row)):
                    if row[j] > limit:
                        at = loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1])
                        best = min(best, at)
                        break
    return best


def leakage_by_state(data):
    """[(when, nW)] in the order of arcs.states, and their mean."""
    inputs = data["inputs"]
    values = {tuple(e["state"][p] for p in inputs): e["value"] for e in data["leakage"]}
    rows = []
    for state in arcs_mod.states(inputs):
        rows.append((arcs_mod.when(state), values[tuple(state[p] for p in inputs)]))
    return rows, sum(v for _, v in rows) / len(rows)


def held_when(function, inputs, pin):
    """Liberty `when` of the side states in which an edge on pin leaves the
    output where it is; None if there is none."""
    held = arcs_mod.held_states(function, inputs, pin)
    whens = [arcs_mod.when(dict(side)) for side in held]
    if not whens:
        return None
    return whens[0] if len(whens) == 1 else "|".join(f"({w})" for w in whens)


def area(table):
    return table["sites"] * SITE_W * CELL_H * 1e-6


# -- writing ------------------------------------------------------------------

def _table(kind, template, index_1, index_2, rows, pad):
    """A 2-D table, a row per index_1 (slew), a column per index_2 (load)."""
    out = [f"{pad}{kind} (\"{template}\") {{",
           f"{pad}    index_1({_row(index_1)});",
           f"{pad}    index_2({_row(index_2)});"]
    body = [_row(r) for r in rows]
    out.append(f"{pad}    values(" + f", \\\n{pad}        ".join(body) + ");")
    out.append(f"{pad}}}")
    return out


def _table_1d(kind, template, index_1, values, pad):
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}    index_1({_row(index_1)});",
            f"{pad}    values({_row(values)});",
            f"{pad}}}"]


def cell_lines(table, data):
    name = table["name"]
    inputs, output = data["inputs"], data["output"]
    slews, loads = data["slew_ns"], data["load_pf"]
    isolation = ENABLE_PIN in inputs
    leak, mean = leakage_by_state(data)
    out = [f'    cell ("{name}") {{']
    for when, value in leak:
        out += ["        leakage_power () {", f'            when : "{when}";',
                f"            value : {num(value)};", "        }"]
    out += [f"        area : {num(area(table))};", f"        cell_leakage_power : {num(mean)};"]
    if isolation:
        out.append("        is_isolation_cell : true;")
    for pg in table["pins"]["supplies"]:
        kind, extra = PG_PINS[pg]
        out += [f'        pg_pin ("{pg}") {{', f"            {kind}", f"            {extra}",
                f'            voltage_name : "{pg}";', "        }"]
    for pin in inputs:
        caps = data["pin_capacitance"][pin]
        out += [f'        pin ("{pin}") {{', '            direction : "input";',
                f"            capacitance : {num((caps['rise'] + caps['fall']) / 2)};",
                f"            rise_capacitance : {num(caps['rise'])};",
                f"            fall_capacitance : {num(caps['fall'])};",
                '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                f"            max_transition : {num(MAX_TRANSITION)};"]
        if isolation:
            role = "enable" if pin == ENABLE_PIN else "data"
            out.append(f"            isolation_cell_{role}_pin : true;")
        if pin in data["input_energy"]:
            when = held_when(data["function"], inputs, pin)
            if when is None:
                raise LibraryError(f"{name} at corner {data['corner']['name']}: input_energy.{pin} is given, "
                                   f"but no state of the other inputs holds {output} when {pin} switches")
            energy = data["input_energy"][pin]
            out += ["            internal_power () {", f'                when : "{when}";']
            out += _table_1d("rise_power", POWER_IN_TEMPLATE, slews, energy["rise"], " " * 16)
            out += _table_1d("fall_power", POWER_IN_TEMPLATE, slews, energy["fall"], " " * 16)
            out.append("            }")
        out.append("        }")
    out += [f'        pin ("{output}") {{', '            direction : "output";',
            f'            function : "{logic.liberty_expr(table["function"])}";',
            '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
            '            power_down_function : "(!VPWR+VGND)";',
            f"            max_transition : {num(MAX_TRANSITION)};",
            f"            max_capacitance : {num(max_capacitance(data))};"]
    arcs = arcs_mod.arcs(data["function"], inputs, output)
    for arc in arcs:
        entry = data["arcs"][arc.key()]
        out += ["            timing () {", f'                related_pin : "{arc.related_pin}";',
                f'                timing_sense : "{arc.sense}";', '                timing_type : "combinational";']
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            out += _table(kind, DELAY_TEMPLATE, slews, loads, entry[kind], " " * 16)
        out.append("            }")
    for arc in arcs:
        entry = data["arcs"][arc.key()]
        out += ["            internal_power () {", f'                related_pin : "{arc.related_pin}";']
        out += _table("rise_power", POWER_OUT_TEMPLATE, slews, loads, entry["rise_energy"], " " * 16)
        out += _table("fall_power", POWER_OUT_TEMPLATE, slews, loads, entry["fall_energy"], " " * 16)
        out.append("            }")
    out += ["        }", "    }"]
    return out


# each supply's level at a corner: VPWR and its n-well bias VPB at vdd,
# VGND and its p-well bias VNB at 0 V, as the kit's cells are characterised
LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}


def _supplies(cells, corner):
    volts = {}
    for table, data in cells:
        for name, level in LEVELS.items():
            want = float(corner["vdd"]) if level == "vdd" else level
            got = data["supplies"].get(name)
            if got != want:
                raise LibraryError(f"{table['name']} at corner {corner['name']}: {name} is {got} V, "
                                   + (f"the corner's vdd {corner['vdd']} V" if level == "vdd" else f"not {want:g} V"))
        for name, v in data["supplies"].items():
            if name in volts and volts[name] != v:
                raise LibraryError(f"{table['name']} at corner {corner['name']}: supply {name} is "
                                   f"{num(v)} V, another cell's file has {num(volts[name])} V")
            volts[name] = v
    return volts


def library_text(corner, cells, char_dir="build/char"):
    """The whole library: corner a limits [[corner]], cells [(table, data)]."""
    name = corner["name"]
    volts = _supplies(cells, corner)
    head = ["/*", f" * nodomainleak__{name}: generated by nodomainleak.views.liberty",
            f" * from {Path(char_dir) / name}/*.json, measured on the netlists (sha256):"]
    head += [f" *   {table['name']}: {data['netlist']['path']}  {data['netlist']['sha256']}"
             for table, data in cells]
    head += [" */"]
    points = ", ".join(str(i) for i in range(1, measurements.GRID_POINTS + 1))
    lines = head + [
        f'library ("nodomainleak__{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        "    capacitive_load_unit (1, pf);",
        "    nom_process : 1;",
        f"    nom_voltage : {num(float(corner['vdd']))};",
        f"    nom_temperature : {num(float(corner['temp']))};",
        f"    operating_conditions (\"{name}\") {{",
        "        process : 1;",
        f"        voltage : {num(float(corner['vdd']))};",
        f"        temperature : {num(float(corner['temp']))};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    default_operating_conditions : "{name}";',
        f"    default_max_transition : {num(MAX_TRANSITION)};",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_cell_leakage_power : 0;",
        "    default_leakage_power_density : 0;",
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
    ]
    lines += [f'    voltage_map ("{s}", {num(v)});' for s, v in volts.items()]
    lines += [
        f'    lu_table_template ("{DELAY_TEMPLATE}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{points}");', f'        index_2("{points}");', "    }",
        f'    power_lut_template ("{POWER_OUT_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{points}");', f'        index_2("{points}");', "    }",
        f'    power_lut_template ("{POWER_IN_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        f'        index_1("{points}");', "    }",
    ]
    for table, data in cells:
        lines += cell_lines(table, data)
    lines += ["}", ""]
    return "\n".join(lines)


def _check_thresholds(cells, corner):
    for table, data in cells:
        t = data["thresholds_pct"]
        if (t["delay"], t["slew_low"], t["slew_high"]) != (50, 20, 80):
            raise LibraryError(f"{table['name']} at corner {corner['name']}: thresholds {t} "
                               "are not the library's 50% delay and 20-80% slew")


def write_library(corner_name, cells, char_dir="build/char", out_dir="build/lib",
                  cells_dir="cells", limits=LIMITS, *, check_netlists=True, root="."):
    """Write out_dir/nodomainleak__CORNER.lib; on any error no file is left.
    root: the folder the files' netlist paths are relative to (the project
    root, where make runs); check_netlists=False only for made-up files."""
    if not cells:
        raise LibraryError("no cell named")
    if len(set(cells)) != len(cells):
        raise LibraryError(f"a cell is named twice: {cells}")
    corner = corner_of(corner_name, limits)
    loaded = [load_cell(c, corner, char_dir, cells_dir, check_netlists=check_netlists, root=root)
              for c in cells]
    _check_thresholds(loaded, corner)
    text = library_text(corner, loaded, char_dir)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"nodomainleak__{corner_name}.lib"
    fd, tmp = tempfile.mkstemp(dir=out, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)  # mkstemp makes it 0600; a library is read by all
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


# -- reading back -------------------------------------------------------------

# Liberty table, its group, and the measurement table it holds
READ_BACK = (("cell_rise", "timing", "cell_rise"), ("cell_fall", "timing", "cell_fall"),
             ("rise_transition", "timing", "rise_transition"), ("fall_transition", "timing", "fall_transition"),
             ("rise_power", "internal_power", "rise_energy"), ("fall_power", "internal_power", "fall_energy"))


def _printed(values):
    """The numbers as the library prints them and a reader gets them back."""
    return [float(num(v)) for v in values]


def read_back(path, cells):
    """Read a written library with liberty-parser and hold every arc table,
    each state's leakage and the cell's mean leakage to the measurements
    (cells: [(size table, measurement data)]); a difference is an error."""
    lib = libertyfile.read(path)
    wrong = []
    for table, data in cells:
        name = table["name"]
        for arc in arcs_mod.arcs(data["function"], data["inputs"], data["output"]):
            entry = data["arcs"][arc.key()]
            for kind, group, source in READ_BACK:
                index_1, index_2, rows = libertyfile.table(lib, path, name, arc.related_pin, arc.pin, kind, group)
                if index_1 != _printed(data["slew_ns"]) or index_2 != _printed(data["load_pf"]):
                    wrong.append(f"{name} {arc.key()} {kind}: index {index_1} x {index_2}, "
                                 f"not the slews {data['slew_ns']} x the loads {data['load_pf']}")
                elif rows != [_printed(r) for r in entry[source]]:
                    wrong.append(f"{name} {arc.key()} {kind}: {rows}, not the measured {source} {entry[source]}")
        leak, mean = leakage_by_state(data)
        for when, value in leak:
            got = libertyfile.leakage_when(lib, path, name, when)
            if got != float(num(value)):
                wrong.append(f'{name} leakage_power when "{when}": {got}, not the measured {value}')
        cell = libertyfile.cell(lib, path, name)
        got = libertyfile.number(path, f"cell {name} cell_leakage_power",
                                 libertyfile.attribute(cell, "cell_leakage_power", path, f"cell {name}"))
        if got != float(num(mean)):
            wrong.append(f"{name} cell_leakage_power: {got}, not the states' mean {mean}")
    if wrong:
        raise LibraryError(f"{path}: read back by liberty-parser, it is not the measurements: " + "; ".join(wrong))


def check_library(path, corner_name, cells, char_dir="build/char", cells_dir="cells", limits=LIMITS, root="."):
    """read_back of a library written by write_library with the same inputs."""
    corner = corner_of(corner_name, limits)
    read_back(path, [load_cell(c, corner, char_dir, cells_dir, root=root) for c in cells])


# -- command line -------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodomainleak.views.liberty",
                                 description="Liberty of one corner from build/char/CORNER/CELL.json")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--char", default="build/char")
    ap.add_argument("--out", default="build/lib")
    ap.add_argument("--cells", default="cells", help="folder of the size tables")
    ap.add_argument("--limits", default=LIMITS)
    ap.add_argument("--root", default=".", help="the folder the files' netlist paths are relative to")
    ap.add_argument("cell", nargs="+")
    args = ap.parse_args(argv)
    try:
        path = write_library(args.corner, args.cell, args.char, args.out, args.cells, args.limits,
                             root=args.root)
        check_library(path, args.corner, args.cell, args.char, args.cells, args.limits, root=args.root)
    except ValueError as e:  # LibraryError, LibertyError, SizeTableError, MeasurementError
        print(f"nodomainleak.views.liberty: {e}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
