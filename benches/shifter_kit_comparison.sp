* shifter_kit_comparison: each level shifter beside the kit's at three loads
* Architecture, section 9 (Comparison with the kit): ndl__lsbuflh_1 and
* ndl__lsbuflhen_1 beside sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 in
* one deck, on equal terms (signoff supplies the netlists of all three), at
* each corner, with LOWVDD (the kit's LOWLVPWR) at the corner's lowvdd.  The
* kit's own Liberty is made with LOWLVPWR = 1.8 V, so its tables are no
* reference here (design review, "Checked after the review").  The ratios
* ours/kit's and the targets are the report's (python -m
* nodomainleak.report.shiftcompare), not this deck's.
*
* Cells and prefixes: ls = ndl__lsbuflh_1 (X = A), lsen = ndl__lsbuflhen_1
* (X = A & EN, EN = 1 on the A arc), kit =
* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 (X = A; no VNB pin, its
* nfets' bulk is VGND).  A swings 0..lowvdd; EN, VPWR, VPB and X are on vdd.
*
* Input slew: the middle index_1 of the kit cell's tt_025C_1v80 Liberty,
* 0.1224745 ns (20-80%; a straight ramp of slew/0.6 0-100%), at both
* corners.  Loads, at both corners:
*   c2    2 fF
*   c8    the kit cell's middle index_2 at tt_025C_1v80, 8.005741 fF
*   c30   30 fF
* Thresholds: delay from A's 50% (of lowvdd) to X's 50% (of vdd);
* transition 20-80% of vdd.
*
* Printed, for each PREFIX:
*   PREFIX_a_EDGE_LOAD_ps      A -> X delay, EDGE = X's edge (rise, fall),
*                              LOAD = c2, c8 or c30
*   PREFIX_a_EDGE_tr_LOAD_ps   X's transition on that edge, 20-80%
*   PREFIX_a_pin_ff            input pin capacitance of A, below
*   PREFIX_a_cycle_c8_fj       energy per cycle of the A arc at c8, below
*   PREFIX_leak_STATE_pw       leakage by .op in input state STATE (a0, a1;
*                              lsen: a0e0, a0e1, a1e0, a1e1): the power that
*                              all supplies give, vdd times the current from
*                              VPWR and VPB plus lowvdd times LOWVDD's
*
* Input pin capacitance, by charge over swing (what Liberty's `capacitance`
* stands for): the charge that A's source delivers to the pin over its full
* rising swing (0.5 ns to 6 ns: the ramp from 1 ns and X's settling), over
* lowvdd; the same for the falling swing (6 ns to 11 ns), where the charge
* comes back; the mean of the two.  It is measured on the c8 instance, X
* loaded with c8.  A 0 V source in series with the pin (VQ_...) reads the
* pin's current; the models have no gate current (igcmod = igbmod = 0).
*
* Energy per cycle at c8: the energy that VPWR, VPB and LOWVDD give to the
* c8 instance over one full input cycle (A rising at 1 ns and falling at
* 6 ns, integrated from 0.5 ns to 11 ns), less the load's C vdd^2 (X rises
* and falls once), less leakage: each input state's .op leakage of the same
* cell times the time A spends in that state in the window (split at A's
* 50% crossings).  A's own source gives no energy to the supplies' count.
*
* Every c8 instance has its own VPWR, VPB and LOWVDD sources, so a source's
* current is that one instance's; VPB's current is counted with VPWR's (in
* a row the tap cells tie VPB to VPWR).  The c2 and c30 instances share the
* supplies vsw and vswl, whose currents are not read.  One transient
* instance per cell and load, so edges do not interfere; the leakage
* instances are unloaded and see no edge.  Inputs are one shared ideal
* source (in): the models have no gate current, so no instance feeds
* another through it.  Windows of 5 ns per edge: the slowest edge, lsen's X
* falling at 30 fF at ss_100C_1v60 on the schematics, crosses 50% 0.80 ns
* after A's 50% and 20% about 0.95 ns after it.

.param slew=0.1224745n
.param tr='slew/0.6'
.param c2=2f
.param c8=8.005741f
.param c30=30f

* references read by .control, which sees no .param: the supply levels and
* the middle load in fF
VREF vref 0 {vdd}
VREFL vrefl 0 {lowvdd}
VC8 c8_ff 0 {c8*1e15}

VGND VGND 0 0
VVNB VNB 0 0
* input levels: l0 low, l1 on vdd (EN), la1 on lowvdd (A)
VL0 l0 0 0
VL1 l1 0 {vdd}
VLA1 la1 0 {lowvdd}
* the supplies of the c2 and c30 instances
VSW vsw 0 {vdd}
VSWL vswl 0 {lowvdd}
* one input cycle on lowvdd: rise from 1 ns, fall from 6 ns
VIN in 0 PWL(0 0 1n 0 {1n+tr} {lowvdd} 6n {lowvdd} {6n+tr} 0)

* -- transient instances: the A arc at c2, c8, c30 ------------------------------
* the c8 instances take A through a 0 V source VQ_... (the pin capacitance)
* and have their own VPWR, VPB and LOWVDD sources (the energy)
* ndl__lsbuflh_1: A LOWVDD VGND VNB VPB VPWR X
XLS_C2 in vswl VGND VNB vsw vsw x_ls_c2 ndl__lsbuflh_1
CL_LS_C2 x_ls_c2 0 {c2}
VQ_LS in q_ls 0
VPWR_LS pwr_ls 0 {vdd}
VPB_LS pb_ls 0 {vdd}
VLOW_LS low_ls 0 {lowvdd}
XLS_C8 q_ls low_ls VGND VNB pb_ls pwr_ls x_ls_c8 ndl__lsbuflh_1
CL_LS_C8 x_ls_c8 0 {c8}
XLS_C30 in vswl VGND VNB vsw vsw x_ls_c30 ndl__lsbuflh_1
CL_LS_C30 x_ls_c30 0 {c30}

* ndl__lsbuflhen_1, EN = 1: A EN LOWVDD VGND VNB VPB VPWR X
XLSEN_C2 in l1 vswl VGND VNB vsw vsw x_lsen_c2 ndl__lsbuflhen_1
CL_LSEN_C2 x_lsen_c2 0 {c2}
VQ_LSEN in q_lsen 0
VPWR_LSEN pwr_lsen 0 {vdd}
VPB_LSEN pb_lsen 0 {vdd}
VLOW_LSEN low_lsen 0 {lowvdd}
XLSEN_C8 q_lsen l1 low_lsen VGND VNB pb_lsen pwr_lsen x_lsen_c8 ndl__lsbuflhen_1
CL_LSEN_C8 x_lsen_c8 0 {c8}
XLSEN_C30 in l1 vswl VGND VNB vsw vsw x_lsen_c30 ndl__lsbuflhen_1
CL_LSEN_C30 x_lsen_c30 0 {c30}

* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: A LOWLVPWR VGND VPB VPWR X
XKIT_C2 in vswl VGND vsw vsw x_kit_c2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
CL_KIT_C2 x_kit_c2 0 {c2}
VQ_KIT in q_kit 0
VPWR_KIT pwr_kit 0 {vdd}
VPB_KIT pb_kit 0 {vdd}
VLOW_KIT low_kit 0 {lowvdd}
XKIT_C8 q_kit low_kit VGND pb_kit pwr_kit x_kit_c8 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
CL_KIT_C8 x_kit_c8 0 {c8}
XKIT_C30 in vswl VGND vsw vsw x_kit_c30 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
CL_KIT_C30 x_kit_c30 0 {c30}

* -- leakage instances: every input state, A = l0|la1, EN = l0|l1 ---------------
VPWR_LS_A0 pwr_ls_a0 0 {vdd}
VPB_LS_A0 pb_ls_a0 0 {vdd}
VLOW_LS_A0 low_ls_a0 0 {lowvdd}
XLS_A0 l0 low_ls_a0 VGND VNB pb_ls_a0 pwr_ls_a0 x_ls_a0 ndl__lsbuflh_1
VPWR_LS_A1 pwr_ls_a1 0 {vdd}
VPB_LS_A1 pb_ls_a1 0 {vdd}
VLOW_LS_A1 low_ls_a1 0 {lowvdd}
XLS_A1 la1 low_ls_a1 VGND VNB pb_ls_a1 pwr_ls_a1 x_ls_a1 ndl__lsbuflh_1

VPWR_LSEN_A0E0 pwr_lsen_a0e0 0 {vdd}
VPB_LSEN_A0E0 pb_lsen_a0e0 0 {vdd}
VLOW_LSEN_A0E0 low_lsen_a0e0 0 {lowvdd}
XLSEN_A0E0 l0 l0 low_lsen_a0e0 VGND VNB pb_lsen_a0e0 pwr_lsen_a0e0 x_lsen_a0e0 ndl__lsbuflhen_1
VPWR_LSEN_A0E1 pwr_lsen_a0e1 0 {vdd}
VPB_LSEN_A0E1 pb_lsen_a0e1 0 {vdd}
VLOW_LSEN_A0E1 low_lsen_a0e1 0 {lowvdd}
XLSEN_A0E1 l0 l1 low_lsen_a0e1 VGND VNB pb_lsen_a0e1 pwr_lsen_a0e1 x_lsen_a0e1 ndl__lsbuflhen_1
VPWR_LSEN_A1E0 pwr_lsen_a1e0 0 {vdd}
VPB_LSEN_A1E0 pb_lsen_a1e0 0 {vdd}
VLOW_LSEN_A1E0 low_lsen_a1e0 0 {lowvdd}
XLSEN_A1E0 la1 l0 low_lsen_a1e0 VGND VNB pb_lsen_a1e0 pwr_lsen_a1e0 x_lsen_a1e0 ndl__lsbuflhen_1
VPWR_LSEN_A1E1 pwr_lsen_a1e1 0 {vdd}
VPB_LSEN_A1E1 pb_lsen_a1e1 0 {vdd}
VLOW_LSEN_A1E1 low_lsen_a1e1 0 {lowvdd}
XLSEN_A1E1 la1 l1 low_lsen_a1e1 VGND VNB pb_lsen_a1e1 pwr_lsen_a1e1 x_lsen_a1e1 ndl__lsbuflhen_1

VPWR_KIT_A0 pwr_kit_a0 0 {vdd}
VPB_KIT_A0 pb_kit_a0 0 {vdd}
VLOW_KIT_A0 low_kit_a0 0 {lowvdd}
XKIT_A0 l0 low_kit_a0 VGND pb_kit_a0 pwr_kit_a0 x_kit_a0 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
VPWR_KIT_A1 pwr_kit_a1 0 {vdd}
VPB_KIT_A1 pb_kit_a1 0 {vdd}
VLOW_KIT_A1 low_kit_a1 0 {lowvdd}
XKIT_A1 la1 low_kit_a1 VGND pb_kit_a1 pwr_kit_a1 x_kit_a1 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1

.control
* -- leakage, by .op -----------------------------------------------------------
op
* the supply levels and the middle load of this corner, read from the
* operating point (the deck's .params are no vectors in .control)
let vsup = v(vref)
let vlow = v(vrefl)
let c8 = v(c8_ff) * 1e-15
* the power all supplies give (a source's current is positive into its +
* node, so what it delivers is minus that), in pW
let ls_leak_a0_pw = -((i(vpwr_ls_a0) + i(vpb_ls_a0)) * vsup + i(vlow_ls_a0) * vlow) * 1e12
let ls_leak_a1_pw = -((i(vpwr_ls_a1) + i(vpb_ls_a1)) * vsup + i(vlow_ls_a1) * vlow) * 1e12
let lsen_leak_a0e0_pw = -((i(vpwr_lsen_a0e0) + i(vpb_lsen_a0e0)) * vsup + i(vlow_lsen_a0e0) * vlow) * 1e12
let lsen_leak_a0e1_pw = -((i(vpwr_lsen_a0e1) + i(vpb_lsen_a0e1)) * vsup + i(vlow_lsen_a0e1) * vlow) * 1e12
let lsen_leak_a1e0_pw = -((i(vpwr_lsen_a1e0) + i(vpb_lsen_a1e0)) * vsup + i(vlow_lsen_a1e0) * vlow) * 1e12
let lsen_leak_a1e1_pw = -((i(vpwr_lsen_a1e1) + i(vpb_lsen_a1e1)) * vsup + i(vlow_lsen_a1e1) * vlow) * 1e12
let kit_leak_a0_pw = -((i(vpwr_kit_a0) + i(vpb_kit_a0)) * vsup + i(vlow_kit_a0) * vlow) * 1e12
let kit_leak_a1_pw = -((i(vpwr_kit_a1) + i(vpb_kit_a1)) * vsup + i(vlow_kit_a1) * vlow) * 1e12
print ls_leak_a0_pw ls_leak_a1_pw
print lsen_leak_a0e0_pw lsen_leak_a0e1_pw lsen_leak_a1e0_pw lsen_leak_a1e1_pw
print kit_leak_a0_pw kit_leak_a1_pw

* kept as variables for the transient's plot: thresholds (A's 50% of
* lowvdd; X's 50%, 20%, 80% of vdd), the levels, the load, and the leakage
* of the A arc's two input states (A low, A high; EN = 1), in pW
let a50 = 0.5 * vlow
let v50 = 0.5 * vsup
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup
set a50 = "$&a50"
set v50 = "$&v50"
set v20 = "$&v20"
set v80 = "$&v80"
set vsup = "$&vsup"
set vlow = "$&vlow"
set c8 = "$&c8"
set p_ls_lo = "$&ls_leak_a0_pw"
set p_ls_hi = "$&ls_leak_a1_pw"
set p_lsen_lo = "$&lsen_leak_a0e1_pw"
set p_lsen_hi = "$&lsen_leak_a1e1_pw"
set p_kit_lo = "$&kit_leak_a0_pw"
set p_kit_hi = "$&kit_leak_a1_pw"

* -- one transient for every cell and load ----------------------------------------
* a 3 ps step: every figure within 1.1% of a 1 ps step's (the worst, the
* kit's X fall transition at 2 fF, 16 ps), in 23 s instead of 65 (tried at
* tt_025C_1v80 on the schematics)
tran 3p 11n

* A's 50% crossings: the edges that the delays start from, and the bounds
* of its high state in the energy window 0.5 ns to 11 ns
meas tran t_in_rise when v(in)=$a50 rise=1
meas tran t_in_fall when v(in)=$a50 fall=1
let t_high = t_in_fall - t_in_rise
let t_low = (11e-9 - 0.5e-9) - t_high

* delays, A 50% to X 50%: every cell follows A
meas tran ls_a_rise_c2_s trig v(in) val=$a50 rise=1 targ v(x_ls_c2) val=$v50 rise=1
meas tran ls_a_fall_c2_s trig v(in) val=$a50 fall=1 targ v(x_ls_c2) val=$v50 fall=1
meas tran lsen_a_rise_c2_s trig v(in) val=$a50 rise=1 targ v(x_lsen_c2) val=$v50 rise=1
meas tran lsen_a_fall_c2_s trig v(in) val=$a50 fall=1 targ v(x_lsen_c2) val=$v50 fall=1
meas tran kit_a_rise_c2_s trig v(in) val=$a50 rise=1 targ v(x_kit_c2) val=$v50 rise=1
meas tran kit_a_fall_c2_s trig v(in) val=$a50 fall=1 targ v(x_kit_c2) val=$v50 fall=1
meas tran ls_a_rise_c8_s trig v(in) val=$a50 rise=1 targ v(x_ls_c8) val=$v50 rise=1
meas tran ls_a_fall_c8_s trig v(in) val=$a50 fall=1 targ v(x_ls_c8) val=$v50 fall=1
meas tran lsen_a_rise_c8_s trig v(in) val=$a50 rise=1 targ v(x_lsen_c8) val=$v50 rise=1
meas tran lsen_a_fall_c8_s trig v(in) val=$a50 fall=1 targ v(x_lsen_c8) val=$v50 fall=1
meas tran kit_a_rise_c8_s trig v(in) val=$a50 rise=1 targ v(x_kit_c8) val=$v50 rise=1
meas tran kit_a_fall_c8_s trig v(in) val=$a50 fall=1 targ v(x_kit_c8) val=$v50 fall=1
meas tran ls_a_rise_c30_s trig v(in) val=$a50 rise=1 targ v(x_ls_c30) val=$v50 rise=1
meas tran ls_a_fall_c30_s trig v(in) val=$a50 fall=1 targ v(x_ls_c30) val=$v50 fall=1
meas tran lsen_a_rise_c30_s trig v(in) val=$a50 rise=1 targ v(x_lsen_c30) val=$v50 rise=1
meas tran lsen_a_fall_c30_s trig v(in) val=$a50 fall=1 targ v(x_lsen_c30) val=$v50 fall=1
meas tran kit_a_rise_c30_s trig v(in) val=$a50 rise=1 targ v(x_kit_c30) val=$v50 rise=1
meas tran kit_a_fall_c30_s trig v(in) val=$a50 fall=1 targ v(x_kit_c30) val=$v50 fall=1

* transitions of X, 20-80% of vdd
meas tran ls_a_rise_tr_c2_s trig v(x_ls_c2) val=$v20 rise=1 targ v(x_ls_c2) val=$v80 rise=1
meas tran ls_a_fall_tr_c2_s trig v(x_ls_c2) val=$v80 fall=1 targ v(x_ls_c2) val=$v20 fall=1
meas tran lsen_a_rise_tr_c2_s trig v(x_lsen_c2) val=$v20 rise=1 targ v(x_lsen_c2) val=$v80 rise=1
meas tran lsen_a_fall_tr_c2_s trig v(x_lsen_c2) val=$v80 fall=1 targ v(x_lsen_c2) val=$v20 fall=1
meas tran kit_a_rise_tr_c2_s trig v(x_kit_c2) val=$v20 rise=1 targ v(x_kit_c2) val=$v80 rise=1
meas tran kit_a_fall_tr_c2_s trig v(x_kit_c2) val=$v80 fall=1 targ v(x_kit_c2) val=$v20 fall=1
meas tran ls_a_rise_tr_c8_s trig v(x_ls_c8) val=$v20 rise=1 targ v(x_ls_c8) val=$v80 rise=1
meas tran ls_a_fall_tr_c8_s trig v(x_ls_c8) val=$v80 fall=1 targ v(x_ls_c8) val=$v20 fall=1
meas tran lsen_a_rise_tr_c8_s trig v(x_lsen_c8) val=$v20 rise=1 targ v(x_lsen_c8) val=$v80 rise=1
meas tran lsen_a_fall_tr_c8_s trig v(x_lsen_c8) val=$v80 fall=1 targ v(x_lsen_c8) val=$v20 fall=1
meas tran kit_a_rise_tr_c8_s trig v(x_kit_c8) val=$v20 rise=1 targ v(x_kit_c8) val=$v80 rise=1
meas tran kit_a_fall_tr_c8_s trig v(x_kit_c8) val=$v80 fall=1 targ v(x_kit_c8) val=$v20 fall=1
meas tran ls_a_rise_tr_c30_s trig v(x_ls_c30) val=$v20 rise=1 targ v(x_ls_c30) val=$v80 rise=1
meas tran ls_a_fall_tr_c30_s trig v(x_ls_c30) val=$v80 fall=1 targ v(x_ls_c30) val=$v20 fall=1
meas tran lsen_a_rise_tr_c30_s trig v(x_lsen_c30) val=$v20 rise=1 targ v(x_lsen_c30) val=$v80 rise=1
meas tran lsen_a_fall_tr_c30_s trig v(x_lsen_c30) val=$v80 fall=1 targ v(x_lsen_c30) val=$v20 fall=1
meas tran kit_a_rise_tr_c30_s trig v(x_kit_c30) val=$v20 rise=1 targ v(x_kit_c30) val=$v80 rise=1
meas tran kit_a_fall_tr_c30_s trig v(x_kit_c30) val=$v80 fall=1 targ v(x_kit_c30) val=$v20 fall=1

* input pin capacitance of A (definition above), in fF: the charge into the
* pin over the rising swing, less that over the falling swing (where it
* comes back, negative), over twice the swing, lowvdd.  A 0 V source's
* current is positive into its + node, the input side: into the pin.
meas tran ls_a_qrise integ i(vq_ls) from=0.5n to=6n
meas tran ls_a_qfall integ i(vq_ls) from=6n to=11n
let ls_a_pin_ff = ((ls_a_qrise) - (ls_a_qfall)) / (2 * $vlow) * 1e15
meas tran lsen_a_qrise integ i(vq_lsen) from=0.5n to=6n
meas tran lsen_a_qfall integ i(vq_lsen) from=6n to=11n
let lsen_a_pin_ff = ((lsen_a_qrise) - (lsen_a_qfall)) / (2 * $vlow) * 1e15
meas tran kit_a_qrise integ i(vq_kit) from=0.5n to=6n
meas tran kit_a_qfall integ i(vq_kit) from=6n to=11n
let kit_a_pin_ff = ((kit_a_qrise) - (kit_a_qfall)) / (2 * $vlow) * 1e15

* charge delivered by VPWR, VPB and LOWVDD over the window (minus the
* integral of the current into their + nodes)
meas tran ls_qpwr integ i(vpwr_ls) from=0.5n to=11n
meas tran ls_qpb integ i(vpb_ls) from=0.5n to=11n
meas tran ls_qlow integ i(vlow_ls) from=0.5n to=11n
meas tran lsen_qpwr integ i(vpwr_lsen) from=0.5n to=11n
meas tran lsen_qpb integ i(vpb_lsen) from=0.5n to=11n
meas tran lsen_qlow integ i(vlow_lsen) from=0.5n to=11n
meas tran kit_qpwr integ i(vpwr_kit) from=0.5n to=11n
meas tran kit_qpb integ i(vpb_kit) from=0.5n to=11n
meas tran kit_qlow integ i(vlow_kit) from=0.5n to=11n

* energy per cycle at c8 (definition above), in fJ: the supplies' energy,
* less C vdd^2, less each state's leakage (pW) times its time in the window
let ls_a_cycle_c8_fj = (-(ls_qpwr + ls_qpb) * $vsup - ls_qlow * $vlow - $c8 * $vsup^2 - ($p_ls_lo * t_low + $p_ls_hi * t_high) * 1e-12) * 1e15
let lsen_a_cycle_c8_fj = (-(lsen_qpwr + lsen_qpb) * $vsup - lsen_qlow * $vlow - $c8 * $vsup^2 - ($p_lsen_lo * t_low + $p_lsen_hi * t_high) * 1e-12) * 1e15
let kit_a_cycle_c8_fj = (-(kit_qpwr + kit_qpb) * $vsup - kit_qlow * $vlow - $c8 * $vsup^2 - ($p_kit_lo * t_low + $p_kit_hi * t_high) * 1e-12) * 1e15

* delays and transitions in ps
let ls_a_rise_c2_ps = ls_a_rise_c2_s * 1e12
let ls_a_fall_c2_ps = ls_a_fall_c2_s * 1e12
let ls_a_rise_tr_c2_ps = ls_a_rise_tr_c2_s * 1e12
let ls_a_fall_tr_c2_ps = ls_a_fall_tr_c2_s * 1e12
let lsen_a_rise_c2_ps = lsen_a_rise_c2_s * 1e12
let lsen_a_fall_c2_ps = lsen_a_fall_c2_s * 1e12
let lsen_a_rise_tr_c2_ps = lsen_a_rise_tr_c2_s * 1e12
let lsen_a_fall_tr_c2_ps = lsen_a_fall_tr_c2_s * 1e12
let kit_a_rise_c2_ps = kit_a_rise_c2_s * 1e12
let kit_a_fall_c2_ps = kit_a_fall_c2_s * 1e12
let kit_a_rise_tr_c2_ps = kit_a_rise_tr_c2_s * 1e12
let kit_a_fall_tr_c2_ps = kit_a_fall_tr_c2_s * 1e12
let ls_a_rise_c8_ps = ls_a_rise_c8_s * 1e12
let ls_a_fall_c8_ps = ls_a_fall_c8_s * 1e12
let ls_a_rise_tr_c8_ps = ls_a_rise_tr_c8_s * 1e12
let ls_a_fall_tr_c8_ps = ls_a_fall_tr_c8_s * 1e12
let lsen_a_rise_c8_ps = lsen_a_rise_c8_s * 1e12
let lsen_a_fall_c8_ps = lsen_a_fall_c8_s * 1e12
let lsen_a_rise_tr_c8_ps = lsen_a_rise_tr_c8_s * 1e12
let lsen_a_fall_tr_c8_ps = lsen_a_fall_tr_c8_s * 1e12
let kit_a_rise_c8_ps = kit_a_rise_c8_s * 1e12
let kit_a_fall_c8_ps = kit_a_fall_c8_s * 1e12
let kit_a_rise_tr_c8_ps = kit_a_rise_tr_c8_s * 1e12
let kit_a_fall_tr_c8_ps = kit_a_fall_tr_c8_s * 1e12
let ls_a_rise_c30_ps = ls_a_rise_c30_s * 1e12
let ls_a_fall_c30_ps = ls_a_fall_c30_s * 1e12
let ls_a_rise_tr_c30_ps = ls_a_rise_tr_c30_s * 1e12
let ls_a_fall_tr_c30_ps = ls_a_fall_tr_c30_s * 1e12
let lsen_a_rise_c30_ps = lsen_a_rise_c30_s * 1e12
let lsen_a_fall_c30_ps = lsen_a_fall_c30_s * 1e12
let lsen_a_rise_tr_c30_ps = lsen_a_rise_tr_c30_s * 1e12
let lsen_a_fall_tr_c30_ps = lsen_a_fall_tr_c30_s * 1e12
let kit_a_rise_c30_ps = kit_a_rise_c30_s * 1e12
let kit_a_fall_c30_ps = kit_a_fall_c30_s * 1e12
let kit_a_rise_tr_c30_ps = kit_a_rise_tr_c30_s * 1e12
let kit_a_fall_tr_c30_ps = kit_a_fall_tr_c30_s * 1e12

print ls_a_rise_c2_ps ls_a_fall_c2_ps ls_a_rise_tr_c2_ps ls_a_fall_tr_c2_ps
print lsen_a_rise_c2_ps lsen_a_fall_c2_ps lsen_a_rise_tr_c2_ps lsen_a_fall_tr_c2_ps
print kit_a_rise_c2_ps kit_a_fall_c2_ps kit_a_rise_tr_c2_ps kit_a_fall_tr_c2_ps
print ls_a_rise_c8_ps ls_a_fall_c8_ps ls_a_rise_tr_c8_ps ls_a_fall_tr_c8_ps
print lsen_a_rise_c8_ps lsen_a_fall_c8_ps lsen_a_rise_tr_c8_ps lsen_a_fall_tr_c8_ps
print kit_a_rise_c8_ps kit_a_fall_c8_ps kit_a_rise_tr_c8_ps kit_a_fall_tr_c8_ps
print ls_a_rise_c30_ps ls_a_fall_c30_ps ls_a_rise_tr_c30_ps ls_a_fall_tr_c30_ps
print lsen_a_rise_c30_ps lsen_a_fall_c30_ps lsen_a_rise_tr_c30_ps lsen_a_fall_tr_c30_ps
print kit_a_rise_c30_ps kit_a_fall_c30_ps kit_a_rise_tr_c30_ps kit_a_fall_tr_c30_ps
print ls_a_pin_ff lsen_a_pin_ff kit_a_pin_ff
print ls_a_cycle_c8_fj lsen_a_cycle_c8_fj kit_a_cycle_c8_fj
.endc
.end
