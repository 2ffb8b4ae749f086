"""Pin access: each signal pin of a LEF abstract has room for an mcon and its met1 pad.

A router reaches an li1 pin through the kit's mcon via (L1M1_PR in the
tech LEF): a 0.17 square wholly on the pin's li1 (mcon.1; li1 encloses it
by 0), under a met1 pad 0.03 past it all round and 0.06 past it on one
pair of sides (met1.4, m1.5), 0.29 x 0.23 either way round.  The pad must
keep m1.2 (0.14) from every met1 of the macro but the pin's own: the
rails, OBS and the other pins.  Distances are taken corner to corner, as
the kit's KLayout deck takes m1.2 (euclidian).

Reads the LEF alone (the built one: build/lef/NAME.lef), so it judges what
a router sees.  Every mcon centre on the 5 nm grid over the pin's li1 is
tried in both pad orientations; a pin passes with at least one place.

    python -m nodomainleak.layout.pinaccess build/lef/*.lef
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..tech.rules import rule, GRID

MCON = rule("mcon_size")
_WIDE, _NARROW = MCON // 2 + rule("m1_encl_mcon_2adj"), MCON // 2 + rule("m1_encl_mcon")  # m1.5, met1.4
PADS = ((_WIDE, _NARROW), (_NARROW, _WIDE))  # the pad's half sizes in x and y, either way round
SPACE = rule("m1_space")  # m1.2
SIGNAL = "SIGNAL"


class PinAccessError(ValueError):
    """A LEF that can't be read: missing, garbled, or holding no macro."""


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    rects: dict = field(default_factory=dict)  # layer -> [(x0, y0, x1, y1)] in nm


@dataclass
class Macro:
    name: str
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)  # layer -> rects in nm


@dataclass
class Access:
    macro: str
    pin: str
    places: list  # (x, y, (half x, half y)): each mcon centre that fits and its pad, lowest first, nm

    @property
    def ok(self):
        return bool(self.places)

    def line(self):
        head = f"{self.macro} {self.pin}:"
        if not self.places:
            return (f"{head} FAIL no mcon on its li1 whose met1 pad keeps m1.2's {SPACE / 1000:.2f} um "
                    f"from the other met1")
        x, y, (hx, hy) = self.places[0]
        return (f"{head} ok {len(self.places)} mcon places, first at ({x / 1000:.3f}, {y / 1000:.3f}) "
                f"under a {2 * hx / 1000:.2f} x {2 * hy / 1000:.2f} pad")


def _nm(text, where):
    try:
        v = float(text)
    except ValueError:
        raise PinAccessError(f"{where}: '{text}' is no number") from None
    return round(v * 1000)


BLOCKS = ("MACRO", "PIN", "PORT", "OBS", "END")  # statements that take no ';'


def _statements(text, path):
    """(line number, words) of each statement, one a line as the LEF writer
    prints them: comments dropped, the ';' taken off; a line that is no
    block statement and has no ';' is garbled."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[-1] == ";":
            words = words[:-1]
        elif words[-1].endswith(";"):
            words[-1] = words[-1][:-1]
        elif words[0] not in BLOCKS:
            raise PinAccessError(f"{path}:{n}: '{line.strip()}' has no ';'")
        if words:
            out.append((n, words))
    return out


def read(path):
    """The macros of a LEF file, {name: Macro}: each pin's DIRECTION, USE and
    port rects per layer, and the OBS rects per layer.  A missing file, a
    RECT that is not four numbers, a RECT outside a LAYER, an unclosed PIN,
    PORT, OBS or MACRO, or no MACRO at all is a PinAccessError naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise PinAccessError(f"{path}: can't be read ({e.strerror})") from None
    macros = {}
    stack = []  # ("MACRO", Macro) / ("PIN", Pin) / ("PORT" | "OBS", rects dict, [layer])
    for n, words in _statements(text, path):
        where = f"{path}:{n}"
        key = words[0]
        top = stack[-1][0] if stack else None
        if key == "END":
            if len(words) == 2 and words[1] == "LIBRARY" and not stack:
                continue
            if not stack:
                raise PinAccessError(f"{where}: '{' '.join(words)}' closes nothing")
            kind, obj = stack[-1][:2]
            name = getattr(obj, "name", None) if kind in ("MACRO", "PIN") else None
            if (name is None and len(words) != 1) or (name is not None and words[1:] != [name]):
                raise PinAccessError(f"{where}: '{' '.join(words)}' does not close {kind} {name or ''}".rstrip())
            stack.pop()
        elif key == "MACRO" and not stack:
            if len(words) != 2:
                raise PinAccessError(f"{where}: MACRO without one name")
            macros[words[1]] = Macro(words[1])
            stack.append(("MACRO", macros[words[1]]))
        elif key == "PIN" and top == "MACRO":
            if len(words) != 2:
                raise PinAccessError(f"{where}: PIN without one name")
            pin = stack[-1][1].pins.setdefault(words[1], Pin(words[1]))
            stack.append(("PIN", pin))
        elif key == "OBS" and top == "MACRO":
            stack.append(("OBS", stack[-1][1].obs, [None]))
        elif key == "PORT" and top == "PIN":
            stack.append(("PORT", stack[-1][1].rects, [None]))
        elif key in ("DIRECTION", "USE") and top == "PIN":
            setattr(stack[-1][1], key.lower(), words[1] if len(words) == 2 else None)
        elif key == "LAYER" and top in ("PORT", "OBS"):
            if len(words) != 2:
                raise PinAccessError(f"{where}: LAYER without one name")
            stack[-1][2][0] = words[1]
            stack[-1][1].setdefault(words[1], [])
        elif key == "RECT" and top in ("PORT", "OBS"):
            layer = stack[-1][2][0]
            if layer is None:
                raise PinAccessError(f"{where}: RECT before any LAYER")
            if len(words) != 5:
                raise PinAccessError(f"{where}: RECT of {len(words) - 1} numbers, not 4")
            x0, y0, x1, y1 = (_nm(v, where) for v in words[1:])
            if x1 <= x0 or y1 <= y0:
                raise PinAccessError(f"{where}: empty RECT {' '.join(words[1:])}")
            stack[-1][1][layer].append((x0, y0, x1, y1))
        elif key in ("MACRO", "PIN", "OBS", "PORT"):
            raise PinAccessError(f"{where}: {key} inside {top or 'no block'}")
        elif key in ("POLYGON", "VIA", "PATH") and top in ("PORT", "OBS"):
            raise PinAccessError(f"{where}: {key} is not read here; this library's LEF draws RECTs only")
        elif top in ("PORT", "OBS"):
            raise PinAccessError(f"{where}: '{' '.join(words)}' inside {top}")
        # any other statement (VERSION, SIZE, SITE, ANTENNA..., CLASS) is no geometry
    if stack:
        raise PinAccessError(f"{path}: {stack[-1][0]} {getattr(stack[-1][1], 'name', '')} is never closed".rstrip())
    if not macros:
        raise PinAccessError(f"{path}: no MACRO")
    return macros


