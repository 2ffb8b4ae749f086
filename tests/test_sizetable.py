"""Size tables: every missing or garbled field stops the load, naming file and field.

Each bad table is one edit of tests/cases/sizetable/ndl__case_1.toml, written
into tmp_path under the cell name it declares (the loader checks name ==
file stem).  The real tables in cells/*.toml are compared with what tomllib
reads from them, so their sizes are not repeated here.
"""

import tomllib
from pathlib import Path

import pytest

from nodomainleak.sizetable import FIELDS, SizeTableError, load

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "sizetable"
GOOD = (CASES / "ndl__case_1.toml").read_text()


def edited(tmp_path, old, new, name="ndl__case_1"):
    """A copy of the good case with one edit, saved as tmp_path/NAME.toml."""
    assert old in GOOD, old
    path = tmp_path / f"{name}.toml"
    path.write_text(GOOD.replace(old, new, 1))
    return path


def without_line(tmp_path, line):
    return edited(tmp_path, line + "\n", "")


def refused(path, field):
    """Load must fail with the file and the field in the message."""
    with pytest.raises(SizeTableError) as e:
        load(path)
    msg = str(e.value)
    assert str(path) in msg, msg
    assert field in msg, msg
    return msg


def test_good_case_loads(tmp_path):
    t = load(CASES / "ndl__case_1.toml")
    assert t["devices"]["nor_n"]["w"] == 650
    assert t["devices"]["nor_p"]["model"] == "sky130_fd_pr__pfet_01v8_hvt"


# -- missing fields -----------------------------------------------------------

SCALAR_LINES = {
    "name": 'name = "ndl__case_1"',
    "kit": 'kit = "sky130"',
    "topology": 'topology = "nor2_inv"',
    "function": 'function = "A | SLEEP"',
    "sites": "sites = 5",
}


@pytest.mark.parametrize("field", FIELDS)
def test_missing_top_level_field(tmp_path, field):
    if field in SCALAR_LINES:
        path = without_line(tmp_path, SCALAR_LINES[field])
    elif field == "pins":
        path = edited(tmp_path, GOOD[GOOD.index("[pins]"):GOOD.index("[devices.nor_n]")], "")
    else:  # devices: every [devices.*] table
        path = tmp_path / "ndl__case_1.toml"
        path.write_text(GOOD[:GOOD.index("[devices.nor_n]")])
    refused(path, f"'{field}'")


@pytest.mark.parametrize("pin_field", ["inputs", "outputs", "supplies"])
def test_missing_pins_field(tmp_path, pin_field):
    line = next(l for l in GOOD.splitlines() if l.startswith(f"{pin_field} = "))
    refused(without_line(tmp_path, line), f"pins.{pin_field}")


@pytest.mark.parametrize("dev_field", ["type", "w", "l", "fingers"])
def test_missing_device_field(tmp_path, dev_field):
    block = GOOD[GOOD.index("[devices.nor_n]"):GOOD.index("[devices.nor_p]")]
    line = next(l for l in block.splitlines() if l.startswith(f"{dev_field} = "))
    path = edited(tmp_path, block, block.replace(line + "\n", ""))
    refused(path, f"devices.nor_n.{dev_field}")


# -- garbled values -----------------------------------------------------------

def test_garbled_number(tmp_path):
    refused(edited(tmp_path, "w = 0.65", 'w = "wide"'), "devices.nor_n.w")


def test_width_off_grid(tmp_path):
    msg = refused(edited(tmp_path, "w = 0.65", "w = 0.4225"), "devices.nor_n.w")
    assert "0.005" in msg


@pytest.mark.parametrize("old, new, field", [
    ("w = 0.65", "w = true", "devices.nor_n.w"),
    ("l = 0.15", "l = false", "devices.nor_n.l"),
    ("fingers = 1", "fingers = true", "devices.nor_n.fingers"),
    ("sites = 5", "sites = true", "sites"),
], ids=["w", "l", "fingers", "sites"])
def test_boolean_for_a_number(tmp_path, old, new, field):
    refused(edited(tmp_path, old, new), field)


