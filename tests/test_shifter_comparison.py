"""The shifter_kit_comparison bench against second measurements, and its report.

signoff runs benches/shifter_kit_comparison.sp on the netlists of
ndl__lsbuflh_1, ndl__lsbuflhen_1 and the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1.  Here the same deck runs on
our schematics (cells/*.spice) and the kit's spice netlist, after
`deck_header` and `.param lowvdd` of each locked corner: one ngspice run per
corner (about 25 s), with a second measurement in the same run, and one
separately written .op deck per corner for the leakage.

Second measurements (figures signoff does not re-simulate by another route):
- Delay and transition: a separate ndl__lsbuflh_1 at the same middle load
  with its own input (the bench's ramps 0.25 ns later, written here); its
  A and X are written by `wrdata`, and the crossings are found here by
  linear interpolation: A's 50% of lowvdd, X's 50%, 20% and 80% of vdd.
  Within 2% of the bench's ls figures.  Rise and fall part by more than
  twice that (185 against 420 ps at tt), so a swapped edge fails; A's 50%
  taken of vdd moves the rise delay by about 25%.
- Energy per cycle: the same instance's VPWR, VPB and LOWVDD currents,
  integrated here by the trapezoid rule over the whole run; the deck's
  definition applied by hand, E = vdd (Q_VPWR + Q_VPB) + lowvdd Q_LOWVDD -
  C vdd^2 - leakage.  Within 2%; LOWVDD's part is about 14% of the figure
  and C vdd^2 more than the figure, so either one dropped, or a factor 2,
  fails.
- Pin capacitance: the deck's own lines of ls's A pin (its meas and let
  lines, its input source, .params and tran) on a plain 2 fF capacitor
  must give 2 fF within 2%; a swing taken as vdd instead of lowvdd gives
  1.33 fF.
- Leakage per state: a separate .op deck written here (one instance per
  state, its own sources, currents printed apart and summed here as vdd
  (I_VPWR + I_VPB) + lowvdd I_LOWVDD) against every state of the bench,
  within 0.1%.  Our states part by far more (ls: 7.06 against 4.55 pW at
  tt), so a swapped state fails; LOWVDD's share (0.35% to 3.4%) is above
  the tolerance in every state, so a dropped LOWVDD term fails too.

The report writer is tested on made-up values files and configurations.
"""

import csv
import hashlib
import json
import math
import pathlib
import re
import shutil
import tomllib

import pytest

from nodomainleak import sizetable
from nodomainleak.char import ngspice
from nodomainleak.report import kitcompare, shiftcompare
from nodomainleak.report.cli import ReportError
import benchtools
from benchtools import KIT_SPICE, LIMITS, once_per_corner, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / shiftcompare.DECK
CONFIG = ROOT / "signoff/nodomainleak.toml"
ROWS_FILE = ROOT / kitcompare.ROWS_FILE
OURS = ("ndl__lsbuflh_1", "ndl__lsbuflhen_1")
KIT_CELL = shiftcompare.KIT_CELL
TT, SS = "tt_025C_1v80", "ss_100C_1v60"

SLEW = 0.1224745e-9  # 20-80%, the kit cell's middle index_1
TR = SLEW / 0.6
LOAD_F = 8.005741e-15  # the bench's c8
CAP_F = 2e-15
TIMING_TOLERANCE = 0.02
ENERGY_TOLERANCE = 0.02
PIN_TOLERANCE = 0.02
LEAKAGE_TOLERANCE = 1e-3


def corners():
    """[(name, process, temp, vdd, lowvdd)] of the locked limits."""
    return [(c["name"], c["process"], c["temp"], c["vdd"], c["params"]["lowvdd"])
            for c in tomllib.loads(LIMITS.read_text())["corner"]]


NAMES = tuple(c[0] for c in corners())


def lowvdd_of(corner):
    return next(c[4] for c in corners() if c[0] == corner)


def cells():
    kit = subckt(KIT_SPICE.read_text(), KIT_CELL, KIT_SPICE)
    return [(ROOT / "cells" / f"{c}.spice").read_text() for c in OURS] + [kit]


def body(path):
    return [l for l in path.read_text().splitlines()[1:] if l.strip().lower() != ".end"]


WAVES_FILE = "second_waves.txt"


