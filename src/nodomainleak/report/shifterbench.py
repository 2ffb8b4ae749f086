"""The shifter_kit_comparison bench (benches/shifter_kit_comparison.sp): its
cells, prefixes, states and loads, the figures it prints, and their [[spec]]
rows.

report.kitcompare writes the rows into its ROWS_FILE (one include for both
comparisons); report.shiftcompare judges the figures.  Neither is imported
here, so neither import runs in a cycle.
"""

import collections

BENCH = "shifter_kit_comparison"  # the [[bench]] name in signoff/nodomainleak.toml
DECK = "benches/shifter_kit_comparison.sp"
ROW_PREFIX = "shiftcmp_"  # [[spec]] row shiftcmp_FIGURE holds shifter_kit_comparison.FIGURE
KIT_CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
KIT = "kit"  # the kit cell's bench prefix
OURS = (("ndl__lsbuflh_1", "ls"), ("ndl__lsbuflhen_1", "lsen"))  # (cell, bench prefix)
MIDDLE_FF = 8.005741  # the kit cell's middle index_2 at tt_025C_1v80
LOADS = (("c2", 2.0), ("c8", MIDDLE_FF), ("c30", 30.0))  # the bench's load names, in fF
EDGES = ("rise", "fall")
STATES = {  # each prefix's input states: the bench's name, and its words
    "ls": (("a0", "A = 0"), ("a1", "A = 1")),
    "lsen": (("a0e0", "A = 0, EN = 0"), ("a0e1", "A = 0, EN = 1"),
             ("a1e0", "A = 1, EN = 0"), ("a1e1", "A = 1, EN = 1")),
    KIT: (("a0", "A = 0"), ("a1", "A = 1")),
}

Figure = collections.namedtuple("Figure", "name words unit kind")  # as report.kitcompare's


def kit_name(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def figures_of(prefix):
    """[Figure] the bench prints for one prefix, in the table's order."""
    out = [Figure(f"{prefix}_leak_{s}_pw", f"leakage, {words}", "pW", "leakage") for s, words in STATES[prefix]]
    for load, ff in LOADS:
        for edge in EDGES:
            out.append(Figure(f"{prefix}_a_{edge}_{load}_ps", f"A -> X delay, X {edge}, {ff:g} fF", "ps", "delay"))
        for edge in EDGES:
            out.append(Figure(f"{prefix}_a_{edge}_tr_{load}_ps", f"A -> X transition, X {edge}, {ff:g} fF",
                              "ps", "transition"))
    out.append(Figure(f"{prefix}_a_pin_ff", "A pin capacitance", "fF", "pin"))
    out.append(Figure(f"{prefix}_a_cycle_c8_fj", f"A -> X energy per cycle, {MIDDLE_FF:g} fF", "fJ", "energy"))
    return out


def kit_figure(name, prefix):
    """The kit's figure beside one of ours: the same name, the kit's prefix, and
    for a leakage state the kit's state of the same A (EN dropped)."""
    rest = name[len(prefix) + 1:]
    if rest.startswith("leak_"):
        rest = "leak_" + rest[len("leak_"):len("leak_") + 2] + "_pw"
    return f"{KIT}_{rest}"


PREFIXES = tuple(p for _, p in OURS) + (KIT,)
ROWS = {ROW_PREFIX + f.name: f.name for p in PREFIXES for f in figures_of(p)}


def rows_lines():
    """The bench's [[spec]] rows as TOML lines: one limitless stretch row per figure."""
    names = {p: c for c, p in OURS} | {KIT: kit_name(KIT_CELL)}
    lines = ["", f"# The [[spec]] rows of the {BENCH} bench ({DECK}),",
             "# one for each figure it prints; the report of",
             "# python -m nodomainleak.report.shiftcompare judges them."]
    for prefix in PREFIXES:
        for f in figures_of(prefix):
            lines += ["", "[[spec]]", f'name = "{ROW_PREFIX + f.name}"', f'figure = "{BENCH}.{f.name}"',
                      f'unit = "{f.unit}"', "stretch = true", f'about = "{names[prefix]} {f.words}"']
    return lines
