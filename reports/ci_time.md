# CI time

Measured on this machine (8 cores) at commit 0fe414c, in fresh clones with
an empty HOME.  The plan's budget (architecture section 13) is 55 minutes
on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 2,3`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, pytest | `make venv` | 36.3 | (not budgeted) |
| unit tests (583, 2 of them listed misses kept as xfail; the ngspice runs load the models: the leakage reference, and the refpoint, iso_hold and kit_comparison benches at two corners each) | `make unit` | 151.1 | 2 min |
| layout, LEF, schematic of 2 cells | `make cells` | 2.8 | 1 min |
| `signoff extract` of 2 cells | `make extract` | 4.8 | |
| characterisation: 2 cells x 2 corners, one ngspice process each, two at a time | `make char` | 55.1 | |
| Liberty at 2 corners, from the measurements | `make lib` | 0.5 | |
| Verilog with specify delays | `make verilog` | 0.6 | |
| `signoff run` whole (drawn checks, logic, Liberty, arcs, rebuilt, the refpoint, iso_hold and kit_comparison benches at 2 corners, 25 planted faults; no block yet) | `make signoff` | 181.3 | 25 min |
| of which the `faults` check (each fault: a copy of the project, its test before and after the patch, or the spec row it names) | | 131 | |
| of which the `spec` check (the three benches at both corners; the kit comparison at three loads is most of it) | | 47 | |
| whole CI | `taskset -c 0,1 bash .ci/run` | 442 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 487 | |

Each stage ran once, as `taskset -c 2,3 make STAGE` in that order in one
clone, timed by /usr/bin/time, while the 2-core whole CI ran on cores 0
and 1 in a clone of its own; the 8-core whole CI ran alone afterwards.  The
`faults` and `spec` checks run beside the other checks, so the stage times
do not add up to the `signoff run` row.  One run each on a shared machine;
the 8-core run took longer than the 2-core one, which says how far one run
can be trusted.

The unit tests are a third of CI: one pytest process, so a second core does
not help them; their ngspice runs (each loads the kit's models) are most of
it.

Cost per cell and corner, for planning the next release (design review R7):
characterisation is one ngspice process per cell and corner (60
transients over a 5 x 5 grid per arc and the held inputs' slews, 4
operating points for a two-input cell); 2 cells x 2 corners took 55 s on 2
cores.  Each cell's views are one Python process of under a second;
signoff's drawn checks take a few seconds a cell.  The kit comparison
bench is one ngspice run a corner (24 transient instances of the four
cells at three loads, 16 operating points): 36 s at tt_025C_1v80 on its own,
measured once while it was written.  A planted fault of a project
test is two pytest runs in a copy of the project; the iso_hold fault is one
simulation of its spec row.  The block and the design faults of the plan
are not in CI yet.
