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
| tables between grid points | `make unit` (`tests/test_between_points.py`); `python -m nodomainleak.char.resimulate [--lib-dir lib] CELL ...` at every middle of four neighbouring grid points | the deck and log in `build/resimulate/CORNER/` (a test's: its own folder) | the committed Liberty (or `--lib-dir`), the extracted netlists, the size tables |

Supplies: VPWR and VPB at the corner's vdd, VGND and VNB at 0 V, and the
level shifters' LOWVDD at the corner's parameter `lowvdd` (1.20 V at
tt_025C_1v80, 1.08 V at ss_100C_1v60; architecture section 5), each from its
own source.  Each input swings from 0 V to the supply its driver sits on:
a shifter's A to LOWVDD (`Topology.domains`), every other input to VPWR.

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
number's place, a negative transition or leakage, a delay below minus half
its row's input ramp (slew / 0.6 / 2: no output leads the input's 50% point
by more than the input takes to reach it), or VPWR, VPB or LOWVDD at or
below 0 V (energies may be negative), naming the file and the field.  A
delay between that bound and 0 is kept: ndl__nand2slp_1's SLEEP -> Y fall
at 1.5 ns and 0.5 fF is -10.61 ps at tt_025C_1v80 (lib/ as written at
commit a168285), Y's stage switching before SLEEP reaches 50% of vdd on
the slow ramp; the kit's a21oi_1, the same form, gives 3 ps for its B1 ->
Y fall at that point (its own Liberty).  It also refuses a file whose VPWR or VPB is not the corner's vdd, whose LOWVDD is
not the corner's lowvdd, or whose VGND or VNB is not 0 V; a file whose
input swung to another level than its related power pin's (A of a shifter:
LOWVDD; every other input: VPWR); a shifter at a corner whose LOWVDD or
VPWR lies outside its input or output voltage range; and a file whose
netlist (netlist.path, `build/extracted/CELL.spice`) is missing or no
longer has the file's netlist.sha256.  The read-back holds, besides every
arc table and leakage figure, each cell's pg_pins and their pg_type, the
voltage_map of its supplies, and the isolation and level-shifter attributes
of the cell and its pins (below) to what the writer means to write.

## Grids

