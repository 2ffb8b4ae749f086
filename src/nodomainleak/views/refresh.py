"""make views: copy the views just built under build/ to their committed homes.

    python -m nodomainleak.views.refresh --corners CORNER ... -- CELL ...

Only this command writes the committed copies, so signoff's [[rebuilt]]
compares each committed view with a fresh build, never with itself (design
review R5).  A view missing from build/ is an error, never a skip.
"""

import argparse
import pathlib
import shutil
import sys

VIEWS = (  # built, committed: one per cell
    ("build/spice/{cell}.spice", "cells/{cell}.spice"),
    ("build/lef/{cell}.lef", "lef/{cell}.lef"),
    ("build/verilog/{cell}.v", "verilog/{cell}.v"),
)
LIBRARY_VIEWS = (  # one per corner
    ("build/lib/nodomainleak__{corner}.lib", "lib/nodomainleak__{corner}.lib"),
)


def refresh(cells, corners=(), root="."):
    root = pathlib.Path(root)
    pairs = [(b.format(cell=c), k.format(cell=c)) for c in cells for b, k in VIEWS]
    pairs += [(b.format(corner=c), k.format(corner=c)) for c in corners for b, k in LIBRARY_VIEWS]
    missing = [b for b, _ in pairs if not (root / b).is_file()]
    if missing:
        raise FileNotFoundError(f"{', '.join(missing)} not built; run make cells lib verilog first")
    copied = []
    for built, committed in pairs:
        dst = root / committed
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(root / built, dst)
        copied.append(str(dst))
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodomainleak.views.refresh")
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in refresh(args.cells, args.corners):
            print(path)
    except FileNotFoundError as e:
        print(f"nodomainleak.views.refresh: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
