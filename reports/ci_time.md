# CI time

## At commit 093b17a: 15 x 9 tables

Characterisation on 15 slews x 9 loads, each run repeated where its step
does not resolve the output edge in ten steps, and the unit tests after
the build rather than beside it; 42 faults.  Two `.ci/run`s, each in a
fresh clone with an empty HOME, timed by `/usr/bin/time`: one pinned to
cores 0 and 1 (`taskset -c 0,1`), one to cores 2 to 7 (`taskset -c
2-7`), started together, so the 6-core run shared the machine with the
2-core one for its whole length and the 2-core run had it to itself from
its 32nd minute.  Stage times as `make test` prints them; one run each.

| stage | 2 cores s | 6 cores s |
|---|---|---|
| venv, cells, extraction, characterisation, Liberty, Verilog and the block's flow | 1777 | 777 |
| of which the characterisation (first job started to last ended) | 1556 | |
| unit tests (1440 passed, 8 xfailed) | 588 | 408 |
| `signoff run` whole | 1171 | 711 |
| of which its `faults` check (42 faults) | 776 | 485 |
| `make block-timing` | 17 | 14 |
| whole `make test` | 3553 | 1910 |
| whole `.ci/run` (wall) | 3554 | 1911 |

Both `SIGNOFF OPEN`, with only `abutment` open on its pending rows.
**On 2 cores CI takes 59 of its 60 minutes**: a later 2-core machine has
no margin.  The characterisation's sixteen cell-corner jobs took 2996 s
of ngspice time on the 2-core run (from 78 s, ndl__clamphi_1 at
tt_025C_1v80, to 375 s, ndl__nand2slp_1 at ss_100C_1v60), about three
fifths of the CPU that the build stage and the unit tests had on their
two cores.  Of the first transients' least counts of time points (each
window over its step limit), 46% lie in runs at the 10 ps limit (the long
windows of slow inputs) and 30% in runs under 2 ps (ramp / 40 of the
fastest inputs); the reruns at the output edge / 10 add 15% to that
count.  A coarser first step, resolved by the reruns, is where CPU is to
be won; not done here, as it moves every table.

## At commit 85fa53e: eight cells

With `ndl__clamphi_2`, `ndl__nand2slp_1`, their benches (kit comparison
beside `or2_2`, the NAND2 bench beside `nand2_1` and `a21oi_1`, iso_hold
rows), the ratio report and a settling time of 1.2 ns in every row cell's
characterisation runs (0.4 ns before).  Two `.ci/run`s at once, each in a
fresh clone with an empty HOME: one pinned to cores 0 and 1 (`taskset -c
0,1`), one to cores 2 to 7 (`taskset -c 2-7`); other work of the session
ran on cores 2 to 7 meanwhile.  Stage times as `make test` prints them;
one run each.

| stage | 2 cores s | 6 cores s |
|---|---|---|
| venv, then the unit tests beside cells, extraction, characterisation, Liberty, Verilog and the block's flow | 589 | 198 |
| of which pytest's own time (1362 passed, 8 xfailed) | 563 | 171 |
| `signoff run` whole | 438 | 349 |
| of which its `faults` check (40 faults) | 260 | 239 |
| `make block-timing` | 5 | 5 |
| whole `make test` | 1032 | 552 |

Both `SIGNOFF OPEN`, with only `abutment` open on its pending rows.  Against
f565ec5 (624 s on 2 cores, four cells; below) the 2-core CI grew by
408 s with four more cells (`clamplo_2` and `_4` since, and these two),
where the projection below set 160 s for them.  The growth is mostly the
unit tests (326 to 589 s): the new modules (`tests/test_ratio.py`,
`tests/test_nand2slp_study.py`, `tests/test_nand2slp_comparison.py`) and
the iso_hold and kit comparison benches, whose second simulations now
hold 12 cells each.  Not studied further; 17 minutes of the 60 on 2
cores.

## At commit f565ec5: unit tests in parallel, beside the build

`make test` now runs the unit tests with pytest-xdist, one worker a core
(`-n $(NPROC) --dist loadscope`: a module's tests stay on one worker, so
the simulations its module fixtures share run once), beside the build
that signoff reads (`make -j$(NPROC) unit built`); then `signoff run`
alone on the cores, then `make block-timing`.  It prints each stage's
time.  Every `.ci/run` below ran in a fresh clone with an empty HOME,
`HOME=$(mktemp -d) bash .ci/run`, timed by `/usr/bin/time`; one run each.

