"""The characteriser's measurement file: build/char/CORNER/NAME.json.

`make char` writes one file per cell and corner; `make lib` reads them and
nothing else, so a change to the Liberty writer reruns no simulation
(design review R6).  `load` checks every field and fails with the file and
the field named: a missing arc, table, state or corner and a value that is
not a finite number are errors, never a zero.  So are a negative
transition or leakage, a delay below minus half its row's input ramp (the
ramp is slew / 0.6, 0 to 100%: an output can lead the input's 50% point
by no more than the input takes to reach it), and a VPWR, VPB or LOWVDD
at 0 V or below (the characteriser leaves a supply at 0 V out of the
leakage and energy sums); energies may be negative.  A delay between that
bound and 0 is kept: a slow input on a stage that switches below 50% of
vdd moves the output first (the kit's a21oi_1 B1 -> Y fall at 1.5 ns, 0.5
fF is 3 ps at tt_025C_1v80).

Units: ns, pF, pJ (energy of one edge), nW.  A table is a list of rows, one
row per input slew (slew_ns, Liberty's index_1), one column per output load
(load_pf, index_2), the kit's orientation.

    {
      "format": "nodomainleak-char-1",
      "cell": "ndl__clamplo_1",
      "corner": {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8},
      "netlist": {"path": "build/extracted/ndl__clamplo_1.spice", "sha256": "..."},
      "inputs": ["A", "SLEEP"], "output": "X", "function": "A & !SLEEP",
      "supplies": {"VPWR": 1.8, "VPB": 1.8, "VGND": 0, "VNB": 0},   # a shifter's: and "LOWVDD": 1.2
      "input_levels": {"A": 1.8, "SLEEP": 1.8},    # volts of each input's 1 (a shifter's A: LOWVDD's)
      "thresholds_pct": {"delay": 50, "slew_low": 20, "slew_high": 80},
      "slew_ns": [15 numbers, rising], "load_pf": [9 numbers, rising],   # char.grid
      "arcs": {
        "A->X": {"related_pin": "A", "pin": "X", "sense": "positive_unate",
                 "cell_rise": T, "cell_fall": T, "rise_transition": T,
                 "fall_transition": T, "rise_energy": T, "fall_energy": T}
      },
      "input_energy": {"A": {"rise": [15], "fall": [15]}},   # one per slew
      "pin_capacitance": {"A": {"rise": c, "fall": c}, "SLEEP": {...}},
      "leakage": [{"state": {"A": 0, "SLEEP": 0}, "value": nW}, ... every state]
    }

Delays run from the related pin at 50% of its own swing (0 V to its
input_levels volts) to the output at 50% of vdd; pin capacitance is charge
over the pin's own swing.

Energy of an output edge (rise_energy, fall_energy): what the supplies give
over the edge's window, less the leakage over that window and, on the edge
that charges the load, less the load's C V^2.  input_energy is the same
for an input edge that leaves the output where it is (no load term); an
input with no such side state has none.
"""

import json
import math
from pathlib import Path

from . import arcs as arcs_mod
from .grid import LOAD_POINTS, SLEW_POINTS

FORMAT = "nodomainleak-char-1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
NONNEGATIVE = ("rise_transition", "fall_transition")  # tables; energies may be < 0
DELAYS = ("cell_rise", "cell_fall")  # at least minus half the row's input ramp
POWERED = ("VPWR", "VPB", "LOWVDD")  # supplies that must be above 0 V where the cell has them
_KINDS = {(int, float): "number", dict: "JSON object", list: "list", str: "string"}


class MeasurementError(ValueError):
    """A measurement file that can't make a Liberty view."""


def _err(path, where, what):
    raise MeasurementError(f"{path}: {where}: {what}")


