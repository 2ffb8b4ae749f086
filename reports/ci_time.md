# CI time

Measured on this machine (8 cores, the CI kind) at commit 8fb4757, in fresh
clones with an empty HOME.  The plan's budget (architecture section 13) is
55 minutes on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 0,1`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, pytest | `make venv` | 32.1 | (not budgeted) |
| unit tests (349; three ngspice runs load the models: the leakage reference and the refpoint bench at two corners) | `make unit` | 34.0 | 2 min |
| layout, LEF, schematic, Verilog of 2 cells | `make cells` | 2.5 | 1 min |
| `signoff run` whole (drawn checks, logic, rebuilt, the refpoint bench at 2 corners, 18 planted faults of the project's tests; no Liberty, no block yet) | `make signoff` | 79.4 | 25 min |
| of which the `faults` check (each fault: a copy of the project, its test before and after the patch) | | 62 | |
| whole CI | `bash .ci/run` | 166 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 104 | |

Each stage ran once, as `taskset -c 0,1 make STAGE` in that order in one
clone, timed by /usr/bin/time; each whole-CI row in a clone of its own.  The
`faults` check runs beside the other checks, so the stage times do not add
up to the `signoff run` row.  One run each on a shared machine: the pip
installs alone vary by several seconds between runs.

Cost per cell, for planning the next release: each cell's views are one
Python process of under a second (most of it importing laygo2); signoff's
drawn checks take about 6 s a cell on 2 cores (DRC in KLayout and Magic,
abutment, LVS, extraction).  A planted fault is two pytest runs in a copy
of the project (before and after its patch): in this run's fault logs
(build/signoff/nodomainleak/faults/) pytest took 0.03 to 2.8 s a run for 17
faults and 10 s for the refpoint one (one ngspice run at ss_100C_1v60).
Characterisation, the block and the design faults of the plan are not in
CI yet.
