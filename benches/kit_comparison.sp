* kit_comparison: each clamp beside its nearest kit cell at the kit's reference point
* Architecture, section 9 (Comparison with the kit): our cell and the kit's
* nearest cell in one deck, on equal terms (signoff supplies the extracted
* netlists of both), at each corner.  The ratios ours/kit's are the report's
* (python -m nodomainleak.report.kitcompare), not this deck's.
*
* Cells and prefixes: lo = ndl__clamplo_1 (X = A & !SLEEP), kit0 =
* sky130_fd_sc_hd__lpflow_inputiso0p_1 (X = A & !SLEEP), hi = ndl__clamphi_1
* (X = A | SLEEP), kit1 = sky130_fd_sc_hd__lpflow_inputiso1p_1 (X = A | SLEEP).
*
* Reference point: the middle table point (index_1[3], index_2[3]) of the kit
* cell's tt_025C_1v80 Liberty: input slew 0.1224745 ns (20-80%; a straight
* ramp of slew/0.6 0-100%), load 0.0092028 pF for inputiso0p_1 (lo, kit0) and
* 0.0090776 pF for inputiso1p_1 (hi, kit1).  The same slew and loads are used
* at both corners: the kit's ss_100C_1v60 tables have another middle point
* (slew 0.223607 ns; load 0.0134753 pF for inputiso0p_1, 0.0132757 pF for
* inputiso1p_1), and one point at both corners keeps the corners comparable.
* Thresholds as the kit's Liberty header: delay input 50% to output 50%,
* transition 20-80% of vdd.
*
* Printed, for each PREFIX:
*   PREFIX_ARC_EDGE_ps      delay, ARC = a (A -> X, SLEEP = 0) or sleep
*                           (SLEEP -> X, A at the level that lets X follow:
*                           1 for lo and kit0, 0 for hi and kit1), EDGE = X's
*                           edge (rise, fall)
*   PREFIX_ARC_EDGE_tr_ps   X's transition on that edge, 20-80%
*   PREFIX_ARC_cycle_fj     energy per cycle of the arc (below)
*   PREFIX_leak_aXsY_pw     leakage by .op with A = X, SLEEP = Y: vdd times
*                           the current drawn from VPWR and VPB together
*
* Energy per cycle of an arc: the energy VPWR and VPB give to the arc's
* instance over one full input cycle (the input rising at 1 ns and falling
* at 6 ns, integrated from 0.5 ns to 11 ns, where X has long settled), less
* the load's C vdd^2 (what the supplies give the load in a cycle: X rises
* and falls once), less leakage: each input state's .op leakage of the same
* cell times the time the input spends in that state in the window (split at
* the input's 50% crossings).  The input's own source gives no energy to the
* supplies' count.  Leakage (pW x ns) is six orders below the rest; it is
* taken out so that the figure is the switching energy alone.
*
* Every instance has its own VPWR and VPB sources, so a source's current is
* that one instance's; VPB's current is counted with VPWR's (in a row the tap
* cells tie VPB to VPWR).  One transient instance per cell and arc, so edges
* do not interfere; the leakage instances are unloaded and see no edge.
* Inputs are shared ideal sources: the models have no gate current
* (igcmod = igbmod = 0), so no instance feeds another through them.

.param slew=0.1224745n
.param tr='slew/0.6'
* the kit cells' tt middle loads (above), used at both corners
.param cl0=9.2028f
.param cl1=9.0776f

* references read by .control, which sees no .param: the supply level, and
* each load in fF
VREF vref 0 {vdd}
VCL0 cl0_ff 0 {cl0*1e15}
VCL1 cl1_ff 0 {cl1*1e15}

VGND VGND 0 0
VVNB VNB 0 0
VL0 l0 0 0
VL1 l1 0 {vdd}
* one input cycle: rise from 1 ns, fall from 6 ns
VIN in 0 PWL(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0)

* -- transient instances: A arc (SLEEP = 0) and SLEEP arc ------------------
* ndl__clamplo_1: SLEEP arc with A = 1 (X falls as SLEEP rises)
VPWR_LO_A pwr_lo_a 0 {vdd}
VPB_LO_A pb_lo_a 0 {vdd}
XLO_A in l0 VGND VNB pb_lo_a pwr_lo_a x_lo_a ndl__clamplo_1
CL_LO_A x_lo_a 0 {cl0}
VPWR_LO_S pwr_lo_s 0 {vdd}
VPB_LO_S pb_lo_s 0 {vdd}
XLO_S l1 in VGND VNB pb_lo_s pwr_lo_s x_lo_s ndl__clamplo_1
CL_LO_S x_lo_s 0 {cl0}

