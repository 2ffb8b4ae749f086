"""make views copies every built view, the Liberty of each corner too, and
copies nothing when one view is missing (design review R5)."""

import pytest

from nodomainleak.views import refresh


def built(root, cell, corners):
    for path in (f"build/spice/{cell}.spice", f"build/lef/{cell}.lef", f"build/verilog/{cell}.v"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(f"built {path}\n")
    for corner in corners:
        path = root / f"build/lib/nodomainleak__{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"library {corner}\n")


def test_every_view_and_corner_is_copied(tmp_path):
    built(tmp_path, "ndl__x_1", ["tt_025C_1v80", "ss_100C_1v60"])
    copied = refresh.refresh(["ndl__x_1"], ["tt_025C_1v80", "ss_100C_1v60"], root=tmp_path)
    assert len(copied) == 5
    assert (tmp_path / "lib/nodomainleak__ss_100C_1v60.lib").read_text() == "library ss_100C_1v60\n"
    assert (tmp_path / "verilog/ndl__x_1.v").read_text() == "built build/verilog/ndl__x_1.v\n"


def test_a_missing_corner_copies_nothing(tmp_path):
    built(tmp_path, "ndl__x_1", ["tt_025C_1v80"])
    with pytest.raises(FileNotFoundError, match="nodomainleak__ss_100C_1v60.lib"):
        refresh.refresh(["ndl__x_1"], ["tt_025C_1v80", "ss_100C_1v60"], root=tmp_path)
    assert not (tmp_path / "cells").exists() and not (tmp_path / "lib").exists()


def test_main_exits_1_on_a_missing_view(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert refresh.main(["--corners", "tt_025C_1v80", "--", "ndl__x_1"]) == 1
    assert "not built" in capsys.readouterr().err
