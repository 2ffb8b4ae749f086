"""Cell functions: the size table's expression, its truth table, and its
Verilog and Liberty spellings.

A function is a plain and/or/xor of pins, each maybe negated:
`A & !SLEEP`, `A | SLEEP`, `A ^ B | C`.  It is read with Verilog's
precedence (! then & then ^ then |), the order in which the Verilog model
computes it, and the Liberty spelling is bracketed so that Liberty's
precedence (! ^ & |) reads the same function.

Every view writer, the characteriser and the topology check take functions
from here; this module imports nothing of the project's.
"""

import itertools
import re

TERM = r"!?\s*[A-Za-z_]\w*"


def check_syntax(function):
    """Refuse anything but a plain and/or/xor of (negated) pins."""
    if not isinstance(function, str) or not re.fullmatch(rf"\s*{TERM}(\s*[&|^]\s*{TERM})*\s*", function):
        raise ValueError(f"function '{function}' is not a plain and/or/xor of pins")


def pins_of(function):
    """The pin names the function reads, in order of first use."""
    check_syntax(function)
    return list(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", function)))


def value(function, pins):
    """The function's value for one assignment of pins (name -> 0/1), with
    Verilog's precedence: ! then & then ^ then |."""
    def literal(text):
        text = text.strip()
        if text.startswith("!"):
            return 1 - literal(text[1:])
        return pins[text]

    def xor(term):
        v = 0
        for part in term.split("^"):
            v ^= min(literal(x) for x in part.split("&"))
        return v

    return max(xor(term) for term in function.split("|"))


def truth_table(function, inputs):
    """The function's output for each assignment of inputs (0/1, the first
    input the most significant bit); a name that is not an input is an error."""
    unknown = [p for p in pins_of(function) if p not in inputs]
    if unknown:
        raise ValueError(f"function '{function}' names {', '.join(sorted(unknown))}, "
                         f"not among the inputs {inputs}")
    return tuple(value(function, dict(zip(inputs, bits)))
                 for bits in itertools.product((0, 1), repeat=len(inputs)))


def verilog_expr(function):
    """The function as a Verilog expression: A & !SLEEP -> A & ~SLEEP."""
    check_syntax(function)
    return function.replace("!", "~")


def liberty_expr(function):
    """The function in Liberty syntax, bracketed so Liberty's precedence
    (! ^ & |) reads it as Verilog's (! & ^ |) does: A & B ^ C -> ((A&B)^C)."""
    check_syntax(function)
    terms = []
    for term in re.sub(r"\s+", "", function).split("|"):
        parts = term.split("^")
        if len(parts) > 1:
            parts = [f"({p})" if "&" in p else p for p in parts]
        terms.append("^".join(parts))
    return "(" + "|".join(terms) + ")"
