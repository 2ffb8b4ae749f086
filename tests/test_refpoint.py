"""The refpoint bench against a second simulation, and its report's inputs.

benches/refpoint.sp is run by signoff on extracted netlists.  Here the same
deck runs on the generated schematics beside a second measurement written
apart from it: one cell instance per edge and the crossing times read with
ngspice's `when`, not with trig/targ.  Both run at each locked corner of
signoff/nodomainleak.limits.toml, one ngspice run per corner, with the
source levels and the 50% threshold of the second measurement computed here
from the corner's vdd.  The two must agree within 5%, which catches a
swapped edge (clamplo's SLEEP arc reads 2.1 one way, 0.48 the other), a
factor of 2, or a threshold that is 50% at one corner's vdd only
(tests/faults/refpoint_threshold_0v9.patch).

tests/fixtures/refpoint_values.csv is the spec/values.csv of the signoff run
whose report.json tests/fixtures/signoff_report.json was trimmed from (run at
commit 169b802).
"""

import pathlib
import re

import pytest

from nodomainleak.char import ngspice
from nodomainleak.report import refpoint
from nodomainleak.report.cli import ReportError
from benchtools import locked_corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
TR = 0.1224740e-9 / 0.6  # 20-80% slew of 0.1225 ns as a 0-100% straight ramp


CORNERS = locked_corners()
NAMES = tuple(c[0] for c in CORNERS)

# (cell, switching pin, other pin held high, X edge when the pin rises, figure)
SECOND = [
    ("ndl__clamphi_1", "A", False, "rise", "hi_a_ratio"),
    ("ndl__clamphi_1", "SLEEP", False, "rise", "hi_sleep_ratio"),
    ("ndl__clamplo_1", "A", False, "rise", "lo_a_ratio"),
    ("ndl__clamplo_1", "SLEEP", True, "fall", "lo_sleep_ratio"),
]


def _second_deck(vdd):
    lines = []
    for k, (cell, pin, other_high, _, _) in enumerate(SECOND):
        a = f"in{k}" if pin == "A" else f"o{k}"
        s = f"in{k}" if pin == "SLEEP" else f"o{k}"
        lines += [f"V2IN{k} in{k} 0 PWL(0 0 1n 0 {1e-9 + TR:.6g} {vdd:g} 6n {vdd:g} {6e-9 + TR:.6g} 0)",
                  f"V2O{k} o{k} 0 {vdd if other_high else 0:g}",
                  f"XSEC{k} {a} {s} VGND VNB VPB VPWR out{k} {cell}",
                  f"C2L{k} out{k} 0 9.0776f"]
    return lines


def _second_control(vdd):
    half = f"{vdd / 2:g}"
    lines = []
    for k in range(len(SECOND)):
        lines += [f".meas tran t_in_up{k} when v(in{k})={half} rise=1",
                  f".meas tran t_in_dn{k} when v(in{k})={half} fall=1",
                  f".meas tran t_out_up{k} when v(out{k})={half} rise=1",
                  f".meas tran t_out_dn{k} when v(out{k})={half} fall=1"]
    return lines


@pytest.fixture(scope="module", params=CORNERS, ids=[c[0] for c in CORNERS])
def figures(request, tmp_path_factory):
    """(corner name, figures) of one ngspice run of the bench and the second measurement."""
    name, process, temp, vdd = request.param
    bench = (ROOT / "benches/refpoint.sp").read_text().splitlines()
    body = [l for l in bench[1:] if l.strip().lower() != ".end"]  # its title line and .end go
    cells = [(ROOT / "cells" / f"{c}.spice").read_text() for c in ("ndl__clamphi_1", "ndl__clamplo_1")]
    deck = "\n".join(ngspice.deck_header(process, temp, vdd) + cells + body + _second_deck(vdd) +
                     _second_control(vdd) + [".end", ""])
    names = [f"t_{w}{k}" for k in range(len(SECOND)) for w in ("in_up", "in_dn", "out_up", "out_dn")]
    return name, ngspice.run(deck, tmp_path_factory.mktemp(f"refpoint_{name}"),
                             expect=[s[4] for s in SECOND] + names, name="refpoint_second")


@pytest.mark.parametrize("k", range(len(SECOND)), ids=[s[4] for s in SECOND])
def test_bench_ratio_equals_a_second_measurement(figures, k):
    corner, figs = figures
    cell, pin, _, edge_when_rise, name = SECOND[k]
    up, dn = figs[f"t_in_up{k}"], figs[f"t_in_dn{k}"]
    if edge_when_rise == "rise":  # X follows the pin
        rise, fall = figs[f"t_out_up{k}"] - up, figs[f"t_out_dn{k}"] - dn
    else:  # X falls when the pin rises
        rise, fall = figs[f"t_out_up{k}"] - dn, figs[f"t_out_dn{k}"] - up
    assert rise > 0 and fall > 0, (corner, cell, pin, rise, fall)
    assert figs[name] == pytest.approx(rise / fall, rel=0.05), \
        f"{corner} {cell} {pin}: bench ratio {figs[name]:.4g}, second measurement {rise / fall:.4g}"


def test_locked_corners_are_read():
    """Both locked corners, each with its own vdd (not one typed into this file)."""
    assert [c[0] for c in CORNERS] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert len({c[3] for c in CORNERS}) == 2


def test_report_corners_are_the_locked_ones():
    assert refpoint.locked_corners(LIMITS) == NAMES


def test_a_third_locked_corner_needs_its_values():
    """A corner added to the limits and absent from the run is an error, not a dropped column."""
    with pytest.raises(ReportError, match="no value of clamplo_a_ratio at ff_n40C_1v95"):
        refpoint.read(FIXTURES / "refpoint_values.csv", NAMES + ("ff_n40C_1v95",))


