* kit_comparison: each clamp beside its nearest kit cell at three loads
* Architecture, section 9 (Comparison with the kit): our cell and the kit's
* nearest cell in one deck, on equal terms (signoff supplies the extracted
* netlists of both), at each corner.  The ratios ours/kit's and the targets
* are the report's (python -m nodomainleak.report.kitcompare), not this
* deck's.
*
* Cells and prefixes: lo = ndl__clamplo_1 (X = A & !SLEEP), kit0 =
* sky130_fd_sc_hd__lpflow_inputiso0p_1 (X = A & !SLEEP), hi = ndl__clamphi_1
* (X = A | SLEEP), kit1 = sky130_fd_sc_hd__lpflow_inputiso1p_1 (X = A | SLEEP).
*
* Input slew: the middle index_1 of the kit cells' tt_025C_1v80 Liberty,
* 0.1224745 ns (20-80%; a straight ramp of slew/0.6 0-100%), at both
* corners.  Loads, at both corners:
*   c2    2 fF
*   c9    the kit cell's middle index_2 at tt_025C_1v80: 9.2028 fF beside
*         inputiso0p_1 (lo, kit0), 9.0776 fF beside inputiso1p_1 (hi, kit1)
*   c30   30 fF
* The kit's ss_100C_1v60 tables have another middle point (slew 0.223607
* ns; load 13.4753 fF for inputiso0p_1, 13.2757 fF for inputiso1p_1); one
* set of points at both corners keeps the corners comparable.  Thresholds as
* the kit's Liberty header: delay input 50% to output 50%, transition 20-80%
* of vdd.
*
* Printed, for each PREFIX:
*   PREFIX_ARC_EDGE_LOAD_ps     delay, ARC = a (A -> X, SLEEP = 0) or sleep
*                               (SLEEP -> X, A at the level that lets X
*                               follow: 1 for lo and kit0, 0 for hi and
*                               kit1), EDGE = X's edge (rise, fall), LOAD =
*                               c2, c9 or c30
*   PREFIX_ARC_EDGE_tr_LOAD_ps  X's transition on that edge, 20-80%
*   PREFIX_ARC_pin_ff           input pin capacitance of A (ARC = a) or
*                               SLEEP (ARC = sleep), below
*   PREFIX_ARC_cycle_c9_fj      energy per cycle of the arc at load c9, below
*   PREFIX_leak_aXsY_pw         leakage by .op with A = X, SLEEP = Y: vdd
*                               times the current drawn from VPWR and VPB
*
* Input pin capacitance, by charge over swing (what Liberty's `capacitance`
* stands for): the charge that the input's source delivers to the pin over
* its full rising swing (0.5 ns to 6 ns: the ramp from 1 ns and X's
* settling), over vdd; the same for the falling swing (6 ns to 11 ns),
* where the charge comes back; the mean of the two.  It is measured on the
* c9 instance of the arc: the other input at the level that lets X follow,
* X loaded with c9.  A 0 V source in series with the pin (VQ_...) reads the
* pin's current; the models have no gate current (igcmod = igbmod = 0), so
* the charge is the pin's capacitance and its Miller charge alone.
*
* Energy per cycle of an arc, at load c9: the energy VPWR and VPB give to
* the arc's c9 instance over one full input cycle (the input rising at 1 ns
* and falling at 6 ns, integrated from 0.5 ns to 11 ns, where X has long
* settled), less the load's C vdd^2 (what the supplies give the load in a
* cycle: X rises and falls once), less leakage: each input state's .op
* leakage of the same cell times the time the input spends in that state in
* the window (split at the input's 50% crossings).  The input's own source
* gives no energy to the supplies' count.  Leakage (pW x ns) is six orders
* below the rest; it is taken out so that the figure is the switching
* energy alone.
*
* Every c9 instance has its own VPWR and VPB sources, so a source's current
* is that one instance's; VPB's current is counted with VPWR's (in a row the
* tap cells tie VPB to VPWR).  The c2 and c30 instances share one supply
* (vsw), whose current is not read.  One transient instance per cell, arc
* and load, so edges do not interfere; the leakage instances are unloaded
* and see no edge.  Inputs are one shared ideal source (in): the models
* have no gate current, so no instance feeds another through it.

.param slew=0.1224745n
.param tr='slew/0.6'
* the loads (above): c2, the kit cells' tt middle loads cl0 and cl1, c30
.param c2=2f
.param cl0=9.2028f
.param cl1=9.0776f
.param c30=30f

* references read by .control, which sees no .param: the supply level, and
* each middle load in fF
VREF vref 0 {vdd}
VCL0 cl0_ff 0 {cl0*1e15}
VCL1 cl1_ff 0 {cl1*1e15}

VGND VGND 0 0
VVNB VNB 0 0
VL0 l0 0 0
VL1 l1 0 {vdd}
* the supply of the c2 and c30 instances
VSW vsw 0 {vdd}
* one input cycle: rise from 1 ns, fall from 6 ns
VIN in 0 PWL(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0)