def second_measurement(vdd, lowvdd):
    """Own instance of ndl__lsbuflh_1 at c8, own sources; its waves for the integration here."""
    return [
        "* second measurement (tests/test_shifter_comparison.py): ndl__lsbuflh_1, A arc at c8",
        f"V2IN in2 0 PWL(0 0 1.25n 0 {1.25e-9 + TR:.9g} {lowvdd:g} 6.25n {lowvdd:g} {6.25e-9 + TR:.9g} 0)",
        f"V2PWR pwr2 0 {vdd:g}",
        f"V2PB pb2 0 {vdd:g}",
        f"V2LOW low2 0 {lowvdd:g}",
        "X2 in2 low2 VGND VNB pb2 pwr2 x2 ndl__lsbuflh_1",
        f"C2L x2 0 {LOAD_F:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES_FILE} v(in2) v(x2) i(v2pwr) i(v2pb) i(v2low)",
        ".endc",
    ]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """run(corner) -> (vdd, lowvdd, figures, workdir): the bench once per corner."""
    def simulate(process, temp, vdd, workdir):
        lowvdd = next(c[4] for c in corners() if c[1] == process and c[2] == temp and c[3] == vdd)
        deck = "\n".join(ngspice.deck_header(process, temp, vdd) + [f".param lowvdd={lowvdd:g}"] + cells()
                         + body(BENCH) + second_measurement(vdd, lowvdd) + [".end", ""])
        expect = list(shiftcompare.ROWS.values())
        return vdd, lowvdd, ngspice.run(deck, workdir, expect=expect, name="shifter_kit_comparison"), workdir
    return once_per_corner(tmp_path_factory, "shifter_kit_comparison", simulate)


def read_waves(path):
    """{column: [values]} of the second measurement's wrdata file."""
    lines = [l for l in path.read_text().split("\n") if l.strip()]
    head = lines[0].split()
    assert head == ["time", "v(in2)", "v(x2)", "i(v2pwr)", "i(v2pb)", "i(v2low)"], f"{path}: header {head}"
    cols = list(zip(*([float(x) for x in l.split()] for l in lines[1:])))
    assert len(cols[0]) > 100 and cols[0][0] == 0, f"{path}: {len(cols[0])} points"
    return dict(zip(head, cols))


def crossing(t, v, level, rising, after=0.0):
    """The first time after `after` that v crosses level in the given sense, linearly interpolated."""
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        a, b = v[k], v[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k] + (level - a) / (b - a) * (t[k + 1] - t[k])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def test_crossing_of_a_case():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert crossing(t, v, 0.5, True) == 0.5
    assert crossing(t, v, 0.5, False) == 1.5
    assert crossing(t, v, 0.5, True, after=1.0) == 2.5
    with pytest.raises(AssertionError, match="no falling crossing"):
        crossing(t, v, 0.5, False, after=2.0)


def hand_timing_ps(w, vdd, lowvdd):
    """{bench figure: ps} of ls at c8 from the second measurement's waves."""
    t, a, x = w["time"], w["v(in2)"], w["v(x2)"]
    a_rise, a_fall = crossing(t, a, lowvdd / 2, True), crossing(t, a, lowvdd / 2, False)
    out = {
        "ls_a_rise_c8_ps": crossing(t, x, vdd / 2, True) - a_rise,
        "ls_a_fall_c8_ps": crossing(t, x, vdd / 2, False, after=a_fall) - a_fall,
        "ls_a_rise_tr_c8_ps": crossing(t, x, 0.8 * vdd, True) - crossing(t, x, 0.2 * vdd, True),
        "ls_a_fall_tr_c8_ps": (crossing(t, x, 0.2 * vdd, False, after=a_fall)
                               - crossing(t, x, 0.8 * vdd, False, after=a_fall)),
    }
    return {k: v * 1e12 for k, v in out.items()}


@pytest.mark.parametrize("corner", NAMES)
@pytest.mark.parametrize("figure", ["ls_a_rise_c8_ps", "ls_a_fall_c8_ps", "ls_a_rise_tr_c8_ps",
                                    "ls_a_fall_tr_c8_ps"])
def test_timing_against_a_second_measurement(runs, corner, figure):
    vdd, lowvdd, figures, workdir = runs(corner)
    hand = hand_timing_ps(read_waves(workdir / WAVES_FILE), vdd, lowvdd)
    print(f"\n{corner} {figure}: bench {figures[figure]:.2f} ps, second measurement {hand[figure]:.2f} ps")
    assert figures[figure] == pytest.approx(hand[figure], rel=TIMING_TOLERANCE), \
        f"{corner} {figure}: bench {figures[figure]:.2f} ps, second measurement {hand[figure]:.2f} ps"


