# nodomainleak

Power-domain crossing cells for SKY130 that `sky130_fd_sc_hd` rows take
directly: isolation clamps, a sleep-forced NAND2 and low-to-high level
shifters, with leakage-tuned variants by the multiple-channel-length method
and a routed block that proves them.  Every cell is single height (2.72 um),
tapless, on site `unithd`, with pins on li1 tracks.

A Python package (`src/nodomainleak`) draws every cell with laygo2 on SKY130
grids of its own, writes its views from one size table per cell
(`cells/NAME.toml`), and hands them to the sign-off.

## Cells

| cell | function | sites | area um2 | kit's nearest (area um2) | state |
|---|---|---|---|---|---|
| `ndl__clamplo_1` | X = A & !SLEEP | 5 | 6.256 | `lpflow_isobufsrc_1` (6.256) | drawn in the kit's lpflow_isobufsrc form at its sizes (inverter on A, NOR2 with SLEEP), DRC/LVS/abutment clean; Liberty (isolation cell) and Verilog at tt_025C_1v80 and ss_100C_1v60; delay and transition within 1.009x, pin capacitance within 1.06x of lpflow_isobufsrc_1 at three loads and both corners; X rises up to 2.09x slower than lpflow_inputiso0p_1's (a listed miss; the six-site form of that cell is kept in docs/template.md) (reports/kit_comparison.md, run at commit 3f53df8) |
| `ndl__clamplo_2` | X = A & !SLEEP | 7 | 8.758 | `lpflow_isobufsrc_2` (8.758) | the same form, NOR2 doubled (two fingers of each nfet, two pull-up stacks), SLEEP's two pads joined on met1; delay and transition within 1.03x, pin capacitance within 1.08x of lpflow_isobufsrc_2, mean leakage 0.89x at ss_100C_1v60 |
| `ndl__clamplo_4` | X = A & !SLEEP | 11 | 13.763 | `lpflow_isobufsrc_4` (13.763) | the same form four times, AB and SLEEP each on met1 to their far pads; delay and transition within 1.031x, pin capacitance within 1.074x of lpflow_isobufsrc_4 |
| `ndl__clamphi_1` | X = A \| SLEEP | 5 | 6.256 | `lpflow_inputiso1p_1` (6.256) | drawn at the kit's sizes (NOR2, inverter), DRC/LVS/abutment clean; Liberty and Verilog at tt_025C_1v80 and ss_100C_1v60; delay and transition within 1.001x, pin capacitance within 1.06x of the kit's cell at three loads and both corners (reports/kit_comparison.md, run at commit 18cbc6e) |
| `ndl__clamphi_2` | X = A \| SLEEP | 5 | 6.256 | `or2_2` (6.256; the kit has no lpflow_inputiso1p_2) | or2_2's form and sizes: NOR2 at W 0.42, two output fingers; X goes round Z's pad on the right, its pull-up contact and the right VGND contact enclosing their licons along x; delay and transition within 1.01x, pin capacitance within 1.08x of or2_2 at three loads and both corners, mean leakage 1.00002x (a listed miss at the fifth digit, the same devices); printed beside lpflow_inputiso1p_1 for reference (reports/kit_comparison.md) |
| `ndl__nand2slp_1` | Y = !(A & B), Y = 0 while SLEEP = 1 | 4 | 5.005 | `nand2_1` (3.754); `a21oi_1` (5.005), its form | the forced-low form, Y = !((A & B) \| SLEEP), chosen over the forced-high NAND3 form by the lower mean sleep leakage over tt 25 C and 100 C (reports/nand2slp_study.md, docs/nand2slp.md); a21oi_1's sizes with SLEEP on its B1; offered as an isolation cell (SLEEP its enable pin, A and B data pins: Y holds VGND whatever A and B do, iso_hold rows); within 1.5% of a21oi_1 on every delay and transition, but Y rises 1.5x to 2.1x slower than nand2_1's through two series pull-ups, and the sleep states' mean leakage is 0.50x nand2_1's worst state against the goal 0.2x (listed misses; reports/nand2slp_comparison.md) |
| `ndl__lsbuflh_1` | X = A, A on LOWVDD | 18 | 22.522 | `lpflow_lsbuf_lh_isowell_tap_1` (35.034, double height, no enable) | single height with the LOWVDD island; DRC/LVS clean, abutment by the project's own array (signoff's flips it against its LEF: `tool:` rows); Liberty (level shifter) and Verilog at both corners; output transition within 1.02x of the kit's shifter at three loads (drive met), X-rise delay 1.19x to 1.79x (a listed miss); lowest switching LOWVDD 0.806 V at tt (reports/shifter_comparison.md names the run) |
| `ndl__lsbuflhen_1` | X = A & EN, A on LOWVDD, EN on VPWR | 23 | 28.778 | `lpflow_lsbuf_lh_isowell_tap_1` (35.034) | drawn, checked and characterised as `ndl__lsbuflh_1`, and an isolation cell: EN = 0 forces the core and holds X at 0 whatever A and LOWVDD do (`shifter_iso_hold`, `powerseq` rows); output transition within 1.02x of the kit's shifter, X-rise delay 1.34x to 2.14x and leakage at tt (1.61x the mean) listed misses; output stage at the right end, so that a router reaches X (see Proof block) |

