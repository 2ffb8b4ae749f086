"""The report command line: a bad input exits 1 and writes nothing."""

import pathlib

from nodomainleak.report import area, refpoint

FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"


def test_missing_input_exits_1_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "r.md"
    assert refpoint.main(["--input", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "nodomainleak.report.refpoint: " in capsys.readouterr().err


def test_good_input_writes_the_table(tmp_path):
    out = tmp_path / "sub" / "r.md"
    assert refpoint.main(["--input", str(FIXTURES / "refpoint_values.csv"), "--out", str(out)]) == 0
    assert "| ndl__clamplo_1 | SLEEP -> X |" in out.read_text()


def test_area_garbled_report_exits_1(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text("{not json")
    assert area.main(["--input", str(bad), "--out", str(tmp_path / "a.md")]) == 1
