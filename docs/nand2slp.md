# Sleep-forced NAND2: the form

`ndl__nand2slp_1` (pins A, B, SLEEP, Y): Y = !(A & B) with SLEEP = 0, Y
forced with SLEEP = 1.  Two forms were simulated as schematics, each taken
device for device from the kit's netlist
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`)
at its sizes, beside `sky130_fd_sc_hd__nand2_1`:

| form | Y | kit cell, pins | devices | series nfets, Y to VGND |
|---|---|---|---|---|
| forced low | !((A & B) \| SLEEP) | a21oi_1: A1 = A, A2 = B, B1 = SLEEP | 6: nfet_01v8 W 0.65, pfet_01v8_hvt W 1.0 | A, B |
| forced high | !(A & B & !SLEEP) | nand3b_1: A_N = SLEEP, B = A, C = B | 8: inverter W 0.42, NAND3 nfets W 0.65, pfets W 1.0 | SB, A, B |

## Leakage

Static current from VPWR and VPB together by `op`, pA, vdd 1.80 V, gmin
1e-15, the kit's combined models; every state's Y within 1 mV of its rail.
Made by `.venv/bin/python tools/nand2slp_study.py > reports/nand2slp_study.md`
at commit 167b105; every state is in that report.

| figure | tt 25 C | tt 100 C | both corners |
|---|---|---|---|
| forced low, mean of the SLEEP = 1 states | 1.52 | 6.11 | 3.81 |
| forced high, mean of the SLEEP = 1 states | 2.32 | 6.57 | 4.45 |
| nand2_1, worst state (A B = 1 1) | 3.03 | 14.34 | 8.68 |
| forced low / nand2_1 worst | 0.500x | 0.426x | |
| forced high / nand2_1 worst | 0.766x | 0.458x | |
| forced low, mean of the SLEEP = 0 states | 0.20 | 12.62 | 6.41 |
| forced high, mean of the SLEEP = 0 states | 1.26 | 11.99 | 6.62 |
| nand2_1, mean of its four states | 0.83 | 7.62 | 4.22 |

The forced-low form is chosen: the lower sleep mean at both corners.  Neither
form meets 0.2x nand2_1's worst state.  Asleep, each form holds Y with one off
device at full Vds: forced low, SLEEP's pfet_01v8_hvt W 1.0 (1.52 pA alone at
tt 25 C), half of nand2_1's worst state, which has two such pfets
in parallel; forced high, the inverter's pfet_01v8_hvt W 0.42, which in these
models leaks more than the W 1.0 (2.26 pA at tt 25 C).

The kit's Liberty (tt_025C_1v80, tt_100C_1v80) ranks the forms the other way:
its nand3b_1 sleep states are 0.50 and 302 pA against a21oi_1's 1.24 and 450 pA,
and its nand2_1 worst state is 1376 pA at 100 C where the simulation gives 14.3
pA.  The study's choice follows the simulation; the report prints the kit's
figures of every state beside.

## Beside the kit

`benches/nand2slp_kit_comparison.sp` on signoff's extractions of
ndl__nand2slp_1, nand2_1 and a21oi_1; every figure and target in
reports/nand2slp_comparison.md, made by `python -m
nodomainleak.report.nandcompare` from `signoff run
signoff/nodomainleak.toml --only lvs,spec` at commit e86aefe; the run of
every check but the faults at commit 607cac1 gives the same figures.

| figure, ours / nand2_1 | tt_025C_1v80 | ss_100C_1v60 | target |
|---|---|---|---|
| SLEEP = 1 mean / nand2_1's worst state | 0.500 | 0.552 | 0.2 (goal) |
| SLEEP = 0 mean | 0.214 | 1.823 | 1.0 |
| worst SLEEP = 0 state | 10.848 (A B = 0 0) | 2.413 (A B = 1 1) | 1.5 |
| delay and transition, Y rise | 1.541 to 2.017 | 1.690 to 2.107 | 1.1 |
| delay and transition, Y fall | 1.037 to 1.231 | 1.036 to 1.207 | 1.1 |
| A and B pin capacitance, worst | 0.997 | 0.997 | 1.2 |
| area | 1.333 | 1.333 | printed |

Ours is within 1.5% of a21oi_1 on every delay and transition and within
0.1% in every leakage state.  The SLEEP arc is run with A = 1, B = 0, its
slowest side state; with A = B = 1 Y stays at 0.
