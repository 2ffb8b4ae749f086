"""The iso_hold bench against a hand calculation, and its clamps' offrail figures.

signoff runs benches/iso_hold.sp on the Magic-extracted netlists of our cells
and of the kit's.  Here the same deck runs on the generated schematics of our
cells (cells/*.spice) and on the kit's own spice netlists of
sky130_fd_sc_hd__lpflow_isobufsrc_1, _2, _4, _inputiso1p_1, or2_2 and a21oi_1
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),
after `deck_header` of each locked corner of signoff/nodomainleak.limits.toml:
one ngspice run per corner.  The deck reads no `.param lowvdd`, so none is
added.

Hand calculation: ndl__clamphi_1 with SLEEP = 1 and A = 1 at tt_025C_1v80.
    MN_A, MN_S  on (gates at vdd), hold Z at VGND: drain and source at 0 V, no
                current (and nfet_01v8 has agidl = 0, no GIDL).
    MP_X        on (gate Z = 0), holds X at VPWR: no Vds.  Its gate is below
                its drain and source, so no gate-induced leakage either.
    MN_X        off (gate Z = 0), drain X at vdd: full Vds.
    MP_A        off (gate A = vdd), drain Z at 0 V: full Vds.  Its source n1
                sits within 10 mV of vdd (the test reads v(xhi_ahi.n1) from
                the bench's run and holds it to that): MP_S above it is off
                too, and the two channel currents in series are equal only
                with nearly all of vdd across MP_A.  Most of MP_A's current
                is drain-to-body (gate-induced drain leakage: the bins of
                pfet_01v8_hvt set agidl), fed from VPB, which is why the bench
                counts VPB's current.
    MP_S        off, with almost no Vds: its channel current is MP_A's channel
                current, already counted in MP_A's source current.
The kit's nfet_01v8 and pfet_01v8_hvt set igcmod = igbmod = 0 (no gate
current), and the schematic's devices carry no ad/as, so no junction area
current.  So the state's current from VPWR and VPB is MN_X's drain current
plus MP_A's source and body currents, each by a single-device .op at its W and
L from cells/ndl__clamphi_1.spice, with MP_A's source at vdd.  The state
clamplo a0 is not used: there the pull-up stacks' middle nodes sit near
0.39 V, set by two devices in series, so no single device has a known Vds.

The bench must agree with the sum within 2x either way; without VPB's
current it would read MP_A's source and MN_X's drain only, 0.13 of 1.63 pA.
Figures at tt_025C_1v80 on the schematics, printed by
    .venv/bin/python -m pytest -q -s tests/test_iso_hold.py
(ngspice-45, PDK_ROOT=/opt/pdk; three ngspice runs, 25 s for the file):
    n1 of clamphi, SLEEP = A = 1       1.7937 V
    MP_A source (VPWR side)            0.004661 pA
    MP_A body (VPB)                    1.506 pA
    MN_X drain                         0.125 pA
    sum                                1.635 pA
    bench hi_ahi_ivdd_pa               1.634 pA
"""

import math
import os
import pathlib
import re
import stat

import pytest

from nodomainleak.char import ngspice
from nodomainleak.char.ngspice import NgspiceError
from benchtools import locked_corners, once_per_corner, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
BENCH = ROOT / "benches/iso_hold.sp"
KIT_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OURS = ("ndl__clamplo_1", "ndl__clamplo_2", "ndl__clamplo_4", "ndl__clamphi_1", "ndl__clamphi_2",
        "ndl__nand2slp_1")
KIT = ("sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__lpflow_isobufsrc_2",
       "sky130_fd_sc_hd__lpflow_isobufsrc_4", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
       "sky130_fd_sc_hd__or2_2", "sky130_fd_sc_hd__a21oi_1")
STATES = ("a0", "amid", "ahi")
PAIRS = (("lo", "bs1"), ("lo2", "bs2"), ("lo4", "bs4"), ("hi", "kit1"), ("hi2", "or2"), ("nd", "a21"))  # ours, the kit cell beside it
PREFIXES = tuple(p for pair in PAIRS for p in pair)
OFFRAIL = [f"{p}_{s}_offrail" for p, _ in PAIRS for s in STATES]
EXPECT = ([f"{p}_{s}_offrail" for p in PREFIXES for s in STATES]
          + [f"{p}_{s}_ivdd_pa" for p in PREFIXES for s in STATES]
          + [f"{p}_{s}_ivdd_vs_kit" for p, _ in PAIRS for s in STATES])
