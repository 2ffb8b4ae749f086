"""A size table's function against its topology's: the build compares truth
tables over the topology's inputs and refuses a different or garbled one
before it writes any view.

The refused and accepted tables are edits of a copy of
cells/ndl__clamphi_1.toml or cells/ndl__clamplo_1.toml in tmp_path.
"""

import itertools
from pathlib import Path

import pytest

from nodomainleak import build, sizetable, topologies
from nodomainleak import logic
from nodomainleak.views import verilog

ROOT = Path(__file__).parents[1]
REAL_TABLES = sorted((ROOT / "cells").glob("*.toml"))
FUNCTIONS = {"ndl__clamphi_1": "A | SLEEP", "ndl__clamplo_1": "A & !SLEEP"}


def copy_with_function(tmp_path, cell, function):
    """tmp_path/cells/CELL.toml: the real table with its function line replaced."""
    text = (ROOT / "cells" / f"{cell}.toml").read_text()
    old = f'function = "{FUNCTIONS[cell]}"'
    assert old in text, old
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / f"{cell}.toml").write_text(text.replace(old, f'function = "{function}"', 1))
    return tmp_path


def views_written(root, cell):
    return [p for p in (root / "build").glob(f"*/{cell}.*")]


# -- the truth tables ---------------------------------------------------------

@pytest.mark.parametrize("function, inputs, table", [
    ("A | SLEEP", ["A", "SLEEP"], (0, 1, 1, 1)),
    ("A & !SLEEP", ["A", "SLEEP"], (0, 0, 1, 0)),
    ("!A", ["A"], (1, 0)),
    ("A ^ B", ["A", "B"], (0, 1, 1, 0)),
    ("A | B & C", ["A", "B", "C"], (0, 0, 0, 1, 1, 1, 1, 1)),  # & before |, as in Verilog
    ("A & B ^ C", ["A", "B", "C"], (0, 1, 0, 1, 0, 1, 1, 0)),  # & before ^
    ("A ^ B | C", ["A", "B", "C"], (0, 1, 1, 1, 1, 1, 0, 1)),  # ^ before |
], ids=["or", "and-not", "not", "xor", "and-before-or", "and-before-xor", "xor-before-or"])
def test_truth_table(function, inputs, table):
    assert logic.truth_table(function, inputs) == table


def test_truth_table_names_an_unknown_pin():
    with pytest.raises(ValueError, match=r"names SLEPE, not among the inputs \['A', 'SLEEP'\]"):
        logic.truth_table("A | SLEPE", ["A", "SLEEP"])


# -- the comparison -----------------------------------------------------------

@pytest.mark.parametrize("topo, function", [
    (topologies.NOR2_INV, "SLEEP | A"),
    (topologies.NOR2_INV, "A|SLEEP"),
    (topologies.NOR2_INV, "A | SLEEP | A & SLEEP"),
    (topologies.INV_NAND2_INV, "!SLEEP & A"),
], ids=["or-swapped", "or-no-spaces", "or-redundant-term", "and-not-swapped"])
def test_equivalent_spelling_accepted(topo, function):
    topologies.check_function("ndl__case_1", function, topo)


# unequal functions in both orders: the and-not on the or topology and the
# or on the and-not topology
@pytest.mark.parametrize("topo, function", [
    (topologies.NOR2_INV, "A & !SLEEP"),
    (topologies.INV_NAND2_INV, "A | SLEEP"),
    (topologies.NOR2_INV, "A"),
], ids=["and-not-for-or", "or-for-and-not", "one-input-missing"])
def test_different_function_refused(topo, function):
    with pytest.raises(topologies.FunctionError) as e:
        topologies.check_function("ndl__case_1", function, topo)
    msg = str(e.value)
    for part in ("ndl__case_1", f"'{function}'", f"'{topo.function}'", topo.name):
        assert part in msg, msg


@pytest.mark.parametrize("function, match", [
    ("A | | SLEEP", "not a plain and/or/xor"),
    ("A + SLEEP", "not a plain and/or/xor"),
    ("(A | SLEEP)", "not a plain and/or/xor"),
    ("A | SLEPE", "names SLEPE"),
], ids=["double-or", "plus", "parentheses", "unknown-pin"])
def test_garbled_function_refused(function, match):
    with pytest.raises(topologies.FunctionError, match=rf"ndl__case_1: function .*{match}"):
        topologies.check_function("ndl__case_1", function, topologies.NOR2_INV)


# -- the build ----------------------------------------------------------------

@pytest.mark.parametrize("cell, function", [
    ("ndl__clamphi_1", "A & !SLEEP"),
    ("ndl__clamplo_1", "A | SLEEP"),
    ("ndl__clamphi_1", "A | | SLEEP"),
], ids=["clamphi-and-not", "clamplo-or", "clamphi-garbled"])
def test_build_refuses_a_function_not_its_topologys(tmp_path, cell, function):
    root = copy_with_function(tmp_path, cell, function)
    try:
        build.build(cell, root=root)
        msg = None
    except topologies.FunctionError as e:
        msg = str(e)
    assert msg is not None, f"{cell} built with a function not its topology's: '{function}'"
    assert cell in msg and f"'{function}'" in msg, f"build's refusal lacks the cell or the function: {msg}"
    assert not views_written(root, cell), f"views written before the refusal: {views_written(root, cell)}"


def test_build_accepts_an_equivalent_spelling(tmp_path):
    root = copy_with_function(tmp_path, "ndl__clamphi_1", "SLEEP | A")
    build.build("ndl__clamphi_1", root=root)
    assert (root / "build" / "spice" / "ndl__clamphi_1.spice").is_file()
    table = sizetable.load(root / "cells" / "ndl__clamphi_1.toml")
    assert "assign X = SLEEP | A;" in verilog.write(table)


def test_build_main_reports_the_refusal(tmp_path, monkeypatch, capsys):
    root = copy_with_function(tmp_path, "ndl__clamphi_1", "A & !SLEEP")
    monkeypatch.chdir(root)
    assert build.main(["ndl__clamphi_1"]) == 1
    assert "is not topology nor2_inv's 'A | SLEEP'" in capsys.readouterr().err


# -- the real tables ----------------------------------------------------------

def test_real_tables_function_is_their_topologys():
    assert REAL_TABLES, "no size table under cells/"
    wrong = []
    for path in REAL_TABLES:
        t = sizetable.load(path)
        topo = topologies.get(t["topology"])
        got = logic.truth_table(t["function"], topo.inputs)
        want = logic.truth_table(topo.function, topo.inputs)
        if got != want:
            rows = list(itertools.product((0, 1), repeat=len(topo.inputs)))
            diff = [r for r, g, w in zip(rows, got, want) if g != w]
            wrong.append(f"{t['name']}: '{t['function']}' is not {topo.name}'s '{topo.function}' "
                         f"at {topo.inputs} = {diff}")
    assert not wrong, "real table function differs from its topology: " + "; ".join(wrong)
