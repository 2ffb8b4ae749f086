"""The results block/sta.tcl writes for one corner (build/block/sta/CORNER.txt).

The file is a header of `# ` lines (the OpenSTA version and corner, the
ORFS run folder, one `# read KIND PATH` per input) and sections headed
`=== NAME`, in this order: units, annotation, check_setup, worst_slack,
worst_path max, worst_path min, one `cell_path CELL COUNT` for each of the
library's cells, end.  Paths are OpenSTA's report_checks full reports with
the Cap, Slew, Delay and Time columns.

`read` accepts every line it knows and nothing else: a missing file,
section or corner, a section out of order or given twice, a line it can't
parse, a number that is none, or a path whose slack is not its required
less its arrival time is a ReportError.  What it parses but the block
fails (a negative slack, unannotated drivers, a check_setup message, a
library cell with no instance) is left to the report to print as a failure.
"""

import dataclasses
import math
import pathlib
import re

from .cli import ReportError

CONFIG = pathlib.Path(__file__).resolve().parents[3] / "block/config.mk"


def block_cells(config=CONFIG):
    """The library's cells in the block: block/config.mk's one `export
    NDL_CELLS := ...` line, which block/sta.tcl gets through make."""
    found = [line.split(":=", 1)[1].split() for line in pathlib.Path(config).read_text().splitlines()
             if line.startswith("export NDL_CELLS :=")]
    if len(found) != 1 or not found[0]:
        raise ReportError(f"{config}: {len(found)} lines 'export NDL_CELLS := ...' with cells, not one")
    return tuple(found[0])


NDL_CELLS = block_cells()
def sections(cells=NDL_CELLS):
    """The sections of block/sta.tcl's file, in order, for a block of `cells`."""
    return ("units", "annotation", "check_setup", "worst_slack", "worst_path max", "worst_path min",
            *(f"cell_path {c}" for c in cells), "end")


SECTIONS = sections()
UNITS = {"time": "1ns", "capacitance": "1pF"}  # what every figure below is read in
COLUMNS = ("Cap", "Slew", "Delay", "Time")
# report_checks rounds to 5 decimals: its slack may differ from required - arrival by 2 units
ROUNDING = 2.5e-5

_HEAD = re.compile(r"# block/sta\.tcl in OpenSTA (\S+), corner (\S+)")
_PIN = re.compile(r"(\S+) \((\S+)\)")
_WORST = re.compile(r"worst slack (max|min) (\S+)")
_FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
_CLOCK_EDGE = re.compile(r"clock \S+ \((rise|fall) edge\)")
_OTHER_LINES = {  # descriptions of report_checks lines that are no pin
    "clock network delay (propagated)", "clock network delay (ideal)", "input external delay",
    "output external delay", "clock uncertainty", "clock reconvergence pessimism",
    "library setup time", "library hold time",
}


@dataclasses.dataclass
class Stage:
    """One pin of a path: a port (cell "in" or "out") or an instance's pin."""
    pin: str
    cell: str
    edge: str  # "rise" or "fall"
    delay: float  # ns, incremental
    time: float  # ns, arrival
    slew: float  # ns
    load: float | None  # pF, on output pins and input ports only

    @property
    def is_port(self):
        return self.cell in ("in", "out")

    @property
    def instance(self):
        return None if self.is_port else self.pin.rsplit("/", 1)[0]


@dataclasses.dataclass
class Path:
    startpoint: str
    endpoint: str
    group: str
    delay_type: str  # "max" (setup) or "min" (hold)
    start: float  # arrival before the first pin: launch clock, its network, external delay
    stages: list
    arrival: float
    required: float
    slack: float

    @property
    def first_pin(self):
        return self.stages[0].pin if self.stages else None


@dataclasses.dataclass
class CornerResults:
    corner: str
    sta_version: str
    run: str
    inputs: list  # [(kind, path)]
    unannotated: dict  # "unannotated"/"partially unannotated" -> count
    check_setup: list  # its message lines (none when it is clean)
    worst: dict  # "max"/"min" -> slack, ns
    worst_paths: dict  # "max"/"min" -> Path
    cell_paths: dict  # cell -> (instances, [Path])


