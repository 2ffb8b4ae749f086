# CI time

## At commit 18cbc6e: the routed block crossing16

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

## At commit 41bbe31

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

## Reading Liberty with liberty-parser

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

The unit tests are almost half of CI: one pytest process, so a second
core does not help them; their ngspice runs (each loads the kit's models)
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
swap extracts it) in the copy.  The block is not in CI yet.
