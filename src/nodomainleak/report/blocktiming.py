"""reports/block_timing.md: the routed crossing16's static timing at every
locked corner, from block/sta.tcl's results (nodomainleak.report.staresults).

Reads STA/CORNER.txt for every corner of the locked limits and
STA/inputs.sha256 (sha256sum of every file STA read, written by `make
block-timing` before it runs STA); a missing corner, section or input
hash, an unparsed line, or an input changed since STA read it is an error
and nothing is written.  The report: its inputs, setup and hold worst
slack per corner, for each of the library's cells the worst setup path
through it, the hand sum of those paths (nodomainleak.report.handsum) and
the picture.  What the block fails (a negative slack, a cell with no
instance, an unannotated driver, a check_setup message, a hand sum out of
its bound) is listed under Verdict, and the writer then exits 1 after
writing the report.

    python -m nodomainleak.report.blocktiming [--sta build/block/sta] [--out reports/block_timing.md]
        [--picture reports/block_crossing16.png]
"""

import argparse
import hashlib
import pathlib
import sys

from . import cli, handsum, refpoint, staresults
from .cli import ReportError

STA = "build/block/sta"
OUT = "reports/block_timing.md"
PICTURE = "reports/block_crossing16.png"
MANIFEST = "inputs.sha256"
COMMAND = "make block-timing"


def read_manifest(path):
    """{file: sha256} of a sha256sum listing."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: no input hashes; run {COMMAND}") from None
    got = {}
    for n, line in enumerate(lines, 1):
        digest, sep, name = line.partition("  ")
        if not sep or len(digest) != 64 or any(c not in "0123456789abcdef" for c in digest) or not name:
            raise ReportError(f"{path}:{n}: unparsed line {line!r} (sha256sum's 'HASH  FILE')")
        got[name] = digest
    return got


def check_inputs(results, manifest, manifest_path):
    """Every file STA read is in the manifest with the hash it has now."""
    for r in results.values():
        for kind, name in r.inputs:
            want = manifest.get(name)
            if want is None:
                raise ReportError(f"{manifest_path}: no hash of {name}, which STA read at {r.corner}")
            try:
                with open(name, "rb") as f:
                    got = hashlib.file_digest(f, "sha256").hexdigest()
            except FileNotFoundError:
                raise ReportError(f"{name}: read by STA at {r.corner}, now missing; run {COMMAND}") from None
            if got != want:
                raise ReportError(f"{name}: changed since STA read it (sha256 {got[:12]}, STA read "
                                  f"{want[:12]}); run {COMMAND}")


def read_all(sta_dir, corners, cells=staresults.NDL_CELLS):
    """{corner: CornerResults} for every corner, their input hashes checked."""
    sta_dir = pathlib.Path(sta_dir)
    results = {k: staresults.read(sta_dir / f"{k}.txt", k, cells) for k in corners}
    runs = {r.run for r in results.values()}
    if len(runs) != 1:
        raise ReportError(f"{sta_dir}: the corners' results are of different runs {sorted(runs)}")
    manifest_path = sta_dir / MANIFEST
    check_inputs(results, read_manifest(manifest_path), manifest_path)
    return results


def worst_corner(slacks):
    """(corner, slack) of the least slack in {corner: slack} (the first of equals)."""
    if not slacks:
        raise ReportError("no corner to pick the worst slack of")
    corner = min(slacks, key=lambda k: slacks[k])
    return corner, slacks[corner]


def instances(results):
    """{cell: instances in the netlist}, the same at every corner."""
    out = {}
    for corner, r in results.items():
        for cell, (count, _) in r.cell_paths.items():
            if out.setdefault(cell, count) != count:
                raise ReportError(f"{cell}: {out[cell]} instances at one corner, {count} at {corner}")
    return out


def hand_sums(results):
    """[(cell, corner, Path, HandSum, swapped HandSum)] for every cell path."""
    out = []
    for corner, r in results.items():
        arc_of = handsum.liberty_arcs([p for kind, p in r.inputs if kind == "liberty"])
        for cell, (_, paths) in r.cell_paths.items():
            if paths:
                path = staresults.worst_path(paths)
                out.append((cell, corner, path, handsum.hand_sum(path, arc_of),
                            handsum.hand_sum(handsum.with_edges_swapped(path), arc_of)))
    return out


def failures(results, sums):
    """The block's failures, one line each."""
    out = []
    for corner, r in results.items():
        for delay, check in (("max", "setup"), ("min", "hold")):
            if r.worst[delay] < 0:
                p = r.worst_paths[delay]
                out.append(f"{check} slack {r.worst[delay]:.5f} ns at {corner} "
                           f"({p.startpoint} -> {p.endpoint})")
        for kind, count in r.unannotated.items():
            if count:
                out.append(f"{count} {kind} drivers in the SPEF at {corner}")
        out.extend(f"check_setup at {corner}: {line.strip()}" for line in r.check_setup)
    for cell, count in instances(results).items():
        if count == 0:
            out.append(f"{cell}: no instance in the netlist, so no path through it")
    out.extend(f"hand sum of the {cell} path at {corner} misses STA's arrival by {100 * s.error:+.3f}% "
               f"(bound {100 * handsum.BOUND:g}%)" for cell, corner, _, s, _ in sums if not s.within)
    return out