def _number(where, text):
    try:
        v = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return v


def _sections(path, lines, cells=NDL_CELLS):
    """The header lines and {section: [(line number, text)]} in the order of sections(cells)."""
    SECTIONS = sections(cells)
    header, found, current = [], {}, None
    for n, line in enumerate(lines, 1):
        if line.startswith("=== "):
            name = line[4:].strip()
            key = name.rsplit(" ", 1)[0] if name.startswith("cell_path ") else name
            if key not in SECTIONS:
                raise ReportError(f"{path}:{n}: unknown section {name!r}")
            if key in found:
                raise ReportError(f"{path}:{n}: section {key!r} given twice")
            want = SECTIONS[len(found)]
            if key != want:
                raise ReportError(f"{path}:{n}: section {key!r} where {want!r} belongs")
            found[key] = [(n, name)]
            current = key
        elif current is None:
            header.append((n, line))
        else:
            found[current].append((n, line))
    missing = [s for s in SECTIONS if s not in found]
    if missing:
        raise ReportError(f"{path}: no section {', '.join(repr(s) for s in missing)}; "
                          "block/sta.tcl stopped early or is of another version")
    if any(text.strip() for _, text in found["end"][1:]):
        raise ReportError(f"{path}:{found['end'][1][0]}: lines after the end section")
    return header, found


def _header(path, corner, header):
    got = {"inputs": []}
    for n, line in header:
        m = _HEAD.fullmatch(line)
        if m:
            got["version"], got["corner"] = m.groups()
        elif line.startswith("# run "):
            got["run"] = line[len("# run "):]
        elif line.startswith("# read "):
            kind, _, p = line[len("# read "):].partition(" ")
            if kind not in ("liberty", "verilog", "spef", "sdc") or not p:
                raise ReportError(f"{path}:{n}: unparsed input line {line!r}")
            got["inputs"].append((kind, p))
        elif line == "# clocks propagated":
            got["propagated"] = True
        else:
            raise ReportError(f"{path}:{n}: unparsed header line {line!r}")
    for key, what in (("version", "OpenSTA version and corner"), ("run", "run folder"),
                      ("propagated", "'clocks propagated' line")):
        if key not in got:
            raise ReportError(f"{path}: the header has no {what}")
    if got["corner"] != corner:
        raise ReportError(f"{path}: the results of corner {got['corner']}, not {corner}")
    kinds = sorted(k for k, _ in got["inputs"])
    if kinds != ["liberty", "liberty", "sdc", "spef", "verilog"]:
        raise ReportError(f"{path}: the header reads {kinds}, not two Liberty files, the Verilog, "
                          "the SPEF and the SDC")
    return got


def _units(path, body):
    got = {}
    for n, line in body:
        parts = line.split()
        if len(parts) != 2:
            raise ReportError(f"{path}:{n}: unparsed units line {line!r}")
        got[parts[0]] = parts[1]
    for name, want in UNITS.items():
        if got.get(name) != want:
            raise ReportError(f"{path}: STA's {name} unit is {got.get(name)}, not {want}")


def _annotation(path, body):
    got = {}
    for n, line in body:
        m = _FOUND.fullmatch(line)
        if not m:
            raise ReportError(f"{path}:{n}: unparsed annotation line {line!r}")
        got[m.group(2)] = int(m.group(1))
    if set(got) != {"unannotated", "partially unannotated"}:
        raise ReportError(f"{path}: the annotation section lacks a count of unannotated "
                          "or partially unannotated drivers")
    return got


def _worst(path, body):
    got = {}
    for n, line in body:
        m = _WORST.fullmatch(line)
        if not m:
            raise ReportError(f"{path}:{n}: unparsed worst-slack line {line!r}")
        got[m.group(1)] = _number(f"{path}:{n}", m.group(2))
    if set(got) != {"max", "min"}:
        raise ReportError(f"{path}: the worst_slack section lacks setup (max) or hold (min)")
    return got


