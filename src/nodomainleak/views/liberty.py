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
- a cell whose inputs include SLEEP or EN is an isolation cell: that pin
  is its enable pin, every other input a data pin;
- a cell with an input on LOWVDD (its topology's domains) is a level
  shifter of type LH: that input is its data pin, with LOWVDD as its
  related_power_pin and input_signal_level; EN is its enable pin; its
  input and output voltage ranges are LOWVDD's and VPWR's over the
  architecture's corners (section 5), and every locked corner must lie in
  them;
- an output's power_down_function is true where the output is not driven:
  VPWR off or VGND on, and, for a shifter, LOWVDD off in every state of
  the other inputs in which the output follows a LOWVDD input (none where
  an enable holds it: the enable shifter's X while EN = 0);
- LOWVDD's voltage_map is the corner's parameter lowvdd;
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

from .. import libertyfile, logic, sizetable, topologies
from ..char import arcs as arcs_mod
from ..char import measurements
from ..char.grid import LOAD_POINTS, SLEW_POINTS
from ..tech.row import CELL_H, SITE_W

LIMITS = "signoff/nodomainleak.limits.toml"
MAX_TRANSITION = 1.5  # ns, the kit's default_max_transition
DELAY_TEMPLATE = f"del_1_{SLEW_POINTS}_{LOAD_POINTS}"
POWER_OUT_TEMPLATE = "power_outputs_1"
POWER_IN_TEMPLATE = "power_inputs_1"
# pg_type and bias of each supply, as the kit's cells; LOWVDD as the kit
# shifter's LOWLVPWR (its island's pull-up has its bulk on LOWVDD itself)
PG_PINS = {
    "VPWR": ('pg_type : "primary_power";', 'related_bias_pin : "VPB";'),
    "VGND": ('pg_type : "primary_ground";', 'related_bias_pin : "VNB";'),
    "VPB": ('pg_type : "nwell";', 'physical_connection : "device_layer";'),
    "VNB": ('pg_type : "pwell";', 'physical_connection : "device_layer";'),
    "LOWVDD": ('pg_type : "primary_power";',),
}
ENABLE_PINS = ("SLEEP", "EN")  # an input of these names makes the cell an isolation cell
LOW_SUPPLY = "LOWVDD"  # a data input on this supply makes the cell a low-to-high level shifter
# Supply ranges of a shifter over the corners of architecture section 5
# (ss_100C_1v60 to ff_n40C_1v95): LOWVDD 1.08 to 1.32 V, VPWR 1.60 to 1.95 V
INPUT_VOLTAGE_RANGE = (1.08, 1.32)
OUTPUT_VOLTAGE_RANGE = (1.60, 1.95)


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


def power_down_function(function, inputs, output, low):
    """Liberty's power_down_function of the output: true where it is not
    driven.  VPWR off or VGND on, and LOWVDD off in the states of the other
    inputs in which the output follows an input on LOWVDD (the whole
    condition, as the kit's shifter, where there is no other input or it
    follows in every state)."""
    if not low:
        return "(!VPWR+VGND)"
    others = [p for p in inputs if p not in low]
    follows = []
    for side in arcs_mod.states(others):
        values = {logic.value(function, {**side, **bits}) for bits in arcs_mod.states(low)}
        if len(values) > 1:
            follows.append(side)
    if not follows:
        raise LibraryError(f"{output} = {function} follows none of its LOWVDD inputs {low}")
    if len(follows) == len(arcs_mod.states(others)):
        return f"(!VPWR+!{LOW_SUPPLY}+VGND)"
    whens = [arcs_mod.when(side) for side in follows]
    held = whens[0] if len(whens) == 1 else "(" + "|".join(f"({w})" for w in whens) + ")"
    return f"(!VPWR+VGND+(!{LOW_SUPPLY}&{held}))"


def roles(table):
    """The cell's part in a power-domain crossing as Liberty attributes, as
    the file spells them (quotes gone): {"cell": {name: value}, "pins":
    {pin: {name: value}}}, for every input and the output.  Complex
    attributes (the voltage ranges) are tuples of floats."""
    name = table["name"]
    inputs, outputs = table["pins"]["inputs"], table["pins"]["outputs"]
    if len(outputs) != 1:
        raise LibraryError(f"{name}: one output expected, not {outputs}")
    output = outputs[0]
    domains = topologies.get(table["topology"]).domains
    strange = sorted({d for p, d in domains.items() if p in inputs} - {LOW_SUPPLY, "VPWR"})
    if strange:
        raise LibraryError(f"{name}: inputs on {strange}: only {LOW_SUPPLY} and VPWR are known")
    low = [p for p in inputs if domains.get(p) == LOW_SUPPLY]
    if low and LOW_SUPPLY not in table["pins"]["supplies"]:
        raise LibraryError(f"{name}: inputs {low} are on {LOW_SUPPLY}, which is no supply of the cell")
    enables = [p for p in inputs if p in ENABLE_PINS]
    if len(enables) > 1:
        raise LibraryError(f"{name}: more than one enable pin: {enables}")
    cell = {}
    pins = {p: {"related_power_pin": LOW_SUPPLY if p in low else "VPWR", "related_ground_pin": "VGND"}
            for p in inputs}
    if enables:
        cell["is_isolation_cell"] = "true"
        for p in inputs:
            pins[p]["isolation_cell_enable_pin" if p in enables else "isolation_cell_data_pin"] = "true"
    if low:
        cell.update({"is_level_shifter": "true", "level_shifter_type": "LH",
                     "input_voltage_range": INPUT_VOLTAGE_RANGE, "output_voltage_range": OUTPUT_VOLTAGE_RANGE})
        for p in low:
            pins[p].update({"level_shifter_data_pin": "true", "input_signal_level": LOW_SUPPLY})
        for p in enables:
            pins[p]["level_shifter_enable_pin"] = "true"
    pins[output] = {"related_power_pin": "VPWR", "related_ground_pin": "VGND",
                    "power_down_function": power_down_function(table["function"], inputs, output, low)}
    return {"cell": cell, "pins": pins}


def _role_lines(attributes, pad):
    out = []
    for key, value in attributes.items():
        if isinstance(value, tuple):
            out.append(f"{pad}{key} ({', '.join(num(v) for v in value)});")
        elif value == "true" or key == "level_shifter_type":
            out.append(f"{pad}{key} : {value};")
        else:
            out.append(f'{pad}{key} : "{value}";')
    return out


def cell_lines(table, data):
    name = table["name"]
    inputs, output = data["inputs"], data["output"]
    slews, loads = data["slew_ns"], data["load_pf"]
    role = roles(table)
    leak, mean = leakage_by_state(data)
    out = [f'    cell ("{name}") {{']
    for when, value in leak:
        out += ["        leakage_power () {", f'            when : "{when}";',
                f"            value : {num(value)};", "        }"]
    out += [f"        area : {num(area(table))};", f"        cell_leakage_power : {num(mean)};"]
    out += _role_lines(role["cell"], " " * 8)
    for pg in table["pins"]["supplies"]:
        out.append(f'        pg_pin ("{pg}") {{')
        out += [f"            {line}" for line in PG_PINS[pg]]
        out += [f'            voltage_name : "{pg}";', "        }"]
    for pin in inputs:
        caps = data["pin_capacitance"][pin]
        out += [f'        pin ("{pin}") {{', '            direction : "input";',
                f"            capacitance : {num((caps['rise'] + caps['fall']) / 2)};",
                f"            rise_capacitance : {num(caps['rise'])};",
                f"            fall_capacitance : {num(caps['fall'])};"]
        related = {k: v for k, v in role["pins"][pin].items() if k.startswith("related_")}
        out += _role_lines(related, " " * 12)
        out.append(f"            max_transition : {num(MAX_TRANSITION)};")
        out += _role_lines({k: v for k, v in role["pins"][pin].items() if k not in related}, " " * 12)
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
            f'            function : "{logic.liberty_expr(table["function"])}";']
    out += _role_lines(role["pins"][output], " " * 12)
    out += [f"            max_transition : {num(MAX_TRANSITION)};",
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
# VGND and its p-well bias VNB at 0 V, as the kit's cells are characterised;
# a shifter's LOWVDD at the corner's parameter lowvdd (architecture section 5)
LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0, "LOWVDD": "lowvdd"}
ALWAYS = ("VPWR", "VPB", "VGND", "VNB")


def supply_level(name, corner):
    """Volts of supply `name` at a limits [[corner]]."""
    level = LEVELS[name]
    if level == "vdd":
        return float(corner["vdd"])
    if level == "lowvdd":
        lowvdd = corner.get("params", {}).get("lowvdd")
        if isinstance(lowvdd, bool) or not isinstance(lowvdd, (int, float)):
            raise LibraryError(f"corner {corner['name']} of the limits file has no params.lowvdd for {name}")
        return float(lowvdd)
    return level


def _supplies(cells, corner):
    volts = {}
    for table, data in cells:
        for name in [*ALWAYS, *(s for s in data["supplies"] if s not in ALWAYS)]:
            want = supply_level(name, corner)
            got = data["supplies"].get(name)
            if got != want:
                level = LEVELS[name]
                raise LibraryError(f"{table['name']} at corner {corner['name']}: {name} is {got} V, "
                                   + (f"the corner's vdd {corner['vdd']} V" if level == "vdd" else
                                      f"the corner's lowvdd {num(want)} V" if level == "lowvdd" else
                                      f"not {want:g} V"))
        for name, v in data["supplies"].items():
            if name in volts and volts[name] != v:
                raise LibraryError(f"{table['name']} at corner {corner['name']}: supply {name} is "
                                   f"{num(v)} V, another cell's file has {num(volts[name])} V")
            volts[name] = v
    return volts


def _check_levels(cells, corner):
    """Each input was driven from 0 V to its related power pin's level, and
    a shifter's supplies at this corner lie in its voltage ranges."""
    for table, data in cells:
        role = roles(table)
        where = f"{table['name']} at corner {corner['name']}"
        for pin in data["inputs"]:
            supply = role["pins"][pin]["related_power_pin"]
            if data["input_levels"][pin] != data["supplies"][supply]:
                raise LibraryError(f"{where}: input {pin} swung to {num(data['input_levels'][pin])} V, "
                                   f"its related power pin {supply} is at {num(data['supplies'][supply])} V")
        for key, supply in (("input_voltage_range", LOW_SUPPLY), ("output_voltage_range", "VPWR")):
            if key in role["cell"]:
                low, high = role["cell"][key]
                if not low <= data["supplies"][supply] <= high:
                    raise LibraryError(f"{where}: {supply} at {num(data['supplies'][supply])} V is outside "
                                       f"the {key} ({num(low)}, {num(high)})")


def library_text(corner, cells, char_dir="build/char"):
    """The whole library: corner a limits [[corner]], cells [(table, data)]."""
    name = corner["name"]
    volts = _supplies(cells, corner)
    head = ["/*", f" * nodomainleak__{name}: generated by nodomainleak.views.liberty",
            f" * from {Path(char_dir) / name}/*.json, measured on the netlists (sha256):"]
    head += [f" *   {table['name']}: {data['netlist']['path']}  {data['netlist']['sha256']}"
             for table, data in cells]
    head += [" */"]
    slew_points = ", ".join(str(i) for i in range(1, SLEW_POINTS + 1))
    load_points = ", ".join(str(i) for i in range(1, LOAD_POINTS + 1))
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
        f'        index_1("{slew_points}");', f'        index_2("{load_points}");', "    }",
        f'    power_lut_template ("{POWER_OUT_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{slew_points}");', f'        index_2("{load_points}");', "    }",
        f'    power_lut_template ("{POWER_IN_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        f'        index_1("{slew_points}");', "    }",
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
    _supplies(loaded, corner)  # each supply at the corner's level before the inputs' swings
    _check_levels(loaded, corner)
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


CELL_ROLES = ("is_isolation_cell", "is_level_shifter", "level_shifter_type", "input_voltage_range",
              "output_voltage_range")
PIN_ROLES = ("related_power_pin", "related_ground_pin", "isolation_cell_enable_pin", "isolation_cell_data_pin",
             "level_shifter_data_pin", "level_shifter_enable_pin", "input_signal_level", "power_down_function")


def _attribute_text(values):
    """A read attribute's values as roles() spells them: text, or a tuple
    of floats for a complex attribute."""
    out = []
    for value in values:
        if isinstance(value, list):
            out.append(tuple(float(libertyfile.text_of(v)) for v in value))
        else:
            out.append(libertyfile.text_of(value))
    return out


def _roles_read_back(group, names, want, where):
    """Each of `names` in the group is as `want` says, or absent where want
    has none."""
    wrong = []
    for name in names:
        got = _attribute_text(group.get_attributes(name))
        expected = want.get(name)
        if expected is None:
            if got:
                wrong.append(f"{where} has {name} {got[0]!r}, which it must not have")
            continue
        if isinstance(expected, tuple):
            expected = tuple(float(num(v)) for v in expected)
        if got != [expected]:
            wrong.append(f"{where} {name}: {', '.join(map(repr, got)) or 'missing'}, not {expected!r}")
    return wrong


def _supplies_read_back(lib, path, table, data):
    """pg_pins of the cell and the library's voltage_map of each of its supplies."""
    name, wrong = table["name"], []
    cell = libertyfile.cell(lib, path, name)
    got = {libertyfile.text_of(g.args[0]): g for g in cell.get_groups("pg_pin")}
    if sorted(got) != sorted(table["pins"]["supplies"]):
        wrong.append(f"{name} pg_pins {sorted(got)}, not the supplies {sorted(table['pins']['supplies'])}")
    volts = {}
    for value in lib.get_attributes("voltage_map"):
        volts[libertyfile.text_of(value[0])] = float(libertyfile.text_of(value[1]))
    for supply in table["pins"]["supplies"]:
        if supply in got:
            kinds = _attribute_text(got[supply].get_attributes("pg_type"))
            want = PG_PINS[supply][0].split('"')[1]
            if kinds != [want]:
                wrong.append(f"{name} pg_pin {supply} pg_type {kinds}, not {want!r}")
        if volts.get(supply) != float(num(data["supplies"][supply])):
            wrong.append(f"voltage_map {supply}: {volts.get(supply)}, the file of {name} has "
                         f"{data['supplies'][supply]} V")
    return wrong


def read_back(path, cells):
    """Read a written library with liberty-parser and hold every arc table,
    each state's leakage, the cell's mean leakage, its pg_pins and
    voltage_map, and its isolation and level-shifter attributes (roles) to
    the measurements and size tables (cells: [(size table, measurement
    data)]); a difference is an error."""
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
        role = roles(table)
        wrong += _roles_read_back(cell, CELL_ROLES, role["cell"], f"cell {name}")
        for pin, want in role["pins"].items():
            groups = cell.get_groups("pin", pin)
            if len(groups) != 1:
                wrong.append(f"cell {name} has {len(groups)} pin groups {pin}, not one")
                continue
            wrong += _roles_read_back(groups[0], PIN_ROLES, want, f"{name} pin {pin}")
        wrong += _supplies_read_back(lib, path, table, data)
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