Areas from `make reports` (reports/area.md names the run); the shifters
beside the kit's shifter, with the lowest LOWVDD that switches, in
reports/shifter_comparison.md, and the study that chose their core in
reports/shifter_study.md; rise/fall delay
ratios at the kit's middle table point in reports/refpoint.md, and at every
point of the committed Liberty's tables in reports/ratio.md; delay and
transition at 2 fF, the kit's middle load and 30 fF, input pin capacitance,
energy per cycle and leakage per state beside the kit's cells, by one
bench, each against its target, with the kit's own Liberty values at the
same points, in reports/kit_comparison.md.  SLEEP, the enable net that fans
out to every clamp of a domain, is loaded less by the six-site clamp-low
(1.83 fF, as lpflow_inputiso0p_1's 1.81) than by the five-site
`ndl__clamplo_1` (2.40 fF, as lpflow_isobufsrc_1's 2.40; the kit's Liberty
gives 1.56 and 2.37 fF): in the five-site form SLEEP drives the output
stage's NOR2 devices, W 0.65 and 1.0, where the six-site form's drives one
W 0.42 inverter (tt_025C_1v80, the bench of reports/kit_comparison.md at
commits 18cbc6e and 3f53df8).  How the
generator draws a cell from its topology's floorplan, and why the clamps
are not one site narrower: docs/template.md, Floorplans.  Liberty in `lib/`
(`nodomainleak__tt_025C_1v80.lib`, `nodomainleak__ss_100C_1v60.lib`),
Verilog in `verilog/`, LEF in `lef/`.  Everything not built or not met yet
is listed in `signoff/pending`.

## Commands

    make          # builds every cell and view under build/, then runs the sign-off
    make test     # the build, then the unit tests (one pytest worker a core), the sign-off and make block-timing
    make unit     # the unit tests alone, in parallel (pytest-xdist, a module's tests on one worker)
    make char     # characterises every cell at every locked corner (build/char/CORNER/CELL.json)
    make lib      # Liberty from those measurements alone (build/lib/), in seconds, read back and held to them
    make verilog  # Verilog models with specify delays from the tt Liberty (build/verilog/)
    make pinaccess  # each signal pin of each built LEF has room for an mcon and its met1 pad clear of other met1
    make views    # copies the views just built to their committed homes (cells/*.spice, lef/, lib/, verilog/)
    make abutarray  # the shifters in every placement their LEF allows, through the kit's KLayout and Magic decks
    make reports  # reports/area.md, refpoint.md, kit_comparison.md, shifter_comparison.md and nand2slp_comparison.md from the sign-off's run folder, ratio.md from lib/
    make block    # the routed proof block crossing16: ORFS on sky130hd with the views just built (build/block/)
    make block-timing  # the routed crossing16 in OpenSTA at both corners, a hand sum of its paths and its picture: reports/block_timing.md from ORFS's results in build/block/

`make` makes `.venv/` itself and installs what the package imports (laygo2,
gdstk, numpy, liberty-parser, and PyYAML and matplotlib, which laygo2
imports without declaring them) and, for the tests, pytest and pytest-xdist.  Writers write only under `build/`; `make views` is the only
command that refreshes the committed views, so the sign-off's `rebuilt` check
compares each committed view with a fresh build.  A report refuses a run
whose input files changed since (the hashes in its report.json) and names
the commit it was made at, with `-dirty` where the work tree differed.

## Tools it needs

- `signoff`, the project's sign-off command: `signoff run signoff/nodomainleak.toml`
  runs every check (DRC in KLayout and Magic, abutment, LVS, extraction, LEF,
  originality, logic, Liberty, arcs, the routed block, rebuilt views, and the
  planted faults: each patch under `tests/faults/` is a deliberate test bug
  that, applied to a copy of the project, must make its named test fail;
  `docs/review.md` lists them).  Only a
  last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing
  item stands in `signoff/pending` with its reason.
- The SKY130 kit under `$PDK_ROOT` (`sky130A`), Magic, Netgen, KLayout and
  ngspice 45 (on PATH), Python 3.11 with venv, GNU make.
- OpenROAD-flow-scripts under `$FLOW_HOME` (`make block` runs its Makefile
  on its sky130hd platform, which it never edits), with OpenROAD, Yosys and
  OpenSTA (`sta`, for `make block-timing`) on PATH.

## laygo2's GDS exporter is replaced

laygo2 0.6.9's own GDS exporter does not work here: it imports gdspy, which
it does not declare, never applies its scale, writes labels on layer 0 and
drops instance transforms.  The project exports laygo2's objects with its own
short gdstk exporter (`nodomainleak.layout.export_gds`): unit 1e-6,
precision 1e-9, li1 pin shapes on 67/16 and labels on 67/5, templates and
vias flattened.  laygo2 still holds the templates, grids, placement and the
design; only the writing of GDS is the project's.

## Level shifters

`ndl__lsbuflh_1` and `ndl__lsbuflhen_1` take A from a LOWVDD domain (1.2 V
at tt_025C_1v80, 1.08 V at ss_100C_1v60, the locked corners' `lowvdd`) into
a row of VPWR: an input inverter on LOWVDD, whose pull-up sits in an n-well
island of its own in the pull-down band, a DCVS core with input-gated series
pull-ups, a buffer and the output inverter.  LOWVDD comes in on a met2 pin
over the island, on a met2 track, never on the rails; a column of shifters
shares one straight met2 strap.  Two placement rules follow from the
island (architecture section 2; docs/template.md, LOWVDD island), and the
LEF says both in its header:

- a shifter stands in unflipped rows only (its LEF has `SYMMETRY Y`, no X),
  so a column of shifters takes every second row;
- the cell is tapless and splits the row's VPWR well: a kit tap
  (`sky130_fd_sc_hd__tapvpwrvgnd_1`) stands between a shifter's VPWR side
  and the next shifter's island, so that each part of the well holds one.

signoff's `abutment` places the shifters flipped as well, against their
LEF; the project's own array (`make abutarray`) places them as the rules
allow and runs the kit's KLayout and Magic decks on it.  The Liberty marks
both as level shifters (`is_level_shifter`, `level_shifter_type : LH`, A's
`input_signal_level` and `related_power_pin` LOWVDD) and the enable shifter
also as an isolation cell (EN its enable pin).

The ss_100C_1v60 tables are not the slow end for the level shifters: with
slow transistors at -40 C and LOWVDD at 1.08 V, their A -> X delay is
several times longer, because the DCVS core's nfets have only LOWVDD as
gate drive and their threshold rises with cold.  No cold Liberty ships, and
the project has not characterised that point.

## Proof block

`block/` holds crossing16 (architecture section 10): sixteen bits of a
switchable domain pass through the library's row cells (four bits
through each shifter; the clamp-lows two bits through `ndl__clamplo_1` and
one each through `_2` and `_4`; the clamp-highs two through
`ndl__clamphi_1` and one through `_2`; the last bit through
`ndl__nand2slp_1`, with the clamp-high `_2`'s input as its B; `ndl__lsbuflh_1` and
`ndl__lsbuflhen_1` take theirs at LOWVDD level), into the kit's `dfxtp_1`
flip-flops; the always-on input `sleep` drives every SLEEP and, through a
kit inverter, every EN, after a kit `buf_1`: the clamp-lows' SLEEP -> X is
one stage, and the resizer repairs the hold paths it starts only after a
cell's pin, never at the port (RSZ-3009).  `make block` runs
OpenROAD-flow-scripts on sky130hd (`block/config.mk`) with the views just
built, in `build/block/`, timed and repaired for hold at tt_025C_1v80 and
ss_100C_1v60 with the kit's Liberty and ours.

- The shifters stand in one column, fixed in unflipped rows, every second
  row, before global placement (`block/floorplan.tcl`).
- LOWVDD comes from a pin on the die's bottom edge on one met2 line over
  the column's LOWVDD pins (`block/pdn.tcl`, the platform's PDN script
  copied and extended).  Between the cells the line is strap pieces that end
  on each shifter's edge, and inside a cell it is the cell's own met2 pin:
  OpenROAD's detailed placer refuses a vertical met2 special wire over a
  cell with a met1 signal pin (DPL-0010), whatever the wire's net.  The
  line keeps 5.7 um from the grid's met4 stripes, so no VPWR/VGND via stack
  lands on it (design review R15).  The planted fault
  `lowvdd_column_under_stripe` moves the column under a stripe, and signoff's
  `routed` LVS then finds LOWVDD shorted to VPWR; `lowvdd_strap_cut` leaves
  seven shifters off LOWVDD, and its LVS says so.
