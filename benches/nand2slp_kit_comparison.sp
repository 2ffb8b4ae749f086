* nand2slp_kit_comparison: ndl__nand2slp_1 beside nand2_1 and a21oi_1
* prefixes: slp ndl__nand2slp_1, nand sky130_fd_sc_hd__nand2_1, aoi sky130_fd_sc_hd__a21oi_1
* states aXbYsZ: A = X, B = Y, SLEEP = Z; arcs by their input, edges by Y's
* a21oi_1's A1, A2 and B1 take A, B and SLEEP: its nfet stack then has
* the order of ours and of nand2_1's, A at Y.
* The SLEEP arc runs with A = 1, B = 0, the slowest side state for both
* edges; with A = B = 1 Y stays at 0.
* c9 is nand2_1's middle index_2 at tt_025C_1v80, kept at every corner so
* that the corners compare.
* Pin capacitance: the charge through VQ_... over the input's rise (0.5 to
* 6 ns) less that over its fall (6 to 11 ns), over twice vdd.
* Energy per cycle: what the c9 instance's VPWR and VPB give from 0.5 to
* 11 ns, less the load's C vdd^2 and the leakage of the arc's two states
* for their time, so that it is the switching energy alone.

.param slew=0.1224745n
.param tr='slew/0.6'
.param c2=2f
.param c9=9.12787f
.param c30=30f

* vdd and c9 for .control, which sees no .param
VREF vref 0 {vdd}
VC9 c9_ff 0 {c9*1e15}

VGND VGND 0 0
VVNB VNB 0 0
VL0 l0 0 0
VL1 l1 0 {vdd}
VSW vsw 0 {vdd}
* one input cycle: rise from 1 ns, fall from 6 ns
VIN in 0 PWL(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0)

* -- transient instances: each arc at c2, c9, c30 ------------------------------
* the c9 instances take the input through VQ_... and have their own supplies
* ndl__nand2slp_1
XSLP_A_C2 in l1 l0 VGND VNB vsw vsw y_slp_a_c2 ndl__nand2slp_1
CL_SLP_A_C2 y_slp_a_c2 0 {c2}
VQ_SLP_A in q_slp_a 0
VPWR_SLP_A pwr_slp_a 0 {vdd}
VPB_SLP_A pb_slp_a 0 {vdd}
XSLP_A_C9 q_slp_a l1 l0 VGND VNB pb_slp_a pwr_slp_a y_slp_a_c9 ndl__nand2slp_1
CL_SLP_A_C9 y_slp_a_c9 0 {c9}
XSLP_A_C30 in l1 l0 VGND VNB vsw vsw y_slp_a_c30 ndl__nand2slp_1
CL_SLP_A_C30 y_slp_a_c30 0 {c30}
XSLP_B_C2 l1 in l0 VGND VNB vsw vsw y_slp_b_c2 ndl__nand2slp_1
CL_SLP_B_C2 y_slp_b_c2 0 {c2}
VQ_SLP_B in q_slp_b 0
VPWR_SLP_B pwr_slp_b 0 {vdd}
VPB_SLP_B pb_slp_b 0 {vdd}
XSLP_B_C9 l1 q_slp_b l0 VGND VNB pb_slp_b pwr_slp_b y_slp_b_c9 ndl__nand2slp_1
CL_SLP_B_C9 y_slp_b_c9 0 {c9}
XSLP_B_C30 l1 in l0 VGND VNB vsw vsw y_slp_b_c30 ndl__nand2slp_1
CL_SLP_B_C30 y_slp_b_c30 0 {c30}
XSLP_S_C2 l1 l0 in VGND VNB vsw vsw y_slp_s_c2 ndl__nand2slp_1
CL_SLP_S_C2 y_slp_s_c2 0 {c2}
VQ_SLP_S in q_slp_s 0
VPWR_SLP_S pwr_slp_s 0 {vdd}
VPB_SLP_S pb_slp_s 0 {vdd}
XSLP_S_C9 l1 l0 q_slp_s VGND VNB pb_slp_s pwr_slp_s y_slp_s_c9 ndl__nand2slp_1
CL_SLP_S_C9 y_slp_s_c9 0 {c9}
XSLP_S_C30 l1 l0 in VGND VNB vsw vsw y_slp_s_c30 ndl__nand2slp_1
CL_SLP_S_C30 y_slp_s_c30 0 {c30}

* sky130_fd_sc_hd__nand2_1
XNAND_A_C2 in l1 VGND VNB vsw vsw y_nand_a_c2 sky130_fd_sc_hd__nand2_1
CL_NAND_A_C2 y_nand_a_c2 0 {c2}
VQ_NAND_A in q_nand_a 0
VPWR_NAND_A pwr_nand_a 0 {vdd}
VPB_NAND_A pb_nand_a 0 {vdd}
XNAND_A_C9 q_nand_a l1 VGND VNB pb_nand_a pwr_nand_a y_nand_a_c9 sky130_fd_sc_hd__nand2_1
CL_NAND_A_C9 y_nand_a_c9 0 {c9}
XNAND_A_C30 in l1 VGND VNB vsw vsw y_nand_a_c30 sky130_fd_sc_hd__nand2_1
CL_NAND_A_C30 y_nand_a_c30 0 {c30}
XNAND_B_C2 l1 in VGND VNB vsw vsw y_nand_b_c2 sky130_fd_sc_hd__nand2_1
CL_NAND_B_C2 y_nand_b_c2 0 {c2}
VQ_NAND_B in q_nand_b 0
VPWR_NAND_B pwr_nand_b 0 {vdd}
VPB_NAND_B pb_nand_b 0 {vdd}
XNAND_B_C9 l1 q_nand_b VGND VNB pb_nand_b pwr_nand_b y_nand_b_c9 sky130_fd_sc_hd__nand2_1
CL_NAND_B_C9 y_nand_b_c9 0 {c9}
XNAND_B_C30 l1 in VGND VNB vsw vsw y_nand_b_c30 sky130_fd_sc_hd__nand2_1
CL_NAND_B_C30 y_nand_b_c30 0 {c30}