def test_edges_part_by_more_than_the_tolerance(runs):
    """A swapped edge could pass where rise and fall are close: for delays
    and for transitions, at one corner at least they part by twice the
    tolerance (with the buffer the delays are within 1.3% at tt, so the
    swap shows at ss only)."""
    for rise, fall in (("ls_a_rise_c8_ps", "ls_a_fall_c8_ps"), ("ls_a_rise_tr_c8_ps", "ls_a_fall_tr_c8_ps")):
        parts = {c: abs(runs(c)[2][fall] / runs(c)[2][rise] - 1) for c in NAMES}
        print(f"\n{rise} and {fall} part by {parts}", end="")
        assert max(parts.values()) > 2 * TIMING_TOLERANCE, (rise, fall, parts)


# -- energy per cycle, by hand --------------------------------------------------

def integral(t, i):
    return sum((t[k + 1] - t[k]) * (i[k + 1] + i[k]) / 2 for k in range(len(t) - 1))


def hand_energy_fj(vdd, lowvdd, q_vdd, q_low, leak_low_pw, leak_high_pw, t_end, load_f):
    """The deck's definition by hand, in fJ: q_vdd, q_low the charge VPWR + VPB and LOWVDD give."""
    t_high = 5e-9  # between the 50% crossings of the ramps, which start 5 ns apart
    leak = (leak_low_pw * (t_end - t_high) + leak_high_pw * t_high) * 1e-12
    return (vdd * q_vdd + lowvdd * q_low - load_f * vdd ** 2 - leak) * 1e15


def test_hand_energy_of_a_case():
    """Made-up: 5 pC at 2 V (10 pJ) and 1 pC at 1 V (1 pJ), less 1 pF x (2 V)^2 = 4 pJ: 7000 fJ."""
    assert hand_energy_fj(2.0, 1.0, 5e-12, 1e-12, 0.0, 0.0, 1e-8, 1e-12) == pytest.approx(7e3)


@pytest.mark.parametrize("corner", NAMES)
def test_energy_per_cycle_by_hand(runs, corner):
    vdd, lowvdd, figures, workdir = runs(corner)
    w = read_waves(workdir / WAVES_FILE)
    t = w["time"]
    q_vdd = -(integral(t, w["i(v2pwr)"]) + integral(t, w["i(v2pb)"]))  # current is positive into the + node
    q_low = -integral(t, w["i(v2low)"])
    hand = hand_energy_fj(vdd, lowvdd, q_vdd, q_low, figures["ls_leak_a0_pw"], figures["ls_leak_a1_pw"],
                          t[-1], LOAD_F)
    bench = figures["ls_a_cycle_c8_fj"]
    low_part = lowvdd * q_low * 1e15
    print(f"\n{corner} ndl__lsbuflh_1 energy per cycle: bench {bench:.4g} fJ, by hand {hand:.4g} fJ "
          f"(LOWVDD's part {low_part:.3g} fJ, C vdd^2 {LOAD_F * vdd ** 2 * 1e15:.3g} fJ)")
    assert low_part > 3 * ENERGY_TOLERANCE * hand, "LOWVDD's part is too small for a dropped term to show"
    assert bench == pytest.approx(hand, rel=ENERGY_TOLERANCE), \
        f"{corner} ls_a_cycle_c8_fj: bench {bench:.4g} fJ, by hand {hand:.4g} fJ"


# -- pin capacitance: the deck's lines on a plain capacitor ----------------------

def bench_lines(pattern, count):
    return benchtools.bench_lines(BENCH, pattern, count)


def capacitor_deck(lowvdd, cap_f):
    measure = [l.replace("ls_a_", "cap_").replace("vq_ls", "vq_cap")
               for l in bench_lines(r"^(meas tran|let) ls_a_(qrise|qfall|pin_ff) ", 3)]
    assert "i(vq_cap)" in measure[0], f"{BENCH}: the charge of ls's A is not read from VQ_LS"
    return benchtools.capacitor_deck(BENCH, measure, cap_f, "lowvdd", lowvdd, "VREFL", "vlow")


@pytest.mark.parametrize("corner", NAMES)
def test_pin_capacitance_of_a_plain_capacitor(tmp_path, corner):
    figures = ngspice.run("\n".join(capacitor_deck(lowvdd_of(corner), CAP_F)), tmp_path,
                          expect=["cap_pin_ff"], name="pincap")
    got = figures["cap_pin_ff"]
    print(f"\n{corner}: the bench's pin capacitance of a {CAP_F * 1e15:g} fF capacitor: {got:.4f} fF")
    assert got == pytest.approx(CAP_F * 1e15, rel=PIN_TOLERANCE)


def test_a_missing_pin_line_fails():
    with pytest.raises(AssertionError, match="lines match"):
        bench_lines(r"\bls_a_pin_nf\b", 1)


