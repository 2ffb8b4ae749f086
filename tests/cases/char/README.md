# Hand-made test cases of the Liberty and Verilog writers

These measurement files are made-up test cases, not characterisation: no
netlist was simulated for them.  `tt_025C_1v80/NAME.json` follow the format of
nodomainleak.char.measurements; their numbers come from the formulas of
`make_cases.py` beside this file, written by

    .venv/bin/python tests/cases/char/make_cases.py

Each table, edge, arc, cell and axis has its own step, so a swapped edge,
arc or capacitance and a transposed table give other numbers.  `cells/` holds
four size tables of cells that are drawn nowhere: `ndl__charlo_1`
(X = A & !SLEEP, 6 sites), `ndl__charhi_1` (X = A | SLEEP, 5 sites), and
two level shifters with ndl__lsbuflh_1's and ndl__lsbuflhen_1's topologies,
`ndl__charls_1` (X = A, A on LOWVDD, 16 sites) and `ndl__charlsen_1`
(X = A & EN, 20 sites).  The shifters' files have LOWVDD at 1.2 V in
`supplies` and A's `input_levels` at 1.2 V.
There is no `ss_100C_1v60/` on purpose: a corner without files.  The
grids have the library's shape, 15 slews by 9 loads, with slew 0.1225 ns
and load 0.00908 pF at index 4 of each, where the library has its kit
comparison point.

| case | leakage by state (A, SLEEP) nW | mean | index 4, 4: A->X rise, fall ns | SLEEP->X rise, fall ns |
|---|---|---|---|---|
| ndl__charlo_1 | 00: 0.25, 01: 1.5, 10: 3.25, 11: 11 | 4 | 0.548, 0.614 | 0.748, 0.814 |
| ndl__charhi_1 | 00: 2, 01: 3, 10: 5, 11: 10 | 5 | 0.598, 0.664 | 0.798, 0.864 |
| ndl__charls_1 | 0: 0.5, 1: 2.5 | 1.5 | 0.648, 0.714 | |
| ndl__charlsen_1 (A, EN) | 00: 1, 01: 4, 10: 7, 11: 12 | 6 | 0.698, 0.764 | EN->X: 0.898, 0.964 |

Their netlist.path names no netlist, so the writer's tests pass
`check_netlists=False`; the netlist check runs on copies that name a
netlist written by the test (tests/test_liberty.py, "the measured netlist").

Used by tests/test_liberty.py and tests/test_verilog_specify.py.

`clamplo_a_x_ss_largest.sp` is a plain ngspice deck, not a measurement file:
ndl__clamplo_1 A->X at ss_100C_1v60, slew 5 ns, load 0.363169 pF, the
second simulation that tests/test_char_deck.py compares with the
characteriser's deck at that point.  `lsbuflh_a_x_ss_slowest.sp` is the
same for ndl__lsbuflh_1 A->X at ss_100C_1v60, slew 5 ns, load 0.0116373 pF,
A swinging 0 to lowvdd = 1.08 V, on the schematic the test writes from the
size table.
