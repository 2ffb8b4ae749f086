"""The shifters' benches on the schematics, against second simulations.

signoff runs benches/static.sp, shifter_iso_hold.sp, swing.sp, powerseq.sp,
lowvdd_min.sp and lowvdd_min_hi.sp on the extracted netlists, and the
command benches lowvdd_min_sf_* through tools/lowvdd_min_sf.py.  Here the
decks run on the generated schematics (cells/*.spice) and the kit's spice
netlist of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, after
`deck_header` of each locked corner of signoff/nodomainleak.limits.toml and
its `.param lowvdd`: one ngspice run per deck and corner.  Limits are read
from the rows of signoff/nodomainleak.toml, never repeated here.

- lowvdd_min: each figure against a finer transient written apart from the
  deck (explicit A levels, no bisection, `meas` over the windows, 10 ps
  steps): the cell switches 25 mV above the figure and not 25 mV below.
  A figure off by a factor of 2 either way fails.
- lowvdd_min_hi at sf, -40 C, 1.95 V against the command bench's own deck
  (tools/lowvdd_min_sf.py): within one bracket, 10 mV.
- static: the rows hold the real shifters, and the enable shifter with A and
  EN exchanged (tests/cases/shifter, the crowbar of design review R4) is
  over the limit at each corner; the limit is over the sum of every device's
  off current (the reason the configuration states).
- swing: the .op levels equal a transient's settled levels.
- powerseq: the worst pick of the deck in every order of three made-up
  values; the row at both corners.
- tools/lowvdd_min_sf.py: garbled or missing inputs fail, a failed
  simulation exits non-zero, the bracket and range checks at their edges.

Figures on the schematics, printed by
    .venv/bin/python -m pytest -q -s tests/test_shifter_benches.py
"""

import itertools
import math
import os
import pathlib
import re
import tomllib

import pytest

import lowvdd_min_sf
from nodomainleak.char import ngspice
from benchtools import KIT_SPICE, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/nodomainleak.limits.toml"
CONFIG = ROOT / "signoff/nodomainleak.toml"
BENCHES = ROOT / "benches"
CASES = ROOT / "tests/cases/shifter"
OURS = ("ndl__lsbuflh_1", "ndl__lsbuflhen_1")
KIT = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"


def corners():
    """[(name, process, temp, vdd, lowvdd)] of the locked corners."""
    rows = tomllib.loads(LIMITS.read_text()).get("corner")
    assert rows, f"{LIMITS}: no [[corner]] table"
    for c in rows:
        assert "lowvdd" in c.get("params", {}), f"{LIMITS}: corner {c['name']} has no params.lowvdd"
    return [(c["name"], c["process"], c["temp"], c["vdd"], c["params"]["lowvdd"]) for c in rows]


CORNERS = corners()
NAMES = [c[0] for c in CORNERS]


def spec_rows():
    """{row name: row} of signoff/nodomainleak.toml."""
    return {r["name"]: r for r in tomllib.loads(CONFIG.read_text()).get("spec", [])}


def row_max(name):
    row = spec_rows().get(name)
    assert row is not None and "max" in row, f"{CONFIG}: no row {name} with a max"
    return row["max"]


def header(process, temp, vdd, lowvdd):
    return ngspice.deck_header(process, temp, vdd) + [f".param lowvdd={lowvdd:g}"]


def cells(swap=None):
    """Our schematics and the kit shifter's subckt; swap = {cell: netlist path}."""
    swap = swap or {}
    texts = [pathlib.Path(swap.get(c, ROOT / "cells" / f"{c}.spice")).read_text() for c in OURS]
    return texts + [subckt(KIT_SPICE.read_text(), KIT, KIT_SPICE)]