* sky130_fd_sc_hd__lpflow_inputiso0p_1: as lo
VPWR_KIT0_A pwr_kit0_a 0 {vdd}
VPB_KIT0_A pb_kit0_a 0 {vdd}
XKIT0_A in l0 VGND VNB pb_kit0_a pwr_kit0_a x_kit0_a sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_A x_kit0_a 0 {cl0}
VPWR_KIT0_S pwr_kit0_s 0 {vdd}
VPB_KIT0_S pb_kit0_s 0 {vdd}
XKIT0_S l1 in VGND VNB pb_kit0_s pwr_kit0_s x_kit0_s sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_S x_kit0_s 0 {cl0}

* ndl__clamphi_1: SLEEP arc with A = 0 (X rises as SLEEP rises)
VPWR_HI_A pwr_hi_a 0 {vdd}
VPB_HI_A pb_hi_a 0 {vdd}
XHI_A in l0 VGND VNB pb_hi_a pwr_hi_a x_hi_a ndl__clamphi_1
CL_HI_A x_hi_a 0 {cl1}
VPWR_HI_S pwr_hi_s 0 {vdd}
VPB_HI_S pb_hi_s 0 {vdd}
XHI_S l0 in VGND VNB pb_hi_s pwr_hi_s x_hi_s ndl__clamphi_1
CL_HI_S x_hi_s 0 {cl1}

* sky130_fd_sc_hd__lpflow_inputiso1p_1: as hi
VPWR_KIT1_A pwr_kit1_a 0 {vdd}
VPB_KIT1_A pb_kit1_a 0 {vdd}
XKIT1_A in l0 VGND VNB pb_kit1_a pwr_kit1_a x_kit1_a sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_A x_kit1_a 0 {cl1}
VPWR_KIT1_S pwr_kit1_s 0 {vdd}
VPB_KIT1_S pb_kit1_s 0 {vdd}
XKIT1_S l0 in VGND VNB pb_kit1_s pwr_kit1_s x_kit1_s sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_S x_kit1_s 0 {cl1}

* -- leakage instances: every input state, A = l0|l1, SLEEP = l0|l1 -----------
VPWR_LO_A0S0 pwr_lo_a0s0 0 {vdd}
VPB_LO_A0S0 pb_lo_a0s0 0 {vdd}
XLO_A0S0 l0 l0 VGND VNB pb_lo_a0s0 pwr_lo_a0s0 x_lo_a0s0 ndl__clamplo_1
VPWR_LO_A0S1 pwr_lo_a0s1 0 {vdd}
VPB_LO_A0S1 pb_lo_a0s1 0 {vdd}
XLO_A0S1 l0 l1 VGND VNB pb_lo_a0s1 pwr_lo_a0s1 x_lo_a0s1 ndl__clamplo_1
VPWR_LO_A1S0 pwr_lo_a1s0 0 {vdd}
VPB_LO_A1S0 pb_lo_a1s0 0 {vdd}
XLO_A1S0 l1 l0 VGND VNB pb_lo_a1s0 pwr_lo_a1s0 x_lo_a1s0 ndl__clamplo_1
VPWR_LO_A1S1 pwr_lo_a1s1 0 {vdd}
VPB_LO_A1S1 pb_lo_a1s1 0 {vdd}
XLO_A1S1 l1 l1 VGND VNB pb_lo_a1s1 pwr_lo_a1s1 x_lo_a1s1 ndl__clamplo_1