15 slews x 9 loads per cell and corner (`nodomainleak.char.grid`).  Each
grid spans the first and last index of the kit's nearest cell's delay
table at the same corner (the corners are named as the kit's Liberty
files) and holds that table's middle point, the kit comparison point, at
index 4 of both axes: four geometric steps from the first point up to it,
then ten steps to the last slew and four to the last load.  The slews
take more steps above the middle, where the tables bend most: a SLEEP
arc's output falls while SLEEP still ramps, and a two-stage output's
transition turns from flat to rising.  The step counts come from
tools/grid_study.py (reports/grid_study.md).  The kit cell's index is read
with liberty-parser (`nodomainleak.libertyfile`, only that cell's group
cut from the kit's file).  The values, as `make char` wrote them on the
tree of commit afc71dd; every cell has the same slews at a corner:

| corner | slews, ns (20-80%) |
|---|---|
| tt_025C_1v80 | 0.01, 0.01871, 0.035, 0.06547, 0.1225, 0.1573, 0.2021, 0.2597, 0.3336, 0.4286, 0.5506, 0.7074, 0.9088, 1.168, 1.5 |
| ss_100C_1v60 | 0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.3051, 0.4163, 0.568, 0.775, 1.057, 1.443, 1.968, 2.686, 3.665, 5 |

| cell | corner | loads, pF |
|---|---|---|
| ndl__clamplo_1 | tt_025C_1v80 | 0.0005, 0.0009464, 0.001792, 0.003391, 0.006419, 0.01215, 0.023, 0.04354, 0.08241 |
| ndl__clamplo_1 | ss_100C_1v60 | 0.0005, 0.001035, 0.002143, 0.004436, 0.009182, 0.01901, 0.03935, 0.08145, 0.1686 |
| ndl__clamplo_2 | tt_025C_1v80 | 0.0005, 0.001014, 0.002056, 0.004168, 0.008451, 0.01713, 0.03474, 0.07044, 0.1428 |
| ndl__clamplo_2 | ss_100C_1v60 | 0.0005, 0.001112, 0.002471, 0.005494, 0.01221, 0.02715, 0.06036, 0.1342, 0.2983 |
| ndl__clamplo_4 | tt_025C_1v80 | 0.0005, 0.00109, 0.002375, 0.005176, 0.01128, 0.02459, 0.05358, 0.1168, 0.2545 |
| ndl__clamplo_4 | ss_100C_1v60 | 0.0005, 0.001195, 0.002858, 0.006834, 0.01634, 0.03907, 0.09342, 0.2234, 0.5341 |
| ndl__clamphi_1 | tt_025C_1v80 | 0.0005, 0.001032, 0.00213, 0.004398, 0.009078, 0.01874, 0.03868, 0.07984, 0.1648 |
| ndl__clamphi_1 | ss_100C_1v60 | 0.0005, 0.001135, 0.002576, 0.005848, 0.01328, 0.03014, 0.06841, 0.1553, 0.3525 |
| ndl__clamphi_2 | tt_025C_1v80 | 0.0005, 0.001112, 0.002473, 0.005501, 0.01223, 0.02721, 0.06052, 0.1346, 0.2994 |
| ndl__clamphi_2 | ss_100C_1v60 | 0.0005, 0.001224, 0.002997, 0.007338, 0.01796, 0.04398, 0.1077, 0.2636, 0.6455 |
| ndl__nand2slp_1 | tt_025C_1v80 | 0.0005, 0.001034, 0.002136, 0.004416, 0.009128, 0.01887, 0.039, 0.08062, 0.1666 |
| ndl__nand2slp_1 | ss_100C_1v60 | 0.0005, 0.001121, 0.002514, 0.005638, 0.01264, 0.02835, 0.06357, 0.1426, 0.3197 |
| ndl__lsbuflh_1, ndl__lsbuflhen_1 | tt_025C_1v80 | 0.0005, 0.001, 0.002001, 0.004002, 0.008006, 0.01601, 0.03203, 0.06408, 0.1282 |
| ndl__lsbuflh_1, ndl__lsbuflhen_1 | ss_100C_1v60 | 0.0005, 0.001098, 0.002412, 0.005298, 0.01164, 0.02556, 0.05614, 0.1233, 0.2709 |

Nearest kit cells (`NEAREST_KIT_CELL`): `lpflow_isobufsrc_1`, `_2`, `_4` for
the clamp-lows, `lpflow_inputiso1p_1` for ndl__clamphi_1, `or2_2` for
ndl__clamphi_2, `nand2_1` (its A -> Y table) for ndl__nand2slp_1,
`lpflow_lsbuf_lh_isowell_tap_1` (the kit's one low-to-high shifter of one
output; double height, no enable) for both shifters.  The kit's ss tables reach 5 ns of input slew with a
`max_transition` of 1.5 ns on the pins; ours follow them.  The Liberty's
`max_capacitance` is the largest load at which no output transition of the
tables passes 1.5 ns (linear between grid loads).

### Between grid points

OpenSTA reads a table between its index points bilinearly in slew and
load.  `nodomainleak.char.resimulate` re-simulates the delay and
transition tables of the committed Liberty with a deck of its own on the
extracted netlists (the definitions below, every side state, the greatest
kept), at a step of the table's faster edge / 40 and at half of it; a
figure that moves 1% or more with the halving is undecided, an error.  A
reading agrees within 5% or 2 ps of ngspice.  `tests/test_between_points.py`
holds 25 points: every SLEEP arc at both corners at one to three
points, most between grid slews, the shifters' A -> X at tt on the grid
at 1.5 ns and 0.5 fF, and the readings of the command below nearest their
tolerance.  The command reads every arc at the
middle of every four neighbouring grid points:

| Liberty | command | readings | beyond 5% or 2 ps | nearest its tolerance |
|---|---|---|---|---|
| lib/ at commit a168285 | `python -m nodomainleak.char.resimulate --lib-dir lib --jobs 6 CELL ...` (the eight cells), 29.5 minutes on six cores | 14336 | 0 | ndl__clamplo_2 SLEEP -> X fall_transition at ss_100C_1v60, 0.1516 ns, 18.21 fF: 85.60 against 82.89 ps, 0.65 of the tolerance |

## Definitions

| figure | definition |
|---|---|
| input edge | a straight ramp of slew / 0.6 from 0 to the input's own level (vdd; a shifter's A: lowvdd), the slew being 20-80% of that swing, as the kit's `ramp` driver waveform |
| cell_rise, cell_fall | related pin at 50% of its own swing (a shifter's A: lowvdd / 2) to the output at 50% of vdd |
| rise_transition, fall_transition | the output from 20% to 80% of vdd, or 80% to 20% |
| window | one transient per grid point: the related pin rises at 0.05 ns, holds for the settling time (1.2 ns, over twice the slowest row-cell edge at the least load, X's fall in ndl__clamphi_2 at ss, 0.51 ns; 0.4 ns left that run short of its rail; a shifter's 1.5 ns, about 3 times its slowest edge at the least load, A's fall in ndl__lsbuflh_1 at ss, 0.51 ns) + 100 kohm x load + one ramp, falls, and holds as long again; the first half is the rising edge's window, the second the falling edge's |
| step | the transient's largest step is ramp / 40 or hold / 4000, whichever is longer, within 0.2 to 10 ps; where the faster output edge (20-80%) spans fewer than 10 of it, the run is repeated with a step of that edge / 10, and all its figures come from the repeat; a run with fewer than 5 steps across the edge is refused |
| rise_energy, fall_energy | the sum over VPWR, VPB and LOWVDD of each supply's volts x the charge it gives over the window of the edge on which the output rises (falls), less the leakage power of the state the edge ends in x the window, less C_load x vdd^2 on the rising edge |
| input internal_power | the same for an edge of an input in a side state where the output holds (`when` that state); no load term |
| pin capacitance | the charge the input's source gives over its rising (falling) window at the kit comparison point (index 4 of both axes), over the input's own swing (a shifter's A: lowvdd); the greatest over the arc's side states |
| leakage_power | the sum over VPWR, VPB and LOWVDD of volts x current at the operating point (`op`) of each input state, LOWVDD on, in nW; `cell_leakage_power` is their mean |
| arcs | one per input the output depends on, from the function; every side state in which the output follows the input is simulated and each table keeps the greatest value at each point (the slowest side state) |

## Level shifters

The Liberty marks each cell's part in a power-domain crossing (architecture
section 6); `nodomainleak.views.liberty.roles` derives it from the size
table's pins and its topology's domains, and the read-back holds it.

| attribute | ndl__clamplo_1, ndl__clamphi_1 | ndl__lsbuflh_1 | ndl__lsbuflhen_1 |
|---|---|---|---|
| `is_isolation_cell` | true | - | true |
| `is_level_shifter`, `level_shifter_type` | - | true, LH | true, LH |
| `input_voltage_range`, `output_voltage_range` | - | (1.08, 1.32), (1.6, 1.95) | (1.08, 1.32), (1.6, 1.95) |
| pg_pins (pg_type) | VPWR (primary_power), VGND (primary_ground), VPB (nwell), VNB (pwell) | the same and LOWVDD (primary_power) | as lsbuflh |
| A | `isolation_cell_data_pin`, related_power_pin VPWR | `level_shifter_data_pin`, `input_signal_level` LOWVDD, related_power_pin LOWVDD | both of these |
| SLEEP / EN | `isolation_cell_enable_pin` | - | EN: `isolation_cell_enable_pin`, `level_shifter_enable_pin` |
| X `power_down_function` | (!VPWR+VGND) | (!VPWR+!LOWVDD+VGND) | (!VPWR+VGND+(!LOWVDD&EN)) |

The voltage ranges are LOWVDD's and VPWR's over the corners of architecture
section 5 (ss_100C_1v60 to ff_n40C_1v95); `make lib` refuses a corner whose
lowvdd or vdd lies outside them.  The kit's shifter writes its ranges the
same way, at cell level.  The ss_100C_1v60 tables are not the slow end for the
level shifters inside these ranges: with slow transistors at -40 C and
LOWVDD at 1.08 V, their A -> X delay is several times longer, because the
DCVS core's nfets have only LOWVDD as gate drive and their threshold rises
with cold.  No cold Liberty ships, and the project has not characterised
that point.  The power_down_function is true where X is not
driven: with LOWVDD off, lsbuflh's X follows a floating core, while the
enable shifter's X is held at 0 by EN = 0 (its core is forced) and is
undriven only while EN = 1.  OpenSTA 3.1.0 (`read_liberty`,
`report_lib_cell`) and Yosys (`read_liberty -lib`) read a library of the
four made-up cases of tests/cases/char, EN inside the power_down_function
included, with no warning.

### Runs on stand-in netlists

No layout of the shifters exists yet, so there is no `signoff extract`
netlist: for these runs `build/extracted/NAME.spice` was a copy of the
schematic `build/spice/NAME.spice` (`nodomainleak.views.schematic`, not
committed).  Figures are schematic-level (no wiring capacitance) and will
move when the extracted netlist replaces them.

`taskset -c 0,1 .venv/bin/python -m nodomainleak.char.simulate --jobs 2
ndl__lsbuflh_1 ndl__lsbuflhen_1` at commit dcaec11: ndl__lsbuflh_1 was
characterised at both corners (about 50 s of CPU per corner; 10 transients,
2 operating points).  **ndl__lsbuflhen_1 could not be**: at both corners
every EN->X run with A = 1 failed its falling-edge `meas` (X does not
cross 50% of vdd within the window).  With EN = 0 and A high, n1's only
pull-down (MN_1 over MN_E) is cut and its only pull-up runs through MP_1S,
whose gate is A at LOWVDD level (|Vgs| = 0.6 V at tt on an hvt pfet): the
characteriser's own deck at the middle point with a 2 us window gives an
EN->X fall of 356.4 ns at tt and 615.2 ns at ss (below).  The enable
shifter's timing is open until its topology pulls n1 up while EN = 0
(a trial below adds MP_EP, hvt pfet W 0.42, VPWR to n1, gate EN).

Middle grid point (index 2, 2): the characteriser's deck (`deck.write`)
for the two middle-point runs of each corner, the EN run's settling time
raised to 2 us, on the schematic as the size tables draw it (a probe script,
not kept; one ngspice run per corner):

| cell | corner | point | A->X rise, fall ns | EN->X rise, fall ns |
|---|---|---|---|---|
| ndl__lsbuflh_1 | tt_025C_1v80 | 0.1225 ns, 8.006 fF | 0.185, 0.4205 | |
| ndl__lsbuflh_1 | ss_100C_1v60 | 0.2236 ns, 11.64 fF | 0.3539, 0.7409 | |
| ndl__lsbuflhen_1 | tt_025C_1v80 | 0.1225 ns, 8.006 fF | 0.2073, 0.4248 | 0.1719, 356.4 |
| ndl__lsbuflhen_1 | ss_100C_1v60 | 0.2236 ns, 11.64 fF | 0.3967, 0.7487 | 0.3354, 615.2 |
| ndl__lsbuflhen_1 + MP_EP (trial) | tt_025C_1v80 | 0.1225 ns, 8.006 fF | 0.2099, 0.4296 | 0.1776, 0.1970 |
| ndl__lsbuflhen_1 + MP_EP (trial) | ss_100C_1v60 | 0.2236 ns, 11.64 fF | 0.4019, 0.7583 | 0.3461, 0.3615 |

(lsbuflh's and the trial's rows are the measurement files' tables.)  A->X
and EN->X differ by a factor 2.2 at tt and 2.1 at ss in the fall, which is
what the planted A/EN swap (architecture section 11) must show.

A second simulation: `tests/cases/char/lsbuflh_a_x_ss_slowest.sp`, a plain
deck of ndl__lsbuflh_1 A->X at ss, slew 5 ns (an 8.33 ns ramp to 1.08 V),
load 11.64 fF, against the characteriser's deck at that point on the same
schematic (`pytest tests/test_char_deck.py`): cell_rise 2.2171 and 2.2171
ns, cell_fall 3.0914 and 3.0914 ns, rise_transition 0.2425 and 0.2423 ns,
fall_transition 0.1268 and 0.1265 ns.  A trigger at vdd / 2 in place of
lowvdd / 2 would move both delays by 2.0 ns.

### What signoff judged on the stand-ins

`signoff validate signoff/nodomainleak.toml` reads the `[[cell]]` entries
(`bias = {LOWVDD = "lowvdd"}`, `levels = {A = [0, "lowvdd"]}`).  With the
library config's keys and the built views (a trial configuration under
build/, not committed, signoff 1.6c), `signoff run ... --only
logic,liberty,arcs`: `liberty` 48 of 48 for all four cells once the
shifters' `lef` was left out (there is none yet); `logic` and `arcs` stop
at "ndl__lsbuflh_1 has no layout: set it in [library] or its [[cell]]" for
both shifters, with `layout = ""` and `extracted` set too.  So kind cells
judges a shifter's models only once its layout exists.

A kind `models` trial on the same stand-ins (`netlist =
"build/extracted/{cell}.spice"`, the locked corners with their params,
gmin 1e-15; the MP_EP trial netlist for lsbuflhen): `liberty` 22 of 22,
`logic` 8 of 8 ("run with the configured levels", "bias", "netlist"),
`arcs` 100 of 100.  Its items read A's swing as this characteriser does:
ndl__lsbuflh_1 A->X rise at ss, slew 5 ns, 0.5 fF: table 1985 ps, ngspice
1984 ps; energy from A at tt 21.6 fJ against 21.52 fJ; A's capacitance
2.78 fF against 2.766 to 2.787 fF; every leakage state equal to the fourth
digit.  With A and EN exchanged in the trial netlist (every gate, the
Liberty unchanged), `arcs` failed 29 of 100, e.g. "delay/EN-X/fall: the
table gives 297.3 ps ...; ngspice 609.5 ps (-51.2%)" at tt.  With the
enable shifter as the size table draws it (no MP_EP) and the trial's
Liberty, `logic` failed 4 of 8: "after A=1 EN=0, then A=1 EN=1, then A=1
EN=0: 1.800 V after 1.8 ns, and the model says 0" at tt (1.600 V after
2.24 ns at ss), the same fault as above.

`taskset -c 0,1 make -j2 -o build/extracted/ndl__lsbuflh_1.spice -o
build/extracted/ndl__lsbuflhen_1.spice char lib verilog` at commit 4069fa5
(the stand-ins kept as they were; lsbuflhen's the MP_EP trial): 145 s wall,
235 s CPU for the eight cell-corner jobs; the clamps' cell groups in both
Liberty files and their Verilog models are byte-equal to the committed
views (the library gains LOWVDD's voltage_map and the shifters' header
lines), and their measurement files equal those of the commit before this
work but for the new `input_levels`.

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

`taskset -c 0,1 .venv/bin/python -m nodomainleak.char.simulate` of all eight
cells at both corners at commit a168285: 23.9 minutes wall, 2658 s of CPU.
Each cell and corner runs 135 points an arc and side state and 15 a held
input; ndl__nand2slp_1, with five arcs and side states, runs 780
transients at a corner.  That run and `make char` on six cores of the same
tree wrote byte-equal measurement files.  reports/ci_time.md has the whole
CI.