def bench_deck(bench, head, cell_texts, extra=()):
    """benches/BENCH.sp after our header and cells: its title line and .end
    go; `extra` lines (a second simulation's cards and .control block, run
    after the deck's own in the same ngspice process) come before .end."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [l for l in lines[1:] if l.strip().lower() != ".end"]
    return "\n".join(head + cell_texts + body + list(extra) + [".end", ""])


def printed_names(bench):
    """Every name the deck prints: its `print` lines' words."""
    text = (BENCHES / f"{bench}.sp").read_text()
    control = text[text.lower().index(".control"):]
    names = []
    for line in control.splitlines():
        if line.strip().startswith("print "):
            names += line.split()[1:]
    assert names, f"{bench}: no print line"
    return names


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """run(bench, corner, at=None, swap=None, extra=(), names=()) -> figures,
    once per argument set; `names` are the figures that `extra` prints."""
    done = {}

    def run(bench, corner, at=None, swap=None, extra=(), names=()):
        key = (bench, corner, tuple(sorted((at or {}).items())), tuple(sorted((swap or {}).items())),
               tuple(extra))
        if key not in done:
            name, process, temp, vdd, lowvdd = next(c for c in CORNERS if c[0] == corner)
            at = at or {}
            head = header(at.get("process", process), at.get("temp", temp), at.get("vdd", vdd), lowvdd)
            workdir = tmp_path_factory.mktemp(f"{bench}_{name}")
            done[key] = ngspice.run(bench_deck(bench, head, cells(swap), extra), workdir,
                                    expect=printed_names(bench) + list(names), name=bench)
        return done[key]
    return run


def test_locked_corners_carry_lowvdd():
    assert NAMES == ["tt_025C_1v80", "ss_100C_1v60"]
    assert [c[4] for c in CORNERS] == [1.20, 1.08]


# -- lowvdd_min against a finer transient ---------------------------------------

# figure -> (cell, VPWR: None for the corner's vdd)
LOWVDD_MIN = {
    "lsbuflh_1": ("ndl__lsbuflh_1", None), "lsbuflhen_1": ("ndl__lsbuflhen_1", None), "kit": (KIT, None),
    "lsbuflh_1_1v95": ("ndl__lsbuflh_1", 1.95), "lsbuflhen_1_1v95": ("ndl__lsbuflhen_1", 1.95),
    "kit_1v95": (KIT, 1.95),
}
CHECK_MV = 25.0


def instance(tag, cell, a, low, pwr, x):
    """One instance line: our port order, or the kit's (A LOWLVPWR VGND VPB VPWR X)."""
    if cell == KIT:
        return f"X{tag} {a} {low} 0 {pwr} {pwr} {x} {cell}"
    en = f" {pwr}" if cell == "ndl__lsbuflhen_1" else ""
    return f"X{tag} {a}{en} {low} 0 0 {pwr} {pwr} {x} {cell}"


def finer_check_deck(head, vdd, points):
    """Each (tag, cell, vpwr, level): A from 0 to level and back, LOWVDD at
    level, and sw_TAG = 1 when X is within 10% of VPWR over 10 ns to 19.9 ns
    after A's rise and within 10% of VGND over 10 ns to 19.9 ns after its
    fall, by meas over 10 ps steps (the bench: 50 ps)."""
    lines = list(head) + cells()
    meas = []
    for tag, cell, vpwr, level in points:
        pwr = vpwr if vpwr is not None else vdd
        lines += [f"VP{tag} p{tag} 0 {pwr:g}", f"VL{tag} l{tag} 0 {level:.6f}",
                  f"VA{tag} a{tag} 0 pwl(0 0 2n 0 2.1n {level:.6f} 22n {level:.6f} 22.1n 0)",
                  instance(tag, cell, f"a{tag}", f"l{tag}", f"p{tag}", f"x{tag}"),
                  f"C{tag} x{tag} 0 5f"]
        meas += [f"meas tran hi{tag} min v(x{tag}) from=12.1n to=22n",
                 f"meas tran lo{tag} max v(x{tag}) from=32.1n to=42n",
                 f"let sw{tag} = (hi{tag} ge {0.9 * pwr:.6f}) * (lo{tag} le {0.1 * pwr:.6f})",
                 f"print sw{tag}"]
    return "\n".join(lines + [".control", "tran 10p 42n 0 10p"] + meas + [".endc", ".end", ""])


@pytest.mark.parametrize("corner", NAMES)
def test_lowvdd_min_brackets_are_at_most_10mv(runs, corner):
    figures = runs("lowvdd_min", corner)
    for name in LOWVDD_MIN:
        step = figures[f"{name}_step_mv"]
        print(f"\n{corner} lowvdd_min.{name} = {figures[name]:.4f} V (bracket {step:.2f} mV)", end="")
        assert 0 < step <= 10.0, f"{corner} {name}: bracket {step} mV"