def _inputs_table(results, manifest):
    corners = {}  # (kind, file) -> the corners that read it
    for corner, r in results.items():
        for kind, name in r.inputs:
            corners.setdefault((kind, name), []).append(corner)
    lines = ["| kind | file | corners | sha256 |", "|---|---|---|---|"]
    lines += [f"| {kind} | `{cli.shown(name)}` | {', '.join(ks)} | {manifest[name][:12]} |"
              for (kind, name), ks in corners.items()]
    return lines


def _stage_rows(label, path, s):
    """Stage lines of a hand-summed path: STA's figures and the table's delay."""
    rows, cells = [], iter(s.cells)
    for prev, stage in zip([None, *path.stages], path.stages):
        table = ""
        if prev is not None and not stage.is_port and stage.instance == prev.instance:
            c = next(cells)
            table = f"{c.liberty:.5f}" + (" (off the table)" if c.off_table else "")
        load = "" if stage.load is None else f"{stage.load:.5f}"
        rows.append(f"| {label} | {stage.pin} | {stage.cell} | {stage.edge} | {stage.slew:.5f} | {load} | "
                    f"{stage.delay:.5f} | {table} | {stage.time:.5f} |")
    return rows


def render(results, manifest, sums, fails, rev, sta_dir, picture):
    corners = list(results)
    any_r = results[corners[0]]
    lines = [
        "# crossing16 block timing",
        "",
        f"Generated by `{COMMAND}` at commit {rev}; do not edit.  It ran block/sta.tcl",
        f"(OpenSTA {any_r.sta_version}, one run per corner) on the ORFS results in `{cli.shown(any_r.run)}`",
        f"(6_final.v, 6_final.spef), wrote `{cli.shown(sta_dir)}`, then `python -m nodomainleak.report.blocktiming`.",
        "Constraints: the block's own SDC with the clock propagated (block/sta.tcl says why not",
        "6_final.sdc).  Times in ns, loads in pF.  Kit files are named from $PDK_ROOT, project",
        "files from the project's root.",
        "",
        "## Inputs",
        "",
        "As STA read them; the writer refuses a file whose hash has changed since.",
        "",
        *_inputs_table(results, manifest),
        "",
        "## Verdict",
        "",
    ]
    if fails:
        lines += [f"FAIL: {len(fails)} failures.", ""] + [f"- {f}" for f in fails]
    else:
        lines += ["PASS: no negative slack, every library cell timed through an instance, every driver",
                  f"annotated, check_setup clean, every hand sum within {100 * handsum.BOUND:g}% of STA."]
    setup = worst_corner({k: r.worst["max"] for k, r in results.items()})
    hold = worst_corner({k: r.worst["min"] for k, r in results.items()})
    lines += [
        "",
        "## Worst slack",
        "",
        "| corner | setup | hold | unannotated drivers | check_setup messages |",
        "|---|---|---|---|---|",
        *(f"| {k} | {r.worst['max']:.5f} | {r.worst['min']:.5f} | "
          f"{r.unannotated['unannotated'] + r.unannotated['partially unannotated']} | {len(r.check_setup)} |"
          for k, r in results.items()),
        "",
        f"Worst setup slack {setup[1]:.5f} at {setup[0]}, worst hold slack {hold[1]:.5f} at {hold[0]}.",
        "",
        "| corner | check | start | end | arrival | required | slack |",
        "|---|---|---|---|---|---|---|",
    ]
    for k, r in results.items():
        for delay, check in (("max", "setup"), ("min", "hold")):
            p = r.worst_paths[delay]
            lines.append(f"| {k} | {check} | {p.startpoint} | {p.endpoint} | {p.arrival:.5f} | "
                         f"{p.required:.5f} | {p.slack:.5f} |")
    lines += [
        "",
        "## The library's cells",
        "",
        "The worst setup path through the output of any instance of each cell (report_checks",
        "-through); arc delay is STA's delay of the cell's own arc on that path.",
        "",
        "| cell | corner | instances | start | end | slack | arc | edges | arc delay |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    by_path = {(cell, corner): s for cell, corner, _, s, _ in sums}
    for cell in next(iter(results.values())).cell_paths:
        for k, r in results.items():
            count, paths = r.cell_paths[cell]
            if not paths:
                lines.append(f"| {cell} | {k} | {count} | none | none | none | | | |")
                continue
            p = staresults.worst_path(paths)
            own = [c for c in by_path[(cell, k)].cells if c.cell == cell]
            lines.append(f"| {cell} | {k} | {count} | {p.startpoint} | {p.endpoint} | {p.slack:.5f} | "
                         f"{own[0].arc} | {own[0].edges} | {own[0].sta:.5f} |")
    lines += [
        "",
        "## Hand sum",
        "",
        "Each path above summed apart from STA: its start (launch clock, clock network and input",
        "external delay) and the wire delays on its port and input pins as STA reports them, and each",
        "cell's delay read from its Liberty table (cell_rise or cell_fall by the output's edge, the",
        "arc's timing_sense held to the input's), bilinear at the input pin's slew and the output's",
        "load from STA, extrapolated beyond the table's edge as OpenSTA does.  Error: the sum less",
        f"STA's arrival, over the path's own delay (arrival less start); bound {100 * handsum.BOUND:g}%.",
        "The last column is the error with every cell's edges swapped (the other table), which must",
        "leave the bound for the check to tell the edges apart.",
        "",
        "| cell | corner | start | wires | cells (Liberty) | sum | STA arrival | error | within | edges swapped |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, k, _, s, swapped in sums:
        lines.append(f"| {cell} | {k} | {s.start:.5f} | {s.wires:.5f} | {sum(c.liberty for c in s.cells):.5f} | "
                     f"{s.total:.5f} | {s.arrival:.5f} | {100 * s.error:+.3f}% | "
                     f"{'yes' if s.within else 'NO'} | {100 * swapped.error:+.2f}% |")
    lines += [
        "",
        "Stages of those paths: STA's slew, load, incremental delay and arrival, and the Liberty",
        "delay of each cell arc.",
        "",
        "| path | pin | cell | edge | slew | load | delay (STA) | delay (Liberty) | arrival |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, k, p, s, _ in sums:
        lines += _stage_rows(f"{cell} {k}", p, s)
    lines += [
        "",
        "## Picture",
        "",
        f"![crossing16 after routing]({picture.name})",
        "",
        "6_final.gds by block/picture.py: cell outlines (areaid.standardc) grey, the library's",
        "cells shaded orange, met1 blue, met2 red, met4 and met5 stripes in green and yellow",
        "outline; the LOWVDD met2 line over the shifter column in black, drawn wide.",
        "",
    ]
    return "\n".join(lines)


def text(sta_dir, rev, picture=pathlib.Path(PICTURE), corners=None, cells=staresults.NDL_CELLS):
    """(report text, failures) of block/sta.tcl's results in sta_dir, for a
    block of the library's `cells`."""
    sta_dir = pathlib.Path(sta_dir)
    corners = corners or refpoint.locked_corners()
    if not pathlib.Path(picture).is_file():
        raise ReportError(f"{picture}: no picture of the block; run block/picture.py ({COMMAND})")
    results = read_all(sta_dir, corners, cells)
    sums = hand_sums(results)
    fails = failures(results, sums)
    manifest = read_manifest(sta_dir / MANIFEST)
    return render(results, manifest, sums, fails, rev, sta_dir, pathlib.Path(picture)), fails


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodomainleak.report.blocktiming",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--sta", default=STA, help=f"block/sta.tcl's results folder (default {STA})")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--picture", default=PICTURE, help="the block's picture, beside the report")
    a = ap.parse_args(argv)
    try:
        report, fails = text(a.sta, cli.commit(), pathlib.Path(a.picture))
    except (ReportError, OSError) as e:
        print(f"nodomainleak.report.blocktiming: {e}", file=sys.stderr)
        return 1
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report)
    print(report, end="")
    if fails:
        print(f"nodomainleak.report.blocktiming: {len(fails)} failures, listed in {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
