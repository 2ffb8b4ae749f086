"""reports/kit_comparison.md: each clamp beside its nearest kit cells, at
every locked corner and three loads, with the targets and the kit's own
Liberty; and the [[spec]] rows that make signoff keep the bench's figures.

Reads spec/values.csv and report.json of signoff's run folder
(build/signoff/nodomainleak/), as report.refpoint does: the bench's figures
are the values of its [[spec]] rows (kitcmp_FIGURE, no limit: signoff
writes a figure to spec/values.csv only under a row), of netlist `layout`
(the netlists of `signoff extract`, ours and the kit's), at every corner of
the locked limits.  Our area is the run's CELL.area_um2, the kit cell's the
SIZE of its LEF macro (report.area).  Each pair of PAIRS has a table per
corner: ours, the kit's, the kit's Liberty at the same point, ours/kit's
and, for a pair judged against the targets (TARGETS, issue 10), the target
with met or miss, for: area, leakage in each input state and their mean,
each arc's rise and fall delay and transition at each load, the pin
capacitance of A and SLEEP; and each arc's energy per cycle, printed
without a target.  A pair kept for reference is printed with its ratios
and no target.  A list of every miss follows.

A missing file, row, corner, figure, netlist column, area or Liberty table,
a row of any netlist but `layout`, a value that is no positive finite
number, an input of the run that changed since (report.run), or a values
file that is not of the run (`same_run`), is an error.

    python -m nodomainleak.report.kitcompare [--run build/signoff/nodomainleak] [--out reports/kit_comparison.md]
    python -m nodomainleak.report.kitcompare --rows [--out signoff/kit_comparison.toml]
    python -m nodomainleak.report.kitcompare --deck [--out benches/kit_comparison.sp]

--deck writes the bench from PAIRS (report.kitdeck).  --rows writes the
bench's [[spec]] rows (ROWS_FILE, included by signoff/nodomainleak.toml),
one for each figure the deck prints, and after them the rows of the
shifters' bench (report.shifterbench) and of the sleep NAND2's
(report.nandbench).
"""

import argparse
import collections
import math
import pathlib
import sys

from . import area, cli, kitdeck, nandbench, refpoint, run, shifterbench
from . import values as spec_values
from .. import libertyfile
from ..char import kitlib
from ..libertyfile import LibertyError, bilinear
from .cli import ReportError

VALUES = spec_values.VALUES  # spec/values.csv in the run folder
ROWS_FILE = "signoff/kit_comparison.toml"
ROWS_COMMAND = "python -m nodomainleak.report.kitcompare --rows"
BENCH = "kit_comparison"  # the [[bench]] name in signoff/nodomainleak.toml
ROW_PREFIX = "kitcmp_"  # [[spec]] row kitcmp_FIGURE holds kit_comparison.FIGURE
# architecture section 9: each clamp beside the kit's nearest cell; the
# middle load in fF is that kit cell's middle index_2 at tt_025C_1v80, and a
# reference pair (target False, middle None) takes the loads of our cell's
Pair = kitdeck.Pair
PAIRS = (
    Pair("ndl__clamplo_1", "lo", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "bs1", 6.41901, "low", True),
    Pair("ndl__clamplo_1", "lo", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "kit0", None, "low", False),
    Pair("ndl__clamplo_2", "lo2", "sky130_fd_sc_hd__lpflow_isobufsrc_2", "bs2", 8.45081, "low", True),
    Pair("ndl__clamplo_4", "lo4", "sky130_fd_sc_hd__lpflow_isobufsrc_4", "bs4", 11.2811, "low", True),
    Pair("ndl__clamphi_1", "hi", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "kit1", 9.0776, "high", True),
    # or2_2's B sits in its NOR2's pull-up at Z as our A, its A at VPWR as our SLEEP
    Pair("ndl__clamphi_2", "hi2", "sky130_fd_sc_hd__or2_2", "or2", 12.2349, "high", True, ("B", "A")),
    Pair("ndl__clamphi_2", "hi2", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "kit1b", None, "high", False),
)
MIDDLE_FF = kitdeck.middle_ff(PAIRS)
STATES = (  # the bench's state name, and its words
    ("a0s0", "A = 0, SLEEP = 0"),
    ("a0s1", "A = 0, SLEEP = 1"),
    ("a1s0", "A = 1, SLEEP = 0"),
    ("a1s1", "A = 1, SLEEP = 1"),
)
ARCS = (("a", "A -> X", "A"), ("sleep", "SLEEP -> X", "SLEEP"))  # name, words, input pin
EDGES = ("rise", "fall")
LOADS = kitdeck.LOADS  # the bench's loads: 2 fF, the middle load, 30 fF
SLEW_NS = kitdeck.SLEW_NS

