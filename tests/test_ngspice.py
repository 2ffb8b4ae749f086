"""The ngspice runner fails loudly: every bad run raises NgspiceError.

These decks load no models, so each ngspice run takes milliseconds; the one
run with the kit's models is the leakage reference test.
"""

from pathlib import Path

import pytest

from nodomainleak.char import ngspice
from nodomainleak.char.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def test_good_deck_gives_its_figures(tmp_path):
    figures = ngspice.run(deck("runner_ok"), tmp_path, expect=["i_r1", "v_a"])
    assert figures["i_r1"] == pytest.approx(1e-3)
    assert figures["v_a"] == pytest.approx(1.0)
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "deck.log").is_file()


def test_missing_figure_fails(tmp_path):
    with pytest.raises(NgspiceError, match=r"deck\.sp.*figures not printed: i_leak"):
        ngspice.run(deck("runner_ok"), tmp_path, expect=["i_r1", "i_leak"])


@pytest.mark.parametrize("case, message", [
    ("runner_garbled_figure", r"figure i_r1 is not a number(.|\n)*1\.0\.0e-3"),
    ("runner_nan_figure", r"figure i_r1 is not finite(.|\n)*nan"),
    ("runner_failed_meas", r"ngspice reported errors(.|\n)*t_cross"),
    ("runner_syntax_error", r"ngspice reported errors(.|\n)*not a valid resistor instance line"),
    ("runner_unknown_model", r"ngspice exited with 1(.|\n)*nomodel(.|\n)*could not find a valid modelname"),
])
def test_bad_deck_fails_quoting_ngspice(tmp_path, case, message):
    with pytest.raises(NgspiceError, match=r"ngspice deck \S*deck\.sp: " + message):
        ngspice.run(deck(case), tmp_path, expect=["i_r1"])


def test_bad_process_fails_before_running(tmp_path, monkeypatch):
    # no ngspice on PATH: a run would fail differently
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match=r"process 'xx' is not a section of .*sections: tt, "):
        ngspice.deck_header("xx", 25, 1.8)
    assert "tt" in ngspice.processes() and "ss" in ngspice.processes()
    assert "ff" in ngspice.processes()


def test_bad_section_fails_in_ngspice_too(tmp_path):
    # a small library, as the kit's takes seconds to read before the error
    text = deck("runner_bad_section").replace("@LIB@", str(CASES / "runner_sections.lib"))
    with pytest.raises(NgspiceError, match=r"ngspice exited with 1(.|\n)*section definition xx not found"):
        ngspice.run(text, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match=r"deck\.sp: ngspice is not on PATH"):
        ngspice.run(deck("runner_ok"), tmp_path)


def test_time_out_fails(tmp_path):
    with pytest.raises(NgspiceError, match=r"deck\.sp: ngspice did not finish in 1 s"):
        ngspice.run(deck("runner_endless"), tmp_path, timeout_s=1)


def test_header_sets_models_gmin_temp_vdd():
    header = ngspice.deck_header("ss", -40, 1.6)
    assert header[0].startswith("* ")  # ngspice reads a deck's first line as its title
    assert header[1:] == [f'.lib "{ngspice.MODELS}" ss', ".temp -40",
                          ".option gmin=1e-15", ".param vdd=1.6"]