| stage | 2 cores (`taskset -c 0,1`) s | all 8 cores s |
|---|---|---|
| venv, then the unit tests beside cells, extraction, characterisation, Liberty, Verilog and the block's flow | 326 | 165 |
| of which pytest's own time (1076 passed, 2 xfailed) | 293 | 129 |
| `signoff run` whole | 292 | 175 |
| of which its `faults` check (40 faults; the two block faults each rebuild the block: 71 s on 2 cores) | 219 | 152 |
| `make block-timing` | 6 | 5 |
| whole `.ci/run` | 624 | 345 |

The same verdict as before, `SIGNOFF OPEN` with only `abutment` open
on its known rows, and the same tests: the 1068 that passed at ade789a,
the two listed misses kept as xfail, and 8 new tests of the report file
names (`tests/test_report_cli.py`, `tests/test_block_timing.py`).  The
2-core run had the machine to itself; so did the 8-core one.

Before against after, as run side by side on two core pairs of the
machine (ade789a on cores 0 and 1, e4ac182, the same code as f565ec5 but
for the stage times, on cores 2 and 3), and each alone on all 8 cores:

| commit | 2 cores s | unit tests in it s | 8 cores s | unit tests in it s |
|---|---|---|---|---|
| ade789a: one pytest process, then the build, then signoff | 810 | 321 | 556 | 295 |
| e4ac182 / f565ec5: pytest-xdist beside the build | 606 | 265 | 345 | 129 |

So CI on 2 cores fell by 204 s (3.4 minutes), and on 8 cores by 211 s.
Part of it is the block's flow: `nproc` reads OMP_NUM_THREADS, which CI
exports as 1, so until e4ac182 `make block` gave ORFS `NUM_CORES=1`; the
Makefile now counts the cores with it unset.

The unit tests alone, with nothing built beside them (the 1068 tests of
ade789a; the 2-core runs on separate core pairs, up to three at once):

| run | cores | s |
|---|---|---|
| one process | 2 | 197 |
| `-n 2 --dist load` | 2 | 144 |
| `-n 2 --dist worksteal` | 2 | 171 |
| `-n 2 --dist loadscope` | 2 | 103 |
| `-n 8 --dist load` | 8 | 110 |
| `-n 8 --dist loadscope` | 8 | 88 |

`load` and `worksteal` spread a module's tests over the workers, and
each worker then runs the module's fixtures (bench simulations, drawn
cells) again; `loadscope` runs them once.  On 8 cores the longest module,
`tests/test_shifter_benches.py` (71 s in one process), sets the time.

### Cost per cell

What one more cell costs, in seconds of one core, from these runs:

| part | clamp | shifter | measured as |
|---|---|---|---|
| characterisation, both corners | 29 to 36 | 28, enable shifter 55 | `taskset -c N python -m nodomainleak.char.simulate CELL --corner K --jobs 1`, each cell and corner on a core of its own, four at once, at e4ac182 |
| unit tests | 22 | 64 | the clamps' bench modules (kit comparison, refpoint, iso_hold: 44.5 s) and the shifters' (shifter benches, shifter comparison, abutment array: 127.9 s) in the one-process run above, each halved; the rest (19 s) does not grow with cells |
| signoff's arcs, logic and drawn checks | 8 | 8 | `signoff run --only arcs` (12.6 s), `--only logic` (6.0 s), `--only drawn` (22.4 s, less `routed`'s 11), user and system time for four cells, each in a copy of the built 2-core clone of e4ac182 on a core pair of its own |
| signoff's spec benches | about 15 | about 44 | `--only spec`, 116.4 s; split by the times of each bench's run folder, three quarters in the shifters' benches |
| views and extraction | 3 | 3 | `make -j4 extract` at e4ac182, 11 s for four cells with the venv check |
| in all | about 80 | about 160 | |

On 2 cores that is about 40 s of CI a clamp and 80 s a shifter.
signoff's `faults` check grows with the fault list, not with the cells:
a few seconds a fault that reruns a test (two pytest runs in a copy of
the project), 71 s of build on 2 cores a fault that rebuilds the block.
Each ngspice process loads the kit's models first (11 s of one core,
design review R6), so a cell characterised at one corner costs 13 to
28 s, 11 s of it the load.

### Projection

A projection from the costs above, not a measurement; seconds of CI on
2 cores, added to the 624 s of f565ec5.

