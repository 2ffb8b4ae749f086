"""The nand2slp_kit_comparison bench (benches/nand2slp_kit_comparison.sp):
its cells, prefixes, states, arcs and loads, the figures it prints, and
their [[spec]] rows.

report.kitcompare writes the rows into its ROWS_FILE with the other
benches'; report.nandcompare judges the figures.
"""

import collections

BENCH = "nand2slp_kit_comparison"  # the [[bench]] name in signoff/nodomainleak.toml
DECK = "benches/nand2slp_kit_comparison.sp"
ROW_PREFIX = "nandcmp_"  # [[spec]] row nandcmp_FIGURE holds nand2slp_kit_comparison.FIGURE

OURS, NAND, AOI = "slp", "nand", "aoi"
CELLS = {  # prefix: (cell, its pins for A, B and SLEEP)
    OURS: ("ndl__nand2slp_1", ("A", "B", "SLEEP")),
    NAND: ("sky130_fd_sc_hd__nand2_1", ("A", "B")),
    AOI: ("sky130_fd_sc_hd__a21oi_1", ("A1", "A2", "B1")),
}
PREFIXES = (OURS, NAND, AOI)
MIDDLE_FF = 9.12787  # nand2_1's middle index_2 at tt_025C_1v80
LOADS = (("c2", 2.0), ("c9", MIDDLE_FF), ("c30", 30.0))
EDGES = ("rise", "fall")  # Y's edge
ARCS = ("a", "b", "sleep")  # by the input: A, B, SLEEP (its place among the pins)

# the goal's row, in signoff/nodomainleak.toml beside the [[bench]] entry
GOAL_ROW = "nand2slp_sleep_vs_nand2_worst"
GOAL_FIGURE = "slp_sleep_vs_nand_worst"
GOAL = 0.2
SLEEP_MEAN = "slp_leak_sleep_mean_pw"
AWAKE_MEAN = "slp_leak_awake_mean_pw"

Figure = collections.namedtuple("Figure", "name words unit kind")


def cell_of(prefix):
    return CELLS[prefix][0]


def kit_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def pins_of(prefix):
    return CELLS[prefix][1]


def arcs_of(prefix):
    return ARCS[:len(pins_of(prefix))]


def states_of(prefix):
    """[(bench name, words)] of every input state, A slowest."""
    pins = pins_of(prefix)
    out = []
    for k in range(2 ** len(pins)):
        levels = [(k >> (len(pins) - 1 - j)) & 1 for j in range(len(pins))]
        name = "".join(f"{tag}{v}" for tag, v in zip("abs", levels))
        out.append((name, ", ".join(f"{p} = {v}" for p, v in zip(pins, levels))))
    return out


def asleep(state):
    """A state of three inputs with SLEEP (or B1) = 1."""
    return state.endswith("s1")


def leakage_kind(prefix, state):
    if len(pins_of(prefix)) == 3 and asleep(state):
        return "leakage_sleep"
    return "leakage"


def figures_of(prefix):
    """[Figure] the bench prints for one prefix, in the table's order."""
    pins = pins_of(prefix)
    out = [Figure(f"{prefix}_leak_{s}_pw", f"leakage, {words}", "pW", leakage_kind(prefix, s))
           for s, words in states_of(prefix)]
    if prefix == OURS:
        out += [Figure(AWAKE_MEAN, "leakage, mean of the SLEEP = 0 states", "pW", "leakage_mean"),
                Figure(SLEEP_MEAN, "leakage, mean of the SLEEP = 1 states", "pW", "leakage_sleep_mean")]
    for arc, pin in zip(arcs_of(prefix), pins):
        for load, ff in LOADS:
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_{load}_ps", f"{pin} -> Y delay, Y {edge}, {ff:g} fF",
                                  "ps", "delay"))
            for edge in EDGES:
                out.append(Figure(f"{prefix}_{arc}_{edge}_tr_{load}_ps",
                                  f"{pin} -> Y transition, Y {edge}, {ff:g} fF", "ps", "transition"))
    for arc, pin in zip(arcs_of(prefix), pins):
        out.append(Figure(f"{prefix}_{arc}_pin_ff", f"{pin} pin capacitance", "fF", "pin"))
    for arc, pin in zip(arcs_of(prefix), pins):
        out.append(Figure(f"{prefix}_{arc}_cycle_c9_fj", f"{pin} -> Y energy per cycle, {MIDDLE_FF:g} fF",
                          "fJ", "energy"))
    return out


def beside(name, prefix):
    """The figure of another prefix beside one of ours: the same name under
    that prefix, an awake state beside nand2_1's state of the same A and B,
    or None where it has none (nand2_1 has no SLEEP)."""
    rest = name[len(OURS) + 1:]
    if prefix == NAND and rest.startswith("leak_a") and rest.endswith("s0_pw"):
        rest = rest.removesuffix("s0_pw") + "_pw"
    other = f"{prefix}_{rest}"
    return other if other in {f.name for f in figures_of(prefix)} else None


ROWS = {ROW_PREFIX + f.name: f.name for p in PREFIXES for f in figures_of(p)}


def rows_lines():
    """The bench's [[spec]] rows as TOML lines: one limitless stretch row per
    figure but the goal's, whose row is in signoff/nodomainleak.toml."""
    lines = ["", f"# The [[spec]] rows of the {BENCH} bench ({DECK}),",
             "# one for each figure it prints but the goal's ratio; the report of",
             "# python -m nodomainleak.report.nandcompare judges them."]
    for prefix in PREFIXES:
        for f in figures_of(prefix):
            lines += ["", "[[spec]]", f'name = "{ROW_PREFIX + f.name}"', f'figure = "{BENCH}.{f.name}"',
                      f'unit = "{f.unit}"', "stretch = true", f'about = "{kit_name(cell_of(prefix))} {f.words}"']
    return lines
