"""Liberty files read with liberty-parser, the field's Python parser.

One reader for every Liberty the project reads: its own (the Verilog
model's specify delays, the tests' read-back) and the kit's (the
characterisation grids, leakage figures).  The kit's tt Liberty is 12.8 MB
and liberty-parser takes about 16 s over the whole of it, so `read` can
take only the cells it is given: their groups are cut from the text at the
cell headers and parsed inside the library's own header; a cut that is not
one whole group fails in the parser.  Each file and cell set is parsed once
per process.

Values come as liberty-parser gives them; `number` and `numbers` turn
them into floats and refuse anything that is not a finite number.
"""

import hashlib
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

_CELL_HEAD = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', re.M)
_UNIT_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyError(ValueError):
    """A Liberty file that is missing, garbled, or lacks a figure asked for."""


def parse(text, path="<liberty>"):
    """The library group of a Liberty text."""
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own and lark's errors
        raise LibertyError(f"{path}: not Liberty: {e}") from None
    if lib.group_name != "library":
        raise LibertyError(f"{path}: the top group is {lib.group_name}, not library")
    return lib


def _cut(text, path, cells):
    """The library's header and the groups of `cells` only, as one text."""
    heads = list(_CELL_HEAD.finditer(text))
    if not heads:
        raise LibertyError(f"{path}: no cell groups")
    end = text.rfind("}")
    starts = [h.start() for h in heads] + [end]
    found = {}
    for k, head in enumerate(heads):
        if head.group(1) in cells:
            if head.group(1) in found:
                raise LibertyError(f"{path}: cell {head.group(1)} given twice")
            found[head.group(1)] = text[starts[k]:starts[k + 1]]
    missing = [c for c in cells if c not in found]
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return text[:heads[0].start()] + "".join(found[c] for c in cells) + "}\n"


_PARSED = {}  # (path, cells, sha256 of the text) -> library group


def read(path, cells=None):
    """The library group of the file at path; with `cells`, a library of those
    cells only (none: the header alone).  The same text and cells are parsed
    once per process; a file changed since is parsed again."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    key = (str(path), None if cells is None else tuple(cells), hashlib.sha256(text.encode()).hexdigest())
    if key not in _PARSED:
        _PARSED[key] = parse(text if cells is None else _cut(text, path, key[1]), path)
    return _PARSED[key]


# -- values -------------------------------------------------------------------

def text_of(value):
    """A simple attribute's value as text (quotes gone)."""
    return value.value if isinstance(value, EscapedString) else str(value)


def number(path, where, value):
    """A finite float of an attribute value (a number, or a string of one)."""
    if isinstance(value, bool):
        raise LibertyError(f"{path}: {where}: {value!r} is not a number")
    if isinstance(value, (int, float)):
        got = float(value)
    else:
        try:
            got = float(text_of(value))
        except ValueError:
            raise LibertyError(f"{path}: {where}: {text_of(value)!r} is not a number") from None
    if not math.isfinite(got):
        raise LibertyError(f"{path}: {where}: {text_of(value)!r} is not finite")
    return got


def numbers(path, where, value):
    """The floats of one quoted list such as "0.01, 0.02" (a table row or index)."""
    text = text_of(value).replace("\\\n", "")
    return [number(path, where, v.strip()) for v in text.split(",")]


def attribute(group, name, path, where):
    """The one simple attribute `name` of a group."""
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{path}: {where} has {len(values)} {name} attributes, not one")
    return values[0]


# -- groups -------------------------------------------------------------------

def cell(lib, path, name):
    found = lib.get_groups("cell", name)
    if not found:
        raise LibertyError(f"{path}: no cell {name}")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {name} given twice")
    return found[0]


def arc_group(lib, path, cell_name, related_pin, pin, group="timing"):
    """The one timing group (or internal_power group) of the arc
    related_pin -> pin of a cell."""
    c = cell(lib, path, cell_name)
    pins = c.get_groups("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{path}: cell {cell_name} has no pin {pin}")
    arcs = [g for g in pins[0].get_groups(group)
            if [text_of(v) for v in g.get_attributes("related_pin")] == [related_pin]]
    if len(arcs) != 1:
        raise LibertyError(f"{path}: cell {cell_name} has {len(arcs)} {group} groups of the arc "
                           f"{related_pin}->{pin}, not one")
    return arcs[0]