class _Columns:
    """Where report_checks' columns end, from its column header line."""

    def __init__(self, where, header):
        words = header.split()
        if words != [*COLUMNS, "Description"]:
            raise ReportError(f"{where}: column header {header.strip()!r} is not "
                              f"{' '.join(COLUMNS)} Description")
        self.ends = {c: header.index(c) + len(c) for c in COLUMNS}
        self.desc = header.index("Description")

    def row(self, where, line):
        """({column: value}, edge or None, description) of one line."""
        if len(line) <= self.desc or line[self.desc - 3] != " " or line[self.desc - 1] != " " \
                or line[self.desc - 2] not in " ^v" or line[self.desc] == " ":
            raise ReportError(f"{where}: unparsed line {line!r}")
        values = {}
        by_end = {e: c for c, e in self.ends.items()}
        for m in re.finditer(r"\S+", line[:self.desc - 3]):
            column = by_end.get(m.end())
            if column is None:
                raise ReportError(f"{where}: unparsed line {line!r} ({m.group()!r} under no column)")
            values[column] = _number(where, m.group())
        edge = {"^": "rise", "v": "fall", " ": None}[line[self.desc - 2]]
        return values, edge, line[self.desc:]


def parse_path(where, lines):
    """One report_checks full report (lines without their line numbers' file) as a Path."""
    it = iter(lines)
    head = {}
    for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        n, line = next(it, (None, ""))
        if not line.startswith(key + ": "):
            raise ReportError(f"{where}:{n}: {line!r} where '{key}:' belongs")
        head[key] = line[len(key) + 2:]
    n, line = next(it, (None, None))
    if line != "":
        raise ReportError(f"{where}:{n}: {line!r} where a blank line belongs")
    n, line = next(it, (None, ""))
    columns = _Columns(f"{where}:{n}", line)
    n, line = next(it, (None, ""))
    if not line or set(line) != {"-"}:
        raise ReportError(f"{where}:{n}: {line!r} where a line of dashes belongs")

    stages, start, marks = [], None, {}
    part = "arrival"
    for n, line in it:
        if not line.strip() or set(line) == {"-"}:
            continue
        values, edge, desc = columns.row(f"{where}:{n}", line)
        pin = _PIN.fullmatch(desc)
        if desc in ("data arrival time", "data required time"):
            key = desc.split()[1]
            if "Time" not in values:
                raise ReportError(f"{where}:{n}: {desc} without a time")
            t = values["Time"]
            if t < 0 and key == "arrival" and key in marks:
                t = -t  # the summary's "-arrival data arrival time"
            if key in marks and abs(marks[key] - t) > ROUNDING:
                raise ReportError(f"{where}:{n}: {desc} {t} differs from its first statement {marks[key]}")
            marks.setdefault(key, t)
            if key == "arrival":
                part = "required"
        elif desc in ("slack (MET)", "slack (VIOLATED)"):
            marks["slack"] = (values.get("Time"), desc)
            break
        elif pin and not _CLOCK_EDGE.fullmatch(desc) and desc not in _OTHER_LINES:
            if part == "arrival":
                if edge is None or not {"Slew", "Delay", "Time"} <= set(values):
                    raise ReportError(f"{where}:{n}: a pin without its edge, slew, delay or time: {line!r}")
                if start is None:
                    raise ReportError(f"{where}:{n}: a pin before the path's launch lines")
                stages.append(Stage(pin.group(1), pin.group(2), edge, values["Delay"], values["Time"],
                                    values["Slew"], values.get("Cap")))
        elif _CLOCK_EDGE.fullmatch(desc) or desc in _OTHER_LINES:
            if part == "arrival" and not stages:
                if "Time" not in values:
                    raise ReportError(f"{where}:{n}: {desc} without a time")
                start = values["Time"]
        else:
            raise ReportError(f"{where}:{n}: unparsed line {line!r}")
    else:
        raise ReportError(f"{where}: a path with no slack line")
    for n, line in it:
        if line.strip():
            raise ReportError(f"{where}:{n}: unparsed line after the slack {line!r}")
    if "arrival" not in marks or "required" not in marks:
        raise ReportError(f"{where}: a path without its data arrival or required time")
    if not stages:
        raise ReportError(f"{where}: a path with no pins")
    slack, verdict = marks["slack"]
    if slack is None:
        raise ReportError(f"{where}: a slack line without a number")
    if head["Path Type"] not in ("max", "min"):
        raise ReportError(f"{where}: path type {head['Path Type']!r} is neither max nor min")
    margin = marks["required"] - marks["arrival"]  # setup: required after arrival; hold: before
    if abs((margin if head["Path Type"] == "max" else -margin) - slack) > ROUNDING:
        raise ReportError(f"{where}: slack {slack} is not the {head['Path Type']} path's difference of "
                          f"required {marks['required']} and arrival {marks['arrival']}")
    if (slack < 0) != (verdict == "slack (VIOLATED)"):
        raise ReportError(f"{where}: slack {slack} stands as {verdict}")
    if abs(stages[-1].time - marks["arrival"]) > ROUNDING:
        raise ReportError(f"{where}: the last pin's time {stages[-1].time} is not the arrival {marks['arrival']}")
    return Path(head["Startpoint"].split(" (")[0], head["Endpoint"].split(" (")[0], head["Path Group"],
                head["Path Type"], start, stages, marks["arrival"], marks["required"], slack)


