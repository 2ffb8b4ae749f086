"""Timing arcs and input states of a combinational cell, from its function.

An arc runs from an input (the related pin) to the output under one side
state of the other inputs in which the output follows the related pin (the
Boolean difference is 1).  Its sense is positive_unate when the output
rises with the input in every such side state, negative_unate when it falls
in every one, non_unate otherwise.  The characteriser simulates every side
state of an arc and the Liberty table keeps the slowest, so one table
covers all of them (signoff's arcs check: "a delay must be that of the
slowest side state that its when allows").
"""

import itertools
from dataclasses import dataclass

from ..logic import truth_table


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str  # positive_unate, negative_unate or non_unate
    sides: tuple  # side states: tuples of (input, 0/1), the related pin left out

    def key(self):
        return f"{self.related_pin}->{self.pin}"


def _value(table, inputs, state):
    index = 0
    for name in inputs:
        index = index * 2 + state[name]
    return table[index]


def states(inputs):
    """Every input state, as dicts name -> 0/1, the first input the most
    significant bit (the order of truth_table)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    """Liberty's `when` for one state: "!A&SLEEP" (inputs in the given order)."""
    if not state:
        raise ValueError("a when needs at least one pin")
    return "&".join(name if bit else f"!{name}" for name, bit in state.items())


def arcs(function, inputs, output):
    """The arcs of `output = function`, one per input the output depends on."""
    table = truth_table(function, inputs)
    found = []
    for related in inputs:
        others = [p for p in inputs if p != related]
        sides, senses = [], set()
        for side in states(others):
            low = _value(table, inputs, {**side, related: 0})
            high = _value(table, inputs, {**side, related: 1})
            if low != high:
                sides.append(tuple(side.items()))
                senses.add("positive_unate" if high else "negative_unate")
        if not sides:
            continue  # the output does not depend on this input
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        found.append(Arc(related, output, sense, tuple(sides)))
    if not found:
        raise ValueError(f"{output} = {function} depends on none of {inputs}")
    return found


def held_states(function, inputs, pin):
    """Side states in which an edge on `pin` leaves the output where it is:
    the states of the input pin's own internal_power (no output switches)."""
    table = truth_table(function, inputs)
    others = [p for p in inputs if p != pin]
    return [tuple(side.items()) for side in states(others)
            if _value(table, inputs, {**side, pin: 0}) == _value(table, inputs, {**side, pin: 1})]


def output_edge(arc, side, input_edge):
    """'rise' or 'fall' of the output for an input edge in one side state."""
    table_rise = {"positive_unate": input_edge, "negative_unate": "fall" if input_edge == "rise" else "rise"}
    if arc.sense in table_rise:
        return table_rise[arc.sense]
    raise ValueError(f"{arc.key()} is non_unate; give its edge per side state")