VPWR_KIT0_A0S0 pwr_kit0_a0s0 0 {vdd}
VPB_KIT0_A0S0 pb_kit0_a0s0 0 {vdd}
XKIT0_A0S0 l0 l0 VGND VNB pb_kit0_a0s0 pwr_kit0_a0s0 x_kit0_a0s0 sky130_fd_sc_hd__lpflow_inputiso0p_1
VPWR_KIT0_A0S1 pwr_kit0_a0s1 0 {vdd}
VPB_KIT0_A0S1 pb_kit0_a0s1 0 {vdd}
XKIT0_A0S1 l0 l1 VGND VNB pb_kit0_a0s1 pwr_kit0_a0s1 x_kit0_a0s1 sky130_fd_sc_hd__lpflow_inputiso0p_1
VPWR_KIT0_A1S0 pwr_kit0_a1s0 0 {vdd}
VPB_KIT0_A1S0 pb_kit0_a1s0 0 {vdd}
XKIT0_A1S0 l1 l0 VGND VNB pb_kit0_a1s0 pwr_kit0_a1s0 x_kit0_a1s0 sky130_fd_sc_hd__lpflow_inputiso0p_1
VPWR_KIT0_A1S1 pwr_kit0_a1s1 0 {vdd}
VPB_KIT0_A1S1 pb_kit0_a1s1 0 {vdd}
XKIT0_A1S1 l1 l1 VGND VNB pb_kit0_a1s1 pwr_kit0_a1s1 x_kit0_a1s1 sky130_fd_sc_hd__lpflow_inputiso0p_1

VPWR_HI_A0S0 pwr_hi_a0s0 0 {vdd}
VPB_HI_A0S0 pb_hi_a0s0 0 {vdd}
XHI_A0S0 l0 l0 VGND VNB pb_hi_a0s0 pwr_hi_a0s0 x_hi_a0s0 ndl__clamphi_1
VPWR_HI_A0S1 pwr_hi_a0s1 0 {vdd}
VPB_HI_A0S1 pb_hi_a0s1 0 {vdd}
XHI_A0S1 l0 l1 VGND VNB pb_hi_a0s1 pwr_hi_a0s1 x_hi_a0s1 ndl__clamphi_1
VPWR_HI_A1S0 pwr_hi_a1s0 0 {vdd}
VPB_HI_A1S0 pb_hi_a1s0 0 {vdd}
XHI_A1S0 l1 l0 VGND VNB pb_hi_a1s0 pwr_hi_a1s0 x_hi_a1s0 ndl__clamphi_1
VPWR_HI_A1S1 pwr_hi_a1s1 0 {vdd}
VPB_HI_A1S1 pb_hi_a1s1 0 {vdd}
XHI_A1S1 l1 l1 VGND VNB pb_hi_a1s1 pwr_hi_a1s1 x_hi_a1s1 ndl__clamphi_1

VPWR_KIT1_A0S0 pwr_kit1_a0s0 0 {vdd}
VPB_KIT1_A0S0 pb_kit1_a0s0 0 {vdd}
XKIT1_A0S0 l0 l0 VGND VNB pb_kit1_a0s0 pwr_kit1_a0s0 x_kit1_a0s0 sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_A0S1 pwr_kit1_a0s1 0 {vdd}
VPB_KIT1_A0S1 pb_kit1_a0s1 0 {vdd}
XKIT1_A0S1 l0 l1 VGND VNB pb_kit1_a0s1 pwr_kit1_a0s1 x_kit1_a0s1 sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_A1S0 pwr_kit1_a1s0 0 {vdd}
VPB_KIT1_A1S0 pb_kit1_a1s0 0 {vdd}
XKIT1_A1S0 l1 l0 VGND VNB pb_kit1_a1s0 pwr_kit1_a1s0 x_kit1_a1s0 sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_A1S1 pwr_kit1_a1s1 0 {vdd}
VPB_KIT1_A1S1 pb_kit1_a1s1 0 {vdd}
XKIT1_A1S1 l1 l1 VGND VNB pb_kit1_a1s1 pwr_kit1_a1s1 x_kit1_a1s1 sky130_fd_sc_hd__lpflow_inputiso1p_1

