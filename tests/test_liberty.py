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

from nodomainleak import libertyfile
from nodomainleak.char import measurements
from nodomainleak.libertyfile import LibertyError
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
    return path, libertyfile.read(path), path.read_text()


def cell_group(lib, cell):
    (group,) = lib.get_groups("cell", cell)
    return group


def attrs(group):
    """A group's simple attributes as the file spells them (quotes gone)."""
    return {a.name: libertyfile.text_of(a.value) for a in group.attributes if not isinstance(a.value, list)}


def complex_attr(group, name):
    """Every complex attribute `name (a, b);` of a group, as lists of text."""
    return [[libertyfile.text_of(v) for v in value] for value in group.get_attributes(name)]


def numbers(value):
    return libertyfile.numbers("test", "values", value)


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
    (lambda d: d["supplies"].__setitem__("VPB", 1.7), "VPB is 1.7 V, the corner's vdd 1.8 V"),
    (lambda d: d["supplies"].__setitem__("VNB", 0.1), "VNB is 0.1 V, not 0 V"),
    (lambda d: d["supplies"].__setitem__("VGND", -0.1), "VGND is -0.1 V, not 0 V"),
    (lambda d: d["supplies"].__setitem__("LOWVDD", 1.2), "supplies ['LOWVDD', 'VGND', 'VNB', 'VPB', 'VPWR'] "
                                                         "are not the size table's"),
    (lambda d: d["thresholds_pct"].__setitem__("slew_low", 10), "are not the library's 50% delay and 20-80% slew"),
], ids=["cell", "function", "vpwr", "vpb", "vnb", "vgnd", "supplies", "thresholds"])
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


def _rows(lib, path, cell, related_pin, kind, group):
    """index_1, index_2 and the value rows of a table as written, whatever
    their shape (libertyfile.table refuses a shape its index does not give)."""
    (t,) = libertyfile.arc_group(lib, path, cell, related_pin, "X", group).get_groups(kind)
    lists = {n: t.get_attributes(n)[0] for n in ("index_1", "index_2", "values")}
    index_1, index_2 = (libertyfile.numbers(path, n, lists[n][0]) for n in ("index_1", "index_2"))
    return index_1, index_2, [libertyfile.numbers(path, "values", r) for r in lists["values"]]


def test_arc_tables_are_the_measurements(written):
    path, lib, _ = written
    wrong = []
    for cell in CELLS:
        data = case(cell)
        for key, entry in data["arcs"].items():
            for kind, (group, name) in TABLES.items():
                index_1, index_2, rows = _rows(lib, path, cell, entry["related_pin"], kind, group)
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
            "rise_transition": 0.02 + 0.2 + 0.007 * 3 + 0.121 * 1,     # 0.362
            "fall_transition": 0.03 + 0.2 + 0.005 * 3 + 0.093 * 1,     # 0.338
            "rise_power": 0.004 + 0.001 + 0.0001 * 3 + 0.0021 * 1,     # 0.0074
            "fall_power": 0.003 + 0.001 + 0.0002 * 3 - 0.0011 * 1}     # 0.0035
    for kind, value in hand.items():
        _, _, rows = libertyfile.table(lib, path, "ndl__charlo_1", "SLEEP", "X", kind, TABLES[kind][0])
        assert rows[3][1] == pytest.approx(value, abs=1e-9), f"{kind}[3][1] is {rows[3][1]}, by hand {value}"