def _paths(where, body):
    """The Paths of a section's lines: each begins at a Startpoint line."""
    chunks = []
    for n, line in body:
        if line.startswith("Startpoint: "):
            chunks.append([])
        elif not chunks:
            if line.strip():
                raise ReportError(f"{where}:{n}: unparsed line {line!r} before any path")
            continue
        chunks[-1].append((n, line))
    return [parse_path(where, c) for c in chunks]


def read(path, corner, cells=NDL_CELLS):
    """The CornerResults of block/sta.tcl's file for one corner, of a block
    of the library's `cells` (a cell_path section each)."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: no STA results for corner {corner}; run block/sta.tcl "
                          "(make block-timing)") from None
    header, found = _sections(path, lines, cells)
    head = _header(path, corner, header)
    _units(path, found["units"][1:])
    unannotated = _annotation(path, found["annotation"][1:])
    check_setup = [line for _, line in found["check_setup"][1:] if line.strip()]
    worst = _worst(path, found["worst_slack"][1:])
    worst_paths = {}
    for delay in ("max", "min"):
        got = _paths(path, found[f"worst_path {delay}"][1:])
        if len(got) != 1 or got[0].delay_type != delay:
            raise ReportError(f"{path}: section 'worst_path {delay}' holds {len(got)} paths, not one {delay} path")
        if abs(got[0].slack - worst[delay]) > ROUNDING:
            raise ReportError(f"{path}: the worst {delay} path's slack {got[0].slack} is not the "
                              f"worst slack {worst[delay]}")
        worst_paths[delay] = got[0]
    cell_paths = {}
    for cell in cells:
        n, name = found[f"cell_path {cell}"][0]
        count = name.split()[-1]
        if not count.isdigit():
            raise ReportError(f"{path}:{n}: section {name!r} gives no instance count")
        got = _paths(path, found[f"cell_path {cell}"][1:])
        if (int(count) == 0) != (not got) or any(p.delay_type != "max" for p in got):
            raise ReportError(f"{path}:{n}: {count} instances of {cell} and {len(got)} setup paths")
        for p in got:
            if not any(s.cell == cell for s in p.stages):
                raise ReportError(f"{path}: the path of {cell} from {p.startpoint} to {p.endpoint} "
                                  f"passes no instance of it")
        cell_paths[cell] = (int(count), got)
    return CornerResults(corner, head["version"], head["run"], head["inputs"], unannotated, check_setup,
                         worst, worst_paths, cell_paths)


def worst_path(paths):
    """The path of least slack (the first of equals)."""
    if not paths:
        raise ReportError("no path to pick the worst of")
    return min(paths, key=lambda p: p.slack)