@pytest.mark.parametrize("text, message", [
    (None, "no locked limits file"),
    ("[[corner]\nname = 1", "not TOML"),
    ('kind = "cells"\n', r"no \[\[corner\]\] with a name"),
    ('[[corner]]\nprocess = "tt"\n', r"no \[\[corner\]\] with a name"),
], ids=["missing", "garbled", "no-corner", "corner-without-name"])
def test_bad_limits_file_fails(tmp_path, text, message):
    p = tmp_path / "limits.toml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ReportError, match=message):
        refpoint.locked_corners(p)


def test_report_reads_every_row_and_corner():
    values = refpoint.read(FIXTURES / "refpoint_values.csv", NAMES)
    assert values[("clamplo_sleep_ratio", "ss_100C_1v60")] == 1.87659
    text = refpoint.render(values, "abc1234", NAMES)
    assert "| ndl__clamplo_1 | SLEEP -> X | 1.939 | 1.877 | no |" in text
    assert "| ndl__clamphi_1 | A -> X | 0.816 | 0.845 | yes |" in text


def test_report_band_edges():
    """Just outside 0.8 is out of band, 0.8 itself is in."""
    values = refpoint.read(FIXTURES / "refpoint_values.csv", NAMES)
    values[("clamphi_a_ratio", "tt_025C_1v80")] = 0.8
    assert "| ndl__clamphi_1 | A -> X | 0.800 | 0.845 | yes |" in refpoint.render(values, "x", NAMES)
    values[("clamphi_a_ratio", "tt_025C_1v80")] = 0.7999
    assert "| ndl__clamphi_1 | A -> X | 0.800 | 0.845 | no |" in refpoint.render(values, "x", NAMES)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="no spec values"):
        refpoint.read(tmp_path / "none.csv", NAMES)


def test_missing_corner_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text("\n".join(l for l in text.splitlines() if not l.startswith("clamphi_a_ratio,ss")) + "\n")
    with pytest.raises(ReportError, match="no value of clamphi_a_ratio at ss_100C_1v60"):
        refpoint.read(p, NAMES)


def test_garbled_value_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text(re.sub(r"clamplo_a_ratio,tt_025C_1v80,[0-9.]+", "clamplo_a_ratio,tt_025C_1v80,nan?", text))
    with pytest.raises(ReportError, match="is not a number"):
        refpoint.read(p, NAMES)


def test_rows_of_the_schematic_fail(tmp_path):
    """signoff sim --schematic writes netlist=schematic rows: not the extracted netlists."""
    p = tmp_path / "v.csv"
    p.write_text((FIXTURES / "refpoint_values.csv").read_text().replace(",layout\n", ",schematic\n"))
    assert p.read_text().count(",schematic\n") == 8
    with pytest.raises(ReportError, match="netlist 'schematic', not the extracted one"):
        values = refpoint.read(p, NAMES)
        pytest.fail(f"rows of netlist=schematic were read as the extracted netlists' ({len(values)} values)")


def test_one_row_of_another_netlist_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text(text.replace("clamphi_sleep_ratio,ss_100C_1v60,0.811746,,layout",
                              "clamphi_sleep_ratio,ss_100C_1v60,0.811746,,"))
    with pytest.raises(ReportError, match="clamphi_sleep_ratio at ss_100C_1v60 .* netlist '', not the extracted"):
        refpoint.read(p, NAMES)


def test_values_without_netlist_column_fail(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text(re.sub(r",netlist$|,layout$", "", text, flags=re.M))
    with pytest.raises(ReportError, match="v.csv: no netlist column"):
        refpoint.read(p, NAMES)


def test_row_standing_twice_fails(tmp_path):
    text = (FIXTURES / "refpoint_values.csv").read_text()
    p = tmp_path / "v.csv"
    p.write_text(text + "clamplo_a_ratio,tt_025C_1v80,1.0,,layout\n")
    with pytest.raises(ReportError, match="clamplo_a_ratio at tt_025C_1v80 stands twice"):
        refpoint.read(p, NAMES)


# -- values.csv and report.json of one run ------------------------------------

def _report_figures():
    import json
    return json.loads((FIXTURES / "signoff_report.json").read_text())


def test_values_of_the_reports_run_pass():
    values = refpoint.read(FIXTURES / "refpoint_values.csv", NAMES)
    refpoint.same_run(_report_figures(), values, NAMES)


@pytest.mark.parametrize("figure, message", [
    (None, "no figure spec.clamplo_sleep_ratio"),
    ("1.93897", "no figure spec.clamplo_sleep_ratio"),
    (1.93897 * (1 + 1e-6), "is not of the run of report.json: its spec.clamplo_sleep_ratio"),
    (1.99091, "is not of the run of report.json: its spec.clamplo_sleep_ratio"),
], ids=["missing", "a-string", "just-past", "another-run"])
def test_values_of_another_run_fail(figure, message):
    """A values.csv rewritten by a later `signoff sim` holds other numbers than
    the figure report.json kept of its run (1.99091: the clamplo SLEEP ratio of
    an earlier run at ss_100C_1v60)."""
    report = _report_figures()
    if figure is None:
        del report["figures"]["spec.clamplo_sleep_ratio"]
    else:
        report["figures"]["spec.clamplo_sleep_ratio"] = figure
    values = refpoint.read(FIXTURES / "refpoint_values.csv", NAMES)
    with pytest.raises(ReportError, match=message):
        refpoint.same_run(report, values, NAMES)
        pytest.fail("values of another run were taken as the report's")
