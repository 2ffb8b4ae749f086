"""Cells drawn afresh for a test, from the committed size tables."""

import shutil
from pathlib import Path

from nodomainleak import build

ROOT = Path(__file__).resolve().parents[1]


def draw(root, names):
    """Copy each size table under root/cells and build its views under
    root/build (gds, lef, spice); {name: the generator's Cell}."""
    (root / "cells").mkdir(exist_ok=True)
    drawn = {}
    for name in names:
        shutil.copy(ROOT / "cells" / f"{name}.toml", root / "cells")
        drawn[name] = build.build(name, root=root)
    return drawn
