# Rise/fall delay ratio at the reference point

Delay at 50% of X's rise over X's fall, input slew 0.1225 ns (20-80%,
straight ramp), load 9.08 fF: the middle table point of the kit's
lpflow_inputiso1p_1.  Simulated by `benches/refpoint.sp` on the netlists
of `signoff extract` (spec/values.csv rows of netlist layout), in
`signoff run signoff/nodomainleak.toml` at commit 607cac1;
table by `python -m nodomainleak.report.refpoint`.  Band 0.8..1.25 (architecture section 7, ratio row).

| cell | arc | tt_025C_1v80 | ss_100C_1v60 | in band |
|---|---|---|---|---|
| ndl__clamplo_1 | A -> X | 1.244 | 1.243 | yes |
| ndl__clamplo_1 | SLEEP -> X | 2.683 | 2.819 | no |
| ndl__clamphi_1 | A -> X | 0.547 | 0.490 | no |
| ndl__clamphi_1 | SLEEP -> X | 0.539 | 0.475 | no |