* sky130_fd_sc_hd__a21oi_1
XAOI_A_C2 in l1 l0 VGND VNB vsw vsw y_aoi_a_c2 sky130_fd_sc_hd__a21oi_1
CL_AOI_A_C2 y_aoi_a_c2 0 {c2}
VQ_AOI_A in q_aoi_a 0
VPWR_AOI_A pwr_aoi_a 0 {vdd}
VPB_AOI_A pb_aoi_a 0 {vdd}
XAOI_A_C9 q_aoi_a l1 l0 VGND VNB pb_aoi_a pwr_aoi_a y_aoi_a_c9 sky130_fd_sc_hd__a21oi_1
CL_AOI_A_C9 y_aoi_a_c9 0 {c9}
XAOI_A_C30 in l1 l0 VGND VNB vsw vsw y_aoi_a_c30 sky130_fd_sc_hd__a21oi_1
CL_AOI_A_C30 y_aoi_a_c30 0 {c30}
XAOI_B_C2 l1 in l0 VGND VNB vsw vsw y_aoi_b_c2 sky130_fd_sc_hd__a21oi_1
CL_AOI_B_C2 y_aoi_b_c2 0 {c2}
VQ_AOI_B in q_aoi_b 0
VPWR_AOI_B pwr_aoi_b 0 {vdd}
VPB_AOI_B pb_aoi_b 0 {vdd}
XAOI_B_C9 l1 q_aoi_b l0 VGND VNB pb_aoi_b pwr_aoi_b y_aoi_b_c9 sky130_fd_sc_hd__a21oi_1
CL_AOI_B_C9 y_aoi_b_c9 0 {c9}
XAOI_B_C30 l1 in l0 VGND VNB vsw vsw y_aoi_b_c30 sky130_fd_sc_hd__a21oi_1
CL_AOI_B_C30 y_aoi_b_c30 0 {c30}
XAOI_S_C2 l1 l0 in VGND VNB vsw vsw y_aoi_s_c2 sky130_fd_sc_hd__a21oi_1
CL_AOI_S_C2 y_aoi_s_c2 0 {c2}
VQ_AOI_S in q_aoi_s 0
VPWR_AOI_S pwr_aoi_s 0 {vdd}
VPB_AOI_S pb_aoi_s 0 {vdd}
XAOI_S_C9 l1 l0 q_aoi_s VGND VNB pb_aoi_s pwr_aoi_s y_aoi_s_c9 sky130_fd_sc_hd__a21oi_1
CL_AOI_S_C9 y_aoi_s_c9 0 {c9}
XAOI_S_C30 l1 l0 in VGND VNB vsw vsw y_aoi_s_c30 sky130_fd_sc_hd__a21oi_1
CL_AOI_S_C30 y_aoi_s_c30 0 {c30}

* -- leakage instances: every input state, unloaded ---------------------------
VPWR_SLP_A0B0S0 pwr_slp_a0b0s0 0 {vdd}
VPB_SLP_A0B0S0 pb_slp_a0b0s0 0 {vdd}
XSLP_A0B0S0 l0 l0 l0 VGND VNB pb_slp_a0b0s0 pwr_slp_a0b0s0 y_slp_a0b0s0 ndl__nand2slp_1
VPWR_SLP_A0B0S1 pwr_slp_a0b0s1 0 {vdd}
VPB_SLP_A0B0S1 pb_slp_a0b0s1 0 {vdd}
XSLP_A0B0S1 l0 l0 l1 VGND VNB pb_slp_a0b0s1 pwr_slp_a0b0s1 y_slp_a0b0s1 ndl__nand2slp_1
VPWR_SLP_A0B1S0 pwr_slp_a0b1s0 0 {vdd}
VPB_SLP_A0B1S0 pb_slp_a0b1s0 0 {vdd}
XSLP_A0B1S0 l0 l1 l0 VGND VNB pb_slp_a0b1s0 pwr_slp_a0b1s0 y_slp_a0b1s0 ndl__nand2slp_1
VPWR_SLP_A0B1S1 pwr_slp_a0b1s1 0 {vdd}
VPB_SLP_A0B1S1 pb_slp_a0b1s1 0 {vdd}
XSLP_A0B1S1 l0 l1 l1 VGND VNB pb_slp_a0b1s1 pwr_slp_a0b1s1 y_slp_a0b1s1 ndl__nand2slp_1
VPWR_SLP_A1B0S0 pwr_slp_a1b0s0 0 {vdd}
VPB_SLP_A1B0S0 pb_slp_a1b0s0 0 {vdd}
XSLP_A1B0S0 l1 l0 l0 VGND VNB pb_slp_a1b0s0 pwr_slp_a1b0s0 y_slp_a1b0s0 ndl__nand2slp_1
VPWR_SLP_A1B0S1 pwr_slp_a1b0s1 0 {vdd}
VPB_SLP_A1B0S1 pb_slp_a1b0s1 0 {vdd}
XSLP_A1B0S1 l1 l0 l1 VGND VNB pb_slp_a1b0s1 pwr_slp_a1b0s1 y_slp_a1b0s1 ndl__nand2slp_1
VPWR_SLP_A1B1S0 pwr_slp_a1b1s0 0 {vdd}
VPB_SLP_A1B1S0 pb_slp_a1b1s0 0 {vdd}
XSLP_A1B1S0 l1 l1 l0 VGND VNB pb_slp_a1b1s0 pwr_slp_a1b1s0 y_slp_a1b1s0 ndl__nand2slp_1
VPWR_SLP_A1B1S1 pwr_slp_a1b1s1 0 {vdd}
VPB_SLP_A1B1S1 pb_slp_a1b1s1 0 {vdd}
XSLP_A1B1S1 l1 l1 l1 VGND VNB pb_slp_a1b1s1 pwr_slp_a1b1s1 y_slp_a1b1s1 ndl__nand2slp_1

VPWR_NAND_A0B0 pwr_nand_a0b0 0 {vdd}
VPB_NAND_A0B0 pb_nand_a0b0 0 {vdd}
XNAND_A0B0 l0 l0 VGND VNB pb_nand_a0b0 pwr_nand_a0b0 y_nand_a0b0 sky130_fd_sc_hd__nand2_1
VPWR_NAND_A0B1 pwr_nand_a0b1 0 {vdd}
VPB_NAND_A0B1 pb_nand_a0b1 0 {vdd}
XNAND_A0B1 l0 l1 VGND VNB pb_nand_a0b1 pwr_nand_a0b1 y_nand_a0b1 sky130_fd_sc_hd__nand2_1
VPWR_NAND_A1B0 pwr_nand_a1b0 0 {vdd}
VPB_NAND_A1B0 pb_nand_a1b0 0 {vdd}
XNAND_A1B0 l1 l0 VGND VNB pb_nand_a1b0 pwr_nand_a1b0 y_nand_a1b0 sky130_fd_sc_hd__nand2_1
VPWR_NAND_A1B1 pwr_nand_a1b1 0 {vdd}
VPB_NAND_A1B1 pb_nand_a1b1 0 {vdd}
XNAND_A1B1 l1 l1 VGND VNB pb_nand_a1b1 pwr_nand_a1b1 y_nand_a1b1 sky130_fd_sc_hd__nand2_1