* -- transient instances: A arc (SLEEP = 0) and SLEEP arc, at c2, c9, c30 -----
* the c9 instances take their input through a 0 V source VQ_... (the pin
* capacitance) and have their own VPWR and VPB sources (the energy)
* ndl__clamplo_1: SLEEP arc with A = 1 (X falls as SLEEP rises)
XLO_A_C2 in l0 VGND VNB vsw vsw x_lo_a_c2 ndl__clamplo_1
CL_LO_A_C2 x_lo_a_c2 0 {c2}
VQ_LO_A in q_lo_a 0
VPWR_LO_A pwr_lo_a 0 {vdd}
VPB_LO_A pb_lo_a 0 {vdd}
XLO_A_C9 q_lo_a l0 VGND VNB pb_lo_a pwr_lo_a x_lo_a_c9 ndl__clamplo_1
CL_LO_A_C9 x_lo_a_c9 0 {cl0}
XLO_A_C30 in l0 VGND VNB vsw vsw x_lo_a_c30 ndl__clamplo_1
CL_LO_A_C30 x_lo_a_c30 0 {c30}
XLO_S_C2 l1 in VGND VNB vsw vsw x_lo_s_c2 ndl__clamplo_1
CL_LO_S_C2 x_lo_s_c2 0 {c2}
VQ_LO_S in q_lo_s 0
VPWR_LO_S pwr_lo_s 0 {vdd}
VPB_LO_S pb_lo_s 0 {vdd}
XLO_S_C9 l1 q_lo_s VGND VNB pb_lo_s pwr_lo_s x_lo_s_c9 ndl__clamplo_1
CL_LO_S_C9 x_lo_s_c9 0 {cl0}
XLO_S_C30 l1 in VGND VNB vsw vsw x_lo_s_c30 ndl__clamplo_1
CL_LO_S_C30 x_lo_s_c30 0 {c30}

* sky130_fd_sc_hd__lpflow_inputiso0p_1: as lo
XKIT0_A_C2 in l0 VGND VNB vsw vsw x_kit0_a_c2 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_A_C2 x_kit0_a_c2 0 {c2}
VQ_KIT0_A in q_kit0_a 0
VPWR_KIT0_A pwr_kit0_a 0 {vdd}
VPB_KIT0_A pb_kit0_a 0 {vdd}
XKIT0_A_C9 q_kit0_a l0 VGND VNB pb_kit0_a pwr_kit0_a x_kit0_a_c9 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_A_C9 x_kit0_a_c9 0 {cl0}
XKIT0_A_C30 in l0 VGND VNB vsw vsw x_kit0_a_c30 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_A_C30 x_kit0_a_c30 0 {c30}
XKIT0_S_C2 l1 in VGND VNB vsw vsw x_kit0_s_c2 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_S_C2 x_kit0_s_c2 0 {c2}
VQ_KIT0_S in q_kit0_s 0
VPWR_KIT0_S pwr_kit0_s 0 {vdd}
VPB_KIT0_S pb_kit0_s 0 {vdd}
XKIT0_S_C9 l1 q_kit0_s VGND VNB pb_kit0_s pwr_kit0_s x_kit0_s_c9 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_S_C9 x_kit0_s_c9 0 {cl0}
XKIT0_S_C30 l1 in VGND VNB vsw vsw x_kit0_s_c30 sky130_fd_sc_hd__lpflow_inputiso0p_1
CL_KIT0_S_C30 x_kit0_s_c30 0 {c30}

* ndl__clamphi_1: SLEEP arc with A = 0 (X rises as SLEEP rises)
XHI_A_C2 in l0 VGND VNB vsw vsw x_hi_a_c2 ndl__clamphi_1
CL_HI_A_C2 x_hi_a_c2 0 {c2}
VQ_HI_A in q_hi_a 0
VPWR_HI_A pwr_hi_a 0 {vdd}
VPB_HI_A pb_hi_a 0 {vdd}
XHI_A_C9 q_hi_a l0 VGND VNB pb_hi_a pwr_hi_a x_hi_a_c9 ndl__clamphi_1
CL_HI_A_C9 x_hi_a_c9 0 {cl1}
XHI_A_C30 in l0 VGND VNB vsw vsw x_hi_a_c30 ndl__clamphi_1
CL_HI_A_C30 x_hi_a_c30 0 {c30}
XHI_S_C2 l0 in VGND VNB vsw vsw x_hi_s_c2 ndl__clamphi_1
CL_HI_S_C2 x_hi_s_c2 0 {c2}
VQ_HI_S in q_hi_s 0
VPWR_HI_S pwr_hi_s 0 {vdd}
VPB_HI_S pb_hi_s 0 {vdd}
XHI_S_C9 l0 q_hi_s VGND VNB pb_hi_s pwr_hi_s x_hi_s_c9 ndl__clamphi_1
CL_HI_S_C9 x_hi_s_c9 0 {cl1}
XHI_S_C30 l0 in VGND VNB vsw vsw x_hi_s_c30 ndl__clamphi_1
CL_HI_S_C30 x_hi_s_c30 0 {c30}

* sky130_fd_sc_hd__lpflow_inputiso1p_1: as hi
XKIT1_A_C2 in l0 VGND VNB vsw vsw x_kit1_a_c2 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_A_C2 x_kit1_a_c2 0 {c2}
VQ_KIT1_A in q_kit1_a 0
VPWR_KIT1_A pwr_kit1_a 0 {vdd}
VPB_KIT1_A pb_kit1_a 0 {vdd}
XKIT1_A_C9 q_kit1_a l0 VGND VNB pb_kit1_a pwr_kit1_a x_kit1_a_c9 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_A_C9 x_kit1_a_c9 0 {cl1}
XKIT1_A_C30 in l0 VGND VNB vsw vsw x_kit1_a_c30 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_A_C30 x_kit1_a_c30 0 {c30}
XKIT1_S_C2 l0 in VGND VNB vsw vsw x_kit1_s_c2 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_S_C2 x_kit1_s_c2 0 {c2}
VQ_KIT1_S in q_kit1_s 0
VPWR_KIT1_S pwr_kit1_s 0 {vdd}
VPB_KIT1_S pb_kit1_s 0 {vdd}
XKIT1_S_C9 l0 q_kit1_s VGND VNB pb_kit1_s pwr_kit1_s x_kit1_s_c9 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_S_C9 x_kit1_s_c9 0 {cl1}
XKIT1_S_C30 l0 in VGND VNB vsw vsw x_kit1_s_c30 sky130_fd_sc_hd__lpflow_inputiso1p_1
CL_KIT1_S_C30 x_kit1_s_c30 0 {c30}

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

