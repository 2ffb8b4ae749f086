"""The shifters' own abutment array, checked by the kit's KLayout and Magic decks.

    python -m nodomainleak.layout.abutarray [--out build/abutarray] SHIFTER [SHIFTER ...]

A shifter stands in unflipped rows only (its LEF has no SYMMETRY X;
architecture section 2, second review case 1).  This array places each
shifter only as its LEF allows (N, and FN for SYMMETRY Y) and puts around it
what a placer may put there:

- the row below and the row above are flipped (FS) rows of the kit's cells,
  `sky130_fd_sc_hd__inv_1` tiled over the shifters, so that a kit cell's n+
  (y = -0.235 in the shifter's frame) and n-well (down to y = 2.53) face the
  LOWVDD island (difftap.9, nwell.2a);
- a second shifter row two rows up (a row apart: the column of shifters in
  every second row), over the same kit row between them;
- shifters beside each other (FN|N directly, N|N with a kit tap between:
  each part of the row's VPWR well that a shifter closes needs a tap) and
  beside kit cells and this library's clamps in the same row, both ways;
- sideways offsets: three blocks side by side, whose flipped kit rows start
  0, 1 and 2 sites further right, so each kit cell edge meets the island at
  another place, and whose upper shifter row starts 1 site later than the
  lower.

Each row starts and ends with the kit's tap `sky130_fd_sc_hd__tapvpwrvgnd_1`
and is padded with the kit's fill cells to one length.  The flat array goes
through the kit's KLayout deck (sky130A_mr.drc, FEOL, BEOL and off-grid) and
Magic's full DRC style (sky130A.magicrc); every marker of either fails, and
so does a deck that did not run to its end.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

import gdstk

from ..tech import row

KIT = "sky130_fd_sc_hd"
TAP = f"{KIT}__tapvpwrvgnd_1"
KIT_NEIGHBOUR = f"{KIT}__inv_1"
FILLS = {1: f"{KIT}__fill_1", 2: f"{KIT}__fill_2"}
CLAMPS = ["ndl__clamplo_1", "ndl__clamphi_1"]
SITE, H = row.SITE_W / 1000, row.CELL_H / 1000  # um
TOP = "flat_layout"
BLOCK_GAP_SITES = 12  # blocks stand apart by more than nwell.2a's 1.27
KIT_OFFSETS = (0, 1, 2)  # sites: the flipped kit rows' start in each block
KIT_TAP_SITES = 24  # a tap at least every 11 um in the kit rows


class AbutError(RuntimeError):
    """The array could not be built, or a deck did not run to its end."""


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AbutError("PDK_ROOT is not set: the kit's GDS and decks are under it")
    root = pathlib.Path(root) / "sky130A"
    paths = {"gds": root / f"libs.ref/{KIT}/gds/{KIT}.gds",
             "drc": root / "libs.tech/klayout/drc/sky130A_mr.drc",
             "magicrc": root / "libs.tech/magic/sky130A.magicrc"}
    for what, p in paths.items():
        if not p.is_file():
            raise AbutError(f"the kit's {what} file {p} does not exist")
    return paths


def sites_of(cell):
    w = cell.bounding_box()
    # the boundary (areaid.standardc) gives the width; wells overhang it
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=81, datatype=4)]
    if not boxes:
        raise AbutError(f"cell {cell.name} has no areaid.standardc 81/4 to give its width")
    width = max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)
    n = round(width / SITE)
    if abs(n * SITE - width) > 1e-6 or w is None:
        raise AbutError(f"cell {cell.name} is {width} um wide, not a whole number of sites")
    return n


def units(shifters):
    """The groups of a shifter row, each of cells that abut each other.

    A shifter splits the row's VPWR well (its island's band holds none), so
    each well part must hold a tap (Magic's nwell.4): a kit tap stands at
    each end of every group, and inside a group between a shifter's VPWR
    side and the next shifter.  Two shifters abut directly only with their
    cleared sides facing (FN | N); the placement rule is the LEF's comment
    and the README's."""
    out = []
    for i, s in enumerate(shifters):
        clamp = CLAMPS[i % len(CLAMPS)]
        out += [[(KIT_NEIGHBOUR, "N"), (s, "N"), (KIT_NEIGHBOUR, "N")],
                [(KIT_NEIGHBOUR, "N"), (s, "FN"), (KIT_NEIGHBOUR, "N")],
                [(s, "FN"), (s, "N")],
                [(s, "N"), (TAP, "N"), (s, "N")],
                [(clamp, "N"), (s, "N"), (clamp, "N")]]
    return out


def plan(shifters, sites, groups=None):
    """The rows of each block: [(y_row_index, [(cell, orient), ...])]; orient
    is N or FN in unflipped rows (even index) and FS in flipped ones.  A tap
    stands between groups of abutting cells and at most KIT_TAP_SITES apart
    in the kit rows: a shifter splits the row's VPWR well, and Magic's LU.3
    wants every p-diffusion within 15 um of an n-tap."""
    blocks = []
    for k, offset in enumerate(KIT_OFFSETS):
        lower = [(TAP, "N")]
        for u in (groups if groups is not None else units(shifters)):
            lower += u + [(TAP, "N")]
        upper = [(TAP, "N"), (FILLS[1], "N")] + lower[1:]
        width = max(sum(sites[c] for c, _ in r) for r in (lower, upper)) + 2 + max(KIT_OFFSETS)

        def kit_row(start):
            out = [(TAP, "FS")] + ([(FILLS[start], "FS")] if start else [])
            since = 0
            while sum(sites[c] for c, _ in out) + sites[KIT_NEIGHBOUR] + 1 <= width - 1:
                if since + sites[KIT_NEIGHBOUR] > KIT_TAP_SITES:
                    out.append((TAP, "FS"))
                    since = 0
                    continue
                out.append((KIT_NEIGHBOUR, "FS"))
                since += sites[KIT_NEIGHBOUR]
            return out

        rows = [(-1, kit_row(offset)), (0, lower), (1, kit_row(offset)), (2, upper), (3, kit_row(offset))]
        blocks.append([(y, pad(r, width, sites)) for y, r in rows])
    return blocks


def pad(cells, width, sites):
    """Fill a row to `width` sites with the kit's fill cells, ending with a tap."""
    o = "FS" if cells[0][1] == "FS" else "N"
    used = sum(sites[c] for c, _ in cells)
    left = width - used - 1
    if left < 0:
        raise AbutError(f"a row of {used} sites does not fit {width}")
    out = list(cells)
    while left:
        n = 2 if left >= 2 else 1
        out.append((FILLS[n], o))
        left -= n
    return out + [(TAP, o)]


def build(shifters, gds_dir, groups=None):
    """A gdstk library holding one flat cell TOP: the array of every block
    (groups: the shifter rows' groups, default units(shifters))."""
    paths = kit_paths()
    kit = gdstk.read_gds(str(paths["gds"]))
    lib = gdstk.Library("abutarray", unit=1e-6, precision=1e-9)
    cells = {c.name: c for c in kit.cells}
    for name in list(shifters) + CLAMPS:
        p = pathlib.Path(gds_dir) / f"{name}.gds"
        if not p.is_file():
            raise AbutError(f"{p} does not exist: make cells draws it")
        ours = gdstk.read_gds(str(p))
        cells.update({c.name: c for c in ours.cells})
    need = {TAP, KIT_NEIGHBOUR, *FILLS.values(), *shifters, *CLAMPS}
    missing = sorted(need - set(cells))
    if missing:
        raise AbutError(f"cells not found in the GDS read: {missing}")
    sites = {n: sites_of(cells[n]) for n in need}
    top = gdstk.Cell(TOP)
    x0 = 0.0
    for block in plan(shifters, sites, groups):
        width = 0
        for y, cells_of_row in block:
            x = x0
            for name, orient in cells_of_row:
                w = sites[name] * SITE
                ref = _reference(cells[name], orient, x, y, w)
                top.add(ref)
                x += w
            width = max(width, x - x0)
        x0 += width + BLOCK_GAP_SITES * SITE
    top.flatten()
    lib.add(top)
    return lib


def _reference(cell, orient, x, y, w):
    """A reference placing cell's (0, 0)-(w, H) box at row y's site x."""
    if orient == "N":
        return gdstk.Reference(cell, (x, y * H))
    if orient == "FN":  # mirrored about the y axis
        return gdstk.Reference(cell, (x + w, y * H), rotation=3.141592653589793, x_reflection=True)
    if orient == "FS":  # mirrored about the x axis
        return gdstk.Reference(cell, (x, (y + 1) * H), x_reflection=True)
    raise AbutError(f"orientation {orient!r} is not N, FN or FS")


def klayout_markers(lyrdb_text):
    """Markers in a KLayout report database; a file that is no report fails."""
    try:
        root = ET.fromstring(lyrdb_text)
    except ET.ParseError as e:
        raise AbutError(f"KLayout's report is not XML: {e}") from None
    if root.tag != "report-database":
        raise AbutError(f"KLayout's report has root <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise AbutError("KLayout's report has no <items> section")
    return [(i.findtext("category", "").strip("'"), i.findtext("values/value", "")) for i in items.findall("item")]


def magic_markers(log_text):
    """MARK lines of the Magic script; a log without its end line fails."""
    if "SCRIPT FINISHED" not in log_text:
        err = re.search(r"^Error: .*$", log_text, re.M)
        raise AbutError("Magic's DRC did not finish" + (f": {err.group(0)}" if err else ""))
    if "STYLE drc(full)" not in log_text:
        raise AbutError("Magic's DRC did not run the drc(full) style")
    return [line[5:] for line in log_text.splitlines() if line.startswith("MARK ")]


MAGIC_TCL = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{top}"] eq 0}} {{ error {{the cell was not read}} }}
load "{top}"
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ format %.3f [string trimright $value um] }}] $why" }}
}}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def run_decks(gds, out):
    """Both decks on the flat array; {deck: [markers]}."""
    paths = kit_paths()
    out = pathlib.Path(out)
    lyrdb = out / "klayout.lyrdb"
    lyrdb.unlink(missing_ok=True)
    kl = subprocess.run(
        ["klayout", "-b", "-r", str(paths["drc"]), "-rd", f"input={gds}", "-rd", f"report={lyrdb}",
         "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}", "-rd", "thr=1", "-rd", "threads=1",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
        cwd=out, capture_output=True, text=True)
    (out / "klayout.log").write_text(kl.stdout + kl.stderr)
    if kl.returncode != 0 or not lyrdb.is_file():
        raise AbutError(f"KLayout's deck exited with {kl.returncode} and wrote "
                        f"{'a' if lyrdb.is_file() else 'no'} report (log {out / 'klayout.log'})")
    tcl = out / "magic_drc.tcl"
    tcl.write_text(MAGIC_TCL.format(gds=gds, top=TOP))
    mg = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]), str(tcl)],
                        cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / "magic.log").write_text(mg.stdout + mg.stderr)
    return {"klayout": klayout_markers(lyrdb.read_text()), "magic": magic_markers(mg.stdout)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodomainleak.layout.abutarray",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("shifters", nargs="+")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--out", default="build/abutarray")
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        lib = build(a.shifters, a.gds_dir)
        gds = out / "array.gds"
        lib.write_gds(str(gds))
        found = run_decks(gds, out)
    except AbutError as e:
        print(f"abutarray: FAIL: {e}", file=sys.stderr)
        return 1
    bad = 0
    for deck, marks in found.items():
        print(f"abutarray: {deck}: {len(marks)} marker(s)")
        for m in marks[:20]:
            print(f"    {m}")
        bad += len(marks)
    print(f"abutarray: {'PASS' if not bad else 'FAIL'} ({' '.join(a.shifters)}, {out / 'array.gds'})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
