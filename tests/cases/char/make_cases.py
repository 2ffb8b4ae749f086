"""Writes the made-up measurement files of tests/cases/char (no simulation).

    .venv/bin/python tests/cases/char/make_cases.py

Every number follows from the formulas below, so a test can name it by
hand: a table's value at slew index i and load index j is
BASE + ARC_STEP * k + CELL_STEP * c + SLEW_STEP * i + LOAD_STEP * j, with k
the arc (0 for A, 1 for SLEEP or EN) and c the cell (0 charlo, 1 charhi,
2 charls, 3 charlsen).  The two shifters' A swings to LOWVDD (1.2 V).  Each
table, edge, arc, cell and axis has its own step, so a swapped edge, arc or
capacitance and a transposed table show as other numbers.
"""

import json
from pathlib import Path

HERE = Path(__file__).parent
CORNER = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8}
# the library's grid: 15 slews and 9 loads, the kit comparison point at index 4 of both
SLEWS = [0.01, 0.02, 0.035, 0.07, 0.1225, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.5]
LOADS = [0.0005, 0.001, 0.002, 0.005, 0.00908, 0.015, 0.03, 0.06, 0.1]
# table: (BASE, ARC_STEP, CELL_STEP, SLEW_STEP, LOAD_STEP)
TABLES = {
    "cell_rise": (0.1, 0.2, 0.05, 0.011, 0.101),
    "cell_fall": (0.15, 0.2, 0.05, 0.013, 0.103),
    "rise_transition": (0.02, 0.2, 0.05, 0.007, 0.121),
    "fall_transition": (0.03, 0.2, 0.05, 0.005, 0.093),
    "rise_energy": (0.004, 0.001, 0.0005, 0.0001, 0.0021),
    "fall_energy": (0.003, 0.001, 0.0005, 0.0002, -0.0011),
}
CLAMP_SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0, "VNB": 0}
SHIFTER_SUPPLIES = {**CLAMP_SUPPLIES, "LOWVDD": 1.2}
CELLS = {
    "ndl__charlo_1": {
        "inputs": ["A", "SLEEP"], "supplies": CLAMP_SUPPLIES, "levels": {"A": 1.8, "SLEEP": 1.8},
        "function": "A & !SLEEP",
        "senses": {"A": "positive_unate", "SLEEP": "negative_unate"},
        # pin: rise energy base, fall energy base; step 0.0001 per slew index
        "input_energy": {"A": (0.0011, 0.0031), "SLEEP": (0.0051, 0.0071)},
        "pin_capacitance": {"A": (0.00171, 0.00157), "SLEEP": (0.00162, 0.00149)},
        # (A, SLEEP): nW; mean 4
        "leakage": {(1, 1): 11.0, (0, 0): 0.25, (1, 0): 3.25, (0, 1): 1.5},
    },
    "ndl__charhi_1": {
        "inputs": ["A", "SLEEP"], "supplies": CLAMP_SUPPLIES, "levels": {"A": 1.8, "SLEEP": 1.8},
        "function": "A | SLEEP",
        "senses": {"A": "positive_unate", "SLEEP": "positive_unate"},
        "input_energy": {"A": (0.0013, 0.0033), "SLEEP": (0.0053, 0.0073)},
        "pin_capacitance": {"A": (0.00181, 0.00167), "SLEEP": (0.00172, 0.00139)},
        # mean 5
        "leakage": {(0, 1): 3.0, (1, 1): 10.0, (0, 0): 2.0, (1, 0): 5.0},
    },
    "ndl__charls_1": {
        "inputs": ["A"], "supplies": SHIFTER_SUPPLIES, "levels": {"A": 1.2},
        "function": "A",
        "senses": {"A": "positive_unate"},
        "input_energy": {},  # every edge of A moves X
        "pin_capacitance": {"A": (0.00191, 0.00177)},
        # (A,): nW; mean 1.5
        "leakage": {(1,): 2.5, (0,): 0.5},
    },
    "ndl__charlsen_1": {
        "inputs": ["A", "EN"], "supplies": SHIFTER_SUPPLIES, "levels": {"A": 1.2, "EN": 1.8},
        "function": "A & EN",
        "senses": {"A": "positive_unate", "EN": "positive_unate"},
        "input_energy": {"A": (0.0017, 0.0037), "EN": (0.0057, 0.0077)},
        "pin_capacitance": {"A": (0.00201, 0.00187), "EN": (0.00182, 0.00159)},
        # (A, EN): nW; mean 6
        "leakage": {(1, 0): 7.0, (0, 1): 4.0, (0, 0): 1.0, (1, 1): 12.0},
    },
}


def r(x):
    return round(x, 9)


def case(c, name, spec):
    arcs = {}
    for k, pin in enumerate(spec["inputs"]):
        entry = {"related_pin": pin, "pin": "X", "sense": spec["senses"][pin]}
        for table, (base, arc, cell, slew, load) in TABLES.items():
            entry[table] = [[r(base + arc * k + cell * c + slew * i + load * j) for j in range(len(LOADS))]
                            for i in range(len(SLEWS))]
        arcs[f"{pin}->X"] = entry
    return {
        "format": "nodomainleak-char-1",
        "cell": name,
        "corner": CORNER,
        "netlist": {"path": "none: made-up test case written by tests/cases/char/make_cases.py",
                    "sha256": "none (made-up test case)"},
        "inputs": spec["inputs"], "output": "X", "function": spec["function"],
        "supplies": spec["supplies"],
        "input_levels": spec["levels"],
        "thresholds_pct": {"delay": 50, "slew_low": 20, "slew_high": 80},
        "slew_ns": SLEWS, "load_pf": LOADS,
        "arcs": arcs,
        "input_energy": {pin: {"rise": [r(rise + 0.0001 * i) for i in range(len(SLEWS))],
                               "fall": [r(fall + 0.0001 * i) for i in range(len(SLEWS))]}
                         for pin, (rise, fall) in spec["input_energy"].items()},
        "pin_capacitance": {pin: {"rise": rise, "fall": fall}
                            for pin, (rise, fall) in spec["pin_capacitance"].items()},
        "leakage": [{"state": dict(zip(spec["inputs"], bits)), "value": v} for bits, v in spec["leakage"].items()],
    }


if __name__ == "__main__":
    for c, (name, spec) in enumerate(CELLS.items()):
        path = HERE / CORNER["name"] / f"{name}.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(case(c, name, spec), indent=1) + "\n")
        print(path)