# The most ours/kit's may be, by kind of figure (issue 10); None: printed, no target.
TARGETS = {
    "area": 1.0,
    "leakage": 1.5,  # each input state
    "leakage_mean": 1.0,  # the mean of the four states
    "timing": 1.1,  # each delay and transition, arc, edge and load
    "pin": 1.2,  # pin capacitance of A and of SLEEP
    "energy": None,
}
REFERENCE = dict.fromkeys(TARGETS)  # a reference pair: every figure printed, none judged

Figure = collections.namedtuple("Figure", "name words unit kind")


def load_ff(prefix, load):
    """A bench load name's capacitance in fF beside a cell prefix."""
    return {"c2": 2.0, "c9": MIDDLE_FF[prefix], "c30": 30.0}[load]


def load_words(prefix, load):
    return f"{load_ff(prefix, load):g} fF"


def figures_of(prefix):
    """[Figure] the bench prints for one cell prefix, in the table's order."""
    out = [Figure(f"{prefix}_leak_{s}_pw", f"leakage, {words}", "pW", "leakage") for s, words in STATES]
    for arc, words, _ in ARCS:
        for load in LOADS:
            at = load_words(prefix, load)
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_{load}_ps", f"{words} delay, X {edge}, {at}", "ps", "timing"))
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_tr_{load}_ps", f"{words} transition, X {edge}, {at}",
                                  "ps", "timing"))
    for arc, _, pin in ARCS:
        out.append(Figure(f"{prefix}_{arc}_pin_ff", f"{pin} pin capacitance", "fF", "pin"))
    for arc, words, _ in ARCS:
        out.append(Figure(f"{prefix}_{arc}_cycle_c9_fj", f"{words} energy per cycle, {load_words(prefix, 'c9')}",
                          "fJ", "energy"))
    return out


def row_of(figure):
    return ROW_PREFIX + figure


def kit_name(cell):
    """A cell's name without the kit's library prefix (ours stay as they are)."""
    return cell.removeprefix("sky130_fd_sc_hd__")


def judged_pair(cell, pairs=PAIRS):
    """The one pair of our cell that is judged against the targets."""
    found = [p for p in pairs if p.cell == cell and p.target]
    if len(found) != 1:
        raise ReportError(f"{cell} has {len(found)} pairs judged against the targets, not one")
    return found[0]


def kit_of(cell):
    """The kit cell that our cell is judged against."""
    return kit_name(judged_pair(cell).kit_cell)


PREFIXES = tuple(c.prefix for c in kitdeck.cells_of(PAIRS))
ROWS = {row_of(f.name): f.name for p in PREFIXES for f in figures_of(p)}
OURS = tuple(dict.fromkeys(p.cell for p in PAIRS))


# -- the [[spec]] rows ---------------------------------------------------------

def rows_text():
    """The TOML of ROWS_FILE: one limitless stretch [[spec]] row per bench figure."""
    lines = [
        f"# Generated by `{ROWS_COMMAND}`: do not edit, run it again.",
        f"# The [[spec]] rows of the {BENCH} bench (benches/kit_comparison.sp), one",
        "# for each figure it prints, included by signoff/nodomainleak.toml.  No",
        "# limit: they gate nothing; signoff writes a bench's figure to",
        "# spec/values.csv only under a row, and the report",
        "# (python -m nodomainleak.report.kitcompare) reads them there and judges",
        "# them against the targets.",
    ]
    names = {c.prefix: kit_name(c.name) for c in kitdeck.cells_of(PAIRS)}
    for prefix in PREFIXES:
        for f in figures_of(prefix):
            lines += ["", "[[spec]]", f'name = "{row_of(f.name)}"', f'figure = "{BENCH}.{f.name}"',
                      f'unit = "{f.unit}"', "stretch = true", f'about = "{names[prefix]} {f.words}"']
    # the shifters' and the sleep NAND2's benches share the file (one include)
    return "\n".join(lines + shifterbench.rows_lines() + nandbench.rows_lines()) + "\n"


