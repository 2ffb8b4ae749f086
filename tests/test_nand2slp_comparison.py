import csv
import hashlib
import json
import math
import pathlib
import re
import tomllib

import pytest

from nodomainleak.char import kitlib, ngspice
from nodomainleak.report import kitcompare, nandbench, nandcompare
from nodomainleak.report.cli import ReportError
from benchtools import KIT_SPICE, LIMITS, locked_corners, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / nandbench.DECK
CONFIG = ROOT / "signoff/nodomainleak.toml"
ROWS_FILE = ROOT / kitcompare.ROWS_FILE
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
NAMES = tuple(c[0] for c in locked_corners())
OFF_TOLERANCE = 0.05


def cells():
    kit = KIT_SPICE.read_text()
    return [(ROOT / "cells/ndl__nand2slp_1.spice").read_text()] + \
        [subckt(kit, nandbench.cell_of(p), KIT_SPICE) for p in (nandbench.NAND, nandbench.AOI)]


def body(path):
    return [l for l in path.read_text().splitlines()[1:] if l.strip().lower() != ".end"]


def off_pfet(vdd):
    """One pfet_01v8_hvt W 1.0 off at full Vds: gate, source and body at vdd, drain at 0."""
    return ["VOFS ofs 0 {vdd}", "VOFD ofd 0 0",
            "XOFF ofd ofs ofs ofs sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            ".control", "op", f"let off_pfet_pw = -i(vofs) * {vdd:g} * 1e12", "print off_pfet_pw", ".endc"]


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The bench at tt_025C_1v80 on the schematics, with the off pfet in the same deck."""
    _, process, temp, vdd = next(c for c in locked_corners() if c[0] == TT)
    deck = "\n".join(ngspice.deck_header(process, temp, vdd) + cells() + body(BENCH) + off_pfet(vdd)
                     + [".end", ""])
    expect = list(nandcompare.ALL_ROWS.values()) + ["off_pfet_pw"]
    return ngspice.run(deck, tmp_path_factory.mktemp("nand2slp"), expect=expect, name=nandbench.BENCH)


# -- the bench on the schematics -------------------------------------------------

def test_sleep_state_is_one_off_pfet(tt):
    """A = 1, B = 0, SLEEP = 1: MN_S holds Y at 0 and MP_B n1 at VPWR, so MP_S
    (W 1.0) is the one device with full Vds; nand2_1 with A = B = 1 has two."""
    off = tt["off_pfet_pw"]
    state, worst = tt["slp_leak_a1b0s1_pw"], tt["nand_leak_a1b1_pw"]
    print(f"\nslp a1b0s1 {state:.4g} pW, nand a1b1 {worst:.4g} pW, one off pfet {off:.4g} pW")
    assert state == pytest.approx(off, rel=OFF_TOLERANCE)
    assert worst == pytest.approx(2 * off, rel=OFF_TOLERANCE)
    assert tt[nandbench.GOAL_FIGURE] == pytest.approx(0.5, rel=2 * OFF_TOLERANCE)


def test_schematic_is_the_kits_form(tt):
    """Our schematic is a21oi_1's devices under the pin map: equal figures."""
    for f in nandbench.figures_of(nandbench.AOI):
        ours = tt[nandbench.OURS + f.name[len(nandbench.AOI):]]
        assert ours == pytest.approx(tt[f.name], rel=1e-3), f.name


def test_middle_load_is_nand2_1s_middle_index_2():
    _, index_2, _ = kitlib.table(kitlib.path(TT), nandbench.cell_of(nandbench.NAND), "A", "Y", "cell_rise")
    assert nandbench.MIDDLE_FF == pytest.approx(index_2[len(index_2) // 2] * 1e3, rel=1e-6)
    assert re.search(rf"^\.param c9={nandbench.MIDDLE_FF:g}f$", BENCH.read_text(), re.M)


# -- the rows --------------------------------------------------------------------

def test_rows_are_the_benchs_figures():
    printed = [w for line in re.findall(r"^print (.*)$", BENCH.read_text(), re.M) for w in line.split()]
    assert len(printed) == len(set(printed)) == len(nandbench.ROWS) + 1
    assert set(printed) == set(nandbench.ROWS.values()) | {nandbench.GOAL_FIGURE}
    rows = {s["name"]: s for s in tomllib.loads(ROWS_FILE.read_text())["spec"]}
    for row, figure in nandbench.ROWS.items():
        assert rows[row]["figure"] == f"{nandbench.BENCH}.{figure}", row
        assert rows[row].get("stretch") is True and "min" not in rows[row] and "max" not in rows[row], row


def test_configuration_has_the_bench_and_the_goal():
    config = tomllib.loads(CONFIG.read_text())
    assert {"name": nandbench.BENCH, "deck": nandbench.DECK} in config["bench"]
    goal = [s for s in config["spec"] if s["name"] == nandbench.GOAL_ROW]
    assert len(goal) == 1 and goal[0]["figure"] == f"{nandbench.BENCH}.{nandbench.GOAL_FIGURE}"
    assert goal[0]["max"] == nandbench.GOAL and goal[0]["stretch"] is True and "min" not in goal[0]


# -- the report on made-up values --------------------------------------------------

def made_up(overrides=None):
    """{(figure, corner): value}: every figure 10, the means and the goal as the states give."""
    vals = {(f, c): 10.0 for f in nandcompare.ALL_ROWS.values() for c in NAMES}
    vals.update(overrides or {})
    return consistent(vals)


def consistent(vals):
    for c in NAMES:
        slp = [vals[(f"slp_leak_{s}_pw", c)] for s, _ in nandbench.states_of("slp")]
        vals[(nandbench.AWAKE_MEAN, c)] = sum(v for (s, _), v in zip(nandbench.states_of("slp"), slp)
                                              if s.endswith("s0")) / 4
        vals[(nandbench.SLEEP_MEAN, c)] = sum(v for (s, _), v in zip(nandbench.states_of("slp"), slp)
                                              if s.endswith("s1")) / 4
        worst = max(vals[(f"nand_leak_{s}_pw", c)] for s, _ in nandbench.states_of("nand"))
        vals[(nandbench.GOAL_FIGURE, c)] = vals[(nandbench.SLEEP_MEAN, c)] / worst
    return vals


AREAS = {"ndl__nand2slp_1": 5.0048, "sky130_fd_sc_hd__nand2_1": 3.7536, "sky130_fd_sc_hd__a21oi_1": 5.0048}


def lines(vals, corner=TT):
    return nandcompare.all_lines(vals, AREAS, NAMES)[corner]


def find(ls, words):
    found = [l for l in ls if l.words == words]
    assert len(found) == 1, words
    return found[0]


@pytest.mark.parametrize("figure, words, target", [
    ("slp_a_rise_c30_ps", "A -> Y delay, Y rise, 30 fF", 1.1),
    ("slp_b_fall_tr_c9_ps", "B -> Y transition, Y fall, 9.12787 fF", 1.1),
    ("slp_b_pin_ff", "B pin capacitance", 1.2),
    ("slp_leak_a0b1s0_pw", "leakage, A = 0, B = 1, SLEEP = 0", 1.5),
])
@pytest.mark.parametrize("factor, met", [(1.0, True), (1.0001, False)])
def test_target_at_the_bar_and_just_past(figure, words, target, factor, met):
    line = find(lines(made_up({(figure, TT): 10.0 * target * factor})), words)
    assert (line.target, line.met) == (target, met)


@pytest.mark.parametrize("excess, met", [(0.0, True), (0.004, False)])
def test_awake_mean_at_the_bar_and_just_past(excess, met):
    """States 8, 12, 10 + excess, 10 against nand2_1's four 10s: mean 10 + excess / 4."""
    vals = made_up({("slp_leak_a0b0s0_pw", TT): 8.0, ("slp_leak_a0b1s0_pw", TT): 12.0,
                    ("slp_leak_a1b0s0_pw", TT): 10.0 + excess})
    line = find(lines(vals), "leakage, mean of the SLEEP = 0 states")
    assert (line.ours, line.nand, line.met) == (pytest.approx(10.0 + excess / 4), 10.0, met)


@pytest.mark.parametrize("factor, met", [(1.0, True), (1.0001, False)])
def test_goal_at_the_bar_and_just_past(factor, met):
    sleep = {(f"slp_leak_{s}_pw", SS): 2.0 * factor for s, _ in nandbench.states_of("slp") if s.endswith("s1")}
    g = nandcompare.goal(made_up(sleep), SS)
    assert (g.ratio, g.met) == (pytest.approx(0.2 * factor), met)


def test_unjudged_figures_are_printed():
    ls = lines(made_up({("slp_leak_a1b1s1_pw", TT): 99.0, ("slp_sleep_rise_c2_ps", TT): 99.0}))
    for words in ("leakage, A = 1, B = 1, SLEEP = 1", "SLEEP -> Y delay, Y rise, 2 fF", "area",
                  "SLEEP pin capacitance", "A -> Y energy per cycle, 9.12787 fF"):
        assert find(ls, words).met is None, words


@pytest.mark.parametrize("order", [0, 1])
def test_goal_takes_nand2_1s_worst_state_in_either_order(order):
    a, b = (3.0, 5.0) if order == 0 else (5.0, 3.0)
    g = nandcompare.goal(made_up({("nand_leak_a0b0_pw", TT): 1.0, ("nand_leak_a1b0_pw", TT): 2.0,
                                  ("nand_leak_a0b1_pw", TT): a, ("nand_leak_a1b1_pw", TT): b}), TT)
    want = "a1b1" if order == 0 else "a0b1"
    assert (g.worst_state, g.worst, g.ratio) == (want, 5.0, pytest.approx(10.0 / 5.0))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_the_summary_in_either_order(order):
    d = (10.5, 10.8) if order == 0 else (10.8, 10.5)
    vals = made_up({("slp_a_rise_c2_ps", SS): d[0], ("slp_b_fall_c30_ps", SS): d[1],
                    ("slp_leak_a0b0s0_pw", SS): 10 * d[0], ("slp_leak_a1b0s0_pw", SS): 10 * d[1]})
    row = next(l for l in nandcompare.summary(nandcompare.all_lines(vals, AREAS, NAMES),
                                              {c: nandcompare.goal(vals, c) for c in NAMES})
               if l.startswith(f"| {SS} |"))
    delay = "B -> Y delay, Y fall, 30 fF: 1.080" if order == 0 else "A -> Y delay, Y rise, 2 fF: 1.080"
    leak = "A = 1, B = 0, SLEEP = 0: 10.800" if order == 0 else "A = 0, B = 0, SLEEP = 0: 10.800"
    assert delay in row and leak in row, row


def test_misses_and_pending_rows():
    vals = made_up({("slp_b_rise_tr_c2_ps", TT): 21.0})
    text = nandcompare.render(vals, "layout", AREAS, "layout", "abc1234", NAMES)
    assert f"- {TT}: B -> Y transition, Y rise, 2 fF: 21.0 against nand2_1's 10.0 ps, 2.100x " \
           "(target ≤ 1.1x)" in text
    assert f"kit_comparison:ndl__nand2slp_1:timing  {TT} B -> Y transition, Y rise, 2 fF 2.100x" in text
    assert f"goal:{nandbench.BENCH}:{nandbench.GOAL_ROW}  {TT} 1.000x (≤ 0.2x)" in text
    assert "| area | um2 | 5.005 | 3.754 | 1.333 | — | printed | 5.005 | 1.000 |" in text


@pytest.mark.parametrize("figure", [nandbench.GOAL_FIGURE, nandbench.SLEEP_MEAN])
def test_deck_ratio_or_mean_not_its_states_fails(figure):
    vals = made_up()
    vals[(figure, TT)] *= 1.001
    with pytest.raises(ReportError, match=f"{figure} at {TT}: the deck's"):
        nandcompare.goal(vals, TT)


def test_awake_mean_not_its_states_fails():
    vals = made_up()
    vals[(nandbench.AWAKE_MEAN, SS)] *= 0.999
    with pytest.raises(ReportError, match=f"{nandbench.AWAKE_MEAN} at {SS}"):
        lines(vals, SS)


# -- reading a made-up run folder -----------------------------------------------------

def write_values(path, vals, netlist="layout", skip=(), garble=None):
    rows = {f: r for r, f in nandcompare.ALL_ROWS.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for (figure, corner), v in vals.items():
            if (figure, corner) not in skip:
                w.writerow([rows[figure], corner, garble[1] if garble and garble[0] == (figure, corner) else v,
                            "", netlist])


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A run folder of made-up values beside the limits, the bench and the size table; cwd is its root."""
    r = tmp_path / "repo"
    (r / "signoff").mkdir(parents=True)
    (r / "signoff/nodomainleak.limits.toml").write_text(LIMITS.read_text())
    (r / "benches").mkdir()
    (r / nandbench.DECK).write_text(BENCH.read_text())
    (r / "cells").mkdir()
    (r / "cells/ndl__nand2slp_1.toml").write_text((ROOT / "cells/ndl__nand2slp_1.toml").read_text())
    vals = made_up({("slp_a_rise_c9_ps", TT): 12.0})
    run_dir = r / "build/signoff/nodomainleak"
    write_values(run_dir / "spec/values.csv", vals)
    figures = {f"spec.{row}": vals[(f, TT)] for row, f in nandcompare.ALL_ROWS.items()}
    figures["ndl__nand2slp_1.area_um2"] = 5.0048
    inputs = {nandbench.DECK: hashlib.sha256((r / nandbench.DECK).read_bytes()).hexdigest()}
    (run_dir / "report.json").write_text(json.dumps({"figures": figures, "inputs": inputs}))
    monkeypatch.chdir(r)
    return r


RUN = pathlib.Path("build/signoff/nodomainleak")


def test_text_of_a_made_up_run(project):
    text = nandcompare.text(RUN, "abc1234")
    assert text.startswith("# ndl__nand2slp_1 beside nand2_1 and a21oi_1\n")
    assert "at commit abc1234." in text and "ours from its layout." in text
    assert f"- {TT}: A -> Y delay, Y rise, 9.12787 fF: 12.0 against nand2_1's 10.0 ps, 1.200x" in text


def test_partial_run_names_its_checks():
    assert nandcompare.run_words({"checks": {"lvs": {}, "spec": {}}, "not_run": ["drc"]}) == \
        "`signoff run signoff/nodomainleak.toml --only lvs,spec` (a partial run)"
    assert nandcompare.run_words({"checks": {"lvs": {}}, "not_run": []}) == "`signoff run signoff/nodomainleak.toml`"


def test_missing_values_file_fails(project):
    (project / RUN / "spec/values.csv").unlink()
    with pytest.raises(ReportError, match="no spec values"):
        nandcompare.text(RUN, "abc1234")


@pytest.mark.parametrize("figure", ["slp_sleep_pin_ff", nandbench.GOAL_FIGURE])
def test_missing_row_fails(project, figure):
    write_values(project / RUN / "spec/values.csv", made_up({("slp_a_rise_c9_ps", TT): 12.0}),
                 skip={(figure, SS)})
    row = {f: r for r, f in nandcompare.ALL_ROWS.items()}[figure]
    with pytest.raises(ReportError, match=f"no value of {row} at {SS}"):
        nandcompare.text(RUN, "abc1234")


@pytest.mark.parametrize("value, message", [("abc", "is not a number"), ("nan", "is not a positive"),
                                            ("-3", "is not a positive"), ("", "is not a number")])
def test_garbled_value_fails(project, value, message):
    write_values(project / RUN / "spec/values.csv", made_up({("slp_a_rise_c9_ps", TT): 12.0}),
                 garble=(("nand_leak_a1b1_pw", SS), value))
    with pytest.raises(ReportError, match=message):
        nandcompare.text(RUN, "abc1234")


def test_schematic_rows_beside_a_drawn_cell_fail(project):
    write_values(project / RUN / "spec/values.csv", made_up({("slp_a_rise_c9_ps", TT): 12.0}), netlist="schematic")
    with pytest.raises(ReportError, match="has a layout in this run"):
        nandcompare.text(RUN, "abc1234")


def test_schematic_run_takes_the_size_tables_area():
    cell_areas, source = nandcompare.areas({"figures": {}}, "schematic", tables_dir=ROOT / "cells")
    assert source == "size table" and cell_areas["ndl__nand2slp_1"] == pytest.approx(4 * 0.46 * 2.72)
    assert cell_areas["sky130_fd_sc_hd__nand2_1"] == pytest.approx(1.38 * 2.72)
    assert cell_areas["sky130_fd_sc_hd__a21oi_1"] == pytest.approx(1.84 * 2.72)


@pytest.mark.parametrize("bad", [0, -1.0, "5", True, math.nan])
def test_bad_area_fails(bad):
    with pytest.raises(ReportError, match="is not an area"):
        nandcompare.areas({"figures": {"ndl__nand2slp_1.area_um2": bad}}, "layout")


def test_layout_run_without_our_area_fails():
    with pytest.raises(ReportError, match="no figure ndl__nand2slp_1.area_um2"):
        nandcompare.areas({"figures": {}}, "layout")