# -- leakage per state: a separate .op deck --------------------------------------

def leakage_deck(process, temp, vdd, lowvdd):
    """One instance per (prefix, state), own sources; the currents printed apart."""
    pins = {"ls": "{a} low_{n} VGND VNB pb_{n} pwr_{n} x_{n} ndl__lsbuflh_1",
            "lsen": "{a} {e} low_{n} VGND VNB pb_{n} pwr_{n} x_{n} ndl__lsbuflhen_1",
            "kit": "{a} low_{n} VGND pb_{n} pwr_{n} x_{n} " + KIT_CELL}
    lines = ngspice.deck_header(process, temp, vdd) + cells() + [
        "VGND VGND 0 0", "VVNB VNB 0 0", f"VA0 a0 0 0", f"VA1 a1 0 {lowvdd:g}", "VE0 e0 0 0", f"VE1 e1 0 {vdd:g}"]
    prints = []
    for prefix, states in shiftcompare.STATES.items():
        for state, _ in states:
            n = f"{prefix}_{state}"
            a = "a1" if state.startswith("a1") else "a0"
            e = "e1" if state.endswith("e1") else "e0"
            lines += [f"VP_{n} pwr_{n} 0 {vdd:g}", f"VB_{n} pb_{n} 0 {vdd:g}", f"VL_{n} low_{n} 0 {lowvdd:g}",
                      f"X_{n} " + pins[prefix].format(a=a, e=e, n=n)]
            prints += [f"ip_{n} = i(vp_{n})", f"ib_{n} = i(vb_{n})", f"il_{n} = i(vl_{n})"]
    lines += [".control", "op"] + [f"let {p}" for p in prints] + \
        [f"print {p.split(' = ')[0]}" for p in prints] + [".endc", ".end", ""]
    names = [p.split(" = ")[0] for p in prints]
    return "\n".join(lines), names


@pytest.fixture(scope="module")
def leakage_runs(tmp_path_factory):
    def simulate(process, temp, vdd, workdir):
        lowvdd = next(c[4] for c in corners() if c[1] == process and c[2] == temp and c[3] == vdd)
        deck, names = leakage_deck(process, temp, vdd, lowvdd)
        i = ngspice.run(deck, workdir, expect=names, name="shifter_leakage")
        out = {}
        for prefix, states in shiftcompare.STATES.items():
            for state, _ in states:
                n = f"{prefix}_{state}"
                # a source's current is positive into its + node: what it delivers is minus that
                out[f"{prefix}_leak_{state}_pw"] = (-(i[f"ip_{n}"] + i[f"ib_{n}"]) * vdd * 1e12,
                                                   -i[f"il_{n}"] * lowvdd * 1e12)
        return out
    return once_per_corner(tmp_path_factory, "shifter_leakage", simulate)


LEAK_FIGURES = [f"{p}_leak_{s}_pw" for p, states in shiftcompare.STATES.items() for s, _ in states]


@pytest.mark.parametrize("corner", NAMES)
@pytest.mark.parametrize("figure", LEAK_FIGURES)
def test_leakage_against_a_separate_op_deck(runs, leakage_runs, corner, figure):
    _, _, figures, _ = runs(corner)
    vdd_part, low_part = leakage_runs(corner)[figure]
    second = vdd_part + low_part
    print(f"\n{corner} {figure}: bench {figures[figure]:.5g} pW, separate deck {second:.5g} pW "
          f"(LOWVDD {low_part:.3g} pW)")
    assert figures[figure] == pytest.approx(second, rel=LEAKAGE_TOLERANCE)
    assert low_part > LEAKAGE_TOLERANCE * second, "LOWVDD's share is too small for a dropped term to show"


def test_our_leakage_states_part_by_more_than_the_tolerance(runs):
    for corner in NAMES:
        _, _, f, _ = runs(corner)
        for prefix, states in (("ls", shiftcompare.STATES["ls"]), ("lsen", shiftcompare.STATES["lsen"])):
            vals = sorted(f[f"{prefix}_leak_{s}_pw"] for s, _ in states)
            for lo, hi in zip(vals, vals[1:]):
                assert hi / lo - 1 > 10 * LEAKAGE_TOLERANCE, f"{corner} {prefix}: states {vals} too close"


# -- the rows: generated, the deck's figures, the configuration -------------------