# -- reading the run -----------------------------------------------------------

def read(values_path, corners, rows=ROWS, netlist=spec_values.EXTRACTED):
    """{(figure, corner): value} for every row at every corner, all of `netlist`."""
    return {(rows[row], corner): v
            for (row, corner), v in spec_values.read(values_path, corners, rows, netlist=netlist).items()}


def same_run(report, vals, corners, rows=ROWS):
    """spec/values.csv is of the run of report.json (report.values.same_run)."""
    spec_values.same_run(report, {(row, c): vals[(f, c)] for row, f in rows.items() for c in corners}, corners, rows)


def areas(report, report_path="report.json"):
    """{cell: area} in um2 of our cells and the kit's: the run's CELL.area_um2 and the kit's LEF SIZE."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"{report_path}: no figures section (an object of name: number)")
    lef = area.kit_dir() / "lef/sky130_fd_sc_hd.lef"
    out = {}
    for cell in OURS:
        key = f"{cell}.area_um2"
        a = figures.get(key)
        if isinstance(a, bool) or not isinstance(a, (int, float)) or not math.isfinite(a) or a <= 0:
            raise ReportError(f"{report_path}: {key} = {a!r} is not an area")
        out[cell] = float(a)
    for pair in PAIRS:
        w, h = area.kit_lef_size(pair.kit_cell, lef)
        out[pair.kit_cell] = w * h
    return out


def value(values, figure, corner):
    """One figure at one corner; a missing one is an error."""
    try:
        return values[(figure, corner)]
    except KeyError:
        raise ReportError(f"no figure {figure} at {corner}") from None


# -- the kit's Liberty ---------------------------------------------------------

TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SLEEP_SENSE = {"low": "negative_unate", "high": "positive_unate"}  # X falls / rises as SLEEP rises


def _state(when, path, cell):
    """{pin: 0 or 1} of a `when` such as "!A&SLEEP"."""
    out = {}
    for term in libertyfile.text_of(when).replace(" ", "").split("&"):
        pin = term.lstrip("!")
        if not pin.isidentifier() or pin in out or len(term) - len(pin) > 1:
            raise LibertyError(f'{path}: cell {cell}: leakage_power when "{libertyfile.text_of(when)}" '
                               "is no conjunction of pins")
        out[pin] = 0 if term.startswith("!") else 1
    return out


def _leakage_pw(lib, path, cell, state):
    """The cell's leakage_power of {pin: level}, in pW."""
    unit = kitlib.unit_in_watts(libertyfile.leakage_unit(lib, path))
    found = [g for g in libertyfile.cell(lib, path, cell).get_groups("leakage_power")
             if [_state(w, path, cell) for w in g.get_attributes("when")] == [state]]
    if len(found) != 1:
        raise LibertyError(f"{path}: cell {cell} has {len(found)} leakage_power groups of {state}, not one")
    where = f"cell {cell} leakage_power of {state}"
    return libertyfile.number(path, where, libertyfile.attribute(found[0], "value", path, where)) * unit / 1e-12