@pytest.mark.parametrize("corner", NAMES)
def test_lowvdd_min_against_a_finer_transient(runs, corner, tmp_path):
    """Each figure L: switches at L + 25 mV, not at L - 25 mV.  In the same
    run the check is seen to catch a factor of 2 in lsbuflh_1: at 2 L, 25 mV
    under it still switches, and at L / 2, 25 mV over it does not."""
    figures = runs("lowvdd_min", corner)
    _, process, temp, vdd, lowvdd = next(c for c in CORNERS if c[0] == corner)
    points = []
    for i, (name, (cell, vpwr)) in enumerate(LOWVDD_MIN.items()):
        points += [(f"u{i}", cell, vpwr, figures[name] + CHECK_MV / 1000),
                   (f"d{i}", cell, vpwr, figures[name] - CHECK_MV / 1000)]
    level = figures["lsbuflh_1"]
    points += [("twice", "ndl__lsbuflh_1", None, 2 * level - CHECK_MV / 1000),
               ("half", "ndl__lsbuflh_1", None, level / 2 + CHECK_MV / 1000)]
    check = ngspice.run(finer_check_deck(header(process, temp, vdd, lowvdd), vdd, points), tmp_path,
                        expect=[f"sw{p[0]}" for p in points], name="lowvdd_min_check")
    for i, name in enumerate(LOWVDD_MIN):
        assert check[f"swu{i}"] == 1, f"{corner} {name}: no switching {CHECK_MV} mV above {figures[name]} V"
        assert check[f"swd{i}"] == 0, f"{corner} {name}: switches {CHECK_MV} mV below {figures[name]} V"
    assert check["swtwice"] == 1 and check["swhalf"] == 0, (corner, check["swtwice"], check["swhalf"])


# -- lowvdd_min_hi: at, and the command bench at sf ---------------------------------

AT = {"vdd": 1.95, "temp": -40}


SIGNOFF_STYLE_HEADER = """* tt_025C_1v80
.param MC_MM_SWITCH=0
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.option seed=1 gmin=1e-15
.temp 25
.param vdd=1.8
.param lowvdd=1.2
"""


@pytest.fixture(scope="module")
def sf_command(tmp_path_factory):
    """cell -> figures of tools/lowvdd_min_sf.py on the schematic, once each."""
    done = {}

    def run(cell):
        if cell not in done:
            workdir = tmp_path_factory.mktemp(f"sf_{cell}")
            head = workdir / "header.spice"
            head.write_text(SIGNOFF_STYLE_HEADER)
            done[cell] = lowvdd_min_sf.run(cell, str(head), str(ROOT / "cells" / f"{cell}.spice"), str(workdir))
        return done[cell]
    return run


def test_lowvdd_min_hi_at_sf_equals_the_command_bench(runs, sf_command):
    figures = runs("lowvdd_min_hi", NAMES[0], at={"process": "sf", **AT})
    for cell in OURS:
        name = cell[len("ndl__"):]
        own = sf_command(cell)
        print(f"\nsf -40 C 1.95 V {name}: command bench {own[name]:.4f} V, "
              f"lowvdd_min_hi deck {figures[name]:.4f} V", end="")
        assert own["vdd_v"] == pytest.approx(1.95) and own["temp_c"] == pytest.approx(-40)
        assert abs(own[name] - figures[name]) <= 0.010, (name, own[name], figures[name])
        assert own[name] <= row_max(f"lowvdd_min_sf_{name}")


# -- static: the rows, the crowbar and the limit's reason ------------------------------

STATIC = ["lh_a0", "lh_ahi", "len_a0", "len_ahi"]
SWAPPED = {"ndl__lsbuflhen_1": CASES / "lsbuflhen_1_a_en_swapped.spice"}


def devices(cell):
    """[(name, model, w, l)] of cells/CELL.spice."""
    found = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            found.append((words[0], words[5], float(params["w"]), float(params["l"])))
    assert found, f"cells/{cell}.spice: no devices"
    return found