.control
* -- leakage, by .op -----------------------------------------------------------
op
* the supply level and loads of this corner, read from the operating point
* (the deck's .params are no vectors in .control)
let vsup = v(vref)
let cl0 = v(cl0_ff) * 1e-15
let cl1 = v(cl1_ff) * 1e-15
* vdd times the current delivered by VPWR and VPB (a source's current is
* positive into its + node, so what it delivers is minus that), in pW
let lo_leak_a0s0_pw = -(i(vpwr_lo_a0s0) + i(vpb_lo_a0s0)) * vsup * 1e12
let lo_leak_a0s1_pw = -(i(vpwr_lo_a0s1) + i(vpb_lo_a0s1)) * vsup * 1e12
let lo_leak_a1s0_pw = -(i(vpwr_lo_a1s0) + i(vpb_lo_a1s0)) * vsup * 1e12
let lo_leak_a1s1_pw = -(i(vpwr_lo_a1s1) + i(vpb_lo_a1s1)) * vsup * 1e12
let kit0_leak_a0s0_pw = -(i(vpwr_kit0_a0s0) + i(vpb_kit0_a0s0)) * vsup * 1e12
let kit0_leak_a0s1_pw = -(i(vpwr_kit0_a0s1) + i(vpb_kit0_a0s1)) * vsup * 1e12
let kit0_leak_a1s0_pw = -(i(vpwr_kit0_a1s0) + i(vpb_kit0_a1s0)) * vsup * 1e12
let kit0_leak_a1s1_pw = -(i(vpwr_kit0_a1s1) + i(vpb_kit0_a1s1)) * vsup * 1e12
let hi_leak_a0s0_pw = -(i(vpwr_hi_a0s0) + i(vpb_hi_a0s0)) * vsup * 1e12
let hi_leak_a0s1_pw = -(i(vpwr_hi_a0s1) + i(vpb_hi_a0s1)) * vsup * 1e12
let hi_leak_a1s0_pw = -(i(vpwr_hi_a1s0) + i(vpb_hi_a1s0)) * vsup * 1e12
let hi_leak_a1s1_pw = -(i(vpwr_hi_a1s1) + i(vpb_hi_a1s1)) * vsup * 1e12
let kit1_leak_a0s0_pw = -(i(vpwr_kit1_a0s0) + i(vpb_kit1_a0s0)) * vsup * 1e12
let kit1_leak_a0s1_pw = -(i(vpwr_kit1_a0s1) + i(vpb_kit1_a0s1)) * vsup * 1e12
let kit1_leak_a1s0_pw = -(i(vpwr_kit1_a1s0) + i(vpb_kit1_a1s0)) * vsup * 1e12
let kit1_leak_a1s1_pw = -(i(vpwr_kit1_a1s1) + i(vpb_kit1_a1s1)) * vsup * 1e12
print lo_leak_a0s0_pw lo_leak_a0s1_pw lo_leak_a1s0_pw lo_leak_a1s1_pw
print kit0_leak_a0s0_pw kit0_leak_a0s1_pw kit0_leak_a1s0_pw kit0_leak_a1s1_pw
print hi_leak_a0s0_pw hi_leak_a0s1_pw hi_leak_a1s0_pw hi_leak_a1s1_pw
print kit1_leak_a0s0_pw kit1_leak_a0s1_pw kit1_leak_a1s0_pw kit1_leak_a1s1_pw

* kept as variables for the transient's plot: thresholds (50%, 20%, 80% of
* vdd), vdd, the loads, and the leakage of each arc's two input states (the
* state before the input rises, the state while it is high), in W
let v50 = 0.5 * vsup
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup
set v50 = "$&v50"
set v20 = "$&v20"
set v80 = "$&v80"
set vsup = "$&vsup"
set cl0 = "$&cl0"
set cl1 = "$&cl1"
* A arc: A = 0 -> 1, SLEEP = 0
set p_lo_a_lo = "$&lo_leak_a0s0_pw"
set p_lo_a_hi = "$&lo_leak_a1s0_pw"
set p_kit0_a_lo = "$&kit0_leak_a0s0_pw"
set p_kit0_a_hi = "$&kit0_leak_a1s0_pw"
set p_hi_a_lo = "$&hi_leak_a0s0_pw"
set p_hi_a_hi = "$&hi_leak_a1s0_pw"
set p_kit1_a_lo = "$&kit1_leak_a0s0_pw"
set p_kit1_a_hi = "$&kit1_leak_a1s0_pw"
* SLEEP arc: SLEEP = 0 -> 1, A = 1 for lo and kit0, A = 0 for hi and kit1
set p_lo_s_lo = "$&lo_leak_a1s0_pw"
set p_lo_s_hi = "$&lo_leak_a1s1_pw"
set p_kit0_s_lo = "$&kit0_leak_a1s0_pw"
set p_kit0_s_hi = "$&kit0_leak_a1s1_pw"
set p_hi_s_lo = "$&hi_leak_a0s0_pw"
set p_hi_s_hi = "$&hi_leak_a0s1_pw"
set p_kit1_s_lo = "$&kit1_leak_a0s0_pw"
set p_kit1_s_hi = "$&kit1_leak_a0s1_pw"

* -- one transient for every arc ------------------------------------------------
* a 5 ps step: every delay, transition and energy within 0.4% of a 1 ps
* step's, in 18 s instead of 45 (tried at tt_025C_1v80 on the schematics)
tran 5p 11n