def _pin_ff(lib, path, cell, pin):
    pins = libertyfile.cell(lib, path, cell).get_groups("pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    where = f"cell {cell} pin {pin} capacitance"
    return libertyfile.number(path, where, libertyfile.attribute(pins[0], "capacitance", path, where)) * 1e3


def _table(lib, path, cell, pin, kind):
    """(index_1 in ns, index_2 in pF, rows in ns) of the arc pin -> X, of slew and load."""
    where = f"cell {cell} arc {pin}->X {kind}"
    tables = libertyfile.arc_group(lib, path, cell, pin, "X").get_groups(kind)
    if len(tables) != 1:
        raise LibertyError(f"{path}: cell {cell} arc {pin}->X has no {kind} table")
    name = libertyfile.text_of(tables[0].args[0]) if len(tables[0].args) == 1 else None
    templates = lib.get_groups("lu_table_template", name) if name else []
    if len(templates) != 1:
        raise LibertyError(f"{path}: {where}: no lu_table_template {name}")
    variables = tuple(libertyfile.text_of(libertyfile.attribute(templates[0], v, path, f"lu_table_template {name}"))
                      for v in ("variable_1", "variable_2"))
    if variables != TABLE_VARIABLES:
        raise LibertyError(f"{path}: {where}: lu_table_template {name} has the variables {variables}, "
                           f"not {TABLE_VARIABLES}")
    return libertyfile.table(lib, path, cell, pin, "X", kind)


def _sense(lib, path, cell, pin):
    group = libertyfile.arc_group(lib, path, cell, pin, "X")
    return libertyfile.text_of(libertyfile.attribute(group, "timing_sense", path, f"cell {cell} arc {pin}->X"))


def liberty_figures(path, cell, prefix, clamp, pins=("A", "SLEEP")):
    """{figure: value} of a kit cell's own Liberty at the bench's points, named
    as the bench's figures of `prefix` (energy has none): each arc's cell_EDGE
    and EDGE_transition by X's edge at SLEW_NS and each load, bilinear; the
    pins' capacitance; each state's leakage_power.  pins: the kit cell's
    pins that stand for A and SLEEP."""
    lib = kitlib.library(path, [cell])
    time_unit = libertyfile.text_of(libertyfile.attribute(lib, "time_unit", path, "the library"))
    if time_unit != "1ns":
        raise LibertyError(f"{path}: time_unit {time_unit!r}, not '1ns'")
    unit = [[libertyfile.text_of(v) for v in u] for u in lib.get_attributes("capacitive_load_unit")]
    if len(unit) != 1 or len(unit[0]) != 2 or unit[0][1] != "pf" \
            or libertyfile.number(path, "capacitive_load_unit", unit[0][0]) != 1.0:
        raise LibertyError(f"{path}: capacitive_load_unit {unit}, not (1, pf)")
    want = {"A": "positive_unate", "SLEEP": SLEEP_SENSE[clamp]}
    kit_pin = dict(zip(("A", "SLEEP"), pins))
    out = {}
    for arc, _, ours in ARCS:
        pin = kit_pin[ours]
        sense = _sense(lib, path, cell, pin)
        if sense != want[ours]:
            raise LibertyError(f"{path}: cell {cell} arc {pin}->X is {sense}, not {want[ours]} "
                               f"as a clamp-{clamp}'s {ours}")
        for edge in EDGES:
            for kind, tr in ((f"cell_{edge}", ""), (f"{edge}_transition", "_tr")):
                index_1, index_2, rows = _table(lib, path, cell, pin, kind)
                for load in LOADS:
                    where = f"{path}: cell {cell} arc {pin}->X {kind}"
                    try:
                        v = bilinear(index_1, index_2, rows, SLEW_NS, load_ff(prefix, load) / 1e3)
                    except LibertyError as e:
                        raise LibertyError(f"{where}: {e}") from None
                    out[f"{prefix}_{arc}_{edge}{tr}_{load}_ps"] = v * 1e3
        out[f"{prefix}_{arc}_pin_ff"] = _pin_ff(lib, path, cell, pin)
    for s, _ in STATES:  # aXsY: A = X, SLEEP = Y
        out[f"{prefix}_leak_{s}_pw"] = _leakage_pw(lib, path, cell, {pins[0]: int(s[1]), pins[1]: int(s[3])})
    return out


def kit_liberty(corners, pairs=PAIRS, path_of=kitlib.path):
    """{(figure, corner): value} of every kit cell's Liberty of each corner
    (kitlib.path: the kit's file of the same corner name)."""
    out = {}
    for corner in corners:
        for p in pairs:
            try:
                got = liberty_figures(path_of(corner), p.kit_cell, p.kit_prefix, p.clamp, p.kit_pins)
            except LibertyError as e:
                raise ReportError(str(e)) from None
            out.update({(name, corner): v for name, v in got.items()})
    return out


# -- judging -------------------------------------------------------------------

def ratio(ours, kit):
    """Ours over the kit's."""
    return ours / kit


def mean(values):
    values = list(values)
    if not values:
        raise ReportError("the mean of no values")
    return sum(values) / len(values)


def meets(r, target):
    """ours/kit's within the target: at most it (a NaN never meets)."""
    return r <= target


# liberty: the kit's Liberty at the same point, None where it has none
Judged = collections.namedtuple("Judged", "words unit ours kit ratio kind target met liberty", defaults=(None,))


def judge(words, unit, ours, kit, kind, targets=TARGETS, liberty=None):
    """One figure beside the kit's, against the target of its kind (met is None: no target)."""
    target = targets[kind]
    r = ratio(ours, kit)
    return Judged(words, unit, ours, kit, r, kind, target, None if target is None else meets(r, target), liberty)


def worst(judged):
    """The judged figure with the greatest ours/kit's (the first of equals)."""
    judged = list(judged)
    if not judged:
        raise ReportError("the worst of no figures")
    out = judged[0]
    for j in judged[1:]:
        if j.ratio > out.ratio:
            out = j
    return out


def liberty_value(liberty_at, figure, corner):
    """The kit's Liberty at one figure's point; a missing one is an error."""
    try:
        return liberty_at[(figure, corner)]
    except KeyError:
        raise ReportError(f"no Liberty value of {figure} at {corner}") from None


def _area(cell_areas, cell):
    try:
        return cell_areas[cell]
    except KeyError:
        raise ReportError(f"no area of {cell}") from None


def judged_of(pair, corner, values, liberty_at, cell_areas):
    """[Judged] of one pair at one corner, in the table's order."""
    targets = TARGETS if pair.target else REFERENCE
    out = [judge("area", "um2", _area(cell_areas, pair.cell), _area(cell_areas, pair.kit_cell), "area", targets)]
    leak = []
    for o, k in zip(figures_of(pair.prefix), figures_of(pair.kit_prefix)):
        at = None if o.kind == "energy" else liberty_value(liberty_at, k.name, corner)
        j = judge(o.words, o.unit, value(values, o.name, corner), value(values, k.name, corner), o.kind,
                  targets, at)
        out.append(j)
        if o.kind == "leakage":
            leak.append(j)
            if len(leak) == len(STATES):  # the states' mean follows the last state
                out.append(judge("leakage, mean of the states", "pW", mean(j.ours for j in leak),
                                 mean(j.kit for j in leak), "leakage_mean", targets, mean(j.liberty for j in leak)))
    return out


def all_judged(values, liberty_at, cell_areas, corners):
    """{(corner, pair): [Judged]} of every pair at every corner."""
    for cell in OURS:
        judged_pair(cell)
    return {(corner, p): judged_of(p, corner, values, liberty_at, cell_areas) for corner in corners for p in PAIRS}


def targeted(judged):
    """{(corner, cell): [Judged]} of the pairs judged against the targets."""
    return {(corner, p.cell): js for (corner, p), js in judged.items() if p.target}


# -- the report ----------------------------------------------------------------

_FORMAT = {"ps": "{:.1f}", "fJ": "{:.2f}", "pW": "{:.3f}", "um2": "{:.3f}", "fF": "{:.3f}", "V": "{:.3f}"}


def ratio_text(j):
    """ours/kit's to 3 decimals, with more where 3 would hide a miss or a meet."""
    for digits in range(3, 10):
        text = f"{j.ratio:.{digits}f}"
        if j.met is None or meets(float(text), j.target) == j.met:
            return text
    return repr(j.ratio)


def target_text(j):
    return "none" if j.target is None else f"≤ {j.target:g}"


def met_text(j):
    return "printed" if j.met is None else ("met" if j.met else "**miss**")


def _line(j):
    f = _FORMAT[j.unit]
    return (f"| {j.words} | {j.unit} | {f.format(j.ours)} | {f.format(j.kit)} | {ratio_text(j)} "
            f"| {target_text(j)} | {met_text(j)} |")


def cell_table(cell, corner, judged, kit_of=kit_of):
    """kit_of: our cell -> the name of the kit cell it stands beside."""
    return [f"### {cell} beside {kit_of(cell)}, {corner}", "",
            "| figure | unit | ours | kit's | ours/kit's | target | |", "|---|---|---|---|---|---|---|"] \
        + [_line(j) for j in judged]


def corner_sections(judged, corners, cells, kit_of=kit_of):
    """A section per corner with the table of each cell; kit_of as cell_table's."""
    lines = []
    for corner in corners:
        lines += ["", f"## {corner}"]
        for cell in cells:
            lines += [""] + cell_table(cell, corner, judged[(corner, cell)], kit_of)
    return lines


def _worst_text(judged, kinds):
    w = worst(j for j in judged if j.kind in kinds)
    return f"{w.words}: {ratio_text(w)} ({met_text(w)})"


def summary(judged):
    lines = ["| cell | corner | met | worst leakage state | worst delay or transition | worst pin |",
             "|---|---|---|---|---|---|"]
    for (corner, cell), js in judged.items():
        targeted = [j for j in js if j.met is not None]
        met = sum(j.met for j in targeted)
        lines.append(f"| {cell} | {corner} | {met} of {len(targeted)} | {_worst_text(js, ('leakage',))} "
                     f"| {_worst_text(js, ('timing',))} | {_worst_text(js, ('pin',))} |")
    return lines


def misses(judged, kit_of=kit_of):
    """Lines of every figure that misses its target; kit_of as cell_table's."""
    f = _FORMAT
    out = []
    for (corner, cell), js in judged.items():
        for j in js:
            if j.met is False:
                out.append(f"- {corner}, {cell} beside {kit_of(cell)}: {j.words}: "
                           f"{f[j.unit].format(j.ours)} against {f[j.unit].format(j.kit)} {j.unit}, "
                           f"{ratio_text(j)}x (target ≤ {j.target:g}x)")
    return out


def _liberty_text(j):
    return "—" if j.liberty is None else _FORMAT[j.unit].format(j.liberty)


def pair_heading(pair, corner):
    return f"### {pair.cell} beside {kit_name(pair.kit_cell)}, {corner}" + ("" if pair.target else ", for reference")


def pair_table(pair, corner, judged):
    """The table of one pair at one corner, with the kit's Liberty beside the kit's figures."""
    return [pair_heading(pair, corner), "",
            "| figure | unit | ours | kit's | kit's Liberty | ours/kit's | target | |",
            "|---|---|---|---|---|---|---|---|"] \
        + [f"| {j.words} | {j.unit} | {_FORMAT[j.unit].format(j.ours)} | {_FORMAT[j.unit].format(j.kit)} "
           f"| {_liberty_text(j)} | {ratio_text(j)} | {target_text(j)} | {met_text(j)} |" for j in judged]


def pair_sections(judged, corners):
    lines = []
    for corner in corners:
        lines += ["", f"## {corner}"]
        for cell in OURS:
            for p in sorted((p for p in PAIRS if p.cell == cell), key=lambda p: not p.target):
                lines += [""] + pair_table(p, corner, judged[(corner, p)])
    return lines


def reference_summary(judged):
    lines = ["| cell | beside | corner | worst leakage state | worst delay or transition | worst pin |",
             "|---|---|---|---|---|---|"]
    for (corner, p), js in judged.items():
        if not p.target:
            lines.append(f"| {p.cell} | {kit_name(p.kit_cell)} | {corner} | {_worst_text(js, ('leakage',))} "
                         f"| {_worst_text(js, ('timing',))} | {_worst_text(js, ('pin',))} |")
    return lines


def pairs_table():
    lines = ["| ours | judged against | beside, for reference | middle load |", "|---|---|---|---|"]
    for cell in OURS:
        refs = [kit_name(p.kit_cell) for p in PAIRS if p.cell == cell and not p.target]
        pair = judged_pair(cell)
        lines.append(f"| {cell} | {kit_name(pair.kit_cell)} | {', '.join(refs)} "
                     f"| {MIDDLE_FF[pair.prefix]:g} fF |")
    return lines


def render(values, liberty_at, cell_areas, rev, corners):
    """liberty_at: kit_liberty's {(figure, corner): value} of the kit cells."""
    judged = all_judged(values, liberty_at, cell_areas, corners)
    lines = [
        "# The clamps beside the kit's cells at three loads",
        "",
        f"Generated by `python -m nodomainleak.report.kitcompare` from spec/values.csv (rows of",
        "netlist layout) and report.json of",
        f"`signoff run signoff/nodomainleak.toml` at commit {rev}.  The figures are",
        "`benches/kit_comparison.sp`'s, simulated by signoff on the netlists of",
        "`signoff extract` of our cells and of the kit's, in one deck at each corner;",
        "kit areas from the SIZE of the kit's LEF macros.  Each of our cells is",
        "judged against one kit cell; a kit cell beside it for reference is",
        "printed with its ratios and no target.",
        "",
    ] + pairs_table() + [
        "",
        f"Input slew {SLEW_NS} ns (20-80%, straight ramp); loads 2 fF, the middle load",
        "of the table above (the middle index_2 at tt_025C_1v80 of the kit cell",
        "that ours is judged against; the reference kit cell takes the same) and",
        "30 fF, the same at every corner.  Delays 50% to 50%, transitions 20-80%.",
        "Pin capacitance: the charge the input's source gives over its full rising",
        "swing and takes back over its falling one, each over vdd, the mean of the",
        "two, with the other input at the level that lets X follow and X at the",
        "middle load.  Energy per cycle at the middle load: what VPWR and VPB give",
        "over one input cycle, less the load's C vdd^2 and the leakage.  Leakage by",
        ".op: vdd times the current from VPWR and VPB.",
        "",
        "The kit's Liberty column, for reference only: the kit cell's own Liberty",
        "of the same corner ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/",
        "sky130_fd_sc_hd__CORNER.lib) at the bench's point.  Delays and",
        "transitions: cell_rise or cell_fall and rise_transition or fall_transition",
        "of the arc by X's edge (a clamp-low's X falls as SLEEP rises, a",
        "clamp-high's rises), bilinear between the table's index points at input",
        f"slew {SLEW_NS} ns and the load.  The Liberty's slew index is its own",
        "transition measure, that of the kit's characterisation, not the bench's",
        "straight ramp; its ss_100C_1v60 index has other points, and the slew is",
        "interpolated there as well.  Pin capacitance: `capacitance` of the pin.",
        "Leakage: the leakage_power of each state (`when`), in the file's",
        "leakage_power_unit, and their mean.  Energy per cycle is not comparable",
        "one to one with the Liberty's internal_power tables (energy per output",
        "edge on the kit's own split of internal and load energy): none is",
        "printed.",
        "",
        "Targets, ours/kit's at most: area 1.0, leakage 1.5 in each state and 1.0",
        "for the mean of the states, each delay and transition 1.1, pin capacitance",
        "1.2; energy per cycle is printed without a target.",
        "",
        "## Summary",
        "",
    ] + summary(targeted(judged))
    if any(not p.target for p in PAIRS):
        lines += ["", "For reference, printed without targets:", ""] + reference_summary(judged)
    lines += pair_sections(judged, corners)
    lines += ["", "## Misses", ""] + (misses(targeted(judged)) or ["None."])
    return "\n".join(lines) + "\n"


def text(run_dir, rev):
    """The report of a run folder whose inputs are still the files on disk."""
    report = run.checked_report(run_dir)
    corners = refpoint.locked_corners()
    values = read(pathlib.Path(run_dir) / VALUES, corners)
    same_run(report, values, corners)
    return render(values, kit_liberty(corners), areas(report, pathlib.Path(run_dir) / run.REPORT), rev, corners)


def write_rows(argv):
    ap = argparse.ArgumentParser(prog=ROWS_COMMAND.removeprefix("python -m "),
                                 description="write the kit_comparison bench's [[spec]] rows")
    ap.add_argument("--rows", action="store_true", required=True)
    ap.add_argument("--out", default=ROWS_FILE)
    a = ap.parse_args(argv)
    pathlib.Path(a.out).write_text(rows_text())
    print(f"{a.out}: {len(ROWS)} rows of {BENCH}, {len(shifterbench.ROWS)} of {shifterbench.BENCH}, "
          f"{len(nandbench.ROWS)} of {nandbench.BENCH}")
    return 0


def write_deck(argv):
    ap = argparse.ArgumentParser(prog=kitdeck.DECK_COMMAND.removeprefix("python -m "),
                                 description="write the kit_comparison bench from the list of pairs")
    ap.add_argument("--deck", action="store_true", required=True)
    ap.add_argument("--out", default=kitdeck.DECK)
    a = ap.parse_args(argv)
    pathlib.Path(a.out).write_text(kitdeck.text(PAIRS))
    print(f"{a.out}: {len(PREFIXES)} cells, {len(ROWS)} figures")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--rows" in argv:
        return write_rows(argv)
    if "--deck" in argv:
        return write_deck(argv)
    return cli.main(argv, "nodomainleak.report.kitcompare", __doc__, "reports/kit_comparison.md", text)


if __name__ == "__main__":
    sys.exit(main())