| release | what is added | s |
|---|---|---|
| this one (11 cells) | four more clamp-like cells (`clamplo_2`, `clamplo_4`, `clamphi_2`, `nand2slp_1`) at 40 s | 160 |
| | three more shifters (`lsbuflh_2`, `lsbuflh_4`, `lsbuflhen_2`) at 80 s | 240 |
| | leakage states at `tt_100C_1v80` and their independent check at the two Liberty corners: one ngspice process a cell and corner, about 13 s of one core each, 11 cells | 230 |
| | about five more faults, three more shifters in the block | 60 |
| | in all: about 22 minutes | 1,314 |
| the next (about 50 cells) | 33 tuned variants (`_lk1` to `_lk3` of each): 18 clamp-like at 40 s, 15 shifter-like at 80 s | 1,920 |
| | about three high-to-low shifters and three isolation latches | 420 |
| | the leakage study of those 39 cells, at 20 s a cell as above | 780 |
| | the `ff_n40C_1v95` corner: characterisation and leakage check of 50 cells, about 31 s of one core a cell | 775 |
| | in all: about 87 minutes | 5,209 |

The next release passes 55 minutes.  What grows is per cell: the unit
tests' second simulations of the benches (64 s of one core a shifter),
and the model loads of the characteriser and of the leakage check (11 s
a process, one process a cell and corner: for 50 cells at three corners,
twice, 3,300 s of one core spent loading models).  What the plan would
cut, before that release is planned:

1. The unit tests simulate a bench's or the characteriser's method once
   per topology, not once per cell: a tuned variant is the same topology
   with other sizes.  signoff's `spec` still measures every cell.  About
   680 s (18 x 22 + 15 x 64 s of one core, halved).
2. Characterisation and the leakage check run a cell's tuned variants in
   the cell's own ngspice process at each corner, so that the models load
   once for the four of them.  About 1,270 s (33 variants x 11 s x 7
   processes: characterisation at three Liberty corners, the leakage
   check at those three and at the study corner; halved).
3. The optimiser's search stays out of CI: it writes the tuned size
   tables, which are committed, and CI builds and checks the tuned cells.

With 1 and 2 the projection is about 3,260 s, 54 minutes: at the budget,
with no margin.  So the next release's cell count is set from the costs
measured again once this release's seven cells have landed, and the
tuned levels that do not fit are characterised outside CI until they do.

## Earlier measurements

### At commit 18cbc6e: the routed block crossing16

The block adds `make block` (ORFS from Verilog to `6_final.gds`), signoff's
`routed` check (DRC in Magic and KLayout and LVS of the whole block), two
planted faults that each run the block's flow again in their copy, and
`make block-timing` (OpenSTA at both corners, the hand sum, the picture).

| stage | command | 2 cores s |
|---|---|---|
| the block's flow, alone | `taskset -c 0,1 make block` | 77 |
| the block's timing and picture | `taskset -c 0,1 make block-timing` | 6 |
| signoff's `routed` check, in the whole run | | 28 |
| signoff's `faults` check (40 faults, two of them rebuilding the block), in the whole run | | 255 |
| unit tests (1068, 2 of them listed misses kept as xfail), pytest's own count | `make unit` | 374 |
| whole CI | `taskset -c 0,1 bash .ci/run` | 930 |

The whole CI ran once in a fresh clone with an empty HOME at commit
18cbc6e, on cores 0 and 1 while a `signoff run` of the working tree used
cores 2 to 7; its `routed`, `faults` and unit-test figures are that run's
own (from its log).  `make block` and `make block-timing` then ran once
each in that clone on cores 0 and 1, with nothing else running there.  The
block's share of the 2-core CI is about 77 s for its flow, 28 s for
`routed`, 6 s for its timing and two more flows inside `faults` (which
runs beside the other checks): under 4 minutes of 930 s.  The whole CI
took less than at 41bbe31 (1164 s), and the unit tests alone 374 s
against 528 s; each figure is one run on a shared machine, and the cause
of the difference was not studied.

### At commit 41bbe31