def test_timing_senses_are_the_arcs(written):
    _, lib, _ = written
    senses = {}
    for cell in CELLS:
        (x,) = cell_group(lib, cell).get_groups("pin", "X")
        for t in x.get_groups("timing"):
            a = attrs(t)
            senses[(cell, a["related_pin"])] = (a["timing_sense"], a["timing_type"])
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
        (p,) = cell_group(lib, cell).get_groups("pin", pin)
        got = tuple(float(attrs(p)[a]) for a in ("capacitance", "rise_capacitance", "fall_capacitance"))
        if got != pytest.approx((cap, rise, fall), abs=1e-12):
            wrong.append(f"{cell} {pin}: capacitance, rise, fall {got}, by hand {(cap, rise, fall)}")
        (power,) = p.get_groups("internal_power")
        if attrs(power).get("when") != when:
            wrong.append(f"{cell} {pin}: internal_power when {attrs(power).get('when')!r}, not {when!r}")
        data = case(cell)
        for kind, edge, first in (("rise_power", "rise", e_rise), ("fall_power", "fall", e_fall)):
            (t,) = power.get_groups(kind)
            (values,) = [numbers(v) for v in t.get_attributes("values")[0]]
            if values != data["input_energy"][pin][edge] or values[0] != pytest.approx(first):
                wrong.append(f"{cell} {pin} {kind}: {values}, the input_energy {edge} is "
                             f"{data['input_energy'][pin][edge]}")
            if numbers(t.get_attributes("index_1")[0][0]) != data["slew_ns"]:
                wrong.append(f"{cell} {pin} {kind}: index_1 is not the slews")
        if attrs(p)["direction"] != "input" or attrs(p)["max_transition"] != "1.5":
            wrong.append(f"{cell} {pin}: direction {attrs(p)['direction']}, max_transition {attrs(p)['max_transition']}")
    assert not wrong, "\n".join(wrong)


def test_isolation_cell_pins(written):
    _, lib, _ = written
    for cell in CELLS:
        group = cell_group(lib, cell)
        assert attrs(group).get("is_isolation_cell") == "true", cell
        (a,) = [attrs(g) for g in group.get_groups("pin", "A")]
        (sleep,) = [attrs(g) for g in group.get_groups("pin", "SLEEP")]
        assert a.get("isolation_cell_data_pin") == "true" and "isolation_cell_enable_pin" not in a
        assert sleep.get("isolation_cell_enable_pin") == "true" and "isolation_cell_data_pin" not in sleep


def test_leakage_is_each_state_and_their_mean(written):
    _, lib, _ = written
    hand = {  # make_cases.py's leakage, nW
        "ndl__charlo_1": ({"!A&!SLEEP": 0.25, "!A&SLEEP": 1.5, "A&!SLEEP": 3.25, "A&SLEEP": 11.0}, 4.0),
        "ndl__charhi_1": ({"!A&!SLEEP": 2.0, "!A&SLEEP": 3.0, "A&!SLEEP": 5.0, "A&SLEEP": 10.0}, 5.0),
    }
    for cell, (states, mean) in hand.items():
        group = cell_group(lib, cell)
        got = {attrs(g)["when"]: float(attrs(g)["value"]) for g in group.get_groups("leakage_power")}
        assert len(group.get_groups("leakage_power")) == 4
        assert got == states, f"{cell}: leakage by state {got}, by hand {states}"
        assert float(attrs(group)["cell_leakage_power"]) == mean, \
            f"{cell}: cell_leakage_power {attrs(group)['cell_leakage_power']}, the states' mean is {mean}"


def test_area_function_and_output_pin(written):
    _, lib, _ = written
    hand = {"ndl__charlo_1": (7.5072, "(A&!SLEEP)"),   # 6 sites x 0.46 x 2.72
            "ndl__charhi_1": (6.256, "(A|SLEEP)")}     # 5 sites
    for cell, (area, function) in hand.items():
        group = cell_group(lib, cell)
        assert float(attrs(group)["area"]) == pytest.approx(area, abs=1e-9)
        (x,) = [attrs(g) for g in group.get_groups("pin", "X")]
        assert x["function"] == function
        assert x["direction"] == "output"
        assert x["power_down_function"] == "(!VPWR+VGND)"
        assert (x["related_power_pin"], x["related_ground_pin"]) == ("VPWR", "VGND")
        assert x["max_transition"] == "1.5"
        assert float(x["max_capacitance"]) == 0.1  # no case transition reaches 1.5 ns
        pg = {libertyfile.text_of(g.args[0]): attrs(g) for g in group.get_groups("pg_pin")}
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
    assert {k: attrs(lib).get(k) for k in want} == want
    assert [libertyfile.text_of(a) for a in lib.args] == [f"nodomainleak__{TT}"]
    assert complex_attr(lib, "capacitive_load_unit") == [["1", "pf"]]
    assert sorted(map(tuple, complex_attr(lib, "voltage_map"))) == \
        [("VGND", "0"), ("VNB", "0"), ("VPB", "1.8"), ("VPWR", "1.8")]
    (oc,) = [attrs(g) for g in lib.get_groups("operating_conditions", TT)]
    assert (oc["voltage"], oc["temperature"], oc["process"]) == ("1.8", "25", "1")
    head = text.split("*/")[0]
    assert "generated by nodomainleak.views.liberty" in head
    assert f"from {CASES / TT}/*.json" in head
    assert head.count("none (made-up test case)") == 2  # each file's netlist sha256