* the input's 50% crossings: the edges that the delays start from, and the
* bounds of its high state in the energy window 0.5 ns to 11 ns
meas tran t_in_rise when v(in)=$v50 rise=1
meas tran t_in_fall when v(in)=$v50 fall=1
let t_high = t_in_fall - t_in_rise
let t_low = (11e-9 - 0.5e-9) - t_high

* delays, input 50% to X 50%: A arc and hi/kit1's SLEEP arc follow the
* input; lo/kit0's SLEEP arc inverts it
meas tran lo_a_rise_s trig v(in) val=$v50 rise=1 targ v(x_lo_a) val=$v50 rise=1
meas tran lo_a_fall_s trig v(in) val=$v50 fall=1 targ v(x_lo_a) val=$v50 fall=1
meas tran lo_sleep_fall_s trig v(in) val=$v50 rise=1 targ v(x_lo_s) val=$v50 fall=1
meas tran lo_sleep_rise_s trig v(in) val=$v50 fall=1 targ v(x_lo_s) val=$v50 rise=1
meas tran kit0_a_rise_s trig v(in) val=$v50 rise=1 targ v(x_kit0_a) val=$v50 rise=1
meas tran kit0_a_fall_s trig v(in) val=$v50 fall=1 targ v(x_kit0_a) val=$v50 fall=1
meas tran kit0_sleep_fall_s trig v(in) val=$v50 rise=1 targ v(x_kit0_s) val=$v50 fall=1
meas tran kit0_sleep_rise_s trig v(in) val=$v50 fall=1 targ v(x_kit0_s) val=$v50 rise=1
meas tran hi_a_rise_s trig v(in) val=$v50 rise=1 targ v(x_hi_a) val=$v50 rise=1
meas tran hi_a_fall_s trig v(in) val=$v50 fall=1 targ v(x_hi_a) val=$v50 fall=1
meas tran hi_sleep_rise_s trig v(in) val=$v50 rise=1 targ v(x_hi_s) val=$v50 rise=1
meas tran hi_sleep_fall_s trig v(in) val=$v50 fall=1 targ v(x_hi_s) val=$v50 fall=1
meas tran kit1_a_rise_s trig v(in) val=$v50 rise=1 targ v(x_kit1_a) val=$v50 rise=1
meas tran kit1_a_fall_s trig v(in) val=$v50 fall=1 targ v(x_kit1_a) val=$v50 fall=1
meas tran kit1_sleep_rise_s trig v(in) val=$v50 rise=1 targ v(x_kit1_s) val=$v50 rise=1
meas tran kit1_sleep_fall_s trig v(in) val=$v50 fall=1 targ v(x_kit1_s) val=$v50 fall=1

* transitions of X, 20-80%
meas tran lo_a_rise_tr_s trig v(x_lo_a) val=$v20 rise=1 targ v(x_lo_a) val=$v80 rise=1
meas tran lo_a_fall_tr_s trig v(x_lo_a) val=$v80 fall=1 targ v(x_lo_a) val=$v20 fall=1
meas tran lo_sleep_rise_tr_s trig v(x_lo_s) val=$v20 rise=1 targ v(x_lo_s) val=$v80 rise=1
meas tran lo_sleep_fall_tr_s trig v(x_lo_s) val=$v80 fall=1 targ v(x_lo_s) val=$v20 fall=1
meas tran kit0_a_rise_tr_s trig v(x_kit0_a) val=$v20 rise=1 targ v(x_kit0_a) val=$v80 rise=1
meas tran kit0_a_fall_tr_s trig v(x_kit0_a) val=$v80 fall=1 targ v(x_kit0_a) val=$v20 fall=1
meas tran kit0_sleep_rise_tr_s trig v(x_kit0_s) val=$v20 rise=1 targ v(x_kit0_s) val=$v80 rise=1
meas tran kit0_sleep_fall_tr_s trig v(x_kit0_s) val=$v80 fall=1 targ v(x_kit0_s) val=$v20 fall=1
meas tran hi_a_rise_tr_s trig v(x_hi_a) val=$v20 rise=1 targ v(x_hi_a) val=$v80 rise=1
meas tran hi_a_fall_tr_s trig v(x_hi_a) val=$v80 fall=1 targ v(x_hi_a) val=$v20 fall=1
meas tran hi_sleep_rise_tr_s trig v(x_hi_s) val=$v20 rise=1 targ v(x_hi_s) val=$v80 rise=1
meas tran hi_sleep_fall_tr_s trig v(x_hi_s) val=$v80 fall=1 targ v(x_hi_s) val=$v20 fall=1
meas tran kit1_a_rise_tr_s trig v(x_kit1_a) val=$v20 rise=1 targ v(x_kit1_a) val=$v80 rise=1
meas tran kit1_a_fall_tr_s trig v(x_kit1_a) val=$v80 fall=1 targ v(x_kit1_a) val=$v20 fall=1
meas tran kit1_sleep_rise_tr_s trig v(x_kit1_s) val=$v20 rise=1 targ v(x_kit1_s) val=$v80 rise=1
meas tran kit1_sleep_fall_tr_s trig v(x_kit1_s) val=$v80 fall=1 targ v(x_kit1_s) val=$v20 fall=1