* -- one transient for every arc and load -----------------------------------------
* a 3 ps step: every figure within 0.6% of a 1 ps step's (the worst, the
* transitions at c2, about 22 ps), in 37 s instead of 83; a 5 ps step was
* 1.6% off there (tried at tt_025C_1v80 on the schematics)
tran 3p 11n

* the input's 50% crossings: the edges that the delays start from, and the
* bounds of its high state in the energy window 0.5 ns to 11 ns
meas tran t_in_rise when v(in)=$v50 rise=1
meas tran t_in_fall when v(in)=$v50 fall=1
let t_high = t_in_fall - t_in_rise
let t_low = (11e-9 - 0.5e-9) - t_high

* delays, input 50% to X 50%: A arc and hi/kit1's SLEEP arc follow the
* input; lo/kit0's SLEEP arc inverts it
* load c2
meas tran lo_a_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_lo_a_c2) val=$v50 rise=1
meas tran lo_a_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_lo_a_c2) val=$v50 fall=1
meas tran lo_sleep_fall_c2_s trig v(in) val=$v50 rise=1 targ v(x_lo_s_c2) val=$v50 fall=1
meas tran lo_sleep_rise_c2_s trig v(in) val=$v50 fall=1 targ v(x_lo_s_c2) val=$v50 rise=1
meas tran kit0_a_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_kit0_a_c2) val=$v50 rise=1
meas tran kit0_a_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_kit0_a_c2) val=$v50 fall=1
meas tran kit0_sleep_fall_c2_s trig v(in) val=$v50 rise=1 targ v(x_kit0_s_c2) val=$v50 fall=1
meas tran kit0_sleep_rise_c2_s trig v(in) val=$v50 fall=1 targ v(x_kit0_s_c2) val=$v50 rise=1
meas tran hi_a_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_hi_a_c2) val=$v50 rise=1
meas tran hi_a_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_hi_a_c2) val=$v50 fall=1
meas tran hi_sleep_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_hi_s_c2) val=$v50 rise=1
meas tran hi_sleep_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_hi_s_c2) val=$v50 fall=1
meas tran kit1_a_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_kit1_a_c2) val=$v50 rise=1
meas tran kit1_a_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_kit1_a_c2) val=$v50 fall=1
meas tran kit1_sleep_rise_c2_s trig v(in) val=$v50 rise=1 targ v(x_kit1_s_c2) val=$v50 rise=1
meas tran kit1_sleep_fall_c2_s trig v(in) val=$v50 fall=1 targ v(x_kit1_s_c2) val=$v50 fall=1
* load c9
meas tran lo_a_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_lo_a_c9) val=$v50 rise=1
meas tran lo_a_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_lo_a_c9) val=$v50 fall=1
meas tran lo_sleep_fall_c9_s trig v(in) val=$v50 rise=1 targ v(x_lo_s_c9) val=$v50 fall=1
meas tran lo_sleep_rise_c9_s trig v(in) val=$v50 fall=1 targ v(x_lo_s_c9) val=$v50 rise=1
meas tran kit0_a_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_kit0_a_c9) val=$v50 rise=1
meas tran kit0_a_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_kit0_a_c9) val=$v50 fall=1
meas tran kit0_sleep_fall_c9_s trig v(in) val=$v50 rise=1 targ v(x_kit0_s_c9) val=$v50 fall=1
meas tran kit0_sleep_rise_c9_s trig v(in) val=$v50 fall=1 targ v(x_kit0_s_c9) val=$v50 rise=1
meas tran hi_a_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_hi_a_c9) val=$v50 rise=1
meas tran hi_a_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_hi_a_c9) val=$v50 fall=1
meas tran hi_sleep_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_hi_s_c9) val=$v50 rise=1
meas tran hi_sleep_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_hi_s_c9) val=$v50 fall=1
meas tran kit1_a_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_kit1_a_c9) val=$v50 rise=1
meas tran kit1_a_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_kit1_a_c9) val=$v50 fall=1
meas tran kit1_sleep_rise_c9_s trig v(in) val=$v50 rise=1 targ v(x_kit1_s_c9) val=$v50 rise=1
meas tran kit1_sleep_fall_c9_s trig v(in) val=$v50 fall=1 targ v(x_kit1_s_c9) val=$v50 fall=1
* load c30
meas tran lo_a_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_lo_a_c30) val=$v50 rise=1
meas tran lo_a_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_lo_a_c30) val=$v50 fall=1
meas tran lo_sleep_fall_c30_s trig v(in) val=$v50 rise=1 targ v(x_lo_s_c30) val=$v50 fall=1
meas tran lo_sleep_rise_c30_s trig v(in) val=$v50 fall=1 targ v(x_lo_s_c30) val=$v50 rise=1
meas tran kit0_a_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_kit0_a_c30) val=$v50 rise=1
meas tran kit0_a_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_kit0_a_c30) val=$v50 fall=1
meas tran kit0_sleep_fall_c30_s trig v(in) val=$v50 rise=1 targ v(x_kit0_s_c30) val=$v50 fall=1
meas tran kit0_sleep_rise_c30_s trig v(in) val=$v50 fall=1 targ v(x_kit0_s_c30) val=$v50 rise=1
meas tran hi_a_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_hi_a_c30) val=$v50 rise=1
meas tran hi_a_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_hi_a_c30) val=$v50 fall=1
meas tran hi_sleep_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_hi_s_c30) val=$v50 rise=1
meas tran hi_sleep_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_hi_s_c30) val=$v50 fall=1
meas tran kit1_a_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_kit1_a_c30) val=$v50 rise=1
meas tran kit1_a_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_kit1_a_c30) val=$v50 fall=1
meas tran kit1_sleep_rise_c30_s trig v(in) val=$v50 rise=1 targ v(x_kit1_s_c30) val=$v50 rise=1
meas tran kit1_sleep_fall_c30_s trig v(in) val=$v50 fall=1 targ v(x_kit1_s_c30) val=$v50 fall=1