def table(lib, path, cell_name, related_pin, pin, kind, group="timing"):
    """(index_1, index_2, rows) of one 2-D table of the arc related_pin -> pin,
    in its timing group (or internal_power)."""
    tables = arc_group(lib, path, cell_name, related_pin, pin, group).get_groups(kind)
    if len(tables) != 1:
        raise LibertyError(f"{path}: cell {cell_name} arc {related_pin}->{pin} has no {kind} table")
    where = f"cell {cell_name} arc {related_pin}->{pin} {kind}"
    t = tables[0]
    lists = {}
    for name in ("index_1", "index_2", "values"):
        got = t.get_attributes(name)
        if len(got) != 1:
            raise LibertyError(f"{path}: {where} has no {name}" if not got else f"{path}: {where} has {name} twice")
        lists[name] = got[0] if isinstance(got[0], list) else [got[0]]
    if len(lists["index_1"]) != 1 or len(lists["index_2"]) != 1:
        raise LibertyError(f"{path}: {where}: an index is not one list")
    index_1 = numbers(path, f"{where} index_1", lists["index_1"][0])
    index_2 = numbers(path, f"{where} index_2", lists["index_2"][0])
    rows = [numbers(path, f"{where} values", r) for r in lists["values"]]
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"{path}: {where}: values are not {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, rows


def _around(index, v, name):
    """(k, t): v lies between index[k] and index[k + 1], a fraction t of the way."""
    if len(index) < 2 or any(not b > a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{name} {index} is not an increasing index of two points or more")
    if not index[0] <= v <= index[-1]:
        raise LibertyError(f"{name} {v:g} is outside the index {index[0]:g} .. {index[-1]:g}")
    k = min(sum(1 for x in index[1:-1] if x <= v), len(index) - 2)
    return k, (v - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, rows, x, y):
    """A Liberty table's value at (x, y): bilinear between the four index points
    around it.  A point outside either index is refused, not extrapolated."""
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"a table of {len(rows)} rows of {[len(r) for r in rows]} values "
                           f"is not {len(index_1)} rows of {len(index_2)}")
    i, u = _around(index_1, x, "index_1")
    j, w = _around(index_2, y, "index_2")
    return ((1 - u) * (1 - w) * rows[i][j] + (1 - u) * w * rows[i][j + 1]
            + u * (1 - w) * rows[i + 1][j] + u * w * rows[i + 1][j + 1])


def middle_delays(lib, path, cell_name, related_pin, pin, point):
    """cell_rise and cell_fall of an arc at index_1[point], index_2[point]:
    {"rise", "fall", "slew", "load"}."""
    got = {}
    for edge in ("rise", "fall"):
        index_1, index_2, rows = table(lib, path, cell_name, related_pin, pin, f"cell_{edge}")
        if len(index_1) <= point or len(index_2) <= point:
            raise LibertyError(f"{path}: cell {cell_name} arc {related_pin}->{pin} cell_{edge} "
                               f"has no index_1[{point}] and index_2[{point}]")
        at = (index_1[point], index_2[point])
        if got.setdefault("point", at) != at:
            raise LibertyError(f"{path}: cell {cell_name} arc {related_pin}->{pin}: cell_rise and cell_fall "
                               "have different middle points")
        got[edge] = rows[point][point]
    slew, load = got.pop("point")
    return {**got, "slew": slew, "load": load}


def leakage_when(lib, path, cell_name, when):
    """The leakage_power value of a cell in state `when` (e.g. "!A"), in the
    library's leakage_power_unit."""
    wanted = when.replace(" ", "")
    found = []
    for group in cell(lib, path, cell_name).get_groups("leakage_power"):
        states = [text_of(v).replace(" ", "") for v in group.get_attributes("when")]
        if states == [wanted]:
            found.append(group)
    if not found:
        raise LibertyError(f'{path}: cell {cell_name} has no leakage_power with when "{when}"')
    if len(found) > 1:
        raise LibertyError(f'{path}: cell {cell_name} has {len(found)} leakage_power groups with when "{when}"')
    where = f'cell {cell_name} when "{when}": leakage value'
    return number(path, where, attribute(found[0], "value", path, where))


def leakage_unit(lib, path):
    """The library's leakage_power_unit, e.g. "1nW"."""
    return text_of(attribute(lib, "leakage_power_unit", path, "the library"))


def unit_in_watts(unit):
    """Watts of one Liberty power unit such as "1nW" or "10pW"."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]?)W\s*", unit)
    if match is None or match.group(2) not in _UNIT_PREFIX:
        raise LibertyError(f"power unit {unit!r} is not understood")
    return float(match.group(1)) * _UNIT_PREFIX[match.group(2)]

