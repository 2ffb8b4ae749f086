"""Leakage figures of kit cells, read from a Liberty file as plain text.

The kit's Liberty (libs.ref/sky130_fd_sc_hd/lib/*.lib) gives per cell one
`leakage_power () { value : ...; when : "..."; }` group per input state, in
the library's `leakage_power_unit`.
"""

import math
import re
from pathlib import Path

_UNIT_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_GROUP_HEAD = re.compile(r"([A-Za-z_]\w*)\s*\(([^)]*)\)\s*\{")


class LibertyError(ValueError):
    """A figure the Liberty file does not give, or gives garbled."""


def _group_end(text, start):
    """Index just past the "}" closing the group whose "{" is at start."""
    depth, i, quoted = 0, start, False
    while i < len(text):
        c = text[i]
        if c == '"':
            quoted = not quoted
        elif not quoted and c == "{":
            depth += 1
        elif not quoted and c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise LibertyError(f"group at offset {start} is not closed")


def _child_groups(body, kind):
    """Bodies of the direct child groups named kind (e.g. leakage_power)."""
    i = 0
    while True:
        head = _GROUP_HEAD.search(body, i)
        if head is None:
            return
        end = _group_end(body, head.end() - 1)
        if head.group(1) == kind:
            yield body[head.end():end - 1]
        i = end


def _cell_body(text, lib_path, cell):
    head = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if head is None:
        raise LibertyError(f"{lib_path}: no cell {cell}")
    return text[head.end():_group_end(text, head.end() - 1) - 1]


def _attribute(body, name):
    match = re.search(r"\b" + name + r'\s*:\s*("[^"]*"|[^;]*);', body)
    return None if match is None else match.group(1).strip().strip('"')


def leakage_when(lib_path, cell, when):
    """The leakage_power value of cell in state when (e.g. "!A"), in the
    library's leakage_power_unit."""
    text = Path(lib_path).read_text()
    wanted = when.replace(" ", "")
    found = []
    for group in _child_groups(_cell_body(text, lib_path, cell), "leakage_power"):
        state = _attribute(group, "when")
        if state is not None and state.replace(" ", "") == wanted:
            found.append(_attribute(group, "value"))
    if not found:
        raise LibertyError(f"{lib_path}: cell {cell} has no leakage_power "
                           f'with when "{when}"')
    if len(found) > 1:
        raise LibertyError(f"{lib_path}: cell {cell} has {len(found)} "
                           f'leakage_power groups with when "{when}"')
    try:
        value = float(found[0])
    except (TypeError, ValueError):
        raise LibertyError(f'{lib_path}: cell {cell} when "{when}": leakage '
                           f"value {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f'{lib_path}: cell {cell} when "{when}": leakage '
                           f"value {found[0]!r} is not finite")
    return value


def leakage_unit(lib_path):
    """The library's leakage_power_unit, e.g. "1nW"."""
    text = Path(lib_path).read_text()
    unit = _attribute(text, "leakage_power_unit")  # a library attribute
    if unit is None:
        raise LibertyError(f"{lib_path}: no leakage_power_unit")
    return unit


def unit_in_watts(unit):
    """Watts of one Liberty power unit such as "1nW" or "10pW"."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]?)W\s*", unit)
    if match is None or match.group(2) not in _UNIT_PREFIX:
        raise LibertyError(f"power unit {unit!r} is not understood")
    return float(match.group(1)) * _UNIT_PREFIX[match.group(2)]