* transitions of X, 20-80%
* load c2
meas tran lo_a_rise_tr_c2_s trig v(x_lo_a_c2) val=$v20 rise=1 targ v(x_lo_a_c2) val=$v80 rise=1
meas tran lo_a_fall_tr_c2_s trig v(x_lo_a_c2) val=$v80 fall=1 targ v(x_lo_a_c2) val=$v20 fall=1
meas tran lo_sleep_rise_tr_c2_s trig v(x_lo_s_c2) val=$v20 rise=1 targ v(x_lo_s_c2) val=$v80 rise=1
meas tran lo_sleep_fall_tr_c2_s trig v(x_lo_s_c2) val=$v80 fall=1 targ v(x_lo_s_c2) val=$v20 fall=1
meas tran kit0_a_rise_tr_c2_s trig v(x_kit0_a_c2) val=$v20 rise=1 targ v(x_kit0_a_c2) val=$v80 rise=1
meas tran kit0_a_fall_tr_c2_s trig v(x_kit0_a_c2) val=$v80 fall=1 targ v(x_kit0_a_c2) val=$v20 fall=1
meas tran kit0_sleep_rise_tr_c2_s trig v(x_kit0_s_c2) val=$v20 rise=1 targ v(x_kit0_s_c2) val=$v80 rise=1
meas tran kit0_sleep_fall_tr_c2_s trig v(x_kit0_s_c2) val=$v80 fall=1 targ v(x_kit0_s_c2) val=$v20 fall=1
meas tran hi_a_rise_tr_c2_s trig v(x_hi_a_c2) val=$v20 rise=1 targ v(x_hi_a_c2) val=$v80 rise=1
meas tran hi_a_fall_tr_c2_s trig v(x_hi_a_c2) val=$v80 fall=1 targ v(x_hi_a_c2) val=$v20 fall=1
meas tran hi_sleep_rise_tr_c2_s trig v(x_hi_s_c2) val=$v20 rise=1 targ v(x_hi_s_c2) val=$v80 rise=1
meas tran hi_sleep_fall_tr_c2_s trig v(x_hi_s_c2) val=$v80 fall=1 targ v(x_hi_s_c2) val=$v20 fall=1
meas tran kit1_a_rise_tr_c2_s trig v(x_kit1_a_c2) val=$v20 rise=1 targ v(x_kit1_a_c2) val=$v80 rise=1
meas tran kit1_a_fall_tr_c2_s trig v(x_kit1_a_c2) val=$v80 fall=1 targ v(x_kit1_a_c2) val=$v20 fall=1
meas tran kit1_sleep_rise_tr_c2_s trig v(x_kit1_s_c2) val=$v20 rise=1 targ v(x_kit1_s_c2) val=$v80 rise=1
meas tran kit1_sleep_fall_tr_c2_s trig v(x_kit1_s_c2) val=$v80 fall=1 targ v(x_kit1_s_c2) val=$v20 fall=1
* load c9
meas tran lo_a_rise_tr_c9_s trig v(x_lo_a_c9) val=$v20 rise=1 targ v(x_lo_a_c9) val=$v80 rise=1
meas tran lo_a_fall_tr_c9_s trig v(x_lo_a_c9) val=$v80 fall=1 targ v(x_lo_a_c9) val=$v20 fall=1
meas tran lo_sleep_rise_tr_c9_s trig v(x_lo_s_c9) val=$v20 rise=1 targ v(x_lo_s_c9) val=$v80 rise=1
meas tran lo_sleep_fall_tr_c9_s trig v(x_lo_s_c9) val=$v80 fall=1 targ v(x_lo_s_c9) val=$v20 fall=1
meas tran kit0_a_rise_tr_c9_s trig v(x_kit0_a_c9) val=$v20 rise=1 targ v(x_kit0_a_c9) val=$v80 rise=1
meas tran kit0_a_fall_tr_c9_s trig v(x_kit0_a_c9) val=$v80 fall=1 targ v(x_kit0_a_c9) val=$v20 fall=1
meas tran kit0_sleep_rise_tr_c9_s trig v(x_kit0_s_c9) val=$v20 rise=1 targ v(x_kit0_s_c9) val=$v80 rise=1
meas tran kit0_sleep_fall_tr_c9_s trig v(x_kit0_s_c9) val=$v80 fall=1 targ v(x_kit0_s_c9) val=$v20 fall=1
meas tran hi_a_rise_tr_c9_s trig v(x_hi_a_c9) val=$v20 rise=1 targ v(x_hi_a_c9) val=$v80 rise=1
meas tran hi_a_fall_tr_c9_s trig v(x_hi_a_c9) val=$v80 fall=1 targ v(x_hi_a_c9) val=$v20 fall=1
meas tran hi_sleep_rise_tr_c9_s trig v(x_hi_s_c9) val=$v20 rise=1 targ v(x_hi_s_c9) val=$v80 rise=1
meas tran hi_sleep_fall_tr_c9_s trig v(x_hi_s_c9) val=$v80 fall=1 targ v(x_hi_s_c9) val=$v20 fall=1
meas tran kit1_a_rise_tr_c9_s trig v(x_kit1_a_c9) val=$v20 rise=1 targ v(x_kit1_a_c9) val=$v80 rise=1
meas tran kit1_a_fall_tr_c9_s trig v(x_kit1_a_c9) val=$v80 fall=1 targ v(x_kit1_a_c9) val=$v20 fall=1
meas tran kit1_sleep_rise_tr_c9_s trig v(x_kit1_s_c9) val=$v20 rise=1 targ v(x_kit1_s_c9) val=$v80 rise=1
meas tran kit1_sleep_fall_tr_c9_s trig v(x_kit1_s_c9) val=$v80 fall=1 targ v(x_kit1_s_c9) val=$v20 fall=1
* load c30
meas tran lo_a_rise_tr_c30_s trig v(x_lo_a_c30) val=$v20 rise=1 targ v(x_lo_a_c30) val=$v80 rise=1
meas tran lo_a_fall_tr_c30_s trig v(x_lo_a_c30) val=$v80 fall=1 targ v(x_lo_a_c30) val=$v20 fall=1
meas tran lo_sleep_rise_tr_c30_s trig v(x_lo_s_c30) val=$v20 rise=1 targ v(x_lo_s_c30) val=$v80 rise=1
meas tran lo_sleep_fall_tr_c30_s trig v(x_lo_s_c30) val=$v80 fall=1 targ v(x_lo_s_c30) val=$v20 fall=1
meas tran kit0_a_rise_tr_c30_s trig v(x_kit0_a_c30) val=$v20 rise=1 targ v(x_kit0_a_c30) val=$v80 rise=1
meas tran kit0_a_fall_tr_c30_s trig v(x_kit0_a_c30) val=$v80 fall=1 targ v(x_kit0_a_c30) val=$v20 fall=1
meas tran kit0_sleep_rise_tr_c30_s trig v(x_kit0_s_c30) val=$v20 rise=1 targ v(x_kit0_s_c30) val=$v80 rise=1
meas tran kit0_sleep_fall_tr_c30_s trig v(x_kit0_s_c30) val=$v80 fall=1 targ v(x_kit0_s_c30) val=$v20 fall=1
meas tran hi_a_rise_tr_c30_s trig v(x_hi_a_c30) val=$v20 rise=1 targ v(x_hi_a_c30) val=$v80 rise=1
meas tran hi_a_fall_tr_c30_s trig v(x_hi_a_c30) val=$v80 fall=1 targ v(x_hi_a_c30) val=$v20 fall=1
meas tran hi_sleep_rise_tr_c30_s trig v(x_hi_s_c30) val=$v20 rise=1 targ v(x_hi_s_c30) val=$v80 rise=1
meas tran hi_sleep_fall_tr_c30_s trig v(x_hi_s_c30) val=$v80 fall=1 targ v(x_hi_s_c30) val=$v20 fall=1
meas tran kit1_a_rise_tr_c30_s trig v(x_kit1_a_c30) val=$v20 rise=1 targ v(x_kit1_a_c30) val=$v80 rise=1
meas tran kit1_a_fall_tr_c30_s trig v(x_kit1_a_c30) val=$v80 fall=1 targ v(x_kit1_a_c30) val=$v20 fall=1
meas tran kit1_sleep_rise_tr_c30_s trig v(x_kit1_s_c30) val=$v20 rise=1 targ v(x_kit1_s_c30) val=$v80 rise=1
meas tran kit1_sleep_fall_tr_c30_s trig v(x_kit1_s_c30) val=$v80 fall=1 targ v(x_kit1_s_c30) val=$v20 fall=1

