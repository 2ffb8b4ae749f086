# CI time

Measured on this machine (8 cores) at commit 719cafa, in fresh clones with
an empty HOME.  The plan's budget (architecture section 13) is 55 minutes
on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 0,1`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, pytest | `make venv` | 44.5 | (not budgeted) |
| unit tests (524, 2 of them listed misses kept as xfail; the ngspice runs load the models: the leakage reference, and the refpoint, iso_hold and kit_comparison benches at two corners each) | `make unit` | 174.6 | 2 min |
| layout, LEF, schematic of 2 cells | `make cells` | 4.1 | 1 min |
| `signoff extract` of 2 cells | `make extract` | 6.4 | |
| characterisation: 2 cells x 2 corners, one ngspice process each, two at a time | `make char` | 66.0 | |
| Liberty at 2 corners, from the measurements | `make lib` | 0.9 | |
| Verilog with specify delays | `make verilog` | 0.8 | |
| `signoff run` whole (drawn checks, logic, Liberty, arcs, rebuilt, the refpoint, iso_hold and kit_comparison benches at 2 corners, 25 planted faults; no block yet) | `make signoff` | 226.7 | 25 min |
| of which the `faults` check (each fault: a copy of the project, its test before and after the patch, or the spec row it names) | | 183 | |
| whole CI | `bash .ci/run` | 519 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 408 | |

Each stage ran once, as `taskset -c 0,1 make STAGE` in that order in one
clone, timed by /usr/bin/time; the whole-CI rows each in a clone of its own
at commit 6bf322d (the reports' commit, whose code differs from 719cafa only
in two report writers sharing one reader).  The `faults` check runs beside
the other checks, so the stage times do not add up to the `signoff run`
row.  One run each on a shared machine.

The unit tests are a third of CI: one pytest process, so a second core does
not help them; their ngspice runs (each loads the kit's models) are most of
it.

Cost per cell and corner, for planning the next release (design review R7):
characterisation is one ngspice process of about 28 s of CPU for a
two-input cell (60 transients over a 5 x 5 grid per arc and the held
inputs' slews, 4 operating points), so 2 cells x 2 corners took 66 s on 2
cores; signoff's `arcs` check took 41 s for the two cells at both corners on
2 cores.  Each cell's views are one Python process of under a second;
signoff's drawn checks take about 6 s a cell on 2 cores.  A planted fault
of a project test is two pytest runs in a copy of the project; the
iso_hold fault is one simulation of its spec row.  The block and the design
faults of the plan are not in CI yet.