VPWR_AOI_A0B0S0 pwr_aoi_a0b0s0 0 {vdd}
VPB_AOI_A0B0S0 pb_aoi_a0b0s0 0 {vdd}
XAOI_A0B0S0 l0 l0 l0 VGND VNB pb_aoi_a0b0s0 pwr_aoi_a0b0s0 y_aoi_a0b0s0 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A0B0S1 pwr_aoi_a0b0s1 0 {vdd}
VPB_AOI_A0B0S1 pb_aoi_a0b0s1 0 {vdd}
XAOI_A0B0S1 l0 l0 l1 VGND VNB pb_aoi_a0b0s1 pwr_aoi_a0b0s1 y_aoi_a0b0s1 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A0B1S0 pwr_aoi_a0b1s0 0 {vdd}
VPB_AOI_A0B1S0 pb_aoi_a0b1s0 0 {vdd}
XAOI_A0B1S0 l0 l1 l0 VGND VNB pb_aoi_a0b1s0 pwr_aoi_a0b1s0 y_aoi_a0b1s0 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A0B1S1 pwr_aoi_a0b1s1 0 {vdd}
VPB_AOI_A0B1S1 pb_aoi_a0b1s1 0 {vdd}
XAOI_A0B1S1 l0 l1 l1 VGND VNB pb_aoi_a0b1s1 pwr_aoi_a0b1s1 y_aoi_a0b1s1 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A1B0S0 pwr_aoi_a1b0s0 0 {vdd}
VPB_AOI_A1B0S0 pb_aoi_a1b0s0 0 {vdd}
XAOI_A1B0S0 l1 l0 l0 VGND VNB pb_aoi_a1b0s0 pwr_aoi_a1b0s0 y_aoi_a1b0s0 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A1B0S1 pwr_aoi_a1b0s1 0 {vdd}
VPB_AOI_A1B0S1 pb_aoi_a1b0s1 0 {vdd}
XAOI_A1B0S1 l1 l0 l1 VGND VNB pb_aoi_a1b0s1 pwr_aoi_a1b0s1 y_aoi_a1b0s1 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A1B1S0 pwr_aoi_a1b1s0 0 {vdd}
VPB_AOI_A1B1S0 pb_aoi_a1b1s0 0 {vdd}
XAOI_A1B1S0 l1 l1 l0 VGND VNB pb_aoi_a1b1s0 pwr_aoi_a1b1s0 y_aoi_a1b1s0 sky130_fd_sc_hd__a21oi_1
VPWR_AOI_A1B1S1 pwr_aoi_a1b1s1 0 {vdd}
VPB_AOI_A1B1S1 pb_aoi_a1b1s1 0 {vdd}
XAOI_A1B1S1 l1 l1 l1 VGND VNB pb_aoi_a1b1s1 pwr_aoi_a1b1s1 y_aoi_a1b1s1 sky130_fd_sc_hd__a21oi_1

.control
* -- leakage, by .op -----------------------------------------------------------
op
let vsup = v(vref)
let c9 = v(c9_ff) * 1e-15
* vdd times the current delivered by VPWR and VPB, in pW
let slp_leak_a0b0s0_pw = -(i(vpwr_slp_a0b0s0) + i(vpb_slp_a0b0s0)) * vsup * 1e12
let slp_leak_a0b0s1_pw = -(i(vpwr_slp_a0b0s1) + i(vpb_slp_a0b0s1)) * vsup * 1e12
let slp_leak_a0b1s0_pw = -(i(vpwr_slp_a0b1s0) + i(vpb_slp_a0b1s0)) * vsup * 1e12
let slp_leak_a0b1s1_pw = -(i(vpwr_slp_a0b1s1) + i(vpb_slp_a0b1s1)) * vsup * 1e12
let slp_leak_a1b0s0_pw = -(i(vpwr_slp_a1b0s0) + i(vpb_slp_a1b0s0)) * vsup * 1e12
let slp_leak_a1b0s1_pw = -(i(vpwr_slp_a1b0s1) + i(vpb_slp_a1b0s1)) * vsup * 1e12
let slp_leak_a1b1s0_pw = -(i(vpwr_slp_a1b1s0) + i(vpb_slp_a1b1s0)) * vsup * 1e12
let slp_leak_a1b1s1_pw = -(i(vpwr_slp_a1b1s1) + i(vpb_slp_a1b1s1)) * vsup * 1e12
let nand_leak_a0b0_pw = -(i(vpwr_nand_a0b0) + i(vpb_nand_a0b0)) * vsup * 1e12
let nand_leak_a0b1_pw = -(i(vpwr_nand_a0b1) + i(vpb_nand_a0b1)) * vsup * 1e12
let nand_leak_a1b0_pw = -(i(vpwr_nand_a1b0) + i(vpb_nand_a1b0)) * vsup * 1e12
let nand_leak_a1b1_pw = -(i(vpwr_nand_a1b1) + i(vpb_nand_a1b1)) * vsup * 1e12
let aoi_leak_a0b0s0_pw = -(i(vpwr_aoi_a0b0s0) + i(vpb_aoi_a0b0s0)) * vsup * 1e12
let aoi_leak_a0b0s1_pw = -(i(vpwr_aoi_a0b0s1) + i(vpb_aoi_a0b0s1)) * vsup * 1e12
let aoi_leak_a0b1s0_pw = -(i(vpwr_aoi_a0b1s0) + i(vpb_aoi_a0b1s0)) * vsup * 1e12
let aoi_leak_a0b1s1_pw = -(i(vpwr_aoi_a0b1s1) + i(vpb_aoi_a0b1s1)) * vsup * 1e12
let aoi_leak_a1b0s0_pw = -(i(vpwr_aoi_a1b0s0) + i(vpb_aoi_a1b0s0)) * vsup * 1e12
let aoi_leak_a1b0s1_pw = -(i(vpwr_aoi_a1b0s1) + i(vpb_aoi_a1b0s1)) * vsup * 1e12
let aoi_leak_a1b1s0_pw = -(i(vpwr_aoi_a1b1s0) + i(vpb_aoi_a1b1s0)) * vsup * 1e12
let aoi_leak_a1b1s1_pw = -(i(vpwr_aoi_a1b1s1) + i(vpb_aoi_a1b1s1)) * vsup * 1e12

* ours asleep and awake, each the mean of its four states
let slp_leak_sleep_mean_pw = (slp_leak_a0b0s1_pw + slp_leak_a0b1s1_pw + slp_leak_a1b0s1_pw + slp_leak_a1b1s1_pw) / 4
let slp_leak_awake_mean_pw = (slp_leak_a0b0s0_pw + slp_leak_a0b1s0_pw + slp_leak_a1b0s0_pw + slp_leak_a1b1s0_pw) / 4

* nand2_1's worst state, and ours asleep over it
let nand_leak_worst_pw = nand_leak_a0b0_pw
if nand_leak_a0b1_pw gt nand_leak_worst_pw
  let nand_leak_worst_pw = nand_leak_a0b1_pw
end
if nand_leak_a1b0_pw gt nand_leak_worst_pw
  let nand_leak_worst_pw = nand_leak_a1b0_pw
end
if nand_leak_a1b1_pw gt nand_leak_worst_pw
  let nand_leak_worst_pw = nand_leak_a1b1_pw
end
let slp_sleep_vs_nand_worst = slp_leak_sleep_mean_pw / nand_leak_worst_pw

