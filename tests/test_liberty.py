"""The Liberty writer (nodomainleak.views.liberty) on made-up measurement
files: tests/cases/char (README.md there; every number follows from the
formulas of its make_cases.py).  Each table, edge, arc and axis has its own
numbers, so a swapped edge, a transposed table or swapped capacitances show.
OpenSTA and Yosys reading the file are signoff's liberty check, not these."""

import hashlib
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from nodomainleak.char import measurements
from nodomainleak.char.kitlib import LibertyError
from nodomainleak.views import liberty

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "char"
CELLS_DIR = CASES / "cells"
LIMITS = ROOT / "signoff" / "nodomainleak.limits.toml"
TT = "tt_025C_1v80"
CELLS = ["ndl__charlo_1", "ndl__charhi_1"]
TABLES = {  # Liberty table -> (group, measurement table)
    "cell_rise": ("timing", "cell_rise"),
    "cell_fall": ("timing", "cell_fall"),
    "rise_transition": ("timing", "rise_transition"),
    "fall_transition": ("timing", "fall_transition"),
    "rise_power": ("internal_power", "rise_energy"),
    "fall_power": ("internal_power", "fall_energy"),
}


def write(tmp_path, char_dir=CASES, corner=TT, cells=CELLS):
    # the cases were measured on no netlist: the netlist check is made by
    # the tests under "the measured netlist" below
    return liberty.write_library(corner, cells, char_dir, tmp_path / "lib", CELLS_DIR, LIMITS,
                                 check_netlists=False)


def edited_cases(tmp_path, cell, edit):
    """A copy of the tt case files with one cell's file edited; its folder."""
    char = tmp_path / "char"
    shutil.copytree(CASES / TT, char / TT)
    path = char / TT / f"{cell}.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data, indent=1))  # NaN is written as the literal NaN
    return char


def case(cell):
    return measurements.load(CASES / TT / f"{cell}.json")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = write(tmp_path_factory.mktemp("lib"))
    return path, liberty.read(path), path.read_text()


def cell_group(lib, cell):
    (group,) = lib.children("cell", cell)
    return group


def numbers(text):
    return [float(v) for v in text.split(",")]


# -- missing and garbled input ------------------------------------------------

def refusal(tmp_path, **kw):
    with pytest.raises(liberty.LibraryError) as e:
        write(tmp_path, **kw)
    left = list((tmp_path / "lib").iterdir()) if (tmp_path / "lib").exists() else []
    assert left == [], f"files left behind after a refusal: {left}"
    return str(e.value)


def test_missing_arc_fails(tmp_path):
    char = edited_cases(tmp_path, "ndl__charlo_1", lambda d: d["arcs"].pop("SLEEP->X"))
    msg = refusal(tmp_path, char_dir=char)
    for part in ("ndl__charlo_1", TT, "arcs.SLEEP->X: missing", str(char / TT / "ndl__charlo_1.json")):
        assert part in msg, f"the refusal does not name {part!r}: {msg}"


@pytest.mark.parametrize("value, shown", [("0.3", "'0.3'"), (math.nan, "nan")], ids=["string", "nan"])
def test_garbled_number_fails(tmp_path, value, shown):
    def edit(d):
        d["arcs"]["A->X"]["fall_energy"][1][3] = value
    char = edited_cases(tmp_path, "ndl__charhi_1", edit)
    msg = refusal(tmp_path, char_dir=char)
    for part in ("ndl__charhi_1", TT, "arcs.A->X.fall_energy[1][3]", f"{shown} is not a finite number"):
        assert part in msg, f"the refusal does not name {part!r}: {msg}"


def test_missing_file_of_the_corner_fails(tmp_path):
    msg = refusal(tmp_path, corner="ss_100C_1v60")
    for part in ("ndl__charlo_1", "ss_100C_1v60", str(CASES / "ss_100C_1v60" / "ndl__charlo_1.json"),
                 "no such measurement file"):
        assert part in msg, f"the refusal does not name {part!r}: {msg}"


def test_corner_not_in_the_limits_fails(tmp_path):
    msg = refusal(tmp_path, corner="tt_999C_9v99")
    assert "corner tt_999C_9v99 is no [[corner]]" in msg and str(LIMITS) in msg, msg


