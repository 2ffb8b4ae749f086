"""make views: copy the views just built under build/ to their committed homes.

Only this command writes the committed copies, so signoff's [[rebuilt]]
compares each committed view with a fresh build, never with itself (design
review R5).  A view missing from build/ is an error, never a skip.
"""

import pathlib
import shutil
import sys

VIEWS = (  # built, committed
    ("build/spice/{cell}.spice", "cells/{cell}.spice"),
    ("build/lef/{cell}.lef", "lef/{cell}.lef"),
    ("build/verilog/{cell}.v", "verilog/{cell}.v"),
)


def refresh(cells, root="."):
    root = pathlib.Path(root)
    copied = []
    for cell in cells:
        for built, committed in VIEWS:
            src, dst = root / built.format(cell=cell), root / committed.format(cell=cell)
            if not src.is_file():
                raise FileNotFoundError(f"{src} is not built; run make cells first")
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)
            copied.append(str(dst))
    return copied


def main(argv):
    if not argv:
        print("usage: python -m nodomainleak.views.refresh CELL [CELL ...]", file=sys.stderr)
        return 2
    try:
        for path in refresh(argv):
            print(path)
    except FileNotFoundError as e:
        print(f"nodomainleak.views.refresh: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