print slp_leak_a0b0s0_pw slp_leak_a0b0s1_pw slp_leak_a0b1s0_pw slp_leak_a0b1s1_pw
print slp_leak_a1b0s0_pw slp_leak_a1b0s1_pw slp_leak_a1b1s0_pw slp_leak_a1b1s1_pw
print nand_leak_a0b0_pw nand_leak_a0b1_pw nand_leak_a1b0_pw nand_leak_a1b1_pw
print aoi_leak_a0b0s0_pw aoi_leak_a0b0s1_pw aoi_leak_a0b1s0_pw aoi_leak_a0b1s1_pw
print aoi_leak_a1b0s0_pw aoi_leak_a1b0s1_pw aoi_leak_a1b1s0_pw aoi_leak_a1b1s1_pw
print slp_leak_sleep_mean_pw slp_leak_awake_mean_pw slp_sleep_vs_nand_worst

* thresholds, levels and each arc's two leakage states, kept for after the tran
let v50 = 0.5 * vsup
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup
set v50 = "$&v50"
set v20 = "$&v20"
set v80 = "$&v80"
set vsup = "$&vsup"
set c9 = "$&c9"
set p_slp_a_lo = "$&slp_leak_a0b1s0_pw"
set p_slp_a_hi = "$&slp_leak_a1b1s0_pw"
set p_slp_b_lo = "$&slp_leak_a1b0s0_pw"
set p_slp_b_hi = "$&slp_leak_a1b1s0_pw"
set p_slp_s_lo = "$&slp_leak_a1b0s0_pw"
set p_slp_s_hi = "$&slp_leak_a1b0s1_pw"
set p_nand_a_lo = "$&nand_leak_a0b1_pw"
set p_nand_a_hi = "$&nand_leak_a1b1_pw"
set p_nand_b_lo = "$&nand_leak_a1b0_pw"
set p_nand_b_hi = "$&nand_leak_a1b1_pw"
set p_aoi_a_lo = "$&aoi_leak_a0b1s0_pw"
set p_aoi_a_hi = "$&aoi_leak_a1b1s0_pw"
set p_aoi_b_lo = "$&aoi_leak_a1b0s0_pw"
set p_aoi_b_hi = "$&aoi_leak_a1b1s0_pw"
set p_aoi_s_lo = "$&aoi_leak_a1b0s0_pw"
set p_aoi_s_hi = "$&aoi_leak_a1b0s1_pw"

* -- one transient for every arc and load -------------------------------------
* a 3 ps step: every figure within 0.3% of a 1 ps step's (both corners,
* schematics), in 15 s instead of 22
tran 3p 11n

* the input's 50% crossings: where delays start, and its high time in the window
meas tran t_in_rise when v(in)=$v50 rise=1
meas tran t_in_fall when v(in)=$v50 fall=1
let t_high = t_in_fall - t_in_rise
let t_low = (11e-9 - 0.5e-9) - t_high

* delays, input 50% to Y 50%: Y falls as the input rises
* load c2
meas tran slp_a_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_slp_a_c2) val=$v50 fall=1
meas tran slp_a_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_slp_a_c2) val=$v50 rise=1
meas tran slp_b_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_slp_b_c2) val=$v50 fall=1
meas tran slp_b_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_slp_b_c2) val=$v50 rise=1
meas tran slp_sleep_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_slp_s_c2) val=$v50 fall=1
meas tran slp_sleep_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_slp_s_c2) val=$v50 rise=1
meas tran nand_a_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_nand_a_c2) val=$v50 fall=1
meas tran nand_a_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_nand_a_c2) val=$v50 rise=1
meas tran nand_b_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_nand_b_c2) val=$v50 fall=1
meas tran nand_b_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_nand_b_c2) val=$v50 rise=1
meas tran aoi_a_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_aoi_a_c2) val=$v50 fall=1
meas tran aoi_a_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_aoi_a_c2) val=$v50 rise=1
meas tran aoi_b_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_aoi_b_c2) val=$v50 fall=1
meas tran aoi_b_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_aoi_b_c2) val=$v50 rise=1
meas tran aoi_sleep_fall_c2_s trig v(in) val=$v50 rise=1 targ v(y_aoi_s_c2) val=$v50 fall=1
meas tran aoi_sleep_rise_c2_s trig v(in) val=$v50 fall=1 targ v(y_aoi_s_c2) val=$v50 rise=1
* load c9
meas tran slp_a_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_slp_a_c9) val=$v50 fall=1
meas tran slp_a_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_slp_a_c9) val=$v50 rise=1
meas tran slp_b_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_slp_b_c9) val=$v50 fall=1
meas tran slp_b_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_slp_b_c9) val=$v50 rise=1
meas tran slp_sleep_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_slp_s_c9) val=$v50 fall=1
meas tran slp_sleep_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_slp_s_c9) val=$v50 rise=1
meas tran nand_a_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_nand_a_c9) val=$v50 fall=1
meas tran nand_a_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_nand_a_c9) val=$v50 rise=1
meas tran nand_b_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_nand_b_c9) val=$v50 fall=1
meas tran nand_b_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_nand_b_c9) val=$v50 rise=1
meas tran aoi_a_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_aoi_a_c9) val=$v50 fall=1
meas tran aoi_a_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_aoi_a_c9) val=$v50 rise=1
meas tran aoi_b_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_aoi_b_c9) val=$v50 fall=1
meas tran aoi_b_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_aoi_b_c9) val=$v50 rise=1
meas tran aoi_sleep_fall_c9_s trig v(in) val=$v50 rise=1 targ v(y_aoi_s_c9) val=$v50 fall=1
meas tran aoi_sleep_rise_c9_s trig v(in) val=$v50 fall=1 targ v(y_aoi_s_c9) val=$v50 rise=1
* load c30
meas tran slp_a_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_slp_a_c30) val=$v50 fall=1
meas tran slp_a_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_slp_a_c30) val=$v50 rise=1
meas tran slp_b_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_slp_b_c30) val=$v50 fall=1
meas tran slp_b_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_slp_b_c30) val=$v50 rise=1
meas tran slp_sleep_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_slp_s_c30) val=$v50 fall=1
meas tran slp_sleep_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_slp_s_c30) val=$v50 rise=1
meas tran nand_a_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_nand_a_c30) val=$v50 fall=1
meas tran nand_a_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_nand_a_c30) val=$v50 rise=1
meas tran nand_b_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_nand_b_c30) val=$v50 fall=1
meas tran nand_b_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_nand_b_c30) val=$v50 rise=1
meas tran aoi_a_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_aoi_a_c30) val=$v50 fall=1
meas tran aoi_a_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_aoi_a_c30) val=$v50 rise=1
meas tran aoi_b_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_aoi_b_c30) val=$v50 fall=1
meas tran aoi_b_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_aoi_b_c30) val=$v50 rise=1
meas tran aoi_sleep_fall_c30_s trig v(in) val=$v50 rise=1 targ v(y_aoi_s_c30) val=$v50 fall=1
meas tran aoi_sleep_rise_c30_s trig v(in) val=$v50 fall=1 targ v(y_aoi_s_c30) val=$v50 rise=1