- The library's instances and the `din` nets are `dont_touch`, and the
  library's cells are on the flow's DONT_USE list, so the resizer keeps
  every cell as drawn and puts no always-on buffer before a clamp or
  shifter (R16).
- The block first stopped in global routing: `ndl__lsbuflhen_1`'s X had no
  access point under four met1 wires.  The cell was redrawn with its output
  stage at the right end.  `make pinaccess` (`nodomainleak.layout.pinaccess`)
  now checks that every signal pin of every LEF has room for an mcon and its
  met1 pad.

signoff's `routed` check passes on it (`signoff run signoff/nodomainleak.toml`
at commit 18cbc6e): every row cell is used as now drawn, Magic's and
KLayout's DRC are clean, and LVS matches 620 devices in 349 instances.

| corner | worst setup slack, ns | worst hold slack, ns |
|---|---|---|
| tt_025C_1v80 | 6.701 | 0.160 |
| ss_100C_1v60 | 5.664 | 0.040 |

(10 ns clock; `make block-timing` at commit c2c5b16.)  reports/block_timing.md
gives OpenSTA's setup and hold slack at both corners on the routed netlist
with extracted parasitics, the worst path through each of our cells, each
such path's arrival summed apart from OpenSTA from the Liberty tables, and a
picture of the routed block with the LOWVDD line.