def test_numbers_have_seven_significant_digits():
    assert liberty.num(0.123456789) == "0.1234568"
    assert liberty.num(1234567.8) == "1234568"
    assert liberty.num(1.5) == "1.5"


# -- max_capacitance ----------------------------------------------------------
# loads 0.0005, 0.001, 0.002, 0.005, 0.00908, 0.015, 0.03, 0.06, 0.1 pF

def with_rows(*rows):
    """The charlo case with transition rows replaced: (arc, table, slew index, 9 values)."""
    data = case("ndl__charlo_1")
    for arc, table, i, values in rows:
        data["arcs"][arc][table][i] = list(values)
    return data


def test_max_capacitance_just_past_the_limit():
    data = with_rows(("A->X", "rise_transition", 2, [0.1, 0.2, 0.3, 0.4, 0.5, 1.3, 1.5001, 1.6, 1.7]))
    # 0.015 + (1.5 - 1.3) / (1.5001 - 1.3) x (0.03 - 0.015)
    assert liberty.max_capacitance(data) == pytest.approx(0.029992504, rel=1e-7)


def test_max_capacitance_just_under_the_limit_is_the_last_load():
    data = with_rows(("A->X", "fall_transition", 4, [0.1, 0.2, 0.3, 0.4, 0.5, 1.3, 1.4, 1.4999, 1.4999]),
                     ("SLEEP->X", "rise_transition", 0, [0.1, 0.2, 0.3, 0.4, 0.5, 1.3, 1.4, 1.45, 1.5]))
    assert liberty.max_capacitance(data) == 0.1


def test_max_capacitance_takes_the_first_crossing():
    data = with_rows(("SLEEP->X", "fall_transition", 1, [0.5, 1.7, 1.4, 1.3, 1.2, 1.2, 1.2, 1.2, 1.2]))
    # 0.0005 + (1.5 - 0.5) / (1.7 - 0.5) x (0.001 - 0.0005)
    assert liberty.max_capacitance(data) == pytest.approx(0.000916667, rel=1e-6)


FAR = [0.1, 0.2, 0.3, 0.4, 0.5, 0.8, 1.0, 1.4, 1.6]      # crosses at 0.06 + 0.5 x 0.04 = 0.08
NEAR = [0.1, 0.2, 0.3, 0.4, 0.5, 1.3, 1.7, 1.8, 1.9]     # crosses at 0.015 + 0.5 x 0.015 = 0.0225


@pytest.mark.parametrize("a, sleep", [(NEAR, FAR), (FAR, NEAR)], ids=["A-least", "SLEEP-least"])
def test_max_capacitance_least_load_wins_in_either_order(a, sleep):
    data = with_rows(("A->X", "rise_transition", 3, a), ("SLEEP->X", "fall_transition", 1, sleep))
    assert liberty.max_capacitance(data) == pytest.approx(0.0225, rel=1e-9)


def test_max_capacitance_least_of_both_edges():
    data = with_rows(("A->X", "fall_transition", 0, FAR), ("A->X", "rise_transition", 4, NEAR))
    assert liberty.max_capacitance(data) == pytest.approx(0.0225, rel=1e-9)


def test_over_the_limit_at_the_first_load_fails(tmp_path):
    data = with_rows(("SLEEP->X", "rise_transition", 4, [1.51, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3]))
    with pytest.raises(liberty.LibraryError, match=r"ndl__charlo_1 at corner tt_025C_1v80: SLEEP->X "
                                                   r"rise_transition at slew 0.1225 ns is 1.51 ns, over 1.5 ns "
                                                   r"already at the first load 0.0005 pF"):
        liberty.max_capacitance(data)