* input pin capacitance (definition above), in fF: the charge into the pin
* over the rising swing, less that over the falling swing (where it comes
* back, negative), over twice the swing.  A 0 V source's current is
* positive into its + node, the input side: into the pin.
meas tran lo_a_qrise integ i(vq_lo_a) from=0.5n to=6n
meas tran lo_a_qfall integ i(vq_lo_a) from=6n to=11n
let lo_a_pin_ff = ((lo_a_qrise) - (lo_a_qfall)) / (2 * $vsup) * 1e15
meas tran lo_sleep_qrise integ i(vq_lo_s) from=0.5n to=6n
meas tran lo_sleep_qfall integ i(vq_lo_s) from=6n to=11n
let lo_sleep_pin_ff = ((lo_sleep_qrise) - (lo_sleep_qfall)) / (2 * $vsup) * 1e15
meas tran kit0_a_qrise integ i(vq_kit0_a) from=0.5n to=6n
meas tran kit0_a_qfall integ i(vq_kit0_a) from=6n to=11n
let kit0_a_pin_ff = ((kit0_a_qrise) - (kit0_a_qfall)) / (2 * $vsup) * 1e15
meas tran kit0_sleep_qrise integ i(vq_kit0_s) from=0.5n to=6n
meas tran kit0_sleep_qfall integ i(vq_kit0_s) from=6n to=11n
let kit0_sleep_pin_ff = ((kit0_sleep_qrise) - (kit0_sleep_qfall)) / (2 * $vsup) * 1e15
meas tran hi_a_qrise integ i(vq_hi_a) from=0.5n to=6n
meas tran hi_a_qfall integ i(vq_hi_a) from=6n to=11n
let hi_a_pin_ff = ((hi_a_qrise) - (hi_a_qfall)) / (2 * $vsup) * 1e15
meas tran hi_sleep_qrise integ i(vq_hi_s) from=0.5n to=6n
meas tran hi_sleep_qfall integ i(vq_hi_s) from=6n to=11n
let hi_sleep_pin_ff = ((hi_sleep_qrise) - (hi_sleep_qfall)) / (2 * $vsup) * 1e15
meas tran kit1_a_qrise integ i(vq_kit1_a) from=0.5n to=6n
meas tran kit1_a_qfall integ i(vq_kit1_a) from=6n to=11n
let kit1_a_pin_ff = ((kit1_a_qrise) - (kit1_a_qfall)) / (2 * $vsup) * 1e15
meas tran kit1_sleep_qrise integ i(vq_kit1_s) from=0.5n to=6n
meas tran kit1_sleep_qfall integ i(vq_kit1_s) from=6n to=11n
let kit1_sleep_pin_ff = ((kit1_sleep_qrise) - (kit1_sleep_qfall)) / (2 * $vsup) * 1e15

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