@pytest.mark.parametrize("key, value", [("temp", 27), ("vdd", 1.6), ("process", "ss"), ("name", "ss_100C_1v60")])
def test_file_of_another_corner_fails(tmp_path, key, value):
    char = edited_cases(tmp_path, "ndl__charhi_1", lambda d: d["corner"].__setitem__(key, value))
    msg = refusal(tmp_path, char_dir=char)
    assert "ndl__charhi_1" in msg and TT in msg and f"corner.{key} is {value!r}" in msg, msg


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.__setitem__("cell", "ndl__charhi_2"), "cell is 'ndl__charhi_2', not 'ndl__charhi_1'"),
    (lambda d: d.__setitem__("function", "A & SLEEP"), "function 'A & SLEEP' is not the size table's 'A | SLEEP'"),
    (lambda d: d["supplies"].__setitem__("VPWR", 1.7), "VPWR is 1.7 V, the corner's vdd 1.8 V"),
    (lambda d: d["supplies"].__setitem__("LOWVDD", 1.2), "supplies ['LOWVDD', 'VGND', 'VNB', 'VPB', 'VPWR'] "
                                                         "are not the size table's"),
    (lambda d: d["thresholds_pct"].__setitem__("slew_low", 10), "are not the library's 50% delay and 20-80% slew"),
], ids=["cell", "function", "vpwr", "supplies", "thresholds"])
def test_file_of_another_cell_fails(tmp_path, edit, says):
    msg = refusal(tmp_path, char_dir=edited_cases(tmp_path, "ndl__charhi_1", edit))
    assert "ndl__charhi_1 at corner tt_025C_1v80" in msg and says in msg, msg


def test_failed_run_keeps_the_last_good_library_whole(tmp_path):
    good = write(tmp_path).read_text()
    char = edited_cases(tmp_path, "ndl__charlo_1", lambda d: d["arcs"].pop("A->X"))
    with pytest.raises(liberty.LibraryError):
        write(tmp_path, char_dir=char)
    assert [p.name for p in (tmp_path / "lib").iterdir()] == [f"nodomainleak__{TT}.lib"]
    assert (tmp_path / "lib" / f"nodomainleak__{TT}.lib").read_text() == good


