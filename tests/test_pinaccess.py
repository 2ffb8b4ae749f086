"""Pin access (nodomainleak.layout.pinaccess): each signal pin has room for
an mcon and its met1 pad clear of all other met1 by m1.2.

- every signal pin of the four cells, drawn afresh and as committed, passes;
- the enable shifter's LEF before its output stage moved to the right end
  (tests/fixtures/lsbuflhen_1_x_crossed_by_met1.lef: X's li1 under four met1
  wires) fails on X alone, as the router's DRT-0073 did;
- hand-written macros just past each limit: a pad 0.14 from another met1
  passes and 0.135 fails on each side, corner to corner as well (0.1 by 0.1
  passes, 0.095 by 0.095 fails); li1 0.17 wide holds an mcon and 0.165 does
  not; the pad's other orientation is tried; the pin's own met1 is no obstacle;
- a missing LEF and each kind of garbled LEF fail naming the file.
"""

import shutil
from pathlib import Path

import pytest

import celltools
from nodomainleak import sizetable
from nodomainleak.layout import pinaccess

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ndl__clamphi_1", "ndl__clamplo_1", "ndl__clamplo_2", "ndl__clamplo_4", "ndl__lsbuflh_1",
         "ndl__lsbuflhen_1")
CROSSED = ROOT / "tests" / "fixtures" / "lsbuflhen_1_x_crossed_by_met1.lef"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("pinaccess")
    celltools.draw(root, CELLS)
    return root


def signals(name):
    pins = sizetable.load(ROOT / "cells" / f"{name}.toml")["pins"]
    return sorted(pins["inputs"] + pins["outputs"])


@pytest.mark.parametrize("where", ["built", "committed"])
@pytest.mark.parametrize("name", CELLS)
def test_every_signal_pin_of_every_cell_has_access(built, where, name):
    lef = built / "build" / "lef" / f"{name}.lef" if where == "built" else ROOT / "lef" / f"{name}.lef"
    got = pinaccess.check(lef)
    assert sorted(a.pin for a in got) == signals(name)
    bad = [a.line() for a in got if not a.ok]
    assert not bad, "\n".join(bad)


def test_the_crossed_enable_shifter_fails_on_x_alone():
    got = {a.pin: a for a in pinaccess.check(CROSSED)}
    assert sorted(got) == ["A", "EN", "X"]
    assert not got["X"].ok, got["X"].line()
    assert got["A"].ok and got["EN"].ok
    assert "FAIL" in got["X"].line()


def test_cli_fails_on_the_crossed_lef(built, capsys):
    assert pinaccess.main([str(built / "build" / "lef" / "ndl__lsbuflhen_1.lef")]) == 0
    assert pinaccess.main([str(CROSSED)]) == 1
    assert "ndl__lsbuflhen_1 X: FAIL" in capsys.readouterr().out


# -- limits, on hand-written macros ----------------------------------------------

def macro(li1, met1=(), own_met1=(), rails=True):
    """A LEF of one macro T whose signal pin P has the li1 rects, and whose
    OBS holds the met1 rects (um); own_met1 is P's own met1."""
    rect = lambda r: "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r)
    out = ["VERSION 5.7 ;", "MACRO T", "  SIZE 4.600 BY 2.720 ;", "  PIN P", "    DIRECTION INPUT ;",
           "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"] + [rect(r) for r in li1]
    out += (["      LAYER met1 ;"] + [rect(r) for r in own_met1] if own_met1 else [])
    out += ["    END", "  END P"]
    if rails:
        out += ["  PIN VGND", "    USE GROUND ;", "    PORT", "      LAYER met1 ;",
                rect((0, -0.24, 4.6, 0.24)), "    END", "  END VGND"]
    out += ["  OBS", "      LAYER met1 ;"] + [rect(r) for r in met1] + ["  END", "END T", "END LIBRARY", ""]
    return "\n".join(out)


def access(tmp_path, text):
    path = tmp_path / "t.lef"
    path.write_text(text)
    (a,) = pinaccess.check(path)
    return a


# one mcon place, centred at (1.085, 1.085): its pad is 0.940..1.230 x
# 0.970..1.200 (0.29 x 0.23) or 0.970..1.200 x 0.940..1.230 (0.23 x 0.29)
SQUARE = [(1.0, 1.0, 1.17, 1.17)]


def walls(left=0.14, right=0.14, top=0.14):
    """met1 left, right and above the 0.29 x 0.23 pad, each this far from it."""
    return [(0.0, 0.5, 0.94 - left, 2.0), (1.23 + right, 0.5, 3.0, 2.0), (0.5, 1.2 + top, 3.0, 2.2)]


def test_a_pad_0p14_from_every_met1_passes(tmp_path):
    a = access(tmp_path, macro(SQUARE, walls()))
    assert a.ok and a.places == [(1085, 1085, (145, 115))], a.places