def test_max_capacitance_written(tmp_path):
    def edit(d):
        d["arcs"]["SLEEP->X"]["fall_transition"][1] = NEAR
    path = write(tmp_path, char_dir=edited_cases(tmp_path, "ndl__charhi_1", edit))
    lib = libertyfile.read(path)
    (x,) = cell_group(lib, "ndl__charhi_1").get_groups("pin", "X")
    assert attrs(x)["max_capacitance"] == "0.0225"
    (x,) = cell_group(lib, "ndl__charlo_1").get_groups("pin", "X")
    assert attrs(x)["max_capacitance"] == "0.1"


# -- reading back (make lib) ----------------------------------------------------

def loaded_cases(char_dir=CASES):
    corner = liberty.corner_of(TT, LIMITS)
    return [liberty.load_cell(c, corner, char_dir, CELLS_DIR, check_netlists=False) for c in CELLS]


def test_read_back_of_the_written_library_passes(written):
    path, _, _ = written
    liberty.read_back(path, loaded_cases())


def edited_copy(path, tmp_path, old, new):
    text = path.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in the written Liberty"
    copy = tmp_path / "edited.lib"
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_read_back_finds_a_changed_table_value(written, tmp_path):
    """The first cell_rise row of ndl__charlo_1 A->X, its first value 0.1 ns
    (make_cases.py) written as 0.1000001."""
    path, lib, _ = written
    _, _, rows = libertyfile.table(lib, path, "ndl__charlo_1", "A", "X", "cell_rise")
    first = liberty.num(rows[0][0])
    copy = edited_copy(path, tmp_path, f'values("{first}, ', f'values("{first}0001, ')
    with pytest.raises(liberty.LibraryError, match=r"ndl__charlo_1 A->X cell_rise: .* not the measured cell_rise"):
        liberty.read_back(copy, loaded_cases())


def test_read_back_finds_a_changed_leakage_state(written, tmp_path):
    path, _, _ = written
    copy = edited_copy(path, tmp_path, 'when : "!A&SLEEP";\n            value : 1.5;',
                       'when : "!A&SLEEP";\n            value : 1.51;')
    with pytest.raises(liberty.LibraryError, match=r'ndl__charlo_1 leakage_power when "!A&SLEEP": 1.51, '
                                                   r"not the measured 1.5"):
        liberty.read_back(copy, loaded_cases())


def test_read_back_finds_a_changed_mean(written, tmp_path):
    path, _, _ = written
    copy = edited_copy(path, tmp_path, "cell_leakage_power : 4;", "cell_leakage_power : 4.5;")
    with pytest.raises(liberty.LibraryError, match=r"ndl__charlo_1 cell_leakage_power: 4.5, not the states' mean 4"):
        liberty.read_back(copy, loaded_cases())


def test_read_back_of_garbled_or_missing_text_fails(written, tmp_path):
    path, _, _ = written
    cut = tmp_path / "cut.lib"
    cut.write_text(path.read_text()[:-200])
    with pytest.raises(LibertyError, match="not Liberty"):
        liberty.read_back(cut, loaded_cases())
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty.read_back(tmp_path / "none.lib", loaded_cases())


def test_cli_fails_when_the_read_back_differs(tmp_path, capsys, monkeypatch):
    """A writer that transposes every 2-D table (monkeypatched here, in this
    test only) passes write_library; the command line's read-back refuses it."""
    root, char = with_netlists(tmp_path)
    argv = ["--corner", TT, "--char", str(char), "--out", str(tmp_path / "lib"),
            "--cells", str(CELLS_DIR), "--limits", str(LIMITS), "--root", str(root), *CELLS]
    table = liberty._table
    monkeypatch.setattr(liberty, "_table", lambda kind, template, i1, i2, rows, pad:
                        table(kind, template, i1, i2, [list(c) for c in zip(*rows)], pad))
    assert liberty.main(argv) == 1
    err = capsys.readouterr().err
    # the tables are 15 x 9: transposed, their shape is already wrong
    assert "cell ndl__charlo_1 arc A->X cell_rise: values are not 15 rows of 9" in err, err