def test_failed_write_leaves_no_temporary_file(tmp_path, monkeypatch):
    def refuse(src, dst):
        raise OSError("planted: rename refused")
    monkeypatch.setattr(liberty.os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        write(tmp_path)
    assert list((tmp_path / "lib").iterdir()) == []


def with_netlists(tmp_path, cells=CELLS):
    """A project root under tmp_path with build/extracted/CELL.spice of each
    case cell and a copy of the tt cases naming them (path and sha256)."""
    root = tmp_path / "root"
    (root / "build/extracted").mkdir(parents=True)
    char = root / "build/char"
    shutil.copytree(CASES / TT, char / TT)
    for cell in cells:
        netlist = root / "build/extracted" / f"{cell}.spice"
        netlist.write_text(f"* made-up netlist of the test case {cell}\n.subckt {cell} A SLEEP VGND VNB VPB VPWR X\n.ends\n")
        path = char / TT / f"{cell}.json"
        data = json.loads(path.read_text())
        data["netlist"] = {"path": f"build/extracted/{cell}.spice",
                           "sha256": hashlib.sha256(netlist.read_bytes()).hexdigest()}
        path.write_text(json.dumps(data, indent=1))
    return root, char


def test_cli_exit_status_and_message(tmp_path, capsys):
    root, char = with_netlists(tmp_path)
    out = tmp_path / "lib"
    out.mkdir()
    argv = ["--corner", "ss_100C_1v60", "--char", str(char), "--cells", str(CELLS_DIR),
            "--limits", str(LIMITS), "--out", str(out), "--root", str(root), *CELLS]
    assert liberty.main(argv) == 1
    err = capsys.readouterr().err
    assert "ndl__charlo_1 at corner ss_100C_1v60" in err and "no such measurement file" in err, err
    assert list(out.iterdir()) == []
    argv[1] = TT
    assert liberty.main(argv) == 0
    assert (out / f"nodomainleak__{TT}.lib").is_file()


# -- the measured netlist -----------------------------------------------------

def test_cli_checks_the_netlist_by_default(tmp_path, capsys, monkeypatch):
    """make lib's command line, run from a folder without the cases'
    netlists, refuses them (no option turns the check off)."""
    monkeypatch.chdir(tmp_path)
    argv = ["--corner", TT, "--char", str(CASES), "--cells", str(CELLS_DIR),
            "--limits", str(LIMITS), "--out", str(tmp_path / "lib"), *CELLS]
    assert liberty.main(argv) == 1, "make lib wrote a library from files whose netlist does not exist"
    err = capsys.readouterr().err
    for part in ("ndl__charlo_1 at corner tt_025C_1v80", str(CASES / TT / "ndl__charlo_1.json"),
                 "netlist.path", "no such netlist"):
        assert part in err, f"the refusal does not name {part!r}: {err}"
    assert not (tmp_path / "lib").exists() or list((tmp_path / "lib").iterdir()) == []


def test_missing_netlist_fails_by_default(tmp_path):
    with pytest.raises(liberty.LibraryError, match="no such netlist") as e:
        liberty.write_library(TT, CELLS, CASES, tmp_path / "lib", CELLS_DIR, LIMITS, root=tmp_path)
    assert str(CASES / TT / "ndl__charlo_1.json") in str(e.value) and "netlist.path" in str(e.value)
    assert not (tmp_path / "lib").exists() or list((tmp_path / "lib").iterdir()) == []


def test_changed_netlist_fails(tmp_path):
    root, char = with_netlists(tmp_path)
    good = liberty.write_library(TT, CELLS, char, tmp_path / "lib", CELLS_DIR, LIMITS, root=root)
    assert good.is_file()
    netlist = root / "build/extracted/ndl__charhi_1.spice"
    netlist.write_text(netlist.read_text().replace("A SLEEP", "A  SLEEP"))  # one byte more
    with pytest.raises(liberty.LibraryError) as e:
        liberty.write_library(TT, CELLS, char, tmp_path / "lib2", CELLS_DIR, LIMITS, root=root)
    msg = str(e.value)
    for part in ("ndl__charhi_1 at corner tt_025C_1v80", str(char / TT / "ndl__charhi_1.json"),
                 "netlist.sha256", "measured on another netlist"):
        assert part in msg, f"a measurement of a changed netlist was not refused naming {part!r}: {msg}"
    assert not (tmp_path / "lib2").exists() or list((tmp_path / "lib2").iterdir()) == []


# -- the mapping --------------------------------------------------------------

def _which(got, data, arc, want_name):
    """Name what a wrong table is: another of the arc's tables, or one transposed."""
    for key, entry in data["arcs"].items():
        for name in measurements.TABLES:
            if got == entry[name]:
                return f"the measurement's {key} {name}"
            if got == [list(c) for c in zip(*entry[name])]:
                return f"the measurement's {key} {name} transposed"
    return "none of the measurement's tables"


def test_arc_tables_are_the_measurements(written):
    path, lib, _ = written
    wrong = []
    for cell in CELLS:
        data = case(cell)
        for key, entry in data["arcs"].items():
            for kind, (group, name) in TABLES.items():
                index_1, index_2, rows = liberty.table_of(lib, path, cell, entry["related_pin"], "X", kind, group)
                if index_1 != data["slew_ns"] or index_2 != data["load_pf"]:
                    wrong.append(f"{cell} {key} {kind}: index_1 {index_1}, index_2 {index_2}; "
                                 f"the slews are {data['slew_ns']}, the loads {data['load_pf']}")
                if rows != entry[name]:
                    wrong.append(f"{cell} {key} {kind}: the Liberty table is {_which(rows, data, key, name)}, "
                                 f"not its {name}")
    assert not wrong, "\n".join(wrong)


def test_a_hand_number_of_each_table(written):
    """ndl__charlo_1 SLEEP->X at slew index 3, load index 1 (make_cases.py's
    formulas, k = 1, c = 0)."""
    path, lib, _ = written
    hand = {"cell_rise": 0.1 + 0.2 + 0.011 * 3 + 0.101 * 1,            # 0.434
            "cell_fall": 0.15 + 0.2 + 0.013 * 3 + 0.103 * 1,           # 0.492
            "rise_transition": 0.02 + 0.2 + 0.007 * 3 + 0.251 * 1,     # 0.492
            "fall_transition": 0.03 + 0.2 + 0.005 * 3 + 0.203 * 1,     # 0.448
            "rise_power": 0.004 + 0.001 + 0.0001 * 3 + 0.0021 * 1,     # 0.0074
            "fall_power": 0.003 + 0.001 + 0.0002 * 3 - 0.0011 * 1}     # 0.0035
    for kind, value in hand.items():
        _, _, rows = liberty.table_of(lib, path, "ndl__charlo_1", "SLEEP", "X", kind, TABLES[kind][0])
        assert rows[3][1] == pytest.approx(value, abs=1e-9), f"{kind}[3][1] is {rows[3][1]}, by hand {value}"


def test_timing_senses_are_the_arcs(written):
    _, lib, _ = written
    senses = {}
    for cell in CELLS:
        (x,) = cell_group(lib, cell).children("pin", "X")
        for t in x.children("timing"):
            senses[(cell, t.attrs["related_pin"])] = (t.attrs["timing_sense"], t.attrs["timing_type"])
    assert senses == {
        ("ndl__charlo_1", "A"): ("positive_unate", "combinational"),
        ("ndl__charlo_1", "SLEEP"): ("negative_unate", "combinational"),
        ("ndl__charhi_1", "A"): ("positive_unate", "combinational"),
        ("ndl__charhi_1", "SLEEP"): ("positive_unate", "combinational"),
    }


def test_input_pins_capacitance_and_power(written):
    _, lib, _ = written
    hand = {  # cell, pin: capacitance, rise, fall (pF); when; rise and fall energy at slew index 0 (pJ)
        ("ndl__charlo_1", "A"): (0.00164, 0.00171, 0.00157, "SLEEP", 0.0011, 0.0031),
        ("ndl__charlo_1", "SLEEP"): (0.001555, 0.00162, 0.00149, "!A", 0.0051, 0.0071),
        ("ndl__charhi_1", "A"): (0.00174, 0.00181, 0.00167, "SLEEP", 0.0013, 0.0033),
        ("ndl__charhi_1", "SLEEP"): (0.001555, 0.00172, 0.00139, "A", 0.0053, 0.0073),
    }
    wrong = []
    for (cell, pin), (cap, rise, fall, when, e_rise, e_fall) in hand.items():
        (p,) = cell_group(lib, cell).children("pin", pin)
        got = tuple(float(p.attrs[a]) for a in ("capacitance", "rise_capacitance", "fall_capacitance"))
        if got != pytest.approx((cap, rise, fall), abs=1e-12):
            wrong.append(f"{cell} {pin}: capacitance, rise, fall {got}, by hand {(cap, rise, fall)}")
        (power,) = p.children("internal_power")
        if power.attrs.get("when") != when:
            wrong.append(f"{cell} {pin}: internal_power when {power.attrs.get('when')!r}, not {when!r}")
        data = case(cell)
        for kind, edge, first in (("rise_power", "rise", e_rise), ("fall_power", "fall", e_fall)):
            (t,) = power.children(kind)
            values = numbers(t.complex["values"][0][0])
            if values != data["input_energy"][pin][edge] or values[0] != pytest.approx(first):
                wrong.append(f"{cell} {pin} {kind}: {values}, the input_energy {edge} is "
                             f"{data['input_energy'][pin][edge]}")
            if numbers(t.complex["index_1"][0][0]) != data["slew_ns"]:
                wrong.append(f"{cell} {pin} {kind}: index_1 is not the slews")
        if p.attrs["direction"] != "input" or p.attrs["max_transition"] != "1.5":
            wrong.append(f"{cell} {pin}: direction {p.attrs['direction']}, max_transition {p.attrs['max_transition']}")
    assert not wrong, "\n".join(wrong)


def test_isolation_cell_pins(written):
    _, lib, _ = written
    for cell in CELLS:
        group = cell_group(lib, cell)
        assert group.attrs.get("is_isolation_cell") == "true", cell
        (a,) = group.children("pin", "A")
        (sleep,) = group.children("pin", "SLEEP")
        assert a.attrs.get("isolation_cell_data_pin") == "true" and "isolation_cell_enable_pin" not in a.attrs
        assert sleep.attrs.get("isolation_cell_enable_pin") == "true" and "isolation_cell_data_pin" not in sleep.attrs


def test_leakage_is_each_state_and_their_mean(written):
    _, lib, _ = written
    hand = {  # make_cases.py's leakage, nW
        "ndl__charlo_1": ({"!A&!SLEEP": 0.25, "!A&SLEEP": 1.5, "A&!SLEEP": 3.25, "A&SLEEP": 11.0}, 4.0),
        "ndl__charhi_1": ({"!A&!SLEEP": 2.0, "!A&SLEEP": 3.0, "A&!SLEEP": 5.0, "A&SLEEP": 10.0}, 5.0),
    }
    for cell, (states, mean) in hand.items():
        group = cell_group(lib, cell)
        got = {g.attrs["when"]: float(g.attrs["value"]) for g in group.children("leakage_power")}
        assert len(group.children("leakage_power")) == 4
        assert got == states, f"{cell}: leakage by state {got}, by hand {states}"
        assert float(group.attrs["cell_leakage_power"]) == mean, \
            f"{cell}: cell_leakage_power {group.attrs['cell_leakage_power']}, the states' mean is {mean}"


def test_area_function_and_output_pin(written):
    _, lib, _ = written
    hand = {"ndl__charlo_1": (7.5072, "(A&!SLEEP)"),   # 6 sites x 0.46 x 2.72
            "ndl__charhi_1": (6.256, "(A|SLEEP)")}     # 5 sites
    for cell, (area, function) in hand.items():
        group = cell_group(lib, cell)
        assert float(group.attrs["area"]) == pytest.approx(area, abs=1e-9)
        (x,) = group.children("pin", "X")
        assert x.attrs["function"] == function
        assert x.attrs["direction"] == "output"
        assert x.attrs["power_down_function"] == "(!VPWR+VGND)"
        assert (x.attrs["related_power_pin"], x.attrs["related_ground_pin"]) == ("VPWR", "VGND")
        assert x.attrs["max_transition"] == "1.5"
        assert float(x.attrs["max_capacitance"]) == 0.1  # no case transition reaches 1.5 ns
        pg = {g.args[0]: g.attrs for g in group.children("pg_pin")}
        assert pg == {
            "VPWR": {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"},
            "VGND": {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"},
            "VPB": {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"},
            "VNB": {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"},
        }


def test_library_header(written):
    path, lib, text = written
    want = {
        "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm",
        "nom_process": "1", "nom_voltage": "1.8", "nom_temperature": "25",
        "default_max_transition": "1.5", "slew_derate_from_library": "1",
        "default_operating_conditions": TT,
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
    }
    assert {k: lib.attrs.get(k) for k in want} == want
    assert lib.args == [f"nodomainleak__{TT}"]
    assert lib.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert sorted(map(tuple, lib.complex["voltage_map"])) == \
        [("VGND", "0"), ("VNB", "0"), ("VPB", "1.8"), ("VPWR", "1.8")]
    (oc,) = lib.children("operating_conditions", TT)
    assert (oc.attrs["voltage"], oc.attrs["temperature"], oc.attrs["process"]) == ("1.8", "25", "1")
    head = text.split("*/")[0]
    assert "generated by nodomainleak.views.liberty" in head
    assert f"from {CASES / TT}/*.json" in head
    assert head.count("none (made-up test case)") == 2  # each file's netlist sha256


def test_numbers_have_seven_significant_digits():
    assert liberty.num(0.123456789) == "0.1234568"
    assert liberty.num(1234567.8) == "1234568"
    assert liberty.num(1.5) == "1.5"


# -- max_capacitance ----------------------------------------------------------
# loads 0.0005, 0.002, 0.00908, 0.03, 0.1 pF

def with_rows(*rows):
    """The charlo case with transition rows replaced: (arc, table, slew index, 5 values)."""
    data = case("ndl__charlo_1")
    for arc, table, i, values in rows:
        data["arcs"][arc][table][i] = list(values)
    return data


def test_max_capacitance_just_past_the_limit():
    data = with_rows(("A->X", "rise_transition", 2, [0.1, 0.5, 1.3, 1.5001, 1.6]))
    # 0.00908 + (1.5 - 1.3) / (1.5001 - 1.3) x (0.03 - 0.00908)
    assert liberty.max_capacitance(data) == pytest.approx(0.029989545, rel=1e-7)


def test_max_capacitance_just_under_the_limit_is_the_last_load():
    data = with_rows(("A->X", "fall_transition", 4, [0.1, 0.5, 1.3, 1.4999, 1.4999]),
                     ("SLEEP->X", "rise_transition", 0, [0.1, 0.5, 1.3, 1.4, 1.5]))
    assert liberty.max_capacitance(data) == 0.1


def test_max_capacitance_takes_the_first_crossing():
    data = with_rows(("SLEEP->X", "fall_transition", 1, [0.5, 1.7, 1.4, 1.3, 1.2]))
    # 0.0005 + (1.5 - 0.5) / (1.7 - 0.5) x (0.002 - 0.0005)
    assert liberty.max_capacitance(data) == pytest.approx(0.00175, rel=1e-9)


FAR = [0.1, 0.5, 1.0, 1.4, 1.6]      # crosses at 0.03 + 0.5 x 0.07 = 0.065
NEAR = [0.1, 0.5, 1.3, 1.7, 1.8]     # crosses at 0.00908 + 0.5 x 0.02092 = 0.01954


@pytest.mark.parametrize("a, sleep", [(NEAR, FAR), (FAR, NEAR)], ids=["A-least", "SLEEP-least"])
def test_max_capacitance_least_load_wins_in_either_order(a, sleep):
    data = with_rows(("A->X", "rise_transition", 3, a), ("SLEEP->X", "fall_transition", 1, sleep))
    assert liberty.max_capacitance(data) == pytest.approx(0.01954, rel=1e-9)


def test_max_capacitance_least_of_both_edges():
    data = with_rows(("A->X", "fall_transition", 0, FAR), ("A->X", "rise_transition", 4, NEAR))
    assert liberty.max_capacitance(data) == pytest.approx(0.01954, rel=1e-9)


def test_over_the_limit_at_the_first_load_fails(tmp_path):
    data = with_rows(("SLEEP->X", "rise_transition", 4, [1.51, 1.6, 1.7, 1.8, 1.9]))
    with pytest.raises(liberty.LibraryError, match=r"ndl__charlo_1 at corner tt_025C_1v80: SLEEP->X "
                                                   r"rise_transition at slew 1.5 ns is 1.51 ns, over 1.5 ns "
                                                   r"already at the first load 0.0005 pF"):
        liberty.max_capacitance(data)


def test_max_capacitance_written(tmp_path):
    def edit(d):
        d["arcs"]["SLEEP->X"]["fall_transition"][1] = NEAR
    path = write(tmp_path, char_dir=edited_cases(tmp_path, "ndl__charhi_1", edit))
    lib = liberty.read(path)
    (x,) = cell_group(lib, "ndl__charhi_1").children("pin", "X")
    assert x.attrs["max_capacitance"] == "0.01954"
    (x,) = cell_group(lib, "ndl__charlo_1").children("pin", "X")
    assert x.attrs["max_capacitance"] == "0.1"


# -- the reader ---------------------------------------------------------------

KIT_LIB = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_reader_on_the_kits_isolation_cell():
    """Middle points of sky130_fd_sc_hd__lpflow_inputiso0p_1, as printed in
    the kit's tt Liberty (7 x 7 tables: index_1[2] 0.0531329 ns,
    index_2[2] 0.0034855 pF)."""
    if not KIT_LIB.is_file():
        pytest.fail(f"{KIT_LIB}: the kit's Liberty is missing")
    text = KIT_LIB.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1")')
    end = text.index("    cell (", start + 10)
    lib = liberty.parse('library ("kit") {\n' + text[start:end] + "}\n", "kit cell")
    a = liberty.middle_delays(lib, "kit", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "A", "X")
    sleep = liberty.middle_delays(lib, "kit", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "SLEEP", "X")
    assert a == {"rise": 0.1201182, "fall": 0.1580019, "slew": 0.0531329, "load": 0.00348554}
    assert (sleep["rise"], sleep["fall"]) == (0.1899007, 0.1746691)


@pytest.mark.parametrize("text, match", [
    ('library ("x") { cell ("c") { area : 1 }', r"expected ';'"),
    ('library ("x") { cell ("c") { area : 1; }', r"expected '\}'"),
    ('cell ("c") { }', "0 library groups"),
])
def test_reader_refuses_garbled_text(text, match):
    with pytest.raises(LibertyError, match=match):
        liberty.parse(text)
