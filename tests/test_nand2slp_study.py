"""tools/nand2slp_study.py: the forms' netlists, one corner's run, the
hand check and the failures.

The run at tt 25 C is one ngspice process (about 4 s).  Hand check: in
nand2_1 with A = 0, B = 1 the only device with |Vds| = 1.80 V is A's
nfet (B's nfet is on and holds n1 at 0 V; both pfets are on or have
Vds = 0), and nfet_01v8 has no gate current in the kit's models (igcmod =
igbmod = 0), so the state's leakage is one off nfet_01v8 W 0.65's in a deck
of its own within 10%; with SLEEP = 1, A = B = 0 the forced-low form's only
such device is SLEEP's pfet_01v8_hvt W 1.0, the same.  A doubled or
missing device, or a supply left out, is a factor of 2 or more.
"""

import itertools
import os
import stat

import pytest

import nand2slp_study as study
from nodomainleak.char import ngspice

CORNER = ("tt", 25, 1.80)

# Y of every state (a, b, sleep), written out
EXPECTED = {
    "forced low": {(a, b, s): int(not (a and b) and not s) for a, b, s in itertools.product((0, 1), repeat=3)},
    "forced high": {(a, b, s): 1 if s else int(not (a and b)) for a, b, s in itertools.product((0, 1), repeat=3)},
    "nand2_1": {(a, b, 0): int(not (a and b)) for a, b in itertools.product((0, 1), repeat=2)},
}


@pytest.fixture(scope="module")
def text():
    return study.kit_text()


@pytest.fixture(scope="module")
def figures(text, tmp_path_factory):
    return ngspice.run(study.deck(text, *CORNER), tmp_path_factory.mktemp("nand2slp"),
                       expect=study.REFERENCES, name="nand2slp")


# -- the netlists -----------------------------------------------------------------------

@pytest.mark.parametrize("form, count, sizes", [
    ("forced low", 6, {("sky130_fd_pr__nfet_01v8", 0.65): 3, ("sky130_fd_pr__pfet_01v8_hvt", 1.0): 3}),
    ("forced high", 8, {("sky130_fd_pr__nfet_01v8", 0.42): 1, ("sky130_fd_pr__pfet_01v8_hvt", 0.42): 1,
                        ("sky130_fd_pr__nfet_01v8", 0.65): 3, ("sky130_fd_pr__pfet_01v8_hvt", 1.0): 3}),
    ("nand2_1", 4, {("sky130_fd_pr__nfet_01v8", 0.65): 2, ("sky130_fd_pr__pfet_01v8_hvt", 1.0): 2}),
])
def test_form_netlist_devices_and_sizes(text, form, count, sizes):
    body, _, _ = study.subckt(form, text)
    devices = [l.split() for l in body.splitlines() if l.startswith("XM")]
    assert len(devices) == count
    found = {}
    for d in devices:
        assert d[7] == "l=0.15"
        key = (d[5], float(d[6].removeprefix("w=")))
        found[key] = found.get(key, 0) + 1
    assert found == sizes


def test_series_nfets_keep_the_kits_order(text):
    assert study.nfet_order("forced low", text) == ["A", "B"]
    assert study.nfet_order("forced high", text) == ["SB", "A", "B"]
    assert study.nfet_order("nand2_1", text) == ["A", "B"]


def test_sleep_drives_the_forms(text):
    low = study.form_devices("forced low", text)
    assert sorted(d[4] for d in low if d[1] == "SLEEP") == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    high = study.form_devices("forced high", text)
    assert [d[0] for d in high if d[1] == "SLEEP"] == ["SB", "SB"]


def test_missing_kit_cell_fails(text):
    with pytest.raises(study.StudyError, match="no .subckt sky130_fd_sc_hd__nand9_1"):
        study.kit_devices(text, "nand9_1")


# -- one corner's run -------------------------------------------------------------------