* transitions of Y, 20-80%
* load c2
meas tran slp_a_rise_tr_c2_s trig v(y_slp_a_c2) val=$v20 rise=1 targ v(y_slp_a_c2) val=$v80 rise=1
meas tran slp_a_fall_tr_c2_s trig v(y_slp_a_c2) val=$v80 fall=1 targ v(y_slp_a_c2) val=$v20 fall=1
meas tran slp_b_rise_tr_c2_s trig v(y_slp_b_c2) val=$v20 rise=1 targ v(y_slp_b_c2) val=$v80 rise=1
meas tran slp_b_fall_tr_c2_s trig v(y_slp_b_c2) val=$v80 fall=1 targ v(y_slp_b_c2) val=$v20 fall=1
meas tran slp_sleep_rise_tr_c2_s trig v(y_slp_s_c2) val=$v20 rise=1 targ v(y_slp_s_c2) val=$v80 rise=1
meas tran slp_sleep_fall_tr_c2_s trig v(y_slp_s_c2) val=$v80 fall=1 targ v(y_slp_s_c2) val=$v20 fall=1
meas tran nand_a_rise_tr_c2_s trig v(y_nand_a_c2) val=$v20 rise=1 targ v(y_nand_a_c2) val=$v80 rise=1
meas tran nand_a_fall_tr_c2_s trig v(y_nand_a_c2) val=$v80 fall=1 targ v(y_nand_a_c2) val=$v20 fall=1
meas tran nand_b_rise_tr_c2_s trig v(y_nand_b_c2) val=$v20 rise=1 targ v(y_nand_b_c2) val=$v80 rise=1
meas tran nand_b_fall_tr_c2_s trig v(y_nand_b_c2) val=$v80 fall=1 targ v(y_nand_b_c2) val=$v20 fall=1
meas tran aoi_a_rise_tr_c2_s trig v(y_aoi_a_c2) val=$v20 rise=1 targ v(y_aoi_a_c2) val=$v80 rise=1
meas tran aoi_a_fall_tr_c2_s trig v(y_aoi_a_c2) val=$v80 fall=1 targ v(y_aoi_a_c2) val=$v20 fall=1
meas tran aoi_b_rise_tr_c2_s trig v(y_aoi_b_c2) val=$v20 rise=1 targ v(y_aoi_b_c2) val=$v80 rise=1
meas tran aoi_b_fall_tr_c2_s trig v(y_aoi_b_c2) val=$v80 fall=1 targ v(y_aoi_b_c2) val=$v20 fall=1
meas tran aoi_sleep_rise_tr_c2_s trig v(y_aoi_s_c2) val=$v20 rise=1 targ v(y_aoi_s_c2) val=$v80 rise=1
meas tran aoi_sleep_fall_tr_c2_s trig v(y_aoi_s_c2) val=$v80 fall=1 targ v(y_aoi_s_c2) val=$v20 fall=1
* load c9
meas tran slp_a_rise_tr_c9_s trig v(y_slp_a_c9) val=$v20 rise=1 targ v(y_slp_a_c9) val=$v80 rise=1
meas tran slp_a_fall_tr_c9_s trig v(y_slp_a_c9) val=$v80 fall=1 targ v(y_slp_a_c9) val=$v20 fall=1
meas tran slp_b_rise_tr_c9_s trig v(y_slp_b_c9) val=$v20 rise=1 targ v(y_slp_b_c9) val=$v80 rise=1
meas tran slp_b_fall_tr_c9_s trig v(y_slp_b_c9) val=$v80 fall=1 targ v(y_slp_b_c9) val=$v20 fall=1
meas tran slp_sleep_rise_tr_c9_s trig v(y_slp_s_c9) val=$v20 rise=1 targ v(y_slp_s_c9) val=$v80 rise=1
meas tran slp_sleep_fall_tr_c9_s trig v(y_slp_s_c9) val=$v80 fall=1 targ v(y_slp_s_c9) val=$v20 fall=1
meas tran nand_a_rise_tr_c9_s trig v(y_nand_a_c9) val=$v20 rise=1 targ v(y_nand_a_c9) val=$v80 rise=1
meas tran nand_a_fall_tr_c9_s trig v(y_nand_a_c9) val=$v80 fall=1 targ v(y_nand_a_c9) val=$v20 fall=1
meas tran nand_b_rise_tr_c9_s trig v(y_nand_b_c9) val=$v20 rise=1 targ v(y_nand_b_c9) val=$v80 rise=1
meas tran nand_b_fall_tr_c9_s trig v(y_nand_b_c9) val=$v80 fall=1 targ v(y_nand_b_c9) val=$v20 fall=1
meas tran aoi_a_rise_tr_c9_s trig v(y_aoi_a_c9) val=$v20 rise=1 targ v(y_aoi_a_c9) val=$v80 rise=1
meas tran aoi_a_fall_tr_c9_s trig v(y_aoi_a_c9) val=$v80 fall=1 targ v(y_aoi_a_c9) val=$v20 fall=1
meas tran aoi_b_rise_tr_c9_s trig v(y_aoi_b_c9) val=$v20 rise=1 targ v(y_aoi_b_c9) val=$v80 rise=1
meas tran aoi_b_fall_tr_c9_s trig v(y_aoi_b_c9) val=$v80 fall=1 targ v(y_aoi_b_c9) val=$v20 fall=1
meas tran aoi_sleep_rise_tr_c9_s trig v(y_aoi_s_c9) val=$v20 rise=1 targ v(y_aoi_s_c9) val=$v80 rise=1
meas tran aoi_sleep_fall_tr_c9_s trig v(y_aoi_s_c9) val=$v80 fall=1 targ v(y_aoi_s_c9) val=$v20 fall=1
* load c30
meas tran slp_a_rise_tr_c30_s trig v(y_slp_a_c30) val=$v20 rise=1 targ v(y_slp_a_c30) val=$v80 rise=1
meas tran slp_a_fall_tr_c30_s trig v(y_slp_a_c30) val=$v80 fall=1 targ v(y_slp_a_c30) val=$v20 fall=1
meas tran slp_b_rise_tr_c30_s trig v(y_slp_b_c30) val=$v20 rise=1 targ v(y_slp_b_c30) val=$v80 rise=1
meas tran slp_b_fall_tr_c30_s trig v(y_slp_b_c30) val=$v80 fall=1 targ v(y_slp_b_c30) val=$v20 fall=1
meas tran slp_sleep_rise_tr_c30_s trig v(y_slp_s_c30) val=$v20 rise=1 targ v(y_slp_s_c30) val=$v80 rise=1
meas tran slp_sleep_fall_tr_c30_s trig v(y_slp_s_c30) val=$v80 fall=1 targ v(y_slp_s_c30) val=$v20 fall=1
meas tran nand_a_rise_tr_c30_s trig v(y_nand_a_c30) val=$v20 rise=1 targ v(y_nand_a_c30) val=$v80 rise=1
meas tran nand_a_fall_tr_c30_s trig v(y_nand_a_c30) val=$v80 fall=1 targ v(y_nand_a_c30) val=$v20 fall=1
meas tran nand_b_rise_tr_c30_s trig v(y_nand_b_c30) val=$v20 rise=1 targ v(y_nand_b_c30) val=$v80 rise=1
meas tran nand_b_fall_tr_c30_s trig v(y_nand_b_c30) val=$v80 fall=1 targ v(y_nand_b_c30) val=$v20 fall=1
meas tran aoi_a_rise_tr_c30_s trig v(y_aoi_a_c30) val=$v20 rise=1 targ v(y_aoi_a_c30) val=$v80 rise=1
meas tran aoi_a_fall_tr_c30_s trig v(y_aoi_a_c30) val=$v80 fall=1 targ v(y_aoi_a_c30) val=$v20 fall=1
meas tran aoi_b_rise_tr_c30_s trig v(y_aoi_b_c30) val=$v20 rise=1 targ v(y_aoi_b_c30) val=$v80 rise=1
meas tran aoi_b_fall_tr_c30_s trig v(y_aoi_b_c30) val=$v80 fall=1 targ v(y_aoi_b_c30) val=$v20 fall=1
meas tran aoi_sleep_rise_tr_c30_s trig v(y_aoi_s_c30) val=$v20 rise=1 targ v(y_aoi_s_c30) val=$v80 rise=1
meas tran aoi_sleep_fall_tr_c30_s trig v(y_aoi_s_c30) val=$v80 fall=1 targ v(y_aoi_s_c30) val=$v20 fall=1

