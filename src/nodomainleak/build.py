"""Build one cell's views under build/: python -m nodomainleak.build NAME.

Reads cells/NAME.toml and writes build/gds/NAME.gds (laygo2 design, gdstk
export), build/lef/NAME.lef, build/spice/NAME.spice (from the size table,
never from the layout).  The Verilog model waits for the tt Liberty
(python -m nodomainleak.views.verilog, make verilog).
"""

import pathlib
import sys

from . import sizetable
from .layout import rowcell, shifter, lef, export_gds
from .views import schematic
from .topologies import get as get_topology, ShifterPlan


def gate_areas(table):
    """um2 of gate each input drives (LEF ANTENNAGATEAREA), every finger counted."""
    topo = get_topology(table["topology"])
    area = {}
    for _, group, _, g, _ in topo.devices:
        d = table["devices"][group]
        area[g] = area.get(g, 0.0) + d["w"] * d["l"] * d["fingers"] * 1e-6
    return area


def build(name, root="."):
    root = pathlib.Path(root)
    table = sizetable.load(root / "cells" / f"{name}.toml")
    # a topology with the LOWVDD island has a shifter floorplan
    generator = shifter if isinstance(get_topology(table["topology"]).plan, ShifterPlan) else rowcell
    cell = generator.generate(table)
    out = root / "build"
    for sub in ("gds", "lef", "spice"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    export_gds.write_gds(cell.dsn, out / "gds" / f"{name}.gds")
    (out / "lef" / f"{name}.lef").write_text(lef.write(cell, table, gate_areas(table)))
    (out / "spice" / f"{name}.spice").write_text(schematic.write(table))
    return cell


def main(argv):
    if not argv:
        print("usage: python -m nodomainleak.build NAME [NAME ...]", file=sys.stderr)
        return 2
    for name in argv:
        try:
            build(name)
        except (ValueError, KeyError) as e:
            print(f"nodomainleak.build: {name}: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