@pytest.mark.parametrize("form", list(study.FORMS))
def test_output_level_gives_the_function_in_every_state(figures, form):
    key = study.KEYS[form]
    for k, state in enumerate(study.states(form)):
        level = figures[f"{key}_s{k}_v"]
        assert level == pytest.approx(CORNER[2] * EXPECTED[form][state], abs=1e-3), (form, state)
    assert set(study.figures_to_states(form, figures, CORNER[2])) == set(EXPECTED[form])


def test_off_nfet_alone_is_nand2_state_01(figures):
    leak = study.figures_to_states("nand2_1", figures, CORNER[2])
    print(f"\noff nfet {figures['off_n']:.4g} pA, nand2_1 A B = 0 1: {leak[(0, 1, 0)]:.4g} pA")
    assert leak[(0, 1, 0)] == pytest.approx(figures["off_n"], rel=0.10)


def test_off_hvt_pfet_alone_is_forced_low_sleep_state_00(figures):
    leak = study.figures_to_states("forced low", figures, CORNER[2])
    print(f"\noff pfet {figures['off_p']:.4g} pA, forced low 0 0 1: {leak[(0, 0, 1)]:.4g} pA")
    assert leak[(0, 0, 1)] == pytest.approx(figures["off_p"], rel=0.10)


def test_off_rail_state_fails(figures):
    bad = dict(figures, lo_s2_v=0.05)
    with pytest.raises(study.StudyError, match=r"state A B SLEEP = \(1, 0, 1\): Y = 0.05 V"):
        study.figures_to_states("forced low", bad, CORNER[2])


def test_missing_figure_fails(figures):
    bad = {k: v for k, v in figures.items() if k != "hi_s7_i_vpb"}
    with pytest.raises(study.StudyError, match="figures not printed: hi_s7_i_vpb"):
        study.figures_to_states("forced high", bad, CORNER[2])


def test_current_into_a_supply_fails(figures):
    bad = dict(figures, nand2_s0_i_vpwr=1e-12)
    with pytest.raises(study.StudyError, match="is not above 0"):
        study.figures_to_states("nand2_1", bad, CORNER[2])


def _fake_ngspice(tmp_path, monkeypatch, lines):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(lines) + "\nEOF\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_garbled_run_fails(text, tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, ["off_n = 1.2e-01", "off_p = 1.5", "off_p042 = 2.2",
                                          "lo_s0_i_vpwr = -1.5e-12", "lo_s0_v = 1.8x"])
    with pytest.raises(ngspice.NgspiceError, match="figure lo_s0_v is not a number"):
        study.corner_run(text, CORNER, tmp_path / "run")


def test_run_without_states_fails(text, tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, ["off_n = 1.2e-01", "off_p = 1.5", "off_p042 = 2.2"])
    with pytest.raises(study.StudyError, match="figures not printed: lo_s0_i_vpwr"):
        study.corner_run(text, CORNER, tmp_path / "run")


# -- worst and mean ---------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, 8.0], [8.0, 3.0, 1.0]])
def test_worst_and_mean_on_unequal_values(values):
    assert study.worst(values) == 8.0
    assert study.mean(values) == pytest.approx(4.0)


@pytest.mark.parametrize("function", [study.worst, study.mean])
def test_worst_and_mean_of_nothing_fail(function):
    with pytest.raises(study.StudyError):
        function([])


def test_chosen_form_is_the_lower_sleep_mean_over_both_corners():
    got = {}
    for c, scale in zip(study.CORNERS, (1.0, 10.0)):
        for f in study.FORMS:
            got[(f, c)] = {st: scale * (2.0 if f == "forced low" and st[2] else 1.0) for st in study.states(f)}
    assert study.summary(got)[4] == "forced high"
    for c in study.CORNERS:
        for st in got[("forced high", c)]:
            got[("forced high", c)][st] *= 3.0
    assert study.summary(got)[4] == "forced low"