def off_devices(cell):
    """Cards and .control lines giving each device of CELL alone and off at
    full vdd (pfet: drain at 0, gate, source and body at vdd; nfet: drain at
    vdd, gate, source and body at 0), from the same .op; figures off_I (pA)."""
    cards, lets, names = [], [], []
    for i, (name, model, w, l) in enumerate(devices(cell)):
        if "pfet" in model:
            cards += [f"VOFS{i} ofs{i} 0 {{vdd}}", f"VOFD{i} ofd{i} 0 0",
                      f"XOFF{i} ofd{i} ofs{i} ofs{i} ofs{i} {model} w={w:g} l={l:g}"]
            lets.append(f"let off_{i} = -i(vofs{i}) * 1e12")
        else:
            cards += [f"VOFD{i} ofd{i} 0 {{vdd}}", f"XOFF{i} ofd{i} 0 0 0 {model} w={w:g} l={l:g}"]
            lets.append(f"let off_{i} = -i(vofd{i}) * 1e12")
        names.append(f"off_{i}")
    return cards + [".control"] + lets + [f"print {n}" for n in names] + [".endc"], names


@pytest.mark.parametrize("corner", NAMES)
def test_static_rows_hold_the_shifters_and_catch_the_swap(runs, corner):
    extra, names = off_devices("ndl__lsbuflhen_1")
    real = runs("static", corner, extra=extra, names=names)
    swapped = runs("static", corner, swap={k: str(v) for k, v in SWAPPED.items()})
    for state in STATIC:
        limit = row_max(f"static_{state}")
        figure = real[f"{state}_ivpwr_pa"]
        print(f"\n{corner} static {state}: {figure:.3g} pA, {limit / figure:.1f}x under {limit:g} pA", end="")
        assert 0 < figure <= limit, (corner, state, figure)
    crowbar = swapped["len_ahi_ivpwr_pa"]
    print(f"\n{corner} A/EN swapped, A high: {crowbar:.4g} pA, {crowbar / row_max('static_len_ahi'):.1f}x "
          f"over; A low: {swapped['len_a0_ivpwr_pa']:.4g} pA", end="")
    assert crowbar > row_max("static_len_ahi"), (corner, crowbar)
    assert swapped["len_a0_ivpwr_pa"] > row_max("static_len_a0"), corner


@pytest.mark.parametrize("corner", NAMES)
def test_static_limit_over_the_devices_off_currents(runs, corner):
    """Every device of ndl__lsbuflhen_1 off at full vdd, each alone, summed:
    the limit stands at least 5x over it (the configuration's reason: 200 pA
    against 20.7 pA at ss, 9.7x)."""
    extra, names = off_devices("ndl__lsbuflhen_1")
    figures = runs("static", corner, extra=extra, names=names)
    total = sum(figures[n] for n in names)
    print(f"\n{corner} ndl__lsbuflhen_1 devices off, summed: {total:.3g} pA", end="")
    assert all(figures[n] > 0 for n in names), {n: figures[n] for n in names}
    for state in STATIC:
        assert row_max(f"static_{state}") >= 5 * total, (corner, state, total)


# -- swing: .op against a transient --------------------------------------------------

SWING_TRAN = [
    "* second simulation: A held at 0 for 40 ns, then at lowvdd for 40 ns",
    "VAT at 0 pwl(0 0 40n 0 40.1n {lowvdd})",
    "XLHT at low VGND VNB pwr pwr xlht ndl__lsbuflh_1",
    "XLENT at pwr low VGND VNB pwr pwr xlent ndl__lsbuflhen_1",
    ".control", "tran 50p 80n",
    "meas tran lh_lo find v(xlht) at=40n", "meas tran lh_hi find v(xlht) at=80n",
    "meas tran len_lo find v(xlent) at=40n", "meas tran len_hi find v(xlent) at=80n",
    ".endc"]


@pytest.mark.parametrize("corner", NAMES)
def test_swing_op_levels_are_a_transients(runs, corner):
    """X of each shifter after 40 ns held at A = 0 and 40 ns at A = lowvdd
    (EN = 1), in a transient run after the deck's .op, equals its .op levels
    within 0.1% of vdd."""
    figures = runs("swing", corner, extra=SWING_TRAN, names=["lh_lo", "lh_hi", "len_lo", "len_hi"])
    vdd = next(c[3] for c in CORNERS if c[0] == corner)
    for prefix in ("lh", "len"):
        assert figures[f"{prefix}_voh"] == pytest.approx(figures[f"{prefix}_hi"] / vdd, abs=1e-3), (corner, prefix)
        assert figures[f"{prefix}_vol"] == pytest.approx(figures[f"{prefix}_lo"] / vdd, abs=1e-3), (corner, prefix)
        assert figures[f"{prefix}_voh"] >= spec_rows()[f"swing_{prefix}_voh"]["min"]
        assert figures[f"{prefix}_vol"] <= row_max(f"swing_{prefix}_vol")


