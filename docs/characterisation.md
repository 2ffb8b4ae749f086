# Characterisation

How the Liberty views of the cells are made, what each figure means, and
what signoff's `arcs` check was seen to judge on the first run.  The plan is
architecture section 6; the design review's rows R3, R5, R6 and R7 shaped it.

## Flow

| step | command | writes | reads |
|---|---|---|---|
| extraction | `make extract` (`signoff extract signoff/nodomainleak.toml CELL`) | `build/extracted/CELL.spice` | the GDS and schematic |
| simulation | `make char` (`python -m nodomainleak.char.simulate CELL ...`) | `build/char/CORNER/CELL.json`, the deck and log in `build/char/CORNER/CELL.run/` | the extracted netlist, the size table, the kit's Liberty (for the grid) |
| Liberty | `make lib` (`python -m nodomainleak.views.liberty --corner CORNER CELL ...`), then the file read back with liberty-parser: every arc table, leakage state and mean must be the measurement's | `build/lib/nodomainleak__CORNER.lib` | the measurement files and size tables, and the extracted netlists' sha256 |
| Verilog | `make verilog` (`python -m nodomainleak.views.verilog --lib build/lib/nodomainleak__tt_025C_1v80.lib CELL`) | `build/verilog/CELL.v` | the tt Liberty |
| committed views | `make views` | `lib/`, `verilog/` (and `cells/*.spice`, `lef/`) | `build/` |

One ngspice 45 process per cell and corner, every sweep of the cell in one
`.control` block (`alter` of the sources and the load, then `tran`, `meas`),
so the models load once; a pool of as many workers as the cores the process
may use; `OMP_NUM_THREADS=1` and `set num_threads=1` in the run's
`.spiceinit` (with `ngbehavior=hsa` and `ng_nomodcheck`, as the kit's
spinit); `.option gmin=1e-15` (R3).  Models: the kit's
`libs.tech/combined/sky130.lib.spice`, section by the corner's process.  A
failed `meas`, an ngspice error, a figure not printed, or an output that has
not settled within 2% of vdd of its rail at the end of a window stops the
build with the cell, corner and ngspice's message; no measurement file is
written for that cell and corner.

`make lib` refuses a measurement file with a null or a string in a
number's place, a negative delay, transition or leakage, or VPWR or VPB
at 0 V (energies may be negative), naming the file and the field; a file
whose VPWR or VPB is not the corner's vdd, or whose VGND or VNB is not
0 V; and a file whose netlist (netlist.path, `build/extracted/CELL.spice`)
is missing or no longer has the file's netlist.sha256.

## Grids