def test_rows_are_the_benchs_figures():
    printed = [w for line in re.findall(r"^print (.*)$", BENCH.read_text(), re.M) for w in line.split()]
    assert len(printed) == len(set(printed)) == 50, f"{len(printed)} printed"
    assert set(shiftcompare.ROWS.values()) == set(printed)
    rows = {s["name"]: s for s in tomllib.loads(ROWS_FILE.read_text())["spec"]}
    for row, figure in shiftcompare.ROWS.items():
        assert rows[row]["figure"] == f"{shiftcompare.BENCH}.{figure}", row
        assert rows[row].get("stretch") is True and "min" not in rows[row] and "max" not in rows[row], row


def test_configuration_has_the_bench_and_the_shifters():
    config = tomllib.loads(CONFIG.read_text())
    assert {"name": shiftcompare.BENCH, "deck": shiftcompare.DECK} in config["bench"]
    assert set(OURS) <= set(config["library"]["cells"])


def test_figures_carry_states_and_loads():
    names = [f.name for f in shiftcompare.figures_of("lsen")]
    assert [n for n in names if "_leak_" in n] == ["lsen_leak_a0e0_pw", "lsen_leak_a0e1_pw",
                                                   "lsen_leak_a1e0_pw", "lsen_leak_a1e1_pw"]
    assert sum(n.endswith("_ps") for n in names) == 12
    assert "lsen_a_fall_tr_c30_ps" in names and "lsen_a_cycle_c8_fj" in names


@pytest.mark.parametrize("ours, kit", [
    ("lsen_leak_a0e0_pw", "kit_leak_a0_pw"), ("lsen_leak_a0e1_pw", "kit_leak_a0_pw"),
    ("lsen_leak_a1e0_pw", "kit_leak_a1_pw"), ("lsen_leak_a1e1_pw", "kit_leak_a1_pw"),
    ("ls_leak_a1_pw", "kit_leak_a1_pw"), ("ls_a_rise_tr_c30_ps", "kit_a_rise_tr_c30_ps"),
])
def test_kit_figure_beside_ours(ours, kit):
    assert shiftcompare.kit_figure(ours, ours.split("_")[0]) == kit


# -- the report: made-up runs ------------------------------------------------------

LOW_ROWS = {f"lowvdd_min_{name}{v}": f"{name}{v}" for _, name in shiftcompare.LOWVDD_MIN
            for v in ("", shiftcompare.HIGH_VPWR)}


def made_up(overrides=None):
    """{(figure, corner): value}: every figure 10 (ratios 1), lowest LOWVDD 0.9 + its place / 100."""
    vals = {(f, c): 10.0 for f in shiftcompare.ROWS.values() for c in NAMES}
    for k, name in enumerate(sorted(LOW_ROWS.values())):
        for j, c in enumerate(NAMES):
            vals[(name, c)] = 0.9 + k / 100 + j / 1000
    vals.update(overrides or {})
    return vals


def write_values(path, vals, netlist="schematic", low_netlist=None, skip=(), garble=None):
    rows = {**{f: r for r, f in shiftcompare.ROWS.items()}, **{f: r for r, f in LOW_ROWS.items()}}
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for (figure, corner), v in vals.items():
            if (figure, corner) in skip:
                continue
            row = rows[figure]
            value = garble[1] if garble and (figure, corner) == garble[0] else v
            nl = low_netlist if (low_netlist and row in LOW_ROWS) else netlist
            w.writerow([row, corner, value, "", nl])