def test_zero_fingers(tmp_path):
    refused(edited(tmp_path, "fingers = 1", "fingers = 0"), "devices.nor_n.fingers")


def test_bad_device_type(tmp_path):
    refused(edited(tmp_path, 'type = "nfet"', 'type = "nfet_01v8"'), "devices.nor_n.type")


def test_wrong_kit(tmp_path):
    refused(edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"'), "kit")


def test_name_differs_from_file(tmp_path):
    path = edited(tmp_path, 'name = "ndl__case_1"', 'name = "ndl__case_2"')
    refused(path, "name")


def test_not_toml():
    path = CASES / "not_toml.toml"
    msg = refused(path, "TOML")
    assert "line 3" in msg  # the decoder's position of the SPICE line


def test_no_such_file(tmp_path):
    refused(tmp_path / "ndl__absent_1.toml", "no such size table")


# A table of the wrong shape: the docstring's "a missing or garbled one
# stops the build with the file and field named" holds for these too.
@pytest.mark.parametrize("old, new, field", [
    (GOOD[GOOD.index("[pins]"):GOOD.index("[devices.nor_n]")], 'pins = "A SLEEP X"\n\n', "pins"),
    ("[devices.nor_n]\n", "[devices]\nnor_n = 3\n[devices.nor_m]\n", "devices.nor_n"),
    ('type = "nfet"', 'type = ["nfet"]', "devices.nor_n.type"),
    ("w = 0.65", "w = nan", "devices.nor_n.w"),
    ("w = 0.65", "w = inf", "devices.nor_n.w"),
    ("w = 0.65", "w = -0.42", "devices.nor_n.w"),
    ('topology = "nor2_inv"', "topology = 3", "topology"),
], ids=["pins-a-string", "device-group-a-number", "type-a-list", "w-nan", "w-inf", "w-negative",
        "topology-a-number"])
def test_wrong_shape(tmp_path, old, new, field):
    refused(edited(tmp_path, old, new), field)


def test_devices_not_a_table(tmp_path):
    path = tmp_path / "ndl__case_1.toml"
    path.write_text(GOOD[:GOOD.index("[pins]")] + "devices = 3\n" + GOOD[GOOD.index("[pins]"):GOOD.index("[devices.nor_n]")])
    refused(path, "devices")


# -- the real tables ----------------------------------------------------------

# The kit's device names, written here rather than read from the loader, so
# a wrong name in the loader fails this test.
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}


def raw_nm(um):
    return round(um * 1000)


def test_real_tables_load_as_their_toml():
    """Every cells/*.toml loads to what tomllib reads from it, lengths in nm:
    the expected values come from the tables themselves, so a resize keeps
    this test passing and a loader bug fails it."""
    paths = sorted((ROOT / "cells").glob("*.toml"))
    assert paths, "no size table under cells/"
    for path in paths:
        raw = tomllib.loads(path.read_text())
        t = load(path)
        for f in ("name", "kit", "topology", "function", "sites", "pins"):
            assert t[f] == raw[f], f"{path.name}: loader's {f} {t[f]!r} differs from the TOML's {raw[f]!r}"
        assert sorted(t["devices"]) == sorted(raw["devices"]), \
            f"{path.name}: loader's device groups {sorted(t['devices'])} differ from the TOML's"
        for group, d in raw["devices"].items():
            want = {"type": d["type"], "model": MODELS[d["type"]], "w": raw_nm(d["w"]),
                    "l": raw_nm(d["l"]), "fingers": d["fingers"]}
            got = t["devices"][group]
            assert got == want, f"{path.name}: loader's devices.{group} {got} differ from the TOML's {want}"
            for f in ("w", "l", "fingers"):
                assert type(got[f]) is int, f"{path.name}: devices.{group}.{f} is {got[f]!r}, not an int"