def _covered(rects, x0, y0, nx, ny):
    """Cells of a GRID raster from (x0, y0), nx by ny, lying wholly inside some rect."""
    mask = np.zeros((ny, nx), dtype=bool)
    for rx0, ry0, rx1, ry1 in rects:
        i0, i1 = -(-(rx0 - x0) // GRID), (rx1 - x0) // GRID
        j0, j1 = -(-(ry0 - y0) // GRID), (ry1 - y0) // GRID
        mask[max(j0, 0):max(j1, 0), max(i0, 0):max(i1, 0)] = True
    return mask


def mcon_centres(li1):
    """(xs, ys) in nm of every mcon centre on the GRID whose 0.17 square lies
    wholly on the union of the li1 rects."""
    if not li1:
        return np.array([], dtype=int), np.array([], dtype=int)
    x0 = min(r[0] for r in li1) // GRID * GRID
    y0 = min(r[1] for r in li1) // GRID * GRID
    nx = -(-(max(r[2] for r in li1) - x0) // GRID)
    ny = -(-(max(r[3] for r in li1) - y0) // GRID)
    mask = _covered(li1, x0, y0, nx, ny)
    k = -(-MCON // GRID)  # cells an mcon spans along each side
    if nx < k or ny < k:
        return np.array([], dtype=int), np.array([], dtype=int)
    # summed-area table: a k x k window of covered cells holds the mcon
    s = np.zeros((ny + 1, nx + 1), dtype=np.int64)
    s[1:, 1:] = mask.cumsum(0).cumsum(1)
    win = s[k:, k:] - s[:-k, k:] - s[k:, :-k] + s[:-k, :-k]
    j, i = np.nonzero(win == k * k)
    return x0 + i * GRID + MCON // 2, y0 + j * GRID + MCON // 2


def _clear(xs, ys, hx, hy, others):
    """True for each pad centred at (xs, ys), hx by hy each way, that keeps
    SPACE from every rect of others, corner to corner."""
    ok = np.ones(xs.shape, dtype=bool)
    for ox0, oy0, ox1, oy1 in others:
        dx = np.maximum(np.maximum(ox0 - (xs + hx), (xs - hx) - ox1), 0)
        dy = np.maximum(np.maximum(oy0 - (ys + hy), (ys - hy) - oy1), 0)
        ok &= dx * dx + dy * dy >= SPACE * SPACE
    return ok


def check_macro(macro):
    """An Access for each signal pin of the macro, in pin name order."""
    out = []
    for name, pin in sorted(macro.pins.items()):
        if pin.use != SIGNAL:
            continue
        others = [r for other in macro.pins.values() if other is not pin for r in other.rects.get("met1", [])]
        others += macro.obs.get("met1", [])
        xs, ys = mcon_centres(pin.rects.get("li1", []))
        order = np.lexsort((xs, ys))  # lowest, then leftmost
        xs, ys = xs[order], ys[order]
        # each centre once, under the first pad orientation that fits
        pad = np.full(xs.shape, -1)
        for k, (hx, hy) in enumerate(PADS):
            pad[(pad < 0) & _clear(xs, ys, hx, hy, others)] = k
        places = [(int(x), int(y), PADS[k]) for x, y, k in zip(xs, ys, pad) if k >= 0]
        out.append(Access(macro.name, name, places))
    return out


def check(path):
    """An Access for each signal pin of each macro of the LEF file; a
    macro with no signal pin, or a signal pin with no li1, is an error."""
    out = []
    for macro in read(path).values():
        got = check_macro(macro)
        if not got:
            raise PinAccessError(f"{path}: macro {macro.name} has no signal pin (USE SIGNAL)")
        for a in got:
            if not macro.pins[a.pin].rects.get("li1"):
                raise PinAccessError(f"{path}: pin {a.pin} of {macro.name} has no li1 RECT")
        out += got
    return out


def main(argv):
    if not argv:
        print("usage: python -m nodomainleak.layout.pinaccess LEF [LEF ...]", file=sys.stderr)
        return 2
    bad = 0
    for path in argv:
        try:
            got = check(path)
        except PinAccessError as e:
            print(f"nodomainleak.layout.pinaccess: {e}", file=sys.stderr)
            bad += 1
            continue
        for a in got:
            print(a.line())
            bad += not a.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