* pin capacitance in fF: charge in over the rise, less that over the fall,
* over twice the swing
meas tran slp_a_qrise integ i(vq_slp_a) from=0.5n to=6n
meas tran slp_a_qfall integ i(vq_slp_a) from=6n to=11n
let slp_a_pin_ff = ((slp_a_qrise) - (slp_a_qfall)) / (2 * $vsup) * 1e15
meas tran slp_b_qrise integ i(vq_slp_b) from=0.5n to=6n
meas tran slp_b_qfall integ i(vq_slp_b) from=6n to=11n
let slp_b_pin_ff = ((slp_b_qrise) - (slp_b_qfall)) / (2 * $vsup) * 1e15
meas tran slp_sleep_qrise integ i(vq_slp_s) from=0.5n to=6n
meas tran slp_sleep_qfall integ i(vq_slp_s) from=6n to=11n
let slp_sleep_pin_ff = ((slp_sleep_qrise) - (slp_sleep_qfall)) / (2 * $vsup) * 1e15
meas tran nand_a_qrise integ i(vq_nand_a) from=0.5n to=6n
meas tran nand_a_qfall integ i(vq_nand_a) from=6n to=11n
let nand_a_pin_ff = ((nand_a_qrise) - (nand_a_qfall)) / (2 * $vsup) * 1e15
meas tran nand_b_qrise integ i(vq_nand_b) from=0.5n to=6n
meas tran nand_b_qfall integ i(vq_nand_b) from=6n to=11n
let nand_b_pin_ff = ((nand_b_qrise) - (nand_b_qfall)) / (2 * $vsup) * 1e15
meas tran aoi_a_qrise integ i(vq_aoi_a) from=0.5n to=6n
meas tran aoi_a_qfall integ i(vq_aoi_a) from=6n to=11n
let aoi_a_pin_ff = ((aoi_a_qrise) - (aoi_a_qfall)) / (2 * $vsup) * 1e15
meas tran aoi_b_qrise integ i(vq_aoi_b) from=0.5n to=6n
meas tran aoi_b_qfall integ i(vq_aoi_b) from=6n to=11n
let aoi_b_pin_ff = ((aoi_b_qrise) - (aoi_b_qfall)) / (2 * $vsup) * 1e15
meas tran aoi_sleep_qrise integ i(vq_aoi_s) from=0.5n to=6n
meas tran aoi_sleep_qfall integ i(vq_aoi_s) from=6n to=11n
let aoi_sleep_pin_ff = ((aoi_sleep_qrise) - (aoi_sleep_qfall)) / (2 * $vsup) * 1e15

* charge delivered by VPWR and VPB over the window
meas tran slp_a_qpwr integ i(vpwr_slp_a) from=0.5n to=11n
meas tran slp_a_qpb integ i(vpb_slp_a) from=0.5n to=11n
meas tran slp_b_qpwr integ i(vpwr_slp_b) from=0.5n to=11n
meas tran slp_b_qpb integ i(vpb_slp_b) from=0.5n to=11n
meas tran slp_s_qpwr integ i(vpwr_slp_s) from=0.5n to=11n
meas tran slp_s_qpb integ i(vpb_slp_s) from=0.5n to=11n
meas tran nand_a_qpwr integ i(vpwr_nand_a) from=0.5n to=11n
meas tran nand_a_qpb integ i(vpb_nand_a) from=0.5n to=11n
meas tran nand_b_qpwr integ i(vpwr_nand_b) from=0.5n to=11n
meas tran nand_b_qpb integ i(vpb_nand_b) from=0.5n to=11n
meas tran aoi_a_qpwr integ i(vpwr_aoi_a) from=0.5n to=11n
meas tran aoi_a_qpb integ i(vpb_aoi_a) from=0.5n to=11n
meas tran aoi_b_qpwr integ i(vpwr_aoi_b) from=0.5n to=11n
meas tran aoi_b_qpb integ i(vpb_aoi_b) from=0.5n to=11n
meas tran aoi_s_qpwr integ i(vpwr_aoi_s) from=0.5n to=11n
meas tran aoi_s_qpb integ i(vpb_aoi_s) from=0.5n to=11n

* energy per cycle at c9 in fJ: less C vdd^2 and each state's leakage
let slp_a_cycle_c9_fj = (-(slp_a_qpwr + slp_a_qpb) * $vsup - $c9 * $vsup^2 - ($p_slp_a_lo * t_low + $p_slp_a_hi * t_high) * 1e-12) * 1e15
let slp_b_cycle_c9_fj = (-(slp_b_qpwr + slp_b_qpb) * $vsup - $c9 * $vsup^2 - ($p_slp_b_lo * t_low + $p_slp_b_hi * t_high) * 1e-12) * 1e15
let slp_sleep_cycle_c9_fj = (-(slp_s_qpwr + slp_s_qpb) * $vsup - $c9 * $vsup^2 - ($p_slp_s_lo * t_low + $p_slp_s_hi * t_high) * 1e-12) * 1e15
let nand_a_cycle_c9_fj = (-(nand_a_qpwr + nand_a_qpb) * $vsup - $c9 * $vsup^2 - ($p_nand_a_lo * t_low + $p_nand_a_hi * t_high) * 1e-12) * 1e15
let nand_b_cycle_c9_fj = (-(nand_b_qpwr + nand_b_qpb) * $vsup - $c9 * $vsup^2 - ($p_nand_b_lo * t_low + $p_nand_b_hi * t_high) * 1e-12) * 1e15
let aoi_a_cycle_c9_fj = (-(aoi_a_qpwr + aoi_a_qpb) * $vsup - $c9 * $vsup^2 - ($p_aoi_a_lo * t_low + $p_aoi_a_hi * t_high) * 1e-12) * 1e15
let aoi_b_cycle_c9_fj = (-(aoi_b_qpwr + aoi_b_qpb) * $vsup - $c9 * $vsup^2 - ($p_aoi_b_lo * t_low + $p_aoi_b_hi * t_high) * 1e-12) * 1e15
let aoi_sleep_cycle_c9_fj = (-(aoi_s_qpwr + aoi_s_qpb) * $vsup - $c9 * $vsup^2 - ($p_aoi_s_lo * t_low + $p_aoi_s_hi * t_high) * 1e-12) * 1e15