Measured on this machine (8 cores) at commit 41bbe31, in fresh clones with
an empty HOME.  The plan's budget (architecture section 13) is 55 minutes
on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 2,3`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, liberty-parser (with lark and sympy), pytest | `make venv` | 52.0 | (not budgeted) |
| unit tests (1010, 2 of them listed misses kept as xfail; ngspice runs: the leakage reference, the refpoint, iso_hold and kit comparison benches, the shifters' benches and their second decks, the shifter comparison bench and its second measurements, the characteriser's points against plain decks; the abutment array through the kit's KLayout and Magic decks) | `make unit` | 528.1 | 2 min |
| layout, LEF, schematic of 4 cells | `make cells` | 6.3 | 1 min |
| `signoff extract` of 4 cells | `make extract` | 9.5 | 1 min |
| characterisation: 4 cells x 2 corners, one ngspice process each, two at a time | `make char` | 142.5 | 8 min |
| Liberty at 2 corners, from the measurements, each read back with liberty-parser | `make lib` | 3.0 | |
| Verilog with specify delays (the tt Liberty read with liberty-parser) | `make verilog` | 5.1 | |
| `signoff run` whole (drawn checks, logic, Liberty, arcs, rebuilt, eleven benches at 2 corners and the two sf command benches, 37 planted faults; no block yet) | `make signoff` | 405.3 | 25 min |
| of which the `faults` check (each fault: a copy of the project, its test before and after the patch, the spec row it names, or lvs/arcs after its build) | | 274 | |
| of which the `spec` check (the benches at both corners) | | 130 | |
| of which the `arcs` check | | 93 | |
| whole CI | `taskset -c 0,1 bash .ci/run` | 1164 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 852 | |

Each stage ran once, as `taskset -c 2,3 make STAGE` in that order in one
clone, timed by `date` before and after, while the 2-core whole CI ran on
cores 0 and 1 in a clone of its own (and a `make test` of the working tree
on cores 4 to 7); the 8-core whole CI ran alone afterwards, at commit
5449f8e (its `faults` check: 191 s; the unit tests 475 s).  The `faults`, `spec` and `arcs` rows are the 2-core whole
CI's own figures; these checks run beside the other checks, so the stage
times do not add up to the `signoff run` row.  One run each on a shared
machine.

Since commit c85c5d7 (644 s on 2 cores) the 2-core CI grew by 520 s, with
the two level shifters: the unit tests by 332 s (the shifters' benches
and their second simulations, the shifter comparison's tests, the abutment
array's three runs of both kit decks), characterisation by 83 s (about 42 s
a shifter for both corners on 2 cores, against 30 s a clamp), and
`signoff run` by 89 s (three more planted faults, of which the A/EN swap
redraws and extracts the cell twice, and the shifters' benches).

### Reading Liberty with liberty-parser

liberty-parser 0.0.29 reads every Liberty file (`nodomainleak.libertyfile`).
Over the kit's whole tt Liberty (12.8 MB, 428 cells) it takes 16.1 s; cut to
the cells needed at their cell headers, as the project reads the kit, 0.27 s
for the two isolation cells of the kit comparison and 0.30 to 0.33 s for one
cell's grid (most of it reading the text and finding the headers); the
project's own tt Liberty whole, 0.03 s.  Importing the parser takes about
1.5 s a process (it brings sympy), which is most of `make lib` and `make
verilog` above (0.5 and 0.6 s at commit 0fe414c).  Figures from one
`.venv/bin/python` session at commit 437cfd7 (`time.time()` around
`libertyfile.read` and `char.grid.grid`), and `time .venv/bin/python -c
"import liberty.parser"` at c85c5d7 while the 8-core CI started.

At 41bbe31 the unit tests were almost half of CI, in one pytest process,
so a second core did not help them; their ngspice runs (each loads the kit's models)
and the abutment array's KLayout and Magic runs are most of it.

Cost per cell and corner, for planning the next release (design review R7):
characterisation is one ngspice process per cell and corner (60
transients over a 5 x 5 grid per arc and the held inputs' slews, 4
operating points for a two-input cell); 4 cells x 2 corners took 142 s on
2 cores at commit 41bbe31, 83 s more than the two clamps alone at commit
c85c5d7 (a shifter
has a LOWVDD supply and, with an enable, a second arc).  Each cell's views are one Python process of under a second;
signoff's drawn checks take a few seconds a cell.  The kit comparison
bench is one ngspice run a corner (24 transient instances of the four
cells at three loads, 16 operating points): 36 s at tt_025C_1v80 on its own,
measured once while it was written.  A planted fault of a project test is two
pytest runs in a copy of the project; the iso_hold fault is one simulation
of its spec row; the shifters' layout faults redraw a cell (and the A/EN
swap extracts it) in the copy.  The block was not in CI yet.