# -- powerseq ---------------------------------------------------------------------------

def worst_pick_lines():
    """The deck's lines that pick en0_worst_offrail, from its first let to the last end."""
    text = (BENCHES / "powerseq.sp").read_text()
    match = re.search(r"^let en0_worst_offrail = .*?(?=^let en1_)", text, flags=re.M | re.S)
    assert match, "benches/powerseq.sp: no worst pick"
    return match.group(0).strip().splitlines()


@pytest.mark.parametrize("values", list(itertools.permutations([0.01, 0.05, 0.2])))
def test_powerseq_worst_pick_in_every_order(values, tmp_path):
    lets = [f"let en0_{s}_offrail = {v}" for s, v in zip(("ahi", "alo", "atrk"), values)]
    # one analysis: ngspice -b exits 1 when a deck runs none
    deck = "\n".join(["* worst pick", "R1 a 0 1", "V1 a 0 1", ".control", "op"] + lets + worst_pick_lines()
                     + ["print en0_worst_offrail", ".endc", ".end", ""])
    figures = ngspice.run(deck, tmp_path, expect=["en0_worst_offrail"], name="pick")
    assert figures["en0_worst_offrail"] == pytest.approx(0.2), values


@pytest.mark.parametrize("corner", NAMES)
def test_powerseq_holds_x_low_while_en_is_low(runs, corner):
    """With A high, EN's fall once took X down only as n1 rose through MP_1S
    (gate A at LOWVDD level): 392 ns (tt), 674 ns (ss).  MN_F now takes n2,
    and so X through the buffer, down at once, and MP_EP pulls n1 up."""
    figures = runs("powerseq", corner)
    print(f"\n{corner} powerseq: worst X/vdd with EN = 0 {figures['en0_worst_offrail']:.3g}; EN fall to "
          f"X < 0.1 vdd {figures['en0_ahi_settle_ns']:.4g} ns (A high), "
          f"{figures['en0_atrk_settle_ns']:.4g} ns (A tracking LOWVDD)", end="")
    assert figures["en0_worst_offrail"] <= row_max("powerseq_en0_offrail")


# -- tools/lowvdd_min_sf.py ---------------------------------------------------------------

def test_sf_header_keeps_options_and_drops_the_corners_models():
    lines = lowvdd_min_sf.header_lines(SIGNOFF_STYLE_HEADER)
    assert lines[1].endswith(" sf") and lines[1].startswith(".lib ")
    assert ".option seed=1 gmin=1e-15" in lines
    assert ".temp -40" in lines and ".param vdd=1.95" in lines
    assert not [l for l in lines if "parameters_fet_tt" in l or "corners/tt" in l or l == ".temp 25"]
    assert not [l for l in lines if re.match(r"\.param (vdd|lowvdd|MC_MM_SWITCH|corner_factor)=", l)
                and l != ".param vdd=1.95"]


@pytest.mark.parametrize("case, message", [
    ("header_garbled.spice", "unexpected line in signoff's header: R1 a 0 1k"),
    ("header_no_option.spice", "no .option line"),
])
def test_sf_garbled_header_fails(case, message):
    with pytest.raises(lowvdd_min_sf.SfBenchError, match=re.escape(message)):
        lowvdd_min_sf.header_lines((CASES / case).read_text(), case)


def test_sf_netlist_without_the_cell_fails():
    with pytest.raises(lowvdd_min_sf.SfBenchError, match="no .subckt ndl__lsbuflhen_1"):
        lowvdd_min_sf.subckt_ports((ROOT / "cells/ndl__lsbuflh_1.spice").read_text(), "ndl__lsbuflhen_1")


def test_sf_netlist_with_an_unknown_port_fails():
    text = (ROOT / "cells/ndl__lsbuflh_1.spice").read_text().replace(" VPWR X\n", " VPWR X SLEEP\n", 1)
    with pytest.raises(lowvdd_min_sf.SfBenchError, match=r"unknown \['SLEEP'\]"):
        lowvdd_min_sf.subckt_ports(text, "ndl__lsbuflh_1")