* delays and transitions in ps
let slp_a_rise_c2_ps = slp_a_rise_c2_s * 1e12
let slp_a_fall_c2_ps = slp_a_fall_c2_s * 1e12
let slp_a_rise_tr_c2_ps = slp_a_rise_tr_c2_s * 1e12
let slp_a_fall_tr_c2_ps = slp_a_fall_tr_c2_s * 1e12
let slp_b_rise_c2_ps = slp_b_rise_c2_s * 1e12
let slp_b_fall_c2_ps = slp_b_fall_c2_s * 1e12
let slp_b_rise_tr_c2_ps = slp_b_rise_tr_c2_s * 1e12
let slp_b_fall_tr_c2_ps = slp_b_fall_tr_c2_s * 1e12
let slp_sleep_rise_c2_ps = slp_sleep_rise_c2_s * 1e12
let slp_sleep_fall_c2_ps = slp_sleep_fall_c2_s * 1e12
let slp_sleep_rise_tr_c2_ps = slp_sleep_rise_tr_c2_s * 1e12
let slp_sleep_fall_tr_c2_ps = slp_sleep_fall_tr_c2_s * 1e12
let nand_a_rise_c2_ps = nand_a_rise_c2_s * 1e12
let nand_a_fall_c2_ps = nand_a_fall_c2_s * 1e12
let nand_a_rise_tr_c2_ps = nand_a_rise_tr_c2_s * 1e12
let nand_a_fall_tr_c2_ps = nand_a_fall_tr_c2_s * 1e12
let nand_b_rise_c2_ps = nand_b_rise_c2_s * 1e12
let nand_b_fall_c2_ps = nand_b_fall_c2_s * 1e12
let nand_b_rise_tr_c2_ps = nand_b_rise_tr_c2_s * 1e12
let nand_b_fall_tr_c2_ps = nand_b_fall_tr_c2_s * 1e12
let aoi_a_rise_c2_ps = aoi_a_rise_c2_s * 1e12
let aoi_a_fall_c2_ps = aoi_a_fall_c2_s * 1e12
let aoi_a_rise_tr_c2_ps = aoi_a_rise_tr_c2_s * 1e12
let aoi_a_fall_tr_c2_ps = aoi_a_fall_tr_c2_s * 1e12
let aoi_b_rise_c2_ps = aoi_b_rise_c2_s * 1e12
let aoi_b_fall_c2_ps = aoi_b_fall_c2_s * 1e12
let aoi_b_rise_tr_c2_ps = aoi_b_rise_tr_c2_s * 1e12
let aoi_b_fall_tr_c2_ps = aoi_b_fall_tr_c2_s * 1e12
let aoi_sleep_rise_c2_ps = aoi_sleep_rise_c2_s * 1e12
let aoi_sleep_fall_c2_ps = aoi_sleep_fall_c2_s * 1e12
let aoi_sleep_rise_tr_c2_ps = aoi_sleep_rise_tr_c2_s * 1e12
let aoi_sleep_fall_tr_c2_ps = aoi_sleep_fall_tr_c2_s * 1e12
let slp_a_rise_c9_ps = slp_a_rise_c9_s * 1e12
let slp_a_fall_c9_ps = slp_a_fall_c9_s * 1e12
let slp_a_rise_tr_c9_ps = slp_a_rise_tr_c9_s * 1e12
let slp_a_fall_tr_c9_ps = slp_a_fall_tr_c9_s * 1e12
let slp_b_rise_c9_ps = slp_b_rise_c9_s * 1e12
let slp_b_fall_c9_ps = slp_b_fall_c9_s * 1e12
let slp_b_rise_tr_c9_ps = slp_b_rise_tr_c9_s * 1e12
let slp_b_fall_tr_c9_ps = slp_b_fall_tr_c9_s * 1e12
let slp_sleep_rise_c9_ps = slp_sleep_rise_c9_s * 1e12
let slp_sleep_fall_c9_ps = slp_sleep_fall_c9_s * 1e12
let slp_sleep_rise_tr_c9_ps = slp_sleep_rise_tr_c9_s * 1e12
let slp_sleep_fall_tr_c9_ps = slp_sleep_fall_tr_c9_s * 1e12
let nand_a_rise_c9_ps = nand_a_rise_c9_s * 1e12
let nand_a_fall_c9_ps = nand_a_fall_c9_s * 1e12
let nand_a_rise_tr_c9_ps = nand_a_rise_tr_c9_s * 1e12
let nand_a_fall_tr_c9_ps = nand_a_fall_tr_c9_s * 1e12
let nand_b_rise_c9_ps = nand_b_rise_c9_s * 1e12
let nand_b_fall_c9_ps = nand_b_fall_c9_s * 1e12
let nand_b_rise_tr_c9_ps = nand_b_rise_tr_c9_s * 1e12
let nand_b_fall_tr_c9_ps = nand_b_fall_tr_c9_s * 1e12
let aoi_a_rise_c9_ps = aoi_a_rise_c9_s * 1e12
let aoi_a_fall_c9_ps = aoi_a_fall_c9_s * 1e12
let aoi_a_rise_tr_c9_ps = aoi_a_rise_tr_c9_s * 1e12
let aoi_a_fall_tr_c9_ps = aoi_a_fall_tr_c9_s * 1e12
let aoi_b_rise_c9_ps = aoi_b_rise_c9_s * 1e12
let aoi_b_fall_c9_ps = aoi_b_fall_c9_s * 1e12
let aoi_b_rise_tr_c9_ps = aoi_b_rise_tr_c9_s * 1e12
let aoi_b_fall_tr_c9_ps = aoi_b_fall_tr_c9_s * 1e12
let aoi_sleep_rise_c9_ps = aoi_sleep_rise_c9_s * 1e12
let aoi_sleep_fall_c9_ps = aoi_sleep_fall_c9_s * 1e12
let aoi_sleep_rise_tr_c9_ps = aoi_sleep_rise_tr_c9_s * 1e12
let aoi_sleep_fall_tr_c9_ps = aoi_sleep_fall_tr_c9_s * 1e12
let slp_a_rise_c30_ps = slp_a_rise_c30_s * 1e12
let slp_a_fall_c30_ps = slp_a_fall_c30_s * 1e12
let slp_a_rise_tr_c30_ps = slp_a_rise_tr_c30_s * 1e12
let slp_a_fall_tr_c30_ps = slp_a_fall_tr_c30_s * 1e12
let slp_b_rise_c30_ps = slp_b_rise_c30_s * 1e12
let slp_b_fall_c30_ps = slp_b_fall_c30_s * 1e12
let slp_b_rise_tr_c30_ps = slp_b_rise_tr_c30_s * 1e12
let slp_b_fall_tr_c30_ps = slp_b_fall_tr_c30_s * 1e12
let slp_sleep_rise_c30_ps = slp_sleep_rise_c30_s * 1e12
let slp_sleep_fall_c30_ps = slp_sleep_fall_c30_s * 1e12
let slp_sleep_rise_tr_c30_ps = slp_sleep_rise_tr_c30_s * 1e12
let slp_sleep_fall_tr_c30_ps = slp_sleep_fall_tr_c30_s * 1e12
let nand_a_rise_c30_ps = nand_a_rise_c30_s * 1e12
let nand_a_fall_c30_ps = nand_a_fall_c30_s * 1e12
let nand_a_rise_tr_c30_ps = nand_a_rise_tr_c30_s * 1e12
let nand_a_fall_tr_c30_ps = nand_a_fall_tr_c30_s * 1e12
let nand_b_rise_c30_ps = nand_b_rise_c30_s * 1e12
let nand_b_fall_c30_ps = nand_b_fall_c30_s * 1e12
let nand_b_rise_tr_c30_ps = nand_b_rise_tr_c30_s * 1e12
let nand_b_fall_tr_c30_ps = nand_b_fall_tr_c30_s * 1e12
let aoi_a_rise_c30_ps = aoi_a_rise_c30_s * 1e12
let aoi_a_fall_c30_ps = aoi_a_fall_c30_s * 1e12
let aoi_a_rise_tr_c30_ps = aoi_a_rise_tr_c30_s * 1e12
let aoi_a_fall_tr_c30_ps = aoi_a_fall_tr_c30_s * 1e12
let aoi_b_rise_c30_ps = aoi_b_rise_c30_s * 1e12
let aoi_b_fall_c30_ps = aoi_b_fall_c30_s * 1e12
let aoi_b_rise_tr_c30_ps = aoi_b_rise_tr_c30_s * 1e12
let aoi_b_fall_tr_c30_ps = aoi_b_fall_tr_c30_s * 1e12
let aoi_sleep_rise_c30_ps = aoi_sleep_rise_c30_s * 1e12
let aoi_sleep_fall_c30_ps = aoi_sleep_fall_c30_s * 1e12
let aoi_sleep_rise_tr_c30_ps = aoi_sleep_rise_tr_c30_s * 1e12
let aoi_sleep_fall_tr_c30_ps = aoi_sleep_fall_tr_c30_s * 1e12