def write_config(path, with_low=True):
    lines = ['include = ["signoff/nodomainleak.limits.toml"]', ""]
    if with_low:
        for row, figure in LOW_ROWS.items():
            lines += ["[[spec]]", f'name = "{row}"', f'figure = "lowvdd_min.{figure}"', "stretch = true", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    (path.parent / "nodomainleak.limits.toml").write_text(LIMITS.read_text())


AREAS = {"ndl__lsbuflh_1": (20.0192, 35.0336, "size table"), "ndl__lsbuflhen_1": (25.024, 35.0336, "size table")}


def judged(vals):
    return shiftcompare.all_judged(vals, AREAS, NAMES)


def find(js, words):
    found = [j for j in js if j.words == words]
    assert len(found) == 1, words
    return found[0]


def test_equal_figures_meet_every_target_but_area():
    js = judged(made_up())
    for key, items in js.items():
        assert [j.words for j in items if j.met is False] == ["area"], key
        assert find(items, "area").ratio == pytest.approx(20.0192 / 35.0336 if key[1] == OURS[0] else 25.024 / 35.0336)


@pytest.mark.parametrize("kind, figure, words, target", [
    ("delay", "ls_a_fall_c30_ps", "A -> X delay, X fall, 30 fF", 1.1),
    ("transition", "ls_a_rise_tr_c2_ps", "A -> X transition, X rise, 2 fF", 1.1),
    ("pin", "ls_a_pin_ff", "A pin capacitance", 1.2),
    ("leakage", "ls_leak_a1_pw", "leakage, A = 1", 1.5),
])
@pytest.mark.parametrize("factor, met", [(1.0, True), (1.0001, False)])
def test_target_at_the_bar_and_just_past(kind, figure, words, target, factor, met):
    j = find(judged(made_up({(figure, TT): 10.0 * target * factor}))[(TT, OURS[0])], words)
    assert (j.kind, j.target, j.met) == (kind, target, met)


@pytest.mark.parametrize("excess, met", [(0.0, True), (0.004, False)])
def test_leakage_mean_at_the_bar_and_just_past(excess, met):
    """lsen's four states 8, 12, 10 + excess, 10 against the kit's 10, 10: mean 10 + excess / 4."""
    vals = made_up({("lsen_leak_a0e0_pw", TT): 8.0, ("lsen_leak_a0e1_pw", TT): 12.0,
                    ("lsen_leak_a1e0_pw", TT): 10.0 + excess})
    j = find(judged(vals)[(TT, OURS[1])], "leakage, mean of the states")
    assert j.ours == pytest.approx(10.0 + excess / 4) and j.kit == 10.0
    assert j.met is met


def test_leakage_state_is_against_the_kits_state_of_the_same_a():
    """Kit A = 0: 2 pW, A = 1: 20 pW; lsen A = 1, EN = 0 at 29 pW is 1.45 of 20 (met), not 14.5 of 2;
    A = 0, EN = 1 at 3.2 pW is 1.6 of 2 (a miss)."""
    vals = made_up({("kit_leak_a0_pw", TT): 2.0, ("kit_leak_a1_pw", TT): 20.0,
                    ("lsen_leak_a1e0_pw", TT): 29.0, ("lsen_leak_a0e1_pw", TT): 3.2})
    js = judged(vals)[(TT, OURS[1])]
    assert find(js, "leakage, A = 1, EN = 0").ratio == pytest.approx(1.45)
    assert find(js, "leakage, A = 1, EN = 0").met is True
    assert find(js, "leakage, A = 0, EN = 1").ratio == pytest.approx(1.6)
    assert find(js, "leakage, A = 0, EN = 1").met is False
    mean = find(js, "leakage, mean of the states")
    assert (mean.ours, mean.kit) == (pytest.approx((10 + 3.2 + 29 + 10) / 4), pytest.approx(11.0))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_leakage_state_in_either_order(order):
    a, b = (13.0, 14.0) if order == 0 else (14.0, 13.0)
    lines = shiftcompare.summary(judged(made_up({("ls_leak_a0_pw", TT): a, ("ls_leak_a1_pw", TT): b})))
    row = next(l for l in lines if l.startswith(f"| {OURS[0]} | {TT} |"))
    want = "leakage, A = 1: 1.400" if order == 0 else "leakage, A = 0: 1.400"
    assert want in row, row


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_and_transition_in_either_order(order):
    d = (10.5, 10.8) if order == 0 else (10.8, 10.5)
    vals = made_up({("lsen_a_rise_c2_ps", SS): d[0], ("lsen_a_fall_c30_ps", SS): d[1],
                    ("lsen_a_rise_tr_c8_ps", SS): d[1], ("lsen_a_fall_tr_c8_ps", SS): d[0]})
    row = next(l for l in shiftcompare.summary(judged(vals)) if l.startswith(f"| {OURS[1]} | {SS} |"))
    delay = "A -> X delay, X fall, 30 fF: 1.080" if order == 0 else "A -> X delay, X rise, 2 fF: 1.080"
    tr = "A -> X transition, X rise, 8.00574 fF: 1.080" if order == 0 else \
        "A -> X transition, X fall, 8.00574 fF: 1.080"
    assert delay in row and tr in row, row


def test_misses_and_pending_rows():
    vals = made_up({("ls_a_fall_tr_c2_ps", TT): 21.0})
    text = shiftcompare.render(vals, "schematic", AREAS, made_up(), "schematic", "abc1234", NAMES)
    assert f"- {TT}, {OURS[0]} beside lpflow_lsbuf_lh_isowell_tap_1: A -> X transition, X fall, 2 fF: " \
           "21.0 against 10.0 ps, 2.100x (target ≤ 1.1x)" in text
    assert f"kit_comparison:{OURS[0]}:timing  {TT} A -> X transition, X fall, 2 fF 2.100x (≤ 1.1x)" in text
    assert f"kit_comparison:{OURS[0]}:area" in text
    assert "# The level shifters beside the kit's (schematic-only figures)" in text
    assert "at commit abc1234." in text


def test_lowvdd_table_places_each_figure():
    vals = made_up()
    lines = shiftcompare.lowvdd_table(vals, NAMES)
    row = next(l for l in lines if l.startswith(f"| ndl__lsbuflhen_1 | {SS} |"))
    assert row == f"| ndl__lsbuflhen_1 | {SS} | {vals[('lsbuflhen_1', SS)]:.3f} | " \
                  f"{vals[('lsbuflhen_1_1v95', SS)]:.3f} |"
    assert vals[("lsbuflhen_1", SS)] != vals[("lsbuflhen_1_1v95", SS)]
    kit = next(l for l in lines if l.startswith(f"| lpflow_lsbuf_lh_isowell_tap_1 | {TT} |"))
    assert f"{vals[('kit', TT)]:.3f} | {vals[('kit_1v95', TT)]:.3f} |" in kit


# -- reading: made-up values files and configurations --------------------------------

def test_values_read_back(tmp_path):
    vals = made_up({("kit_a_pin_ff", SS): 5.5})
    write_values(tmp_path / "values.csv", vals)
    got = shiftcompare.read(tmp_path / "values.csv", NAMES, netlist="schematic")
    assert got[("kit_a_pin_ff", SS)] == 5.5 and len(got) == 100


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no spec values"):
        shiftcompare.netlist_of(tmp_path / "values.csv", shiftcompare.ROWS)


def test_missing_row_fails(tmp_path):
    write_values(tmp_path / "values.csv", made_up(), skip={("lsen_a_pin_ff", SS)})
    with pytest.raises(ReportError, match=f"no value of shiftcmp_lsen_a_pin_ff at {SS}"):
        shiftcompare.read(tmp_path / "values.csv", NAMES, netlist="schematic")


@pytest.mark.parametrize("value, message", [("abc", "is not a number"), ("nan", "is not a positive"),
                                            ("-3", "is not a positive"), ("0", "is not a positive")])
def test_garbled_value_fails(tmp_path, value, message):
    write_values(tmp_path / "values.csv", made_up(), garble=(("ls_leak_a0_pw", TT), value))
    with pytest.raises(ReportError, match=message):
        shiftcompare.read(tmp_path / "values.csv", NAMES, netlist="schematic")


def test_values_without_netlist_column_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit\nshiftcmp_ls_a_pin_ff,tt_025C_1v80,3,fF\n")
    with pytest.raises(ReportError, match="no netlist column"):
        shiftcompare.netlist_of(tmp_path / "values.csv", shiftcompare.ROWS)


def test_mixed_netlists_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, made_up())
    text = path.read_text().replace("shiftcmp_kit_a_pin_ff,tt_025C_1v80,10.0,,schematic",
                                    "shiftcmp_kit_a_pin_ff,tt_025C_1v80,10.0,,layout")
    path.write_text(text)
    with pytest.raises(ReportError, match="several netlists"):
        shiftcompare.netlist_of(path, shiftcompare.ROWS)
    with pytest.raises(ReportError, match="not schematic"):
        shiftcompare.read(path, NAMES, netlist="schematic")