HAND_CORNER = "tt_025C_1v80"
FACTOR = 2.0


CORNERS = locked_corners()


def device(cell, name):
    """(model, w, l) of device `name` in the generated schematic cells/CELL.spice."""
    path = ROOT / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            assert {"w", "l"} <= params.keys(), f"{path}: {name} has no w or l: {line}"
            return words[5], float(params["w"]), float(params["l"])
    raise AssertionError(f"{path}: no device {name}")


def assert_within_factor(what, measured, reference, factor=FACTOR):
    """measured within `factor` of reference either way; both finite and positive."""
    ok = (all(isinstance(v, float | int) and math.isfinite(v) and v > 0 for v in (measured, reference))
          and 1 / factor <= measured / reference <= factor)
    assert ok, f"{what}: bench {measured!r}, hand sum {reference!r}: not within {factor}x either way"


# The hand calculation's one assumption, read in a second .control block
# after the bench's own (ngspice runs them in order on the same operating
# point): clamphi's n1 with SLEEP = A = 1.
PROBE = [".control", "let hi_ahi_n1 = v(xhi_ahi.n1)", "print hi_ahi_n1", ".endc"]


def bench_deck(process, temp, vdd):
    """benches/iso_hold.sp on our schematics and the kit's spice netlists."""
    lines = BENCH.read_text().splitlines()
    body = [l for l in lines[1:] if l.strip().lower() != ".end"]  # its title line and .end go
    ours = [(ROOT / "cells" / f"{c}.spice").read_text() for c in OURS]
    kit_text = KIT_SPICE.read_text()
    kit = [subckt(kit_text, c, KIT_SPICE) for c in KIT]
    return "\n".join(ngspice.deck_header(process, temp, vdd) + ours + kit + body + PROBE + [".end", ""])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """run(corner) -> (vdd, figures, workdir): one ngspice run of the bench per corner, kept."""
    def simulate(process, temp, vdd, workdir):
        figures = ngspice.run(bench_deck(process, temp, vdd), workdir,
                              expect=EXPECT + ["hi_ahi_n1"], name="iso_hold")
        return vdd, figures, workdir
    return once_per_corner(tmp_path_factory, "iso_hold", simulate)


@pytest.fixture(params=[c[0] for c in CORNERS])
def bench(request, runs):
    """(corner name, vdd, figures, workdir) of the bench's run at each locked corner."""
    return (request.param,) + runs(request.param)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """{figure: pA} of the single-device runs of clamphi's off devices, SLEEP = A = 1."""
    name, process, temp, vdd = next(c for c in CORNERS if c[0] == HAND_CORNER)
    pm, pw, pl = device("ndl__clamphi_1", "XMP_A")
    nm, nw, nl = device("ndl__clamphi_1", "XMN_X")
    lines = ngspice.deck_header(process, temp, vdd) + [
        "* MP_A off: gate A and source n1 at vdd, drain Z at 0, body VPB at vdd",
        "VPS ps 0 {vdd}", "VPG pg 0 {vdd}", "VPB pb 0 {vdd}", "VPD pd 0 0",
        f"XMP_A pd pg ps pb {pm} w={pw:g} l={pl:g}",
        "* MN_X off: gate Z, source and body at 0, drain X at vdd",
        "VND nd 0 {vdd}", "VNG ng 0 0",
        f"XMN_X nd ng 0 0 {nm} w={nw:g} l={nl:g}",
        ".control", "op",
        "let mpa_source_pa = -i(vps) * 1e12",
        "let mpa_body_pa = -i(vpb) * 1e12",
        "let mnx_drain_pa = -i(vnd) * 1e12",
        "print mpa_source_pa mpa_body_pa mnx_drain_pa",
        ".endc", ".end", ""]
    return ngspice.run("\n".join(lines), tmp_path_factory.mktemp("iso_hold_hand"),
                       expect=["mpa_source_pa", "mpa_body_pa", "mnx_drain_pa"], name="iso_hold_hand")


def test_locked_corners_are_read():
    assert [c[0] for c in CORNERS] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert HAND_CORNER in [c[0] for c in CORNERS]


