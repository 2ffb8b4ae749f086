"""reports/area.md: inputs that must fail, and every column against a second source.

Case files: tests/cases/area_report*.json are made-up report.json files
(area figures typed in, or garbled); tests/cases/area_report_sizetable/ is a
made-up size table.  No test holds the real cells' sizes: the real cells'
device columns are compared with their generated schematics instead.
"""

import json
import os
import pathlib
import re

import pytest

from nodomainleak import sizetable
from nodomainleak.report import area

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


@pytest.fixture(autouse=True)
def _root(monkeypatch):
    monkeypatch.chdir(ROOT)


def schematic_devices(spice_path):
    """(count, total W in um) of the X lines of a generated schematic, read apart from area.py."""
    ws = [float(m.group(1)) for m in re.finditer(r"^X\S+ .* w=(\S+) l=\S+\s*$",
                                                 pathlib.Path(spice_path).read_text(), re.M)]
    assert ws, f"{spice_path}: no device line with w="
    return len(ws), sum(ws)


def test_rows_take_area_from_report_and_kit_area_from_lef():
    """Our area is the report's figure as written; kit areas are the kit's LEF SIZEs."""
    figs = json.loads((CASES / "area_report.json").read_text())["figures"]
    got = {r[0]: r for r in area.rows(CASES / "area_report.json")}
    for cell, kit_area in (("ndl__clamplo_1", 2.30 * 2.72), ("ndl__clamplo_2", 3.22 * 2.72),
                           ("ndl__clamplo_4", 5.06 * 2.72), ("ndl__clamphi_1", 2.30 * 2.72),
                           ("ndl__clamphi_2", 2.30 * 2.72), ("ndl__nand2slp_1", 1.38 * 2.72),
                           ("ndl__lsbuflh_1", 6.44 * 5.44), ("ndl__lsbuflhen_1", 6.44 * 5.44)):
        assert got[cell][1] == figs[f"{cell}.area_um2"]
        assert got[cell][3] == pytest.approx(kit_area, rel=1e-9)


@pytest.mark.parametrize("cell", sorted(area.KIT_CELL))
def test_device_columns_equal_the_schematic(cell):
    """Devices and total W of each cell = count and sum of the w= of cells/CELL.spice."""
    row = {r[0]: r for r in area.rows(CASES / "area_report.json")}[cell]
    n, w = schematic_devices(ROOT / "cells" / f"{cell}.spice")
    assert (row[4], row[5]) == (n, pytest.approx(w, abs=1e-9)), \
        f"{cell}: the report's devices and total W {row[4]}, {row[5]} differ from its schematic's {n}, {w}"


def test_our_devices_hand_sum_on_case_table():
    """inv_nand2_inv: 8 devices, one each of inv_s_n 0.5, inv_s_p 1.0, out_n 0.6 and out_p 0.9,
    two each of nand_n 0.42 and nand_p 0.65: 0.5 + 1.0 + 0.6 + 0.9 + 2 x (0.42 + 0.65) = 5.14 um."""
    n, w = area.our_devices(sizetable.load(CASES / "area_report_sizetable/ndl__case_1.toml"))
    assert (n, w) == (8, pytest.approx(5.14, abs=1e-9)), \
        f"case table: devices, total W = {n}, {w}; the hand sum is 8, 5.14"


def test_our_devices_count_fingers(tmp_path):
    """The case table with out_n in three fingers: 8 + 2 = 10 devices and
    5.14 + 2 x 0.6 = 6.34 um; one finger counted would give 8 and 5.14."""
    text = (CASES / "area_report_sizetable/ndl__case_1.toml").read_text()
    block = text[text.index("[devices.out_n]"):]
    block = block[:block.index("fingers = 1") + len("fingers = 1")]
    (tmp_path / "ndl__case_1.toml").write_text(text.replace(block, block.replace("fingers = 1", "fingers = 3")))
    n, w = area.our_devices(sizetable.load(tmp_path / "ndl__case_1.toml"))
    assert (n, w) == (10, pytest.approx(6.34, abs=1e-9)), f"devices, total W = {n}, {w}; by hand 10, 6.34"


def test_render_prints_the_columns_and_the_run():
    text = area.render([("ndl__clamplo_1", 7.5, "sky130_fd_sc_hd__x_1", 6.0, 8, 5.14, 6, 3.3)], "abc1234")
    assert "| ndl__clamplo_1 | 7.500 | x_1 | 6.000 | 1.25 | 8 | 5.14 | 6 | 3.30 |" in text
    assert "`signoff run signoff/nodomainleak.toml` at commit abc1234" in text


def test_table_without_a_topology_group_fails(tmp_path):
    text = (CASES / "area_report_sizetable/ndl__case_1.toml").read_text()
    cut = text[:text.index("[devices.out_p]")]
    (tmp_path / "ndl__case_1.toml").write_text(cut)
    with pytest.raises(area.ReportError, match="no device group out_p"):
        area.our_devices(sizetable.load(tmp_path / "ndl__case_1.toml"))


def test_kit_devices_reads_kit_width_unit():
    """The kit writes 650000u for 0.65 um: inv_1 is one 0.65 nfet and one 1.0 pfet."""
    n, w = area.kit_devices("sky130_fd_sc_hd__inv_1", KIT / "spice/sky130_fd_sc_hd.spice")
    assert (n, w) == (2, pytest.approx(1.65))


def test_missing_report_fails(tmp_path):
    with pytest.raises(area.ReportError, match="no signoff report"):
        area.rows(tmp_path / "none.json")


def test_report_without_figures_fails():
    with pytest.raises(area.ReportError, match="area_report_nofigures.json: no figures section"):
        area.rows(CASES / "area_report_nofigures.json")


def test_report_that_is_not_an_object_fails():
    """A report.json of [1]: an error naming the file, not an AttributeError."""
    with pytest.raises(area.ReportError, match=r"area_report_list\.json: a list, not signoff's report"):
        area.rows(CASES / "area_report_list.json")


def test_figures_that_are_not_an_object_fail():
    with pytest.raises(area.ReportError, match=r"area_report_figures_list\.json: no figures section"):
        area.rows(CASES / "area_report_figures_list.json")


def test_garbled_area_fails():
    with pytest.raises(area.ReportError, match="is not an area"):
        area.rows(CASES / "area_report_garbled.json")


def test_missing_figure_fails(tmp_path):
    p = tmp_path / "r.json"
    p.write_text(json.dumps({"figures": {"ndl__clamplo_1.area_um2": 7.5}}))
    with pytest.raises(area.ReportError, match="no figure ndl__clamplo_2.area_um2"):
        area.rows(p)


def test_kit_macro_missing_or_without_size_fails():
    lef = CASES / "kit_one_macro.lef"
    assert area.kit_lef_size("sky130_fd_sc_hd__inv_1", lef) == (1.38, 2.72)
    with pytest.raises(area.ReportError, match="no macro"):
        area.kit_lef_size("nokit__inv_1", lef)
    with pytest.raises(area.ReportError, match="has no SIZE"):
        area.kit_lef_size("nokit__nosize_1", lef)