## Characterisation

`make char` simulates each cell at each locked corner on the netlist that
`signoff extract` writes (the one signoff's `arcs` check simulates again),
one ngspice process per cell and corner; `make lib` turns the measurements
into Liberty in seconds, so a change to the writer reruns no simulation,
then reads the file back with liberty-parser and refuses it unless every
arc table and leakage figure is the measurement's.
Tables are 15 slews x 9 loads over the kit's nearest cell's slew and load
range at that corner, with the kit's middle point at index 4 of both and
ten steps above it in slew, where the tables bend most; read bilinearly
between grid points, as OpenSTA reads them, they agree with fresh ngspice
runs within 5% or 2 ps (`tests/test_between_points.py`, and
`python -m nodomainleak.char.resimulate` at every middle of four grid
points).  Delays at 50%, slews
20-80%, internal energy from the supplies less leakage and the load's
C V^2, pin capacitance as charge over swing, leakage per input state by
`op` at gmin 1e-15.  Grids, definitions and what the sign-off was seen to
judge: the document "Characterisation" in `docs/`, sections Grids,
Definitions and "What signoff's arcs check judged".

## Layout

    src/nodomainleak/tech/     layers, the rules the generators use with their names, row template, laygo2 templates and grids
    src/nodomainleak/layout/   row-cell generator, shifter generator with the LOWVDD island, gdstk exporter, LEF writer, pin access on the LEF, the shifters' abutment array
    src/nodomainleak/logic.py  cell functions: expressions, truth tables, their Verilog and Liberty spellings
    src/nodomainleak/libertyfile.py  every Liberty read, with liberty-parser (the kit's: only the cells needed)
    src/nodomainleak/views/    schematic, Verilog and Liberty writers, committed-view refresh
    src/nodomainleak/char/     ngspice runner, characteriser (arcs, grids, deck, measurements), the kit's Liberty files
    src/nodomainleak/report/   report writers
    cells/    size tables and generated schematics
    lef/ lib/ verilog/   committed views
    benches/  plain ngspice decks that signoff runs: refpoint, iso_hold, kit_comparison, and the shifters' static, shifter_iso_hold, swing, powerseq, lowvdd_min, lowvdd_min_hi and shifter_kit_comparison
    signoff/  sign-off configuration, the locked limits, pending list
    tools/    the template study: the row template and rules read from the kit's files (.venv/bin/python tools/kit_template.py); the shifter core study (tools/shifter_study.py); the sleep-forced NAND2 study of its two forms (tools/nand2slp_study.py, reports/nand2slp_study.md); the sf command bench (tools/lowvdd_min_sf.py); the characterisation grids' step counts (tools/grid_study.py, reports/grid_study.md)
    docs/     row template, review table, second review, characterisation
    block/    the proof block crossing16: Verilog, SDC, ORFS configuration, floorplan and PDN steps, sta.tcl, picture.py
    reports/  short reports
    tests/    unit tests, cases/, fixtures/, faults/
