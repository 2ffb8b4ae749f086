"""The refpoint bench against a second simulation, and its report's inputs.

benches/refpoint.sp is run by signoff on extracted netlists.  Here the same
deck runs on the generated schematics beside a second measurement written
apart from it: one cell instance per edge and the crossing times read with
ngspice's `when`, not with trig/targ.  The two must agree within 5%, which
catches a swapped edge (clamplo's SLEEP arc reads 2.1 one way, 0.48 the
other) or a factor of 2.
"""

import pathlib
import re

import pytest

from nodomainleak.char import ngspice
from nodomainleak.report import refpoint
from nodomainleak.report.cli import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"  # refpoint_values.csv: spec/values.csv of a signoff run
TR = 0.1224740e-9 / 0.6  # 20-80% slew of 0.1225 ns as a 0-100% straight ramp

# (cell, switching pin, other pin's level, X edge when the pin rises, figure)
SECOND = [
    ("ndl__clamphi_1", "A", 0.0, "rise", "hi_a_ratio"),
    ("ndl__clamphi_1", "SLEEP", 0.0, "rise", "hi_sleep_ratio"),
    ("ndl__clamplo_1", "A", 0.0, "rise", "lo_a_ratio"),
    ("ndl__clamplo_1", "SLEEP", 1.8, "fall", "lo_sleep_ratio"),
]


def _second_deck():
    lines = []
    for k, (cell, pin, other, _, _) in enumerate(SECOND):
        a = f"in{k}" if pin == "A" else f"o{k}"
        s = f"in{k}" if pin == "SLEEP" else f"o{k}"
        lines += [f"V2IN{k} in{k} 0 PWL(0 0 1n 0 {1e-9 + TR:.6g} 1.8 6n 1.8 {6e-9 + TR:.6g} 0)",
                  f"V2O{k} o{k} 0 {other}",
                  f"XSEC{k} {a} {s} VGND VNB VPB VPWR out{k} {cell}",
                  f"C2L{k} out{k} 0 9.0776f"]
    return lines


def _second_control():
    lines = []
    for k in range(len(SECOND)):
        lines += [f".meas tran t_in_up{k} when v(in{k})=0.9 rise=1",
                  f".meas tran t_in_dn{k} when v(in{k})=0.9 fall=1",
                  f".meas tran t_out_up{k} when v(out{k})=0.9 rise=1",
                  f".meas tran t_out_dn{k} when v(out{k})=0.9 fall=1"]
    return lines


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    bench = (ROOT / "benches/refpoint.sp").read_text().splitlines()
    body = [l for l in bench[1:] if l.strip().lower() != ".end"]  # its title line and .end go
    cells = [(ROOT / "cells" / f"{c}.spice").read_text() for c in ("ndl__clamphi_1", "ndl__clamplo_1")]
    deck = "\n".join(ngspice.deck_header("tt", 25, 1.8) + cells + body + _second_deck() +
                     _second_control() + [".end", ""])
    names = [f"t_{w}{k}" for k in range(len(SECOND)) for w in ("in_up", "in_dn", "out_up", "out_dn")]
    return ngspice.run(deck, tmp_path_factory.mktemp("refpoint"),
                       expect=[s[4] for s in SECOND] + names, name="refpoint_second")


@pytest.mark.parametrize("k", range(len(SECOND)))
def test_bench_ratio_equals_a_second_measurement(figures, k):
    cell, pin, _, edge_when_rise, name = SECOND[k]
    up, dn = figures[f"t_in_up{k}"], figures[f"t_in_dn{k}"]
    if edge_when_rise == "rise":  # X follows the pin
        rise, fall = figures[f"t_out_up{k}"] - up, figures[f"t_out_dn{k}"] - dn
    else:  # X falls when the pin rises
        rise, fall = figures[f"t_out_up{k}"] - dn, figures[f"t_out_dn{k}"] - up
    assert rise > 0 and fall > 0
    assert figures[name] == pytest.approx(rise / fall, rel=0.05), (cell, pin)


def test_report_reads_every_row_and_corner():
    values = refpoint.read(FIXTURES / "refpoint_values.csv")
    assert values[("clamplo_sleep_ratio", "ss_100C_1v60")] == 1.99091
    text = refpoint.render(values, "abc1234")
    assert "| ndl__clamplo_1 | SLEEP -> X | 2.097 | 1.991 | no |" in text
    assert "| ndl__clamphi_1 | A -> X | 0.816 | 0.845 | yes |" in text


def test_report_band_edges():
    """Just outside 0.8 is out of band, 0.8 itself is in."""
    values = refpoint.read(FIXTURES / "refpoint_values.csv")
    values[("clamphi_a_ratio", "tt_025C_1v80")] = 0.8
    assert "| ndl__clamphi_1 | A -> X | 0.800 | 0.845 | yes |" in refpoint.render(values, "x")
    values[("clamphi_a_ratio", "tt_025C_1v80")] = 0.7999
    assert "| ndl__clamphi_1 | A -> X | 0.800 | 0.845 | no |" in refpoint.render(values, "x")


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="no spec values"):
        refpoint.read(tmp_path / "none.csv")


def test_missing_corner_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text("\n".join(l for l in text.splitlines() if not l.startswith("clamphi_a_ratio,ss")) + "\n")
    with pytest.raises(ReportError, match="no value of clamphi_a_ratio at ss_100C_1v60"):
        refpoint.read(p)


def test_garbled_value_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text(re.sub(r"clamplo_a_ratio,tt_025C_1v80,[0-9.]+", "clamplo_a_ratio,tt_025C_1v80,nan?", text))
    with pytest.raises(ReportError, match="is not a number"):
        refpoint.read(p)