* charge delivered by VPWR and VPB over the window (minus the integral of
* the current into their + nodes)
meas tran lo_a_qpwr integ i(vpwr_lo_a) from=0.5n to=11n
meas tran lo_a_qpb integ i(vpb_lo_a) from=0.5n to=11n
meas tran lo_s_qpwr integ i(vpwr_lo_s) from=0.5n to=11n
meas tran lo_s_qpb integ i(vpb_lo_s) from=0.5n to=11n
meas tran kit0_a_qpwr integ i(vpwr_kit0_a) from=0.5n to=11n
meas tran kit0_a_qpb integ i(vpb_kit0_a) from=0.5n to=11n
meas tran kit0_s_qpwr integ i(vpwr_kit0_s) from=0.5n to=11n
meas tran kit0_s_qpb integ i(vpb_kit0_s) from=0.5n to=11n
meas tran hi_a_qpwr integ i(vpwr_hi_a) from=0.5n to=11n
meas tran hi_a_qpb integ i(vpb_hi_a) from=0.5n to=11n
meas tran hi_s_qpwr integ i(vpwr_hi_s) from=0.5n to=11n
meas tran hi_s_qpb integ i(vpb_hi_s) from=0.5n to=11n
meas tran kit1_a_qpwr integ i(vpwr_kit1_a) from=0.5n to=11n
meas tran kit1_a_qpb integ i(vpb_kit1_a) from=0.5n to=11n
meas tran kit1_s_qpwr integ i(vpwr_kit1_s) from=0.5n to=11n
meas tran kit1_s_qpb integ i(vpb_kit1_s) from=0.5n to=11n

* energy per cycle (definition above), in fJ: vdd x charge, less C vdd^2,
* less each state's leakage (pW) times its time in the window
let lo_a_cycle_fj = (-(lo_a_qpwr + lo_a_qpb) * $vsup - $cl0 * $vsup^2 - ($p_lo_a_lo * t_low + $p_lo_a_hi * t_high) * 1e-12) * 1e15
let lo_sleep_cycle_fj = (-(lo_s_qpwr + lo_s_qpb) * $vsup - $cl0 * $vsup^2 - ($p_lo_s_lo * t_low + $p_lo_s_hi * t_high) * 1e-12) * 1e15
let kit0_a_cycle_fj = (-(kit0_a_qpwr + kit0_a_qpb) * $vsup - $cl0 * $vsup^2 - ($p_kit0_a_lo * t_low + $p_kit0_a_hi * t_high) * 1e-12) * 1e15
let kit0_sleep_cycle_fj = (-(kit0_s_qpwr + kit0_s_qpb) * $vsup - $cl0 * $vsup^2 - ($p_kit0_s_lo * t_low + $p_kit0_s_hi * t_high) * 1e-12) * 1e15
let hi_a_cycle_fj = (-(hi_a_qpwr + hi_a_qpb) * $vsup - $cl1 * $vsup^2 - ($p_hi_a_lo * t_low + $p_hi_a_hi * t_high) * 1e-12) * 1e15
let hi_sleep_cycle_fj = (-(hi_s_qpwr + hi_s_qpb) * $vsup - $cl1 * $vsup^2 - ($p_hi_s_lo * t_low + $p_hi_s_hi * t_high) * 1e-12) * 1e15
let kit1_a_cycle_fj = (-(kit1_a_qpwr + kit1_a_qpb) * $vsup - $cl1 * $vsup^2 - ($p_kit1_a_lo * t_low + $p_kit1_a_hi * t_high) * 1e-12) * 1e15
let kit1_sleep_cycle_fj = (-(kit1_s_qpwr + kit1_s_qpb) * $vsup - $cl1 * $vsup^2 - ($p_kit1_s_lo * t_low + $p_kit1_s_hi * t_high) * 1e-12) * 1e15