* energy per cycle at c9 (definition above), in fJ: vdd x charge, less C vdd^2,
* less each state's leakage (pW) times its time in the window
let lo_a_cycle_c9_fj = (-(lo_a_qpwr + lo_a_qpb) * $vsup - $cl0 * $vsup^2 - ($p_lo_a_lo * t_low + $p_lo_a_hi * t_high) * 1e-12) * 1e15
let lo_sleep_cycle_c9_fj = (-(lo_s_qpwr + lo_s_qpb) * $vsup - $cl0 * $vsup^2 - ($p_lo_s_lo * t_low + $p_lo_s_hi * t_high) * 1e-12) * 1e15
let kit0_a_cycle_c9_fj = (-(kit0_a_qpwr + kit0_a_qpb) * $vsup - $cl0 * $vsup^2 - ($p_kit0_a_lo * t_low + $p_kit0_a_hi * t_high) * 1e-12) * 1e15
let kit0_sleep_cycle_c9_fj = (-(kit0_s_qpwr + kit0_s_qpb) * $vsup - $cl0 * $vsup^2 - ($p_kit0_s_lo * t_low + $p_kit0_s_hi * t_high) * 1e-12) * 1e15
let hi_a_cycle_c9_fj = (-(hi_a_qpwr + hi_a_qpb) * $vsup - $cl1 * $vsup^2 - ($p_hi_a_lo * t_low + $p_hi_a_hi * t_high) * 1e-12) * 1e15
let hi_sleep_cycle_c9_fj = (-(hi_s_qpwr + hi_s_qpb) * $vsup - $cl1 * $vsup^2 - ($p_hi_s_lo * t_low + $p_hi_s_hi * t_high) * 1e-12) * 1e15
let kit1_a_cycle_c9_fj = (-(kit1_a_qpwr + kit1_a_qpb) * $vsup - $cl1 * $vsup^2 - ($p_kit1_a_lo * t_low + $p_kit1_a_hi * t_high) * 1e-12) * 1e15
let kit1_sleep_cycle_c9_fj = (-(kit1_s_qpwr + kit1_s_qpb) * $vsup - $cl1 * $vsup^2 - ($p_kit1_s_lo * t_low + $p_kit1_s_hi * t_high) * 1e-12) * 1e15