def _number(path, where, value, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _err(path, where, f"{value!r} is not a finite number")
    if positive and value <= 0:
        _err(path, where, f"{value!r} is not positive")
    if nonnegative and value < 0:
        _err(path, where, f"{value!r} is negative")
    return float(value)


def _field(path, data, name, kind, where=""):
    if not isinstance(data, dict) or name not in data:
        _err(path, f"{where}{name}", "missing")
    value = data[name]
    if not isinstance(value, kind):
        _err(path, f"{where}{name}", f"{value!r} is not a {_KINDS.get(kind) or kind.__name__}")
    return value


def _axis(path, data, name, points):
    axis = _field(path, data, name, list)
    if len(axis) != points:
        _err(path, name, f"{len(axis)} points, not {points}")
    values = [_number(path, f"{name}[{i}]", v, positive=True) for i, v in enumerate(axis)]
    if any(b <= a for a, b in zip(values, values[1:])):
        _err(path, name, f"{values} does not rise")
    return values


def _table(path, where, table, nonnegative=False, slews=None):
    """A table's rows; with slews (ns, one a row), each value at least minus
    half its row's input ramp (slew / 0.6)."""
    if not isinstance(table, list) or len(table) != SLEW_POINTS:
        _err(path, where, f"not {SLEW_POINTS} rows")
    rows = []
    for i, row in enumerate(table):
        if not isinstance(row, list) or len(row) != LOAD_POINTS:
            _err(path, f"{where}[{i}]", f"not {LOAD_POINTS} values")
        rows.append([_number(path, f"{where}[{i}][{j}]", v, nonnegative=nonnegative) for j, v in enumerate(row)])
        if slews is not None:
            least = -slews[i] / 0.6 / 2
            for j, v in enumerate(rows[-1]):
                if v < least:
                    _err(path, f"{where}[{i}][{j}]", f"{v!r} is below minus half the input ramp of slew "
                                                     f"{slews[i]:g} ns ({least:.6g} ns)")
    return rows


def validate(data, path="<measurements>"):
    """Check a parsed measurement file; return it with every number a float."""
    if not isinstance(data, dict):
        _err(path, "file", "not a JSON object")
    if data.get("format") != FORMAT:
        _err(path, "format", f"{data.get('format')!r} is not {FORMAT!r}")
    _field(path, data, "cell", str)
    corner = _field(path, data, "corner", dict)
    _field(path, corner, "name", str, "corner.")
    _field(path, corner, "process", str, "corner.")
    _number(path, "corner.temp", _field(path, corner, "temp", (int, float), "corner."))
    _number(path, "corner.vdd", _field(path, corner, "vdd", (int, float), "corner."), positive=True)
    netlist = _field(path, data, "netlist", dict)
    _field(path, netlist, "path", str, "netlist.")
    _field(path, netlist, "sha256", str, "netlist.")
    inputs = _field(path, data, "inputs", list)
    output = _field(path, data, "output", str)
    function = _field(path, data, "function", str)
    supplies = _field(path, data, "supplies", dict)
    for name, volts in supplies.items():
        _number(path, f"supplies.{name}", volts, positive=name in POWERED)
    levels = _field(path, data, "input_levels", dict)
    for pin in inputs:
        _number(path, f"input_levels.{pin}", _field(path, levels, pin, (int, float), "input_levels."), positive=True)
    stray = sorted(set(levels) - set(inputs))
    if stray:
        _err(path, "input_levels", f"{stray} are no inputs of {inputs}")
    thresholds = _field(path, data, "thresholds_pct", dict)
    for name in ("delay", "slew_low", "slew_high"):
        _number(path, f"thresholds_pct.{name}", _field(path, thresholds, name, (int, float), "thresholds_pct."))
    slews = _axis(path, data, "slew_ns", SLEW_POINTS)
    _axis(path, data, "load_pf", LOAD_POINTS)

    try:
        expected = arcs_mod.arcs(function, inputs, output)
    except ValueError as e:
        _err(path, "function", str(e))
    measured = _field(path, data, "arcs", dict)
    for arc in expected:
        key = arc.key()
        if key not in measured:
            _err(path, f"arcs.{key}", "missing (the function needs this arc)")
        entry = measured[key]
        for name, value in (("related_pin", arc.related_pin), ("pin", arc.pin), ("sense", arc.sense)):
            if _field(path, entry, name, str, f"arcs.{key}.") != value:
                _err(path, f"arcs.{key}.{name}", f"{entry[name]!r}, the function gives {value!r}")
        for table in TABLES:
            entry[table] = _table(path, f"arcs.{key}.{table}", _field(path, entry, table, list, f"arcs.{key}."),
                                  nonnegative=table in NONNEGATIVE, slews=slews if table in DELAYS else None)
    extra = sorted(set(measured) - {a.key() for a in expected})
    if extra:
        _err(path, "arcs", f"{extra} are no arcs of {output} = {function}")

    energy = _field(path, data, "input_energy", dict)
    stray = sorted(p for p in energy if p not in inputs or not arcs_mod.held_states(function, inputs, p))
    if stray:
        _err(path, "input_energy", f"{stray} have no held state: every edge of theirs moves {output}")
    for pin in inputs:
        if arcs_mod.held_states(function, inputs, pin):
            pin_energy = _field(path, energy, pin, dict, "input_energy.")
            for edge in ("rise", "fall"):
                values = _field(path, pin_energy, edge, list, f"input_energy.{pin}.")
                if len(values) != SLEW_POINTS:
                    _err(path, f"input_energy.{pin}.{edge}", f"not {SLEW_POINTS} values")
                pin_energy[edge] = [_number(path, f"input_energy.{pin}.{edge}[{i}]", v)
                                    for i, v in enumerate(values)]

    caps = _field(path, data, "pin_capacitance", dict)
    for pin in inputs:
        pin_caps = _field(path, caps, pin, dict, "pin_capacitance.")
        for edge in ("rise", "fall"):
            _number(path, f"pin_capacitance.{pin}.{edge}",
                    _field(path, pin_caps, edge, (int, float), f"pin_capacitance.{pin}."), positive=True)

    leakage = _field(path, data, "leakage", list)
    seen = []
    for i, entry in enumerate(leakage):
        state = _field(path, entry, "state", dict, f"leakage[{i}].")
        if sorted(state) != sorted(inputs) or any(v not in (0, 1) or isinstance(v, bool) for v in state.values()):
            _err(path, f"leakage[{i}].state", f"{state} is not a 0/1 state of {inputs}")
        _number(path, f"leakage[{i}].value", _field(path, entry, "value", (int, float), f"leakage[{i}]."),
                nonnegative=True)
        seen.append(tuple(state[p] for p in inputs))
    wanted = [tuple(s[p] for p in inputs) for s in arcs_mod.states(inputs)]
    missing = [arcs_mod.when(dict(zip(inputs, s))) for s in wanted if s not in seen]
    if missing:
        _err(path, "leakage", f"no value for the states {missing}")
    if len(seen) != len(set(seen)):
        _err(path, "leakage", "a state is given twice")
    return data


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such measurement file; run make char") from None
    except json.JSONDecodeError as e:
        raise MeasurementError(f"{path}: not JSON: {e}") from None
    return validate(data, path)


def dump(data, path):
    """Write a measurement file after checking it, so no garbled file is left."""
    validate(json.loads(json.dumps(data)), path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