# -- level shifters: LOWVDD, isolation and level-shifter attributes -------------

ALL = CELLS + ["ndl__charls_1", "ndl__charlsen_1"]


@pytest.fixture(scope="module")
def written_all(tmp_path_factory):
    path = liberty.write_library(TT, ALL, CASES, tmp_path_factory.mktemp("lib_all") / "lib", CELLS_DIR, LIMITS,
                                 check_netlists=False)
    return path, libertyfile.read(path), path.read_text()


# by hand, per cell: the cell's attributes, then each pin's (values as the
# file spells them, quotes gone); "-" marks an attribute the group must not have
ROLE_CELL = {
    "ndl__charlo_1": {"is_isolation_cell": "true", "is_level_shifter": "-", "level_shifter_type": "-",
                      "input_voltage_range": "-", "output_voltage_range": "-"},
    "ndl__charhi_1": {"is_isolation_cell": "true", "is_level_shifter": "-", "level_shifter_type": "-",
                      "input_voltage_range": "-", "output_voltage_range": "-"},
    "ndl__charls_1": {"is_isolation_cell": "-", "is_level_shifter": "true", "level_shifter_type": "LH",
                      "input_voltage_range": ["1.08", "1.32"], "output_voltage_range": ["1.6", "1.95"]},
    "ndl__charlsen_1": {"is_isolation_cell": "true", "is_level_shifter": "true", "level_shifter_type": "LH",
                        "input_voltage_range": ["1.08", "1.32"], "output_voltage_range": ["1.6", "1.95"]},
}
P = ("related_power_pin", "related_ground_pin", "isolation_cell_enable_pin", "isolation_cell_data_pin",
     "level_shifter_data_pin", "level_shifter_enable_pin", "input_signal_level", "power_down_function")


def pin_row(*values):
    return dict(zip(P, values))


ROLE_PINS = {
    "ndl__charlo_1": {
        "A": pin_row("VPWR", "VGND", "-", "true", "-", "-", "-", "-"),
        "SLEEP": pin_row("VPWR", "VGND", "true", "-", "-", "-", "-", "-"),
        "X": pin_row("VPWR", "VGND", "-", "-", "-", "-", "-", "(!VPWR+VGND)"),
    },
    "ndl__charhi_1": {
        "A": pin_row("VPWR", "VGND", "-", "true", "-", "-", "-", "-"),
        "SLEEP": pin_row("VPWR", "VGND", "true", "-", "-", "-", "-", "-"),
        "X": pin_row("VPWR", "VGND", "-", "-", "-", "-", "-", "(!VPWR+VGND)"),
    },
    "ndl__charls_1": {
        "A": pin_row("LOWVDD", "VGND", "-", "-", "true", "-", "LOWVDD", "-"),
        # LOWVDD off leaves X undriven in every state
        "X": pin_row("VPWR", "VGND", "-", "-", "-", "-", "-", "(!VPWR+!LOWVDD+VGND)"),
    },
    "ndl__charlsen_1": {
        "A": pin_row("LOWVDD", "VGND", "-", "true", "true", "-", "LOWVDD", "-"),
        "EN": pin_row("VPWR", "VGND", "true", "-", "-", "true", "-", "-"),
        # EN = 0 holds X at 0 with LOWVDD off; EN = 1 leaves it undriven
        "X": pin_row("VPWR", "VGND", "-", "-", "-", "-", "-", "(!VPWR+VGND+(!LOWVDD&EN))"),
    },
}


def _read(group, name):
    values = group.get_attributes(name)
    if not values:
        return "-"
    (value,) = values
    return [libertyfile.text_of(v) for v in value] if isinstance(value, list) else libertyfile.text_of(value)


@pytest.mark.parametrize("cell", ALL)
def test_isolation_and_level_shifter_attributes(written_all, cell):
    _, lib, _ = written_all
    group = cell_group(lib, cell)
    wrong = [f"{cell} {name}: {_read(group, name)!r}, by hand {want!r}"
             for name, want in ROLE_CELL[cell].items() if _read(group, name) != want]
    for pin, row in ROLE_PINS[cell].items():
        (p,) = group.get_groups("pin", pin)
        wrong += [f"{cell} pin {pin} {name}: {_read(p, name)!r}, by hand {want!r}"
                  for name, want in row.items() if _read(p, name) != want]
    assert not wrong, "\n".join(wrong)