* delays and transitions in ps
let lo_a_rise_c2_ps = lo_a_rise_c2_s * 1e12
let lo_a_fall_c2_ps = lo_a_fall_c2_s * 1e12
let lo_a_rise_tr_c2_ps = lo_a_rise_tr_c2_s * 1e12
let lo_a_fall_tr_c2_ps = lo_a_fall_tr_c2_s * 1e12
let lo_sleep_rise_c2_ps = lo_sleep_rise_c2_s * 1e12
let lo_sleep_fall_c2_ps = lo_sleep_fall_c2_s * 1e12
let lo_sleep_rise_tr_c2_ps = lo_sleep_rise_tr_c2_s * 1e12
let lo_sleep_fall_tr_c2_ps = lo_sleep_fall_tr_c2_s * 1e12
let kit0_a_rise_c2_ps = kit0_a_rise_c2_s * 1e12
let kit0_a_fall_c2_ps = kit0_a_fall_c2_s * 1e12
let kit0_a_rise_tr_c2_ps = kit0_a_rise_tr_c2_s * 1e12
let kit0_a_fall_tr_c2_ps = kit0_a_fall_tr_c2_s * 1e12
let kit0_sleep_rise_c2_ps = kit0_sleep_rise_c2_s * 1e12
let kit0_sleep_fall_c2_ps = kit0_sleep_fall_c2_s * 1e12
let kit0_sleep_rise_tr_c2_ps = kit0_sleep_rise_tr_c2_s * 1e12
let kit0_sleep_fall_tr_c2_ps = kit0_sleep_fall_tr_c2_s * 1e12
let hi_a_rise_c2_ps = hi_a_rise_c2_s * 1e12
let hi_a_fall_c2_ps = hi_a_fall_c2_s * 1e12
let hi_a_rise_tr_c2_ps = hi_a_rise_tr_c2_s * 1e12
let hi_a_fall_tr_c2_ps = hi_a_fall_tr_c2_s * 1e12
let hi_sleep_rise_c2_ps = hi_sleep_rise_c2_s * 1e12
let hi_sleep_fall_c2_ps = hi_sleep_fall_c2_s * 1e12
let hi_sleep_rise_tr_c2_ps = hi_sleep_rise_tr_c2_s * 1e12
let hi_sleep_fall_tr_c2_ps = hi_sleep_fall_tr_c2_s * 1e12
let kit1_a_rise_c2_ps = kit1_a_rise_c2_s * 1e12
let kit1_a_fall_c2_ps = kit1_a_fall_c2_s * 1e12
let kit1_a_rise_tr_c2_ps = kit1_a_rise_tr_c2_s * 1e12
let kit1_a_fall_tr_c2_ps = kit1_a_fall_tr_c2_s * 1e12
let kit1_sleep_rise_c2_ps = kit1_sleep_rise_c2_s * 1e12
let kit1_sleep_fall_c2_ps = kit1_sleep_fall_c2_s * 1e12
let kit1_sleep_rise_tr_c2_ps = kit1_sleep_rise_tr_c2_s * 1e12
let kit1_sleep_fall_tr_c2_ps = kit1_sleep_fall_tr_c2_s * 1e12
let lo_a_rise_c9_ps = lo_a_rise_c9_s * 1e12
let lo_a_fall_c9_ps = lo_a_fall_c9_s * 1e12
let lo_a_rise_tr_c9_ps = lo_a_rise_tr_c9_s * 1e12
let lo_a_fall_tr_c9_ps = lo_a_fall_tr_c9_s * 1e12
let lo_sleep_rise_c9_ps = lo_sleep_rise_c9_s * 1e12
let lo_sleep_fall_c9_ps = lo_sleep_fall_c9_s * 1e12
let lo_sleep_rise_tr_c9_ps = lo_sleep_rise_tr_c9_s * 1e12
let lo_sleep_fall_tr_c9_ps = lo_sleep_fall_tr_c9_s * 1e12
let kit0_a_rise_c9_ps = kit0_a_rise_c9_s * 1e12
let kit0_a_fall_c9_ps = kit0_a_fall_c9_s * 1e12
let kit0_a_rise_tr_c9_ps = kit0_a_rise_tr_c9_s * 1e12
let kit0_a_fall_tr_c9_ps = kit0_a_fall_tr_c9_s * 1e12
let kit0_sleep_rise_c9_ps = kit0_sleep_rise_c9_s * 1e12
let kit0_sleep_fall_c9_ps = kit0_sleep_fall_c9_s * 1e12
let kit0_sleep_rise_tr_c9_ps = kit0_sleep_rise_tr_c9_s * 1e12
let kit0_sleep_fall_tr_c9_ps = kit0_sleep_fall_tr_c9_s * 1e12
let hi_a_rise_c9_ps = hi_a_rise_c9_s * 1e12
let hi_a_fall_c9_ps = hi_a_fall_c9_s * 1e12
let hi_a_rise_tr_c9_ps = hi_a_rise_tr_c9_s * 1e12
let hi_a_fall_tr_c9_ps = hi_a_fall_tr_c9_s * 1e12
let hi_sleep_rise_c9_ps = hi_sleep_rise_c9_s * 1e12
let hi_sleep_fall_c9_ps = hi_sleep_fall_c9_s * 1e12
let hi_sleep_rise_tr_c9_ps = hi_sleep_rise_tr_c9_s * 1e12
let hi_sleep_fall_tr_c9_ps = hi_sleep_fall_tr_c9_s * 1e12
let kit1_a_rise_c9_ps = kit1_a_rise_c9_s * 1e12
let kit1_a_fall_c9_ps = kit1_a_fall_c9_s * 1e12
let kit1_a_rise_tr_c9_ps = kit1_a_rise_tr_c9_s * 1e12
let kit1_a_fall_tr_c9_ps = kit1_a_fall_tr_c9_s * 1e12
let kit1_sleep_rise_c9_ps = kit1_sleep_rise_c9_s * 1e12
let kit1_sleep_fall_c9_ps = kit1_sleep_fall_c9_s * 1e12
let kit1_sleep_rise_tr_c9_ps = kit1_sleep_rise_tr_c9_s * 1e12
let kit1_sleep_fall_tr_c9_ps = kit1_sleep_fall_tr_c9_s * 1e12
let lo_a_rise_c30_ps = lo_a_rise_c30_s * 1e12
let lo_a_fall_c30_ps = lo_a_fall_c30_s * 1e12
let lo_a_rise_tr_c30_ps = lo_a_rise_tr_c30_s * 1e12
let lo_a_fall_tr_c30_ps = lo_a_fall_tr_c30_s * 1e12
let lo_sleep_rise_c30_ps = lo_sleep_rise_c30_s * 1e12
let lo_sleep_fall_c30_ps = lo_sleep_fall_c30_s * 1e12
let lo_sleep_rise_tr_c30_ps = lo_sleep_rise_tr_c30_s * 1e12
let lo_sleep_fall_tr_c30_ps = lo_sleep_fall_tr_c30_s * 1e12
let kit0_a_rise_c30_ps = kit0_a_rise_c30_s * 1e12
let kit0_a_fall_c30_ps = kit0_a_fall_c30_s * 1e12
let kit0_a_rise_tr_c30_ps = kit0_a_rise_tr_c30_s * 1e12
let kit0_a_fall_tr_c30_ps = kit0_a_fall_tr_c30_s * 1e12
let kit0_sleep_rise_c30_ps = kit0_sleep_rise_c30_s * 1e12
let kit0_sleep_fall_c30_ps = kit0_sleep_fall_c30_s * 1e12
let kit0_sleep_rise_tr_c30_ps = kit0_sleep_rise_tr_c30_s * 1e12
let kit0_sleep_fall_tr_c30_ps = kit0_sleep_fall_tr_c30_s * 1e12
let hi_a_rise_c30_ps = hi_a_rise_c30_s * 1e12
let hi_a_fall_c30_ps = hi_a_fall_c30_s * 1e12
let hi_a_rise_tr_c30_ps = hi_a_rise_tr_c30_s * 1e12
let hi_a_fall_tr_c30_ps = hi_a_fall_tr_c30_s * 1e12
let hi_sleep_rise_c30_ps = hi_sleep_rise_c30_s * 1e12
let hi_sleep_fall_c30_ps = hi_sleep_fall_c30_s * 1e12
let hi_sleep_rise_tr_c30_ps = hi_sleep_rise_tr_c30_s * 1e12
let hi_sleep_fall_tr_c30_ps = hi_sleep_fall_tr_c30_s * 1e12
let kit1_a_rise_c30_ps = kit1_a_rise_c30_s * 1e12
let kit1_a_fall_c30_ps = kit1_a_fall_c30_s * 1e12
let kit1_a_rise_tr_c30_ps = kit1_a_rise_tr_c30_s * 1e12
let kit1_a_fall_tr_c30_ps = kit1_a_fall_tr_c30_s * 1e12
let kit1_sleep_rise_c30_ps = kit1_sleep_rise_c30_s * 1e12
let kit1_sleep_fall_c30_ps = kit1_sleep_fall_c30_s * 1e12
let kit1_sleep_rise_tr_c30_ps = kit1_sleep_rise_tr_c30_s * 1e12
let kit1_sleep_fall_tr_c30_ps = kit1_sleep_fall_tr_c30_s * 1e12

