# CI time

Measured on this machine (8 cores) at commit c85c5d7, in fresh clones with
an empty HOME.  The plan's budget (architecture section 13) is 55 minutes
on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 2,3`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, liberty-parser (with lark and sympy), pytest | `make venv` | 52.8 | (not budgeted) |
| unit tests (703, 2 of them listed misses kept as xfail; the ngspice runs load the models: the leakage reference, the refpoint, iso_hold and kit_comparison benches at two corners each, and the characteriser's largest ss point against a plain deck) | `make unit` | 195.9 | 2 min |
| layout, LEF, schematic of 2 cells | `make cells` | 3.8 | 1 min |
| `signoff extract` of 2 cells | `make extract` | 5.0 | |
| characterisation: 2 cells x 2 corners, one ngspice process each, two at a time | `make char` | 59.4 | |
| Liberty at 2 corners, from the measurements, each read back with liberty-parser | `make lib` | 3.0 | |
| Verilog with specify delays (the tt Liberty read with liberty-parser) | `make verilog` | 2.8 | |
| `signoff run` whole (drawn checks, logic, Liberty, arcs, rebuilt, the refpoint, iso_hold and kit_comparison benches at 2 corners, 34 planted faults; no block yet) | `make signoff` | 316.3 | 25 min |
| of which the `faults` check (each fault: a copy of the project, its test before and after the patch, or the spec row it names) | | 266 | |
| of which the `spec` check (the three benches at both corners; the kit comparison at three loads is most of it) | | 53 | |
| whole CI | `taskset -c 0,1 bash .ci/run` | 644 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 473 | |

Each stage ran once, as `taskset -c 2,3 make STAGE` in that order in one
clone, timed by `date` before and after, while the 2-core whole CI ran on
cores 0 and 1 in a clone of its own; the 8-core whole CI ran alone
afterwards (its `faults` check: 137 s).  The `faults` and `spec` rows are
the 2-core whole CI's own figures; these checks run beside the other
checks, so the stage times do not add up to the `signoff run` row.  One run
each on a shared machine.

Since commit 0fe414c (442 s on 2 cores) the 2-core CI grew by 202 s: nine
more planted faults (34 against 25) and their tests, the unit tests' new
cases, and liberty-parser's install.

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

The unit tests are a third of CI: one pytest process, so a second core does
not help them; their ngspice runs (each loads the kit's models) are most of
it.

Cost per cell and corner, for planning the next release (design review R7):
characterisation is one ngspice process per cell and corner (60
transients over a 5 x 5 grid per arc and the held inputs' slews, 4
operating points for a two-input cell); 2 cells x 2 corners took 59 s on 2
cores.  Each cell's views are one Python process of under a second;
signoff's drawn checks take a few seconds a cell.  The kit comparison
bench is one ngspice run a corner (24 transient instances of the four
cells at three loads, 16 operating points): 36 s at tt_025C_1v80 on its own,
measured once while it was written.  A planted fault of a project test is two
pytest runs in a copy of the project; the iso_hold fault is one simulation
of its spec row.  The block and the design faults of the plan are not in
CI yet.
