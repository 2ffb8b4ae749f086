"""The Liberty reader (nodomainleak.libertyfile, liberty-parser) on the kit's
files and on small made-up texts: the cut of chosen cells, tables, leakage,
and the refusals."""

import os
from pathlib import Path

import pytest

from nodomainleak import libertyfile
from nodomainleak.char import kitlib
from nodomainleak.libertyfile import LibertyError

KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"

SMALL = '''/* made-up library of three cells */
library ("small") {
    leakage_power_unit : "1nW";
    time_unit : "1ns";
    cell ("c1") {
        leakage_power () {
            when : "!A";
            value : 0.5;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02, 0.03");
                    values("1, 2, 3", \\
                        "4, 5, 6");
                }
            }
        }
    }
    cell ("c2") {
        area : 2;
    }
    cell ("c3") {
        area : 3;
    }
}
'''


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    return path


def test_kit_isolation_cell_middle_points():
    """sky130_fd_sc_hd__lpflow_inputiso0p_1 at index_1[2], index_2[2], as
    printed in the kit's tt Liberty (7 x 7 tables: index_1[2] 0.0531329 ns,
    index_2[2] 0.0034855 pF)."""
    if not KIT_LIB.is_file():
        pytest.fail(f"{KIT_LIB}: the kit's Liberty is missing")
    lib = kitlib.library(KIT_LIB, [ISO0])
    a = libertyfile.middle_delays(lib, KIT_LIB, ISO0, "A", "X", 2)
    sleep = libertyfile.middle_delays(lib, KIT_LIB, ISO0, "SLEEP", "X", 2)
    assert a == {"rise": 0.1201182, "fall": 0.1580019, "slew": 0.0531329, "load": 0.00348554}
    assert (sleep["rise"], sleep["fall"]) == (0.1899007, 0.1746691)


def test_kit_cut_is_the_cell_cut_another_way():
    """The cell as cut at the cell headers against the same cell cut from its
    header to the next `    cell (` by str.index, both parsed: every table
    of X's timing groups and every leakage state agree."""
    text = KIT_LIB.read_text()
    start = text.index(f'cell ("{ISO0}")')
    end = text.index("    cell (", start + 10)
    other = libertyfile.parse('library ("kit") {\n' + text[start:end] + "}\n", "kit cell")
    lib = kitlib.library(KIT_LIB, [ISO0])
    for pin in ("A", "SLEEP"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert libertyfile.table(lib, KIT_LIB, ISO0, pin, "X", kind) \
                == libertyfile.table(other, "kit cell", ISO0, pin, "X", kind), (pin, kind)
    for when in ("!SLEEP&A", "!SLEEP&!A", "SLEEP&A", "SLEEP&!A"):
        assert libertyfile.leakage_when(lib, KIT_LIB, ISO0, when) \
            == libertyfile.leakage_when(other, "kit cell", ISO0, when)


def test_kit_header_alone():
    assert kitlib.leakage_unit(KIT_LIB) == "1nW"
    assert libertyfile.read(KIT_LIB, []).get_groups("cell") == []


def test_cut_keeps_only_the_cells_named(small):
    lib = libertyfile.read(small, ["c3", "c1"])
    assert [libertyfile.text_of(c.args[0]) for c in lib.get_groups("cell")] == ["c3", "c1"]
    assert libertyfile.table(lib, small, "c1", "A", "Y", "cell_rise") == \
        ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])
    assert libertyfile.leakage_when(lib, small, "c1", "!A") == 0.5


def test_last_cell_cut_at_the_library_end(small):
    lib = libertyfile.read(small, ["c3"])
    assert libertyfile.number(small, "area", libertyfile.cell(lib, small, "c3")["area"]) == 3


def test_whole_file_and_cut_agree(small):
    whole = libertyfile.read(small)
    cut = libertyfile.read(small, ["c1"])
    assert libertyfile.table(whole, small, "c1", "A", "Y", "cell_rise") == \
        libertyfile.table(cut, small, "c1", "A", "Y", "cell_rise")


def test_a_cell_not_in_the_file_fails(small):
    with pytest.raises(LibertyError, match="no cell c9"):
        libertyfile.read(small, ["c1", "c9"])
    with pytest.raises(LibertyError, match="no cell c9"):
        libertyfile.cell(libertyfile.read(small), small, "c9")


def test_a_cell_given_twice_fails(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text(SMALL.replace('cell ("c3")', 'cell ("c2")'))
    with pytest.raises(LibertyError, match="cell c2 given twice"):
        libertyfile.read(path, ["c2"])
    with pytest.raises(LibertyError, match="cell c2 given twice"):
        libertyfile.cell(libertyfile.read(path), path, "c2")


def test_a_changed_file_is_read_again(small):
    assert libertyfile.number(small, "area", libertyfile.read(small, ["c2"]).get_groups("cell")[0]["area"]) == 2
    small.write_text(SMALL.replace("area : 2;", "area : 22;"))
    assert libertyfile.number(small, "area", libertyfile.read(small, ["c2"]).get_groups("cell")[0]["area"]) == 22


@pytest.mark.parametrize("text, match", [
    ('library ("x") { cell ("c") { area : 1 }', "not Liberty"),
    ('library ("x") { cell ("c") { area : 1; }', "not Liberty"),
    ('cell ("c") { }', "the top group is cell, not library"),
    ('library ("x") { } library ("y") { }', "not Liberty"),
    ("", "not Liberty"),
])
def test_garbled_text_fails(text, match):
    with pytest.raises(LibertyError, match=match):
        libertyfile.parse(text)


def test_a_cut_that_is_not_one_group_fails(tmp_path):
    """A cell group left open: the cut reaches the next header and the
    parser refuses the text."""
    path = tmp_path / "open.lib"
    path.write_text(SMALL.replace("        area : 2;\n    }\n", "        area : 2;\n"))
    with pytest.raises(LibertyError, match="not Liberty"):
        libertyfile.read(path, ["c2"])


@pytest.mark.parametrize("value, match", [
    ("0.00019.58000", "is not a number"), ("nan", "is not finite"), ("inf", "is not finite"),
    (True, "is not a number"), ("", "is not a number"),
])
def test_numbers_refused(value, match):
    with pytest.raises(LibertyError, match=match):
        libertyfile.number("f.lib", "here", value)


def test_table_row_with_a_word_fails(tmp_path):
    path = tmp_path / "word.lib"
    path.write_text(SMALL.replace('"4, 5, 6"', '"4, x, 6"'))
    with pytest.raises(LibertyError, match=r"cell c1 arc A->Y cell_rise values: 'x' is not a number"):
        libertyfile.table(libertyfile.read(path), path, "c1", "A", "Y", "cell_rise")


def test_table_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "shape.lib"
    path.write_text(SMALL.replace('"4, 5, 6"', '"4, 5"'))
    with pytest.raises(LibertyError, match="values are not 2 rows of 3"):
        libertyfile.table(libertyfile.read(path), path, "c1", "A", "Y", "cell_rise")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        libertyfile.read(tmp_path / "none.lib")


@pytest.mark.parametrize("unit, watts", [("1nW", 1e-9), ("10pW", 1e-11), ("1mW", 1e-3)])
def test_power_units(unit, watts):
    assert libertyfile.unit_in_watts(unit) == pytest.approx(watts)


def test_unknown_power_unit_fails():
    with pytest.raises(LibertyError, match="not understood"):
        libertyfile.unit_in_watts("1 furlong")