print slp_a_rise_c2_ps slp_a_fall_c2_ps slp_a_rise_tr_c2_ps slp_a_fall_tr_c2_ps
print slp_b_rise_c2_ps slp_b_fall_c2_ps slp_b_rise_tr_c2_ps slp_b_fall_tr_c2_ps
print slp_sleep_rise_c2_ps slp_sleep_fall_c2_ps slp_sleep_rise_tr_c2_ps slp_sleep_fall_tr_c2_ps
print nand_a_rise_c2_ps nand_a_fall_c2_ps nand_a_rise_tr_c2_ps nand_a_fall_tr_c2_ps
print nand_b_rise_c2_ps nand_b_fall_c2_ps nand_b_rise_tr_c2_ps nand_b_fall_tr_c2_ps
print aoi_a_rise_c2_ps aoi_a_fall_c2_ps aoi_a_rise_tr_c2_ps aoi_a_fall_tr_c2_ps
print aoi_b_rise_c2_ps aoi_b_fall_c2_ps aoi_b_rise_tr_c2_ps aoi_b_fall_tr_c2_ps
print aoi_sleep_rise_c2_ps aoi_sleep_fall_c2_ps aoi_sleep_rise_tr_c2_ps aoi_sleep_fall_tr_c2_ps
print slp_a_rise_c9_ps slp_a_fall_c9_ps slp_a_rise_tr_c9_ps slp_a_fall_tr_c9_ps
print slp_b_rise_c9_ps slp_b_fall_c9_ps slp_b_rise_tr_c9_ps slp_b_fall_tr_c9_ps
print slp_sleep_rise_c9_ps slp_sleep_fall_c9_ps slp_sleep_rise_tr_c9_ps slp_sleep_fall_tr_c9_ps
print nand_a_rise_c9_ps nand_a_fall_c9_ps nand_a_rise_tr_c9_ps nand_a_fall_tr_c9_ps
print nand_b_rise_c9_ps nand_b_fall_c9_ps nand_b_rise_tr_c9_ps nand_b_fall_tr_c9_ps
print aoi_a_rise_c9_ps aoi_a_fall_c9_ps aoi_a_rise_tr_c9_ps aoi_a_fall_tr_c9_ps
print aoi_b_rise_c9_ps aoi_b_fall_c9_ps aoi_b_rise_tr_c9_ps aoi_b_fall_tr_c9_ps
print aoi_sleep_rise_c9_ps aoi_sleep_fall_c9_ps aoi_sleep_rise_tr_c9_ps aoi_sleep_fall_tr_c9_ps
print slp_a_rise_c30_ps slp_a_fall_c30_ps slp_a_rise_tr_c30_ps slp_a_fall_tr_c30_ps
print slp_b_rise_c30_ps slp_b_fall_c30_ps slp_b_rise_tr_c30_ps slp_b_fall_tr_c30_ps
print slp_sleep_rise_c30_ps slp_sleep_fall_c30_ps slp_sleep_rise_tr_c30_ps slp_sleep_fall_tr_c30_ps
print nand_a_rise_c30_ps nand_a_fall_c30_ps nand_a_rise_tr_c30_ps nand_a_fall_tr_c30_ps
print nand_b_rise_c30_ps nand_b_fall_c30_ps nand_b_rise_tr_c30_ps nand_b_fall_tr_c30_ps
print aoi_a_rise_c30_ps aoi_a_fall_c30_ps aoi_a_rise_tr_c30_ps aoi_a_fall_tr_c30_ps
print aoi_b_rise_c30_ps aoi_b_fall_c30_ps aoi_b_rise_tr_c30_ps aoi_b_fall_tr_c30_ps
print aoi_sleep_rise_c30_ps aoi_sleep_fall_c30_ps aoi_sleep_rise_tr_c30_ps aoi_sleep_fall_tr_c30_ps
print slp_a_pin_ff slp_b_pin_ff slp_sleep_pin_ff
print nand_a_pin_ff nand_b_pin_ff
print aoi_a_pin_ff aoi_b_pin_ff aoi_sleep_pin_ff
print slp_a_cycle_c9_fj slp_b_cycle_c9_fj slp_sleep_cycle_c9_fj
print nand_a_cycle_c9_fj nand_b_cycle_c9_fj
print aoi_a_cycle_c9_fj aoi_b_cycle_c9_fj aoi_sleep_cycle_c9_fj
.endc
.end