* delays and transitions in ps
let lo_a_rise_ps = lo_a_rise_s * 1e12
let lo_a_fall_ps = lo_a_fall_s * 1e12
let lo_sleep_rise_ps = lo_sleep_rise_s * 1e12
let lo_sleep_fall_ps = lo_sleep_fall_s * 1e12
let kit0_a_rise_ps = kit0_a_rise_s * 1e12
let kit0_a_fall_ps = kit0_a_fall_s * 1e12
let kit0_sleep_rise_ps = kit0_sleep_rise_s * 1e12
let kit0_sleep_fall_ps = kit0_sleep_fall_s * 1e12
let hi_a_rise_ps = hi_a_rise_s * 1e12
let hi_a_fall_ps = hi_a_fall_s * 1e12
let hi_sleep_rise_ps = hi_sleep_rise_s * 1e12
let hi_sleep_fall_ps = hi_sleep_fall_s * 1e12
let kit1_a_rise_ps = kit1_a_rise_s * 1e12
let kit1_a_fall_ps = kit1_a_fall_s * 1e12
let kit1_sleep_rise_ps = kit1_sleep_rise_s * 1e12
let kit1_sleep_fall_ps = kit1_sleep_fall_s * 1e12
let lo_a_rise_tr_ps = lo_a_rise_tr_s * 1e12
let lo_a_fall_tr_ps = lo_a_fall_tr_s * 1e12
let lo_sleep_rise_tr_ps = lo_sleep_rise_tr_s * 1e12
let lo_sleep_fall_tr_ps = lo_sleep_fall_tr_s * 1e12
let kit0_a_rise_tr_ps = kit0_a_rise_tr_s * 1e12
let kit0_a_fall_tr_ps = kit0_a_fall_tr_s * 1e12
let kit0_sleep_rise_tr_ps = kit0_sleep_rise_tr_s * 1e12
let kit0_sleep_fall_tr_ps = kit0_sleep_fall_tr_s * 1e12
let hi_a_rise_tr_ps = hi_a_rise_tr_s * 1e12
let hi_a_fall_tr_ps = hi_a_fall_tr_s * 1e12
let hi_sleep_rise_tr_ps = hi_sleep_rise_tr_s * 1e12
let hi_sleep_fall_tr_ps = hi_sleep_fall_tr_s * 1e12
let kit1_a_rise_tr_ps = kit1_a_rise_tr_s * 1e12
let kit1_a_fall_tr_ps = kit1_a_fall_tr_s * 1e12
let kit1_sleep_rise_tr_ps = kit1_sleep_rise_tr_s * 1e12
let kit1_sleep_fall_tr_ps = kit1_sleep_fall_tr_s * 1e12

print lo_a_rise_ps lo_a_fall_ps lo_sleep_rise_ps lo_sleep_fall_ps
print kit0_a_rise_ps kit0_a_fall_ps kit0_sleep_rise_ps kit0_sleep_fall_ps
print hi_a_rise_ps hi_a_fall_ps hi_sleep_rise_ps hi_sleep_fall_ps
print kit1_a_rise_ps kit1_a_fall_ps kit1_sleep_rise_ps kit1_sleep_fall_ps
print lo_a_rise_tr_ps lo_a_fall_tr_ps lo_sleep_rise_tr_ps lo_sleep_fall_tr_ps
print kit0_a_rise_tr_ps kit0_a_fall_tr_ps kit0_sleep_rise_tr_ps kit0_sleep_fall_tr_ps
print hi_a_rise_tr_ps hi_a_fall_tr_ps hi_sleep_rise_tr_ps hi_sleep_fall_tr_ps
print kit1_a_rise_tr_ps kit1_a_fall_tr_ps kit1_sleep_rise_tr_ps kit1_sleep_fall_tr_ps
print lo_a_cycle_fj lo_sleep_cycle_fj kit0_a_cycle_fj kit0_sleep_cycle_fj
print hi_a_cycle_fj hi_sleep_cycle_fj kit1_a_cycle_fj kit1_sleep_cycle_fj
.endc
.end