5 x 5 per cell and corner.  Each grid spans the first and last index of the
kit's nearest cell's delay table at the same corner (the corners are named
as the kit's Liberty files) and keeps that table's middle point, the kit
comparison point, at its own middle; the two points between are geometric
means.  `nodomainleak.char.grid`, which reads the kit cell's table with
liberty-parser (`nodomainleak.libertyfile`, only that cell's group cut from
the kit's file); the values, as written by `make char` at commit aadb1af:

| cell | corner | slews, ns (20-80%) | loads, pF |
|---|---|---|---|
| ndl__clamplo_1 | tt_025C_1v80 | 0.01, 0.035, 0.1225, 0.4286, 1.5 | 0.0005, 0.002145, 0.009203, 0.03948, 0.1694 |
| ndl__clamplo_1 | ss_100C_1v60 | 0.01, 0.04729, 0.2236, 1.057, 5 | 0.0005, 0.002596, 0.01348, 0.06996, 0.3632 |
| ndl__clamphi_1 | tt_025C_1v80 | 0.01, 0.035, 0.1225, 0.4286, 1.5 | 0.0005, 0.00213, 0.009078, 0.03868, 0.1648 |
| ndl__clamphi_1 | ss_100C_1v60 | 0.01, 0.04729, 0.2236, 1.057, 5 | 0.0005, 0.002576, 0.01328, 0.06841, 0.3525 |

Nearest kit cells: `lpflow_inputiso0p_1` for clamplo, `lpflow_inputiso1p_1`
for clamphi.  The kit's ss tables reach 5 ns of input slew with a
`max_transition` of 1.5 ns on the pins; ours follow them.  The Liberty's
`max_capacitance` is the largest load at which no output transition of the
tables passes 1.5 ns (linear between grid loads).

## Definitions

| figure | definition |
|---|---|
| input edge | a straight ramp of slew / 0.6 from 0 to vdd (the slew is 20-80%, as the kit's `ramp` driver waveform) |
| cell_rise, cell_fall | related pin at 50% of vdd to the output at 50% |
| rise_transition, fall_transition | the output from 20% to 80% of vdd, or 80% to 20% |
| window | one transient per grid point: the related pin rises at 0.05 ns, holds for 0.4 ns + 100 kohm x load + one ramp, falls, and holds as long again; the first half is the rising edge's window, the second the falling edge's |
| rise_energy, fall_energy | vdd x the charge VPWR and VPB give over the window of the edge on which the output rises (falls), less the leakage power of the state the edge ends in x the window, less C_load x vdd^2 on the rising edge |
| input internal_power | the same for an edge of an input in a side state where the output holds (`when` that state); no load term |
| pin capacitance | the charge the input's source gives over its rising (falling) window at the middle grid point, over vdd; the greatest over the arc's side states |
| leakage_power | vdd x the current of VPWR and VPB at the operating point (`op`) of each input state, in nW; `cell_leakage_power` is their mean |
| arcs | one per input the output depends on, from the function; every side state in which the output follows the input is simulated and each table keeps the greatest value at each point (the slowest side state) |

## What signoff's arcs check judged (first run)

The figures of this section are those of the first drawing of the clamps
(clamplo as two NOR2s, wider first-stage pull-ups); both were redrawn at
the kit's sizes since (issue 10), and the redrawn cells' run is named in
reports/kit_comparison.md.

`signoff run signoff/nodomainleak.toml` at commit aadb1af (SIGNOFF OPEN,
open: routed): `liberty` 30 of 30, `logic` 9 of 9, `arcs` 139 of 139,
`rebuilt` 8 of 8.  The arcs items quoted below are its report.json's; the
simulation settings are read from its decks in
`build/signoff/nodomainleak/models/CELL/CORNER/arcs*.sp`: each edge is its
own transient from the operating point of the state before the edge (a
PWL ramp after `alter`), `method=gear reltol=1e-3`, a window of about
2.2 ns at the smallest load.

Energy, as signoff reads it: "rise_power plus fall_power from PIN, when
STATE, ... in ngspice the supplies give ... beyond leakage and the load's
CV2", at the grid's first point (slew 10 ps, load 0.5 fF).  That is this
characteriser's definition summed over the two edges, so it stands as
written above.

| cell | corner | pin (when) | Liberty rise + fall, fJ | signoff's ngspice, fJ |
|---|---|---|---|---|
| ndl__clamplo_1 | tt_025C_1v80 | X (from A) | 20.7 | 20.68 |
| ndl__clamplo_1 | tt_025C_1v80 | SLEEP (!A) | 20.49 | 20.19 |
| ndl__clamplo_1 | tt_025C_1v80 | A (SLEEP) | -0.001255 | 0.8815 |
| ndl__clamplo_1 | ss_100C_1v60 | X (from A) | 16.75 | 16.74 |
| ndl__clamplo_1 | ss_100C_1v60 | SLEEP (!A) | 16.71 | 16.45 |
| ndl__clamplo_1 | ss_100C_1v60 | A (SLEEP) | -0.000683 | 0.7861 |
| ndl__clamphi_1 | tt_025C_1v80 | X (from SLEEP) | 25.63 | 25.83 |
| ndl__clamphi_1 | tt_025C_1v80 | SLEEP (A) | 0.0852 | 0.2429 |
| ndl__clamphi_1 | tt_025C_1v80 | A (SLEEP) | -0.001537 | 0.8778 |
| ndl__clamphi_1 | ss_100C_1v60 | X (from SLEEP) | 20.7 | 20.95 |
| ndl__clamphi_1 | ss_100C_1v60 | SLEEP (A) | 0.08222 | 0.2007 |
| ndl__clamphi_1 | ss_100C_1v60 | A (SLEEP) | -0.00106 | 0.7835 |

Output energies agree within 1.6%.  An input edge in a held state moves
charge between the input and the n-well through the gate's capacitance:
about -1.39 fJ from the supplies on A's rise and +1.39 fJ on its fall in
clamplo (VPB carries most of it), nearly nothing over a cycle.  signoff's
0.88 fJ comes from its starting point: its falling edge starts from the
operating point of A = 1, SLEEP = 1, where the node between clamplo's
series pull-ups (cut off on both sides) sits near 0.39 V; a cycle leaves it
near 0 V, and the operating point is reached only after milliseconds
(design review R10).  A two-run probe deck of clamplo at tt (A's rise and
A's fall, each from its operating point, SLEEP = 1, slew 10 ps, 0.5 fF, not
kept in the project) gave 0.775 fC into VPWR and VPB on the rise and 1.302
fC out of them on the fall: 0.95 fJ over the two edges, near signoff's
0.88.  The check passes both ways; the difference is written here and not
changed, since a cycle is what a toggling input sees.

Pin capacitance: "capacitance is C; charge over swing in ngspice is LOW to
HIGH" (signoff's range over the states it simulates):

| cell | corner | pin | Liberty, fF | signoff's ngspice, fF |
|---|---|---|---|---|
| ndl__clamplo_1 | tt_025C_1v80 | A | 2.151 | 1.342 to 2.152 |
| ndl__clamplo_1 | tt_025C_1v80 | SLEEP | 3.783 | 3.779 to 4.009 |
| ndl__clamplo_1 | ss_100C_1v60 | A | 2.109 | 1.331 to 2.11 |
| ndl__clamplo_1 | ss_100C_1v60 | SLEEP | 3.702 | 3.694 to 3.928 |
| ndl__clamphi_1 | tt_025C_1v80 | A | 2.506 | 1.698 to 2.508 |
| ndl__clamphi_1 | tt_025C_1v80 | SLEEP | 2.625 | 2.252 to 2.64 |
| ndl__clamphi_1 | ss_100C_1v60 | A | 2.45 | 1.675 to 2.453 |
| ndl__clamphi_1 | ss_100C_1v60 | SLEEP | 2.569 | 2.199 to 2.586 |

Leakage: every state signoff simulated agreed with the Liberty to the
fourth digit (e.g. clamplo `!A&SLEEP` at tt: 0.2677 pW both; clamphi
`!A&!SLEEP` at ss: 15.53 pW both).

## Cost

`taskset -c 0,1 .venv/bin/python -m nodomainleak.char.simulate
ndl__clamplo_1 ndl__clamphi_1` at commit aadb1af: 61 s wall, 112 s CPU for
the four cell-corner jobs (about 28 s CPU each: 60 transients and 4
operating points).  Two runs gave byte-equal measurement files.
reports/ci_time.md has the whole CI.