def test_lowvdd_pg_pin_and_voltage_map(written_all):
    _, lib, _ = written_all
    assert sorted(map(tuple, complex_attr(lib, "voltage_map"))) == \
        [("LOWVDD", "1.2"), ("VGND", "0"), ("VNB", "0"), ("VPB", "1.8"), ("VPWR", "1.8")]
    for cell in ALL:
        pg = {libertyfile.text_of(g.args[0]): attrs(g) for g in cell_group(lib, cell).get_groups("pg_pin")}
        kinds = {name: a["pg_type"] for name, a in pg.items()}
        want = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        if cell in ("ndl__charls_1", "ndl__charlsen_1"):
            want["LOWVDD"] = "primary_power"
            assert pg["LOWVDD"] == {"pg_type": "primary_power", "voltage_name": "LOWVDD"}
        assert kinds == want, f"{cell}: pg_types {kinds}"


def test_shifter_library_is_read_back(written_all):
    path, _, _ = written_all
    corner = liberty.corner_of(TT, LIMITS)
    liberty.read_back(path, [liberty.load_cell(c, corner, CASES, CELLS_DIR, check_netlists=False) for c in ALL])


@pytest.mark.parametrize("old, new, says", [
    ('input_signal_level : "LOWVDD";', 'input_signal_level : "VPWR";',
     "ndl__charls_1 pin A input_signal_level: 'VPWR', not 'LOWVDD'"),
    ("level_shifter_type : LH;", "level_shifter_type : HL;", "cell ndl__charls_1 level_shifter_type: 'HL', not 'LH'"),
    ('power_down_function : "(!VPWR+VGND+(!LOWVDD&EN))";', 'power_down_function : "(!VPWR+!LOWVDD+VGND)";',
     "ndl__charlsen_1 pin X power_down_function: '(!VPWR+!LOWVDD+VGND)', not '(!VPWR+VGND+(!LOWVDD&EN))'"),
    ("input_voltage_range (1.08, 1.32);", "input_voltage_range (1.08, 1.33);",
     "cell ndl__charls_1 input_voltage_range: (1.08, 1.33), not (1.08, 1.32)"),
    ("level_shifter_enable_pin : true;", "", "ndl__charlsen_1 pin EN level_shifter_enable_pin: missing, not 'true'"),
    ('related_power_pin : "LOWVDD";', 'related_power_pin : "VPWR";',
     "ndl__charls_1 pin A related_power_pin: 'VPWR', not 'LOWVDD'"),
    ('voltage_map ("LOWVDD", 1.2);', 'voltage_map ("LOWVDD", 1.8);', "voltage_map LOWVDD: 1.8, the file of ndl__charls_1"),
    ('pg_pin ("LOWVDD") {\n            pg_type : "primary_power";', 'pg_pin ("LOWVDD") {\n            pg_type : "backup_power";',
     "ndl__charls_1 pg_pin LOWVDD pg_type ['backup_power'], not 'primary_power'"),
    ("        is_isolation_cell : true;\n        pg_pin", "        pg_pin",
     "no such edit"),  # placeholder replaced below
], ids=["signal-level", "type", "power-down", "range", "enable-pin", "related-power", "voltage-map", "pg-type",
        "isolation-on-a-plain-shifter"])
def test_read_back_finds_a_wrong_attribute(written_all, tmp_path, old, new, says):
    """One attribute of the first shifter that has it, changed in a copy of
    the written library: the read-back names it."""
    path, _, text = written_all
    if says == "no such edit":
        # a plain shifter given is_isolation_cell, which only the enable shifter has
        old = "        is_level_shifter : true;\n        level_shifter_type : LH;\n        input_voltage_range (1.08, 1.32);\n        output_voltage_range (1.6, 1.95);\n        pg_pin"
        new = "        is_isolation_cell : true;\n" + old
        says = "cell ndl__charls_1 has is_isolation_cell 'true', which it must not have"
        start = text.index('cell ("ndl__charls_1")')
        copy = tmp_path / "edited.lib"
        copy.write_text(text[:start] + text[start:].replace(old, new, 1))
    else:
        copy = edited_copy(path, tmp_path, old, new)
    corner = liberty.corner_of(TT, LIMITS)
    cells = [liberty.load_cell(c, corner, CASES, CELLS_DIR, check_netlists=False) for c in ALL]
    with pytest.raises(liberty.LibraryError) as e:
        liberty.read_back(copy, cells)
    assert says in str(e.value), str(e.value)