def test_unknown_netlist_fails(tmp_path):
    write_values(tmp_path / "values.csv", made_up(), netlist="rc")
    with pytest.raises(ReportError, match="neither of"):
        shiftcompare.netlist_of(tmp_path / "values.csv", shiftcompare.ROWS)


def test_schematic_rows_with_a_drawn_shifter_fail():
    with pytest.raises(ReportError, match="has a layout in this run"):
        shiftcompare.check_netlist("schematic", {"figures": {"ndl__lsbuflh_1.area_um2": 20.0}})
    shiftcompare.check_netlist("layout", {"figures": {"ndl__lsbuflh_1.area_um2": 20.0}})
    shiftcompare.check_netlist("schematic", {"figures": {"ndl__clamplo_1.area_um2": 7.5}})


def test_no_lowvdd_min_rows_fail(tmp_path):
    write_config(tmp_path / "signoff/nodomainleak.toml", with_low=False)
    with pytest.raises(ReportError, match=r"no \[\[spec\]\] row of lowvdd_min's figure"):
        shiftcompare.lowvdd_min_rows(tmp_path / "signoff/nodomainleak.toml")


def test_lowvdd_min_rows_found_through_the_figure(tmp_path):
    write_config(tmp_path / "signoff/nodomainleak.toml")
    assert shiftcompare.lowvdd_min_rows(tmp_path / "signoff/nodomainleak.toml") == LOW_ROWS