def test_sf_not_a_library_cell_fails():
    with pytest.raises(lowvdd_min_sf.SfBenchError, match="not one of this library's"):
        lowvdd_min_sf.figure_name("sky130_fd_sc_hd__inv_1")


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_sf_missing_environment_exits_non_zero(unset, tmp_path, capsys):
    head = tmp_path / "header.spice"
    head.write_text(SIGNOFF_STYLE_HEADER)
    env = {"SIGNOFF_HEADER": str(head), "SIGNOFF_NETLIST": str(ROOT / "cells/ndl__lsbuflh_1.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run")}
    del env[unset]
    assert lowvdd_min_sf.main(["ndl__lsbuflh_1"], env) == 1
    assert f"${unset} is not set" in capsys.readouterr().err


def test_sf_header_path_to_no_file_exits_non_zero(tmp_path, capsys):
    env = {"SIGNOFF_HEADER": str(tmp_path / "nofile.spice"),
           "SIGNOFF_NETLIST": str(ROOT / "cells/ndl__lsbuflh_1.spice"), "SIGNOFF_DIR": str(tmp_path)}
    assert lowvdd_min_sf.main(["ndl__lsbuflh_1"], env) == 1
    assert "$SIGNOFF_HEADER names no file" in capsys.readouterr().err


def test_sf_usage_without_a_cell_exits_non_zero():
    assert lowvdd_min_sf.main([], {}) == 2


def test_sf_failed_simulation_exits_non_zero(tmp_path, capsys):
    head = tmp_path / "header.spice"
    head.write_text(SIGNOFF_STYLE_HEADER)
    env = {"SIGNOFF_HEADER": str(head), "SIGNOFF_NETLIST": str(CASES / "lsbuflh_1_nokit_model.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run")}
    assert lowvdd_min_sf.main(["ndl__lsbuflh_1"], env) == 1
    err = capsys.readouterr().err
    assert "nokit_nfet" in err or "could not find a valid modelname" in err, err


@pytest.mark.parametrize("step", [10.0, 0.001, 6.8359])
def test_sf_bracket_at_most_10mv_passes(step):
    assert lowvdd_min_sf.check({"lsbuflh_1": 1.0, "lsbuflh_1_step_mv": step}, "ndl__lsbuflh_1")


@pytest.mark.parametrize("step", [10.001, 20.0, 0.0, -1.0, math.nan, None])
def test_sf_bracket_past_10mv_fails(step):
    figures = {"lsbuflh_1": 1.0}
    if step is not None:
        figures["lsbuflh_1_step_mv"] = step
    with pytest.raises(lowvdd_min_sf.SfBenchError):
        lowvdd_min_sf.check(figures, "ndl__lsbuflh_1")


@pytest.mark.parametrize("level, ok", [
    (0.2001, True), (1.95, True), (0.2, False), (1.9501, False), (math.inf, False), (None, False),
])
def test_sf_figure_range_edges(level, ok):
    figures = {"lsbuflh_1_step_mv": 5.0}
    if level is not None:
        figures["lsbuflh_1"] = level
    if ok:
        assert lowvdd_min_sf.check(figures, "ndl__lsbuflh_1")["lsbuflh_1"] == level
    else:
        with pytest.raises(lowvdd_min_sf.SfBenchError):
            lowvdd_min_sf.check(figures, "ndl__lsbuflh_1")


def test_sf_deck_bisects_to_at_most_10mv():
    """The generated deck's loop runs while the bracket is over 10 mV: from
    (0.2, 1.95) that is 8 halvings, ending at 1.75/256 = 6.8 mV."""
    text = lowvdd_min_sf.deck(SIGNOFF_STYLE_HEADER, (ROOT / "cells/ndl__lsbuflh_1.spice").read_text(),
                              "ndl__lsbuflh_1")
    assert "while hi - lo gt 0.01\n" in text
    assert "let lo = 0.2\n" in text and ".param vdd=1.95" in text
    width, halvings = 1.95 - 0.2, 0
    while width > 0.01:
        width, halvings = width / 2, halvings + 1
    assert halvings == 8 and width == pytest.approx(6.8359e-3, rel=1e-4)
