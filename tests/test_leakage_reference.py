"""Design review R3: our deck header reproduces the kit's leakage figure.

sky130_fd_sc_hd__inv_1 with A=0 (Liberty state "!A") leaks through its off
sky130_fd_pr__nfet_01v8 (w 0.65 l 0.15, drain at VPWR through the on pfet).
The on sky130_fd_pr__pfet_01v8_hvt adds nothing: every bin of the kit's
nfet_01v8 and pfet_01v8_hvt BSIM4 models sets igcmod = igbmod = 0 (no gate
tunnelling current), and the pfet's source, drain and body all sit at VPWR,
so its junctions carry no bias.  Every nfet_01v8 bin sets agidl = 0 (no
GIDL).  So the off nfet's drain current (channel
plus drain junction) is the cell's whole leakage; the deck checks this by
also simulating the whole inverter.

Figures at commit 398b29c (1nW Liberty unit; W = I * 1.8 V), from the
run's printed lines and, for p_inv, the same deck run through
nodomainleak.char.ngspice.run:
    ours, gmin 1e-15  p_off_nfet        2.2498e-13 W  (1.149x kit)
    ours, whole inv_1 p_inv             2.2503e-13 W
    ours, gmin 1e-12  p_off_nfet_gmin12 3.4617e-12 W  (17.7x kit)
    kit, inv_1 "!A"   sky130_fd_sc_hd__tt_025C_1v80   1.958e-13 W
Command, from the project folder:
    .venv/bin/python -m pytest -q -s tests/test_leakage_reference.py
(ngspice-45, PDK_ROOT=/opt/pdk; one ngspice run, 7.3 s for the file).
"""

import os
from pathlib import Path

import pytest

from nodomainleak.char import kitlib, ngspice

CASES = Path(__file__).parent / "cases"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def kit_watts():
    return (kitlib.leakage_when(KIT_LIB, "sky130_fd_sc_hd__inv_1", "!A")
            * kitlib.unit_in_watts(kitlib.leakage_unit(KIT_LIB)))


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    text = "\n".join(ngspice.deck_header("tt", 25, 1.8)
                     + [(CASES / "r3_off_nfet_leakage.sp").read_text()])
    return ngspice.run(text, tmp_path_factory.mktemp("r3"), name="r3_off_nfet_leakage",
                       expect=["p_off_nfet", "p_inv", "v_y", "p_off_nfet_gmin12"])


def test_off_nfet_matches_kit_within_30_percent(ours, kit_watts):
    print(f"\nours {ours['p_off_nfet']:.5g} W, kit {kit_watts:.5g} W, "
          f"ratio {ours['p_off_nfet'] / kit_watts:.3f}")
    assert ours["p_off_nfet"] == pytest.approx(kit_watts, rel=0.30)


def test_whole_inverter_leaks_as_its_off_nfet(ours):
    assert ours["v_y"] == pytest.approx(1.8, abs=1e-3)
    assert ours["p_inv"] == pytest.approx(ours["p_off_nfet"], rel=0.01)


def test_default_gmin_is_far_off(ours, kit_watts):
    print(f"\ngmin 1e-12: ours {ours['p_off_nfet_gmin12']:.5g} W, "
          f"{ours['p_off_nfet_gmin12'] / kit_watts:.1f}x kit")
    assert ours["p_off_nfet_gmin12"] > 3 * kit_watts


def test_kit_figures_read():
    assert kitlib.leakage_unit(KIT_LIB) == "1nW"
    assert kitlib.leakage_when(KIT_LIB, "sky130_fd_sc_hd__inv_1", "A") == 0.0104575


@pytest.mark.parametrize("cell, when, message", [
    ("no_such_cell", "!A", r"no cell no_such_cell"),
    ("cell_ok", "B", r'cell cell_ok has no leakage_power with when "B"'),
    ("cell_garbled", "!A", r"'0\.00019\.58000' is not a number"),
    ("cell_garbled", "A", r"'nan' is not finite"),
])
def test_liberty_failures_raise(cell, when, message):
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.leakage_when(CASES / "garbled.lib", cell, when)


def test_liberty_reads_fixture_and_units():
    assert kitlib.leakage_when(CASES / "garbled.lib", "cell_ok", "!A") == 0.0001958
    assert kitlib.unit_in_watts("1nW") == 1e-9
    assert kitlib.unit_in_watts("10pW") == pytest.approx(1e-11)
    with pytest.raises(kitlib.LibertyError):
        kitlib.unit_in_watts("1 furlong")