def test_lowvdd_min_rows_without_values_fail(tmp_path):
    vals = {k: v for k, v in made_up().items() if k[0] not in LOW_ROWS.values()}
    write_values(tmp_path / "values.csv", vals)
    with pytest.raises(ReportError, match="none of the 6 rows"):
        shiftcompare.netlist_of(tmp_path / "values.csv", LOW_ROWS)


def test_areas_from_the_size_tables_and_the_kits_lef():
    got = shiftcompare.areas({"figures": {}}, tables_dir=ROOT / "cells")
    sites = {c: sizetable.load(ROOT / "cells" / f"{c}.toml")["sites"] for c in got}
    assert got["ndl__lsbuflh_1"] == (pytest.approx(sites["ndl__lsbuflh_1"] * 0.46 * 2.72),
                                     pytest.approx(6.44 * 5.44), "size table")
    assert got["ndl__lsbuflhen_1"][0] == pytest.approx(sites["ndl__lsbuflhen_1"] * 0.46 * 2.72)
    drawn = shiftcompare.areas({"figures": {"ndl__lsbuflh_1.area_um2": 19.5}}, tables_dir=ROOT / "cells")
    assert drawn["ndl__lsbuflh_1"] == (19.5, pytest.approx(35.0336), "layout")


@pytest.mark.parametrize("bad", [0, -1.0, "20", True, float("nan")])
def test_bad_area_fails(bad):
    with pytest.raises(ReportError, match="is not an area"):
        shiftcompare.areas({"figures": {"ndl__lsbuflh_1.area_um2": bad}}, tables_dir=ROOT / "cells")


# -- the whole writer on a made-up run folder ------------------------------------------

MADE_UP_SITES = {"ndl__lsbuflh_1": 16, "ndl__lsbuflhen_1": 20}


def copy_tables(folder):
    """The size tables, each with a made-up width (MADE_UP_SITES), so the
    made-up runs' area rows do not follow the drawn cells."""
    for c in OURS:
        text = (ROOT / "cells" / f"{c}.toml").read_text()
        text, n = re.subn(r"^sites = \d+$", f"sites = {MADE_UP_SITES[c]}", text, flags=re.M)
        assert n == 1, f"{c}: no sites line"
        (folder / f"{c}.toml").write_text(text)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the limits, a configuration with lowvdd_min rows, the size tables
    and a run folder of made-up values; cwd is its root."""
    r = tmp_path / "repo"
    write_config(r / "signoff/nodomainleak.toml")
    (r / "cells").mkdir()
    copy_tables(r / "cells")
    (r / "benches").mkdir()
    shutil.copy(BENCH, r / "benches")
    vals = made_up({("ls_a_fall_tr_c2_ps", TT): 21.0})
    run_dir = r / "build/signoff/nodomainleak"
    write_values(run_dir / "spec/values.csv", vals)
    figures = {f"spec.{row}": vals[(f, TT)] for row, f in {**shiftcompare.ROWS, **LOW_ROWS}.items()}
    inputs = {shiftcompare.DECK: hashlib.sha256((r / shiftcompare.DECK).read_bytes()).hexdigest()}
    (run_dir / "report.json").write_text(json.dumps({"figures": figures, "inputs": inputs}))
    monkeypatch.chdir(r)
    return r


def test_text_of_a_made_up_run(project):
    text = shiftcompare.text(pathlib.Path("build/signoff/nodomainleak"), "abc1234",
                             config="signoff/nodomainleak.toml")
    assert "## Lowest LOWVDD that switches" in text
    assert "21.0 against 10.0 ps, 2.100x" in text
    assert "| area | um2 | 20.019 | 35.034 | 0.571 | ≤ 0.5 | **miss** |" in text


def test_text_of_a_run_without_lowvdd_min_fails(project):
    write_config(project / "signoff/nodomainleak.toml", with_low=False)
    with pytest.raises(ReportError, match="lowvdd_min"):
        shiftcompare.text(pathlib.Path("build/signoff/nodomainleak"), "abc1234",
                          config="signoff/nodomainleak.toml")


def test_values_of_another_run_fail(project):
    values = project / "build/signoff/nodomainleak/spec/values.csv"
    # report.json's figure is the tt value, 21.0; neither corner's value is that now
    values.write_text(values.read_text().replace("shiftcmp_ls_a_fall_tr_c2_ps,tt_025C_1v80,21.0,",
                                                 "shiftcmp_ls_a_fall_tr_c2_ps,tt_025C_1v80,22.0,"))
    with pytest.raises(ReportError, match="is not of the run of report.json"):
        shiftcompare.text(pathlib.Path("build/signoff/nodomainleak"), "abc1234",
                          config="signoff/nodomainleak.toml")