def test_hand_calculation_of_clamphi_sleep_a_high(runs, hand):
    vdd, figures, _ = runs(HAND_CORNER)
    total = hand["mpa_source_pa"] + hand["mpa_body_pa"] + hand["mnx_drain_pa"]
    print(f"\n{HAND_CORNER} ndl__clamphi_1 SLEEP=1 A=1: n1 {figures['hi_ahi_n1']:.5g} V; "
          f"MP_A source {hand['mpa_source_pa']:.4g} pA, body {hand['mpa_body_pa']:.4g} pA, "
          f"MN_X drain {hand['mnx_drain_pa']:.4g} pA, sum {total:.4g} pA; "
          f"bench hi_ahi_ivdd_pa {figures['hi_ahi_ivdd_pa']:.4g} pA")
    assert 0 <= vdd - figures["hi_ahi_n1"] < 0.01, \
        f"n1 at {figures['hi_ahi_n1']!r} V, not within 10 mV of vdd {vdd}: MP_A has no full Vds"
    assert_within_factor(f"{HAND_CORNER} hi_ahi_ivdd_pa", figures["hi_ahi_ivdd_pa"], total)


@pytest.mark.parametrize("figure", OFFRAIL)
def test_offrail_of_our_cells_below_a_tenth(bench, figure):
    corner, _, figures, _ = bench
    print(f"\n{corner} {figure} = {figures[figure]:.4g}")
    assert 0 <= figures[figure] < 0.1, f"{corner} {figure} = {figures[figure]!r}, not in [0, 0.1)"


def test_ratios_are_ours_over_the_kits(bench):
    """Each ratio is ours over the kit's nearest cell in the same state."""
    corner, _, figures, _ = bench
    for ours, kit in PAIRS:
        for s in STATES:
            assert figures[f"{ours}_{s}_ivdd_vs_kit"] == pytest.approx(
                figures[f"{ours}_{s}_ivdd_pa"] / figures[f"{kit}_{s}_ivdd_pa"], rel=1e-6), (corner, ours, s)


# -- the check going wrong -----------------------------------------------------

@pytest.mark.parametrize("measured, reference", [
    (2.0, 1.0), (1.0, 2.0), (1.0, 1.0), (0.5, 1.0),
], ids=["2x-above", "2x-below", "equal", "half"])
def test_within_factor_edges_pass(measured, reference):
    assert_within_factor("case", measured, reference)


@pytest.mark.parametrize("measured, reference", [
    (2.0001, 1.0), (1.0, 2.0001), (0.49999, 1.0), (1.0, 0.49999),
    (0.0, 1.0), (1.0, 0.0), (-1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0),
], ids=["past-2x-above", "past-2x-below", "past-half", "past-half-reversed",
        "zero-bench", "zero-hand", "both-negative", "nan", "inf", "missing"])
def test_within_factor_past_its_limits_fails(measured, reference):
    with pytest.raises(AssertionError, match="not within 2.0x"):
        assert_within_factor("case", measured, reference)


def _replay(tmp_path, log, edit):
    """A stand-in `ngspice` on PATH that prints the bench run's own log, edited."""
    text = edit(log.read_text())
    (tmp_path / "replayed.log").write_text(text)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'replayed.log'}'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return str(fake.parent)


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^hi_ahi_offrail = .*\n", "", t, flags=re.M), "figures not printed: hi_ahi_offrail"),
    (lambda t: re.sub(r"^(lo_a0_ivdd_pa = ).*$", r"\1-nan", t, flags=re.M), "figure lo_a0_ivdd_pa is not finite"),
    (lambda t: re.sub(r"^(lo_a0_ivdd_vs_kit = ).*$", r"\1 1.2.3", t, flags=re.M),
     "figure lo_a0_ivdd_vs_kit is not a number"),
], ids=["missing", "nan", "garbled"])
def test_bad_bench_output_fails(bench, tmp_path, monkeypatch, edit, message):
    """The bench's run with one figure dropped or garbled fails, by the same expect list."""
    _, _, _, workdir = bench
    monkeypatch.setenv("PATH", _replay(tmp_path, workdir / "iso_hold.log", edit) + os.pathsep
                       + os.environ.get("PATH", ""))
    with pytest.raises(NgspiceError, match=message):
        ngspice.run((workdir / "iso_hold.sp").read_text(), tmp_path / "run", expect=EXPECT, name="iso_hold")
        pytest.fail("a bad bench output was read as figures")


def test_missing_kit_cell_fails():
    with pytest.raises(AssertionError, match="no .subckt nokit_cell"):
        subckt(KIT_SPICE.read_text(), "nokit_cell", KIT_SPICE)


def test_missing_device_fails():
    with pytest.raises(AssertionError, match="no device XMP_Q"):
        device("ndl__clamphi_1", "XMP_Q")
