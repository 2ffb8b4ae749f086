# CI time

Measured on this machine's CI kind (8 cores) at commit f18184d, in a fresh
clone with an empty HOME.  The plan's budget (architecture section 13) is
55 minutes on 2 cores; CI's limit is 60.

| stage | command | 2 cores (`taskset -c 0,1`) s | budget on 2 cores |
|---|---|---|---|
| venv: pip installs laygo2, gdstk, numpy, PyYAML, matplotlib, pytest | `make venv` | 25.8 | (not budgeted) |
| unit tests (234) | `make unit` | 11.1 | 2 min |
| layout, LEF, schematic, Verilog of 2 cells | `make cells` | 2.3 | 1 min |
| `signoff run` whole (drawn checks, logic, rebuilt; no Liberty, no block yet) | `make signoff` | 12.5 | 25 min |
| whole CI | `bash .ci/run` | 47.0 | under 55 min |
| whole CI on all 8 cores | `bash .ci/run` | 38.5 | |

Each stage was run once, as `taskset -c 0,1 make STAGE` in order, in one
clone; the whole-CI rows in another clone.  One run each: the machine is
shared, so a repeat may differ by some seconds.

Cost per cell, for planning the next release: drawing and writing views
about 1.2 s of one core a cell (the two cells in one Python process each
take 2.3 s together, most of it the import of laygo2); signoff's drawn
checks about 6 s a cell on 2 cores (DRC in KLayout and Magic, abutment,
LVS, extraction).  Characterisation, the block and the faults are not in CI
yet.