def test_lowvdd_of_another_level_fails(tmp_path):
    char = edited_cases(tmp_path, "ndl__charls_1", lambda d: d["supplies"].__setitem__("LOWVDD", 1.3))
    with pytest.raises(liberty.LibraryError) as e:
        write(tmp_path, char_dir=char, cells=ALL)
    assert "ndl__charls_1 at corner tt_025C_1v80: LOWVDD is 1.3 V, the corner's lowvdd 1.2 V" in str(e.value), str(e.value)


@pytest.mark.parametrize("cell, pin, volts, supply", [
    ("ndl__charls_1", "A", 1.8, "LOWVDD"), ("ndl__charlsen_1", "EN", 1.2, "VPWR"), ("ndl__charlo_1", "A", 1.2, "VPWR")],
    ids=["shifter-a-at-vdd", "enable-at-lowvdd", "clamp-at-lowvdd"])
def test_input_swung_to_another_supply_fails(tmp_path, cell, pin, volts, supply):
    char = edited_cases(tmp_path, cell, lambda d: d["input_levels"].__setitem__(pin, volts))
    with pytest.raises(liberty.LibraryError) as e:
        write(tmp_path, char_dir=char, cells=ALL)
    assert f"{cell} at corner tt_025C_1v80: input {pin} swung to {volts:g} V, its related power pin {supply}" \
        in str(e.value), str(e.value)


def limits_with_lowvdd(tmp_path, lowvdd):
    text = LIMITS.read_text().replace("params = {lowvdd = 1.20}", f"params = {{lowvdd = {lowvdd}}}")
    assert f"lowvdd = {lowvdd}" in text
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("lowvdd, ok", [(1.32, True), (1.3201, False), (1.08, True), (1.0799, False)],
                         ids=["top", "just-above", "bottom", "just-below"])
def test_corner_lowvdd_must_lie_in_the_input_voltage_range(tmp_path, lowvdd, ok):
    limits = limits_with_lowvdd(tmp_path, lowvdd)

    def edit(d):
        d["supplies"]["LOWVDD"] = lowvdd
        d["input_levels"]["A"] = lowvdd
    char = edited_cases(tmp_path, "ndl__charls_1", edit)
    run = lambda: liberty.write_library(TT, ["ndl__charls_1"], char, tmp_path / "lib", CELLS_DIR, limits,  # noqa: E731
                                        check_netlists=False)
    if ok:
        run()
    else:
        with pytest.raises(liberty.LibraryError, match=rf"LOWVDD at {lowvdd:g} V is outside the input_voltage_range"):
            run()


def test_power_down_function_forms():
    f = liberty.power_down_function
    assert f("A & !SLEEP", ["A", "SLEEP"], "X", []) == "(!VPWR+VGND)"
    assert f("A", ["A"], "X", ["A"]) == "(!VPWR+!LOWVDD+VGND)"
    assert f("A & EN", ["A", "EN"], "X", ["A"]) == "(!VPWR+VGND+(!LOWVDD&EN))"
    assert f("EN & A", ["EN", "A"], "X", ["A"]) == "(!VPWR+VGND+(!LOWVDD&EN))"
    assert f("A | SLEEP", ["A", "SLEEP"], "X", ["A"]) == "(!VPWR+VGND+(!LOWVDD&!SLEEP))"
    assert f("A ^ B", ["A", "B"], "X", ["A"]) == "(!VPWR+!LOWVDD+VGND)"
    with pytest.raises(liberty.LibraryError, match="follows none"):
        f("B", ["A", "B"], "X", ["A"])
