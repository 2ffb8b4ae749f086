"""Size tables: cells/NAME.toml, the single source of what a cell is.

A table names the cell, its topology (a template in nodomainleak.topologies),
its function, pins and supplies, its width in sites and the W, L and fingers
of each device group.  Every field is checked here; a missing or garbled one
stops the build with the file and field named.
"""

import math
import pathlib
import tomllib

KIT = "sky130"
FIELDS = ("name", "kit", "topology", "function", "sites", "pins", "devices")
PIN_FIELDS = ("inputs", "outputs", "supplies")
DEVICE_FIELDS = ("type", "w", "l", "fingers")
DEVICE_TYPES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}


class SizeTableError(ValueError):
    """A size table that can't describe a cell."""


def _um_to_nm(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise SizeTableError(f"{path}: {where} is {value!r}, not a positive number of um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 5:
        raise SizeTableError(f"{path}: {where} = {value} um is off the 0.005 um grid")
    return nm


def load(path):
    """Read and check one size table; lengths come back in nm."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeTableError(f"{path}: no such size table") from None
    except tomllib.TOMLDecodeError as e:
        raise SizeTableError(f"{path}: not TOML: {e}") from None
    for f in FIELDS:
        if f not in data:
            raise SizeTableError(f"{path}: field '{f}' is missing")
    for f in ("name", "kit", "topology", "function"):
        if not isinstance(data[f], str) or not data[f]:
            raise SizeTableError(f"{path}: {f} is {data[f]!r}, not a name")
    if data["kit"] != KIT:
        raise SizeTableError(f"{path}: kit '{data['kit']}' is not {KIT}, the only kit drawn here")
    if data["name"] != path.stem:
        raise SizeTableError(f"{path}: name '{data['name']}' differs from the file's name")
    if not isinstance(data["sites"], int) or isinstance(data["sites"], bool) or data["sites"] < 1:
        raise SizeTableError(f"{path}: sites is {data['sites']!r}, not a whole number of sites")
    pins = data["pins"]
    if not isinstance(pins, dict):
        raise SizeTableError(f"{path}: pins is {pins!r}, not a table of inputs, outputs and supplies")
    for f in PIN_FIELDS:
        if f not in pins:
            raise SizeTableError(f"{path}: field 'pins.{f}' is missing")
        if not isinstance(pins[f], list) or not all(isinstance(p, str) and p for p in pins[f]):
            raise SizeTableError(f"{path}: pins.{f} is not a list of pin names")
    devices = {}
    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise SizeTableError(f"{path}: devices is {data['devices']!r}, not a table of device groups")
    for group, d in data["devices"].items():
        if not isinstance(d, dict):
            raise SizeTableError(f"{path}: devices.{group} is {d!r}, not a table of type, w, l, fingers")
        for f in DEVICE_FIELDS:
            if f not in d:
                raise SizeTableError(f"{path}: field 'devices.{group}.{f}' is missing")
        if not isinstance(d["type"], str) or d["type"] not in DEVICE_TYPES:
            raise SizeTableError(f"{path}: devices.{group}.type '{d['type']}' is not nfet or pfet")
        if not isinstance(d["fingers"], int) or isinstance(d["fingers"], bool) or d["fingers"] < 1:
            raise SizeTableError(f"{path}: devices.{group}.fingers is {d['fingers']!r}")
        devices[group] = {
            "type": d["type"],
            "model": DEVICE_TYPES[d["type"]],
            "w": _um_to_nm(path, f"devices.{group}.w", d["w"]),
            "l": _um_to_nm(path, f"devices.{group}.l", d["l"]),
            "fingers": d["fingers"],
        }
    table = dict(data)
    table["devices"] = devices
    table["path"] = str(path)
    return table