@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_a_pad_0p135_from_one_met1_fails(tmp_path, side):
    # the 0.23 x 0.29 pad fails on the wall above (0.11) whatever the sides do
    a = access(tmp_path, macro(SQUARE, walls(**{side: 0.135})))
    assert not a.ok, a.places


def test_the_other_pad_orientation_is_tried(tmp_path):
    # walls 0.14 from the 0.23 x 0.29 pad: 0.11 from the 0.29 x 0.23 one at the sides
    w = [(0.0, 0.5, 0.83, 2.0), (1.34, 0.5, 3.0, 2.0)]
    a = access(tmp_path, macro(SQUARE, w))
    assert a.ok and a.places == [(1085, 1085, (115, 145))], a.places
    w = [(0.0, 0.5, 0.835, 2.0), (1.34, 0.5, 3.0, 2.0)]
    assert not access(tmp_path, macro(SQUARE, w)).ok


@pytest.mark.parametrize("d, ok", [(0.1, True), (0.095, False)])
def test_spacing_is_taken_corner_to_corner(tmp_path, d, ok):
    """A met1 square off the 0.29 x 0.23 pad's upper right corner (1.230,
    1.200): hypot(0.1, 0.1) = 0.1414 passes, hypot(0.095, 0.095) = 0.1344
    fails.  A wall 0.14 above that pad, over its left part, leaves the
    0.23 x 0.29 pad 0.11 from it."""
    wall = (0.5, 1.34, 1.0, 2.2)
    a = access(tmp_path, macro(SQUARE, [wall, (1.23 + d, 1.2 + d, 2.0, 2.0)]))
    assert a.ok is ok, a.places
    if ok:
        assert a.places == [(1085, 1085, (145, 115))], a.places


@pytest.mark.parametrize("w, ok", [(0.17, True), (0.165, False)])
def test_li1_0p17_wide_holds_an_mcon_and_0p165_does_not(tmp_path, w, ok):
    a = access(tmp_path, macro([(1.0, 0.5, 1.0 + w, 2.0)]))
    assert a.ok is ok, a.places[:3]


def test_an_mcon_may_stand_across_two_abutting_li1_rects(tmp_path):
    a = access(tmp_path, macro([(1.0, 1.0, 1.085, 1.17), (1.085, 1.0, 1.17, 1.17)]))
    assert a.places == [(1085, 1085, (145, 115))], a.places


def test_the_pins_own_met1_is_no_obstacle(tmp_path):
    own = [(0.9, 0.9, 1.3, 1.3)]
    assert access(tmp_path, macro(SQUARE, own_met1=own)).ok
    assert not access(tmp_path, macro(SQUARE, met1=own)).ok


def test_a_rail_is_an_obstacle(tmp_path):
    # the VGND rail's top at 0.24: an mcon place at y 0.495 at the lowest
    a = access(tmp_path, macro([(1.0, 0.255, 1.17, 0.6)]))
    assert a.ok and {y for _, y, _ in a.places} == {495, 500, 505, 510, 515}, a.places


# -- unreadable LEF ----------------------------------------------------------------

def test_a_missing_lef_fails_naming_it(tmp_path):
    path = tmp_path / "none.lef"
    with pytest.raises(pinaccess.PinAccessError, match="none.lef"):
        pinaccess.check(path)
    assert pinaccess.main([str(path)]) == 1


GOOD = macro(SQUARE)


@pytest.mark.parametrize("text, says", [
    ("", "no MACRO"),
    ("garbage in, garbage out\n", "no ';'"),
    (GOOD.replace("RECT 1.000 1.000 1.170 1.170 ;", "RECT 1.000 1.000 1.170 ;"), "3 numbers, not 4"),
    (GOOD.replace("RECT 1.000 1.000 1.170 1.170 ;", "RECT 1.000 1.000 1.l70 1.170 ;"), "no number"),
    (GOOD.replace("RECT 1.000 1.000 1.170 1.170 ;", "RECT 1.170 1.000 1.000 1.170 ;"), "empty RECT"),
    (GOOD.replace("      LAYER li1 ;\n", ""), "RECT before any LAYER"),
    (GOOD.replace("  END P\n", ""), "PIN inside PIN"),
    (GOOD.split("  OBS")[0], "never closed"),
    (GOOD.replace("    USE SIGNAL ;\n", "    USE POWER ;\n"), "no signal pin"),
    (GOOD.replace("LAYER li1", "LAYER met2"), "no li1"),
], ids=["empty", "not-lef", "rect-3", "rect-letter", "rect-empty", "rect-no-layer", "pin-unclosed",
        "truncated", "no-signal", "pin-no-li1"])
def test_a_garbled_lef_fails_naming_it(tmp_path, text, says):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(pinaccess.PinAccessError, match=says) as e:
        pinaccess.check(path)
    assert "garbled.lef" in str(e.value)
    assert pinaccess.main([str(path)]) == 1