print lo_a_rise_c2_ps lo_a_fall_c2_ps lo_sleep_rise_c2_ps lo_sleep_fall_c2_ps
print lo_a_rise_tr_c2_ps lo_a_fall_tr_c2_ps lo_sleep_rise_tr_c2_ps lo_sleep_fall_tr_c2_ps
print kit0_a_rise_c2_ps kit0_a_fall_c2_ps kit0_sleep_rise_c2_ps kit0_sleep_fall_c2_ps
print kit0_a_rise_tr_c2_ps kit0_a_fall_tr_c2_ps kit0_sleep_rise_tr_c2_ps kit0_sleep_fall_tr_c2_ps
print hi_a_rise_c2_ps hi_a_fall_c2_ps hi_sleep_rise_c2_ps hi_sleep_fall_c2_ps
print hi_a_rise_tr_c2_ps hi_a_fall_tr_c2_ps hi_sleep_rise_tr_c2_ps hi_sleep_fall_tr_c2_ps
print kit1_a_rise_c2_ps kit1_a_fall_c2_ps kit1_sleep_rise_c2_ps kit1_sleep_fall_c2_ps
print kit1_a_rise_tr_c2_ps kit1_a_fall_tr_c2_ps kit1_sleep_rise_tr_c2_ps kit1_sleep_fall_tr_c2_ps
print lo_a_rise_c9_ps lo_a_fall_c9_ps lo_sleep_rise_c9_ps lo_sleep_fall_c9_ps
print lo_a_rise_tr_c9_ps lo_a_fall_tr_c9_ps lo_sleep_rise_tr_c9_ps lo_sleep_fall_tr_c9_ps
print kit0_a_rise_c9_ps kit0_a_fall_c9_ps kit0_sleep_rise_c9_ps kit0_sleep_fall_c9_ps
print kit0_a_rise_tr_c9_ps kit0_a_fall_tr_c9_ps kit0_sleep_rise_tr_c9_ps kit0_sleep_fall_tr_c9_ps
print hi_a_rise_c9_ps hi_a_fall_c9_ps hi_sleep_rise_c9_ps hi_sleep_fall_c9_ps
print hi_a_rise_tr_c9_ps hi_a_fall_tr_c9_ps hi_sleep_rise_tr_c9_ps hi_sleep_fall_tr_c9_ps
print kit1_a_rise_c9_ps kit1_a_fall_c9_ps kit1_sleep_rise_c9_ps kit1_sleep_fall_c9_ps
print kit1_a_rise_tr_c9_ps kit1_a_fall_tr_c9_ps kit1_sleep_rise_tr_c9_ps kit1_sleep_fall_tr_c9_ps
print lo_a_rise_c30_ps lo_a_fall_c30_ps lo_sleep_rise_c30_ps lo_sleep_fall_c30_ps
print lo_a_rise_tr_c30_ps lo_a_fall_tr_c30_ps lo_sleep_rise_tr_c30_ps lo_sleep_fall_tr_c30_ps
print kit0_a_rise_c30_ps kit0_a_fall_c30_ps kit0_sleep_rise_c30_ps kit0_sleep_fall_c30_ps
print kit0_a_rise_tr_c30_ps kit0_a_fall_tr_c30_ps kit0_sleep_rise_tr_c30_ps kit0_sleep_fall_tr_c30_ps
print hi_a_rise_c30_ps hi_a_fall_c30_ps hi_sleep_rise_c30_ps hi_sleep_fall_c30_ps
print hi_a_rise_tr_c30_ps hi_a_fall_tr_c30_ps hi_sleep_rise_tr_c30_ps hi_sleep_fall_tr_c30_ps
print kit1_a_rise_c30_ps kit1_a_fall_c30_ps kit1_sleep_rise_c30_ps kit1_sleep_fall_c30_ps
print kit1_a_rise_tr_c30_ps kit1_a_fall_tr_c30_ps kit1_sleep_rise_tr_c30_ps kit1_sleep_fall_tr_c30_ps
print lo_a_pin_ff lo_sleep_pin_ff kit0_a_pin_ff kit0_sleep_pin_ff
print hi_a_pin_ff hi_sleep_pin_ff kit1_a_pin_ff kit1_sleep_pin_ff
print lo_a_cycle_c9_fj lo_sleep_cycle_c9_fj kit0_a_cycle_c9_fj kit0_sleep_cycle_c9_fj
print hi_a_cycle_c9_fj hi_sleep_cycle_c9_fj kit1_a_cycle_c9_fj kit1_sleep_cycle_c9_fj
.endc
.end
