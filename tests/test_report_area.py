"""reports/area.md: inputs that must fail, and the figures against hand sums."""

import json
import os
import pathlib

import pytest

from nodomainleak import sizetable
from nodomainleak.report import area

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


@pytest.fixture(autouse=True)
def _root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_match_hand_sums():
    """Area = sites x 0.46 x 2.72 from each size table; kit areas from its LEF SIZE."""
    got = {r[0]: r for r in area.rows(CASES / "area_report.json")}
    for cell, kit_area in (("ndl__clamplo_1", 2.76 * 2.72), ("ndl__clamphi_1", 2.30 * 2.72)):
        t = sizetable.load(ROOT / "cells" / f"{cell}.toml")
        assert got[cell][1] == pytest.approx(t["sites"] * 0.46 * 2.72, rel=1e-9)
        assert got[cell][3] == pytest.approx(kit_area, rel=1e-9)


def test_kit_devices_reads_kit_width_unit():
    """The kit writes 650000u for 0.65 um: inv_1 is one 0.65 nfet and one 1.0 pfet."""
    n, w = area.kit_devices("sky130_fd_sc_hd__inv_1", KIT / "spice/sky130_fd_sc_hd.spice")
    assert (n, w) == (2, pytest.approx(1.65))


def test_missing_report_fails(tmp_path):
    with pytest.raises(area.ReportError, match="no signoff report"):
        area.rows(tmp_path / "none.json")


def test_report_without_figures_fails():
    with pytest.raises(area.ReportError, match="no figures section"):
        area.rows(CASES / "area_report_nofigures.json")


def test_garbled_area_fails():
    with pytest.raises(area.ReportError, match="is not an area"):
        area.rows(CASES / "area_report_garbled.json")


def test_missing_figure_fails(tmp_path):
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"figures": {"ndl__clamplo_1.area_um2": 7.5}}))
    with pytest.raises(area.ReportError, match="no figure ndl__clamphi_1.area_um2"):
        area.rows(p)


def test_kit_macro_missing_or_without_size_fails():
    lef = CASES / "kit_one_macro.lef"
    assert area.kit_lef_size("sky130_fd_sc_hd__inv_1", lef) == (1.38, 2.72)
    with pytest.raises(area.ReportError, match="no macro"):
        area.kit_lef_size("nokit__inv_1", lef)
    with pytest.raises(area.ReportError, match="has no SIZE"):
        area.kit_lef_size("nokit__nosize_1", lef)
