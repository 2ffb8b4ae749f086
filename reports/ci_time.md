# CI time

Measured on this machine (8 cores, the CI kind) at commit b3590c7, in fresh
clones with an empty HOME.  The plan's budget (architecture section 13) is
55 minutes on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 0,1`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, pytest | `make venv` | 20.0 | (not budgeted) |
| unit tests (246; two ngspice runs load the models) | `make unit` | 16.1 | 2 min |
| layout, LEF, schematic, Verilog of 2 cells | `make cells` | 1.5 | 1 min |
| `signoff run` whole (drawn checks, logic, rebuilt, the refpoint bench at 2 corners; no Liberty, no block yet) | `make signoff` | 13.5 | 25 min |
| whole CI | `bash .ci/run` | 50.0 | under 55 min |
| whole CI, all 8 cores | `bash .ci/run` | 49.4 | |

Each stage ran once, as `taskset -c 0,1 make STAGE` in that order in one
clone; each whole-CI row in a clone of its own, timed by /usr/bin/time.
One run each on a shared machine: the pip installs alone vary by several
seconds between runs, which is why the 8-core run is no faster.

Cost per cell, for planning the next release: each cell's views are one
Python process of under a second (most of it importing laygo2); signoff's
drawn checks take about 6 s a cell on 2 cores (DRC in KLayout and Magic,
abutment, LVS, extraction).  Characterisation, the block and the faults are
not in CI yet.
