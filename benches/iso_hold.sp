* iso_hold: each isolation clamp holding X with its clamp on (SLEEP = vdd)
* Architecture, section 7 (Benches), row iso_hold: with SLEEP = vdd and A at
* 0, vdd/2 and vdd, X must stay within 10% of its clamp rail, and the static
* supply current of each state is printed beside the kit's nearest cell's in
* the same state (the goal: ours draws no more).  DC only (.op): a held clamp
* is a static state, and an operating point keeps the bench's CI time small.
*
* Cells and prefixes: lo, lo2, lo4 = ndl__clamplo_1, _2, _4 (X = A & !SLEEP,
* clamp rail VGND), hi, hi2 = ndl__clamphi_1, _2 (X = A | SLEEP, clamp rail
* VPWR), bs1, bs2, bs4 = sky130_fd_sc_hd__lpflow_isobufsrc_1, _2, _4
* (X = A & !SLEEP), kit1 = sky130_fd_sc_hd__lpflow_inputiso1p_1 (X = A |
* SLEEP), or2 = sky130_fd_sc_hd__or2_2 (X = A | B: its A, at VPWR in its
* NOR2's pull-up as our SLEEP, takes SLEEP; its B takes A), nd =
* ndl__nand2slp_1 (Y = !(A & B), forced to VGND while SLEEP = 1), a21 =
* sky130_fd_sc_hd__a21oi_1 (its form: A1 takes A, A2 takes B, B1 takes SLEEP;
* nd and a21 have A and B both at the state's level).  States: a0 (A = 0),
* amid (A = vdd/2: an input left floating by a domain powering down passes
* mid-rail, where both of a gate's devices conduct), ahi (A = vdd).
*
* Printed, for each cell PREFIX and state S:
*   PREFIX_S_offrail   distance of X from the clamp rail as a share of vdd:
*                      V(X)/vdd for a clamp-low, (vdd - V(X))/vdd for hi, hi2,
*                      kit1 and or2, V(Y)/vdd for nd and a21
*   PREFIX_S_ivdd_pa   static current drawn from VPWR and VPB together, in pA
*   OURS_S_ivdd_vs_kit ours over the kit cell's in the same state: lo over
*                      bs1, lo2 over bs2, lo4 over bs4, hi over kit1, hi2
*                      over or2, nd over a21
*
* One instance per cell and state, each with its own VPWR and VPB sources, so
* a source's current is that one instance's.  VPB's current is counted with
* VPWR's: the pfets' drain and source junctions to the n-well, and their
* gate-induced drain leakage, are fed from VPB, and in a row VPB is tied to
* VPWR by the tap cells, so the supply delivers it.  VGND and VNB are shared:
* what flows into them is the sum of what the supplies give.  A and SLEEP are
* shared ideal sources: the kit's nfet_01v8 and pfet_01v8_hvt models have no
* gate tunnelling (igcmod = igbmod = 0), so no input draws a static current
* and no instance can feed another through them.  X is unloaded: a static
* load would add its own current and hide the cell's.

VSLEEP sleep 0 {vdd}
VA0 a0 0 0
VAMID amid 0 {vdd/2}
VAHI ahi 0 {vdd}
VGND VGND 0 0
VVNB VNB 0 0

* ndl__clamplo_1
VPWR_LO_A0 pwr_lo_a0 0 {vdd}
VPB_LO_A0 pb_lo_a0 0 {vdd}
XLO_A0 a0 sleep VGND VNB pb_lo_a0 pwr_lo_a0 x_lo_a0 ndl__clamplo_1
VPWR_LO_AMID pwr_lo_amid 0 {vdd}
VPB_LO_AMID pb_lo_amid 0 {vdd}
XLO_AMID amid sleep VGND VNB pb_lo_amid pwr_lo_amid x_lo_amid ndl__clamplo_1
VPWR_LO_AHI pwr_lo_ahi 0 {vdd}
VPB_LO_AHI pb_lo_ahi 0 {vdd}
XLO_AHI ahi sleep VGND VNB pb_lo_ahi pwr_lo_ahi x_lo_ahi ndl__clamplo_1

* ndl__clamplo_2
VPWR_LO2_A0 pwr_lo2_a0 0 {vdd}
VPB_LO2_A0 pb_lo2_a0 0 {vdd}
XLO2_A0 a0 sleep VGND VNB pb_lo2_a0 pwr_lo2_a0 x_lo2_a0 ndl__clamplo_2
VPWR_LO2_AMID pwr_lo2_amid 0 {vdd}
VPB_LO2_AMID pb_lo2_amid 0 {vdd}
XLO2_AMID amid sleep VGND VNB pb_lo2_amid pwr_lo2_amid x_lo2_amid ndl__clamplo_2
VPWR_LO2_AHI pwr_lo2_ahi 0 {vdd}
VPB_LO2_AHI pb_lo2_ahi 0 {vdd}
XLO2_AHI ahi sleep VGND VNB pb_lo2_ahi pwr_lo2_ahi x_lo2_ahi ndl__clamplo_2

* ndl__clamplo_4
VPWR_LO4_A0 pwr_lo4_a0 0 {vdd}
VPB_LO4_A0 pb_lo4_a0 0 {vdd}
XLO4_A0 a0 sleep VGND VNB pb_lo4_a0 pwr_lo4_a0 x_lo4_a0 ndl__clamplo_4
VPWR_LO4_AMID pwr_lo4_amid 0 {vdd}
VPB_LO4_AMID pb_lo4_amid 0 {vdd}
XLO4_AMID amid sleep VGND VNB pb_lo4_amid pwr_lo4_amid x_lo4_amid ndl__clamplo_4
VPWR_LO4_AHI pwr_lo4_ahi 0 {vdd}
VPB_LO4_AHI pb_lo4_ahi 0 {vdd}
XLO4_AHI ahi sleep VGND VNB pb_lo4_ahi pwr_lo4_ahi x_lo4_ahi ndl__clamplo_4

* ndl__clamphi_1
VPWR_HI_A0 pwr_hi_a0 0 {vdd}
VPB_HI_A0 pb_hi_a0 0 {vdd}
XHI_A0 a0 sleep VGND VNB pb_hi_a0 pwr_hi_a0 x_hi_a0 ndl__clamphi_1
VPWR_HI_AMID pwr_hi_amid 0 {vdd}
VPB_HI_AMID pb_hi_amid 0 {vdd}
XHI_AMID amid sleep VGND VNB pb_hi_amid pwr_hi_amid x_hi_amid ndl__clamphi_1
VPWR_HI_AHI pwr_hi_ahi 0 {vdd}
VPB_HI_AHI pb_hi_ahi 0 {vdd}
XHI_AHI ahi sleep VGND VNB pb_hi_ahi pwr_hi_ahi x_hi_ahi ndl__clamphi_1

* ndl__clamphi_2
VPWR_HI2_A0 pwr_hi2_a0 0 {vdd}
VPB_HI2_A0 pb_hi2_a0 0 {vdd}
XHI2_A0 a0 sleep VGND VNB pb_hi2_a0 pwr_hi2_a0 x_hi2_a0 ndl__clamphi_2
VPWR_HI2_AMID pwr_hi2_amid 0 {vdd}
VPB_HI2_AMID pb_hi2_amid 0 {vdd}
XHI2_AMID amid sleep VGND VNB pb_hi2_amid pwr_hi2_amid x_hi2_amid ndl__clamphi_2
VPWR_HI2_AHI pwr_hi2_ahi 0 {vdd}
VPB_HI2_AHI pb_hi2_ahi 0 {vdd}
XHI2_AHI ahi sleep VGND VNB pb_hi2_ahi pwr_hi2_ahi x_hi2_ahi ndl__clamphi_2

* ndl__nand2slp_1: A and B at the state's level
VPWR_ND_A0 pwr_nd_a0 0 {vdd}
VPB_ND_A0 pb_nd_a0 0 {vdd}
XND_A0 a0 a0 sleep VGND VNB pb_nd_a0 pwr_nd_a0 y_nd_a0 ndl__nand2slp_1
VPWR_ND_AMID pwr_nd_amid 0 {vdd}
VPB_ND_AMID pb_nd_amid 0 {vdd}
XND_AMID amid amid sleep VGND VNB pb_nd_amid pwr_nd_amid y_nd_amid ndl__nand2slp_1
VPWR_ND_AHI pwr_nd_ahi 0 {vdd}
VPB_ND_AHI pb_nd_ahi 0 {vdd}
XND_AHI ahi ahi sleep VGND VNB pb_nd_ahi pwr_nd_ahi y_nd_ahi ndl__nand2slp_1

* sky130_fd_sc_hd__lpflow_isobufsrc_1
VPWR_BS1_A0 pwr_bs1_a0 0 {vdd}
VPB_BS1_A0 pb_bs1_a0 0 {vdd}
XBS1_A0 a0 sleep VGND VNB pb_bs1_a0 pwr_bs1_a0 x_bs1_a0 sky130_fd_sc_hd__lpflow_isobufsrc_1
VPWR_BS1_AMID pwr_bs1_amid 0 {vdd}
VPB_BS1_AMID pb_bs1_amid 0 {vdd}
XBS1_AMID amid sleep VGND VNB pb_bs1_amid pwr_bs1_amid x_bs1_amid sky130_fd_sc_hd__lpflow_isobufsrc_1
VPWR_BS1_AHI pwr_bs1_ahi 0 {vdd}
VPB_BS1_AHI pb_bs1_ahi 0 {vdd}
XBS1_AHI ahi sleep VGND VNB pb_bs1_ahi pwr_bs1_ahi x_bs1_ahi sky130_fd_sc_hd__lpflow_isobufsrc_1

* sky130_fd_sc_hd__lpflow_isobufsrc_2
VPWR_BS2_A0 pwr_bs2_a0 0 {vdd}
VPB_BS2_A0 pb_bs2_a0 0 {vdd}
XBS2_A0 a0 sleep VGND VNB pb_bs2_a0 pwr_bs2_a0 x_bs2_a0 sky130_fd_sc_hd__lpflow_isobufsrc_2
VPWR_BS2_AMID pwr_bs2_amid 0 {vdd}
VPB_BS2_AMID pb_bs2_amid 0 {vdd}
XBS2_AMID amid sleep VGND VNB pb_bs2_amid pwr_bs2_amid x_bs2_amid sky130_fd_sc_hd__lpflow_isobufsrc_2
VPWR_BS2_AHI pwr_bs2_ahi 0 {vdd}
VPB_BS2_AHI pb_bs2_ahi 0 {vdd}
XBS2_AHI ahi sleep VGND VNB pb_bs2_ahi pwr_bs2_ahi x_bs2_ahi sky130_fd_sc_hd__lpflow_isobufsrc_2

* sky130_fd_sc_hd__lpflow_isobufsrc_4
VPWR_BS4_A0 pwr_bs4_a0 0 {vdd}
VPB_BS4_A0 pb_bs4_a0 0 {vdd}
XBS4_A0 a0 sleep VGND VNB pb_bs4_a0 pwr_bs4_a0 x_bs4_a0 sky130_fd_sc_hd__lpflow_isobufsrc_4
VPWR_BS4_AMID pwr_bs4_amid 0 {vdd}
VPB_BS4_AMID pb_bs4_amid 0 {vdd}
XBS4_AMID amid sleep VGND VNB pb_bs4_amid pwr_bs4_amid x_bs4_amid sky130_fd_sc_hd__lpflow_isobufsrc_4
VPWR_BS4_AHI pwr_bs4_ahi 0 {vdd}
VPB_BS4_AHI pb_bs4_ahi 0 {vdd}
XBS4_AHI ahi sleep VGND VNB pb_bs4_ahi pwr_bs4_ahi x_bs4_ahi sky130_fd_sc_hd__lpflow_isobufsrc_4

* sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_A0 pwr_kit1_a0 0 {vdd}
VPB_KIT1_A0 pb_kit1_a0 0 {vdd}
XKIT1_A0 a0 sleep VGND VNB pb_kit1_a0 pwr_kit1_a0 x_kit1_a0 sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_AMID pwr_kit1_amid 0 {vdd}
VPB_KIT1_AMID pb_kit1_amid 0 {vdd}
XKIT1_AMID amid sleep VGND VNB pb_kit1_amid pwr_kit1_amid x_kit1_amid sky130_fd_sc_hd__lpflow_inputiso1p_1
VPWR_KIT1_AHI pwr_kit1_ahi 0 {vdd}
VPB_KIT1_AHI pb_kit1_ahi 0 {vdd}
XKIT1_AHI ahi sleep VGND VNB pb_kit1_ahi pwr_kit1_ahi x_kit1_ahi sky130_fd_sc_hd__lpflow_inputiso1p_1

* sky130_fd_sc_hd__or2_2
VPWR_OR2_A0 pwr_or2_a0 0 {vdd}
VPB_OR2_A0 pb_or2_a0 0 {vdd}
XOR2_A0 sleep a0 VGND VNB pb_or2_a0 pwr_or2_a0 x_or2_a0 sky130_fd_sc_hd__or2_2
VPWR_OR2_AMID pwr_or2_amid 0 {vdd}
VPB_OR2_AMID pb_or2_amid 0 {vdd}
XOR2_AMID sleep amid VGND VNB pb_or2_amid pwr_or2_amid x_or2_amid sky130_fd_sc_hd__or2_2
VPWR_OR2_AHI pwr_or2_ahi 0 {vdd}
VPB_OR2_AHI pb_or2_ahi 0 {vdd}
XOR2_AHI sleep ahi VGND VNB pb_or2_ahi pwr_or2_ahi x_or2_ahi sky130_fd_sc_hd__or2_2

* sky130_fd_sc_hd__a21oi_1: A and B at the state's level
VPWR_A21_A0 pwr_a21_a0 0 {vdd}
VPB_A21_A0 pb_a21_a0 0 {vdd}
XA21_A0 a0 a0 sleep VGND VNB pb_a21_a0 pwr_a21_a0 y_a21_a0 sky130_fd_sc_hd__a21oi_1
VPWR_A21_AMID pwr_a21_amid 0 {vdd}
VPB_A21_AMID pb_a21_amid 0 {vdd}
XA21_AMID amid amid sleep VGND VNB pb_a21_amid pwr_a21_amid y_a21_amid sky130_fd_sc_hd__a21oi_1
VPWR_A21_AHI pwr_a21_ahi 0 {vdd}
VPB_A21_AHI pb_a21_ahi 0 {vdd}
XA21_AHI ahi ahi sleep VGND VNB pb_a21_ahi pwr_a21_ahi y_a21_ahi sky130_fd_sc_hd__a21oi_1

.control
op
* the supply level of this corner, read from the operating point (the
* .param vdd that signoff supplies is not a vector in .control)
let vsup = v(sleep)

* distance from the clamp rail: VGND for the clamp-lows and nd, VPWR for the
* clamp-highs
let lo_a0_offrail = v(x_lo_a0) / vsup
let lo_amid_offrail = v(x_lo_amid) / vsup
let lo_ahi_offrail = v(x_lo_ahi) / vsup
let lo2_a0_offrail = v(x_lo2_a0) / vsup
let lo2_amid_offrail = v(x_lo2_amid) / vsup
let lo2_ahi_offrail = v(x_lo2_ahi) / vsup
let lo4_a0_offrail = v(x_lo4_a0) / vsup
let lo4_amid_offrail = v(x_lo4_amid) / vsup
let lo4_ahi_offrail = v(x_lo4_ahi) / vsup
let bs1_a0_offrail = v(x_bs1_a0) / vsup
let bs1_amid_offrail = v(x_bs1_amid) / vsup
let bs1_ahi_offrail = v(x_bs1_ahi) / vsup
let bs2_a0_offrail = v(x_bs2_a0) / vsup
let bs2_amid_offrail = v(x_bs2_amid) / vsup
let bs2_ahi_offrail = v(x_bs2_ahi) / vsup
let bs4_a0_offrail = v(x_bs4_a0) / vsup
let bs4_amid_offrail = v(x_bs4_amid) / vsup
let bs4_ahi_offrail = v(x_bs4_ahi) / vsup
let nd_a0_offrail = v(y_nd_a0) / vsup
let nd_amid_offrail = v(y_nd_amid) / vsup
let nd_ahi_offrail = v(y_nd_ahi) / vsup
let a21_a0_offrail = v(y_a21_a0) / vsup
let a21_amid_offrail = v(y_a21_amid) / vsup
let a21_ahi_offrail = v(y_a21_ahi) / vsup
let hi_a0_offrail = (vsup - v(x_hi_a0)) / vsup
let hi_amid_offrail = (vsup - v(x_hi_amid)) / vsup
let hi_ahi_offrail = (vsup - v(x_hi_ahi)) / vsup
let kit1_a0_offrail = (vsup - v(x_kit1_a0)) / vsup
let kit1_amid_offrail = (vsup - v(x_kit1_amid)) / vsup
let kit1_ahi_offrail = (vsup - v(x_kit1_ahi)) / vsup
let hi2_a0_offrail = (vsup - v(x_hi2_a0)) / vsup
let hi2_amid_offrail = (vsup - v(x_hi2_amid)) / vsup
let hi2_ahi_offrail = (vsup - v(x_hi2_ahi)) / vsup
let or2_a0_offrail = (vsup - v(x_or2_a0)) / vsup
let or2_amid_offrail = (vsup - v(x_or2_amid)) / vsup
let or2_ahi_offrail = (vsup - v(x_or2_ahi)) / vsup

* current drawn from VPWR and VPB (a source's current is positive into its
* + node, so the current it delivers is minus that), in pA
let lo_a0_ivdd_pa = -(i(vpwr_lo_a0) + i(vpb_lo_a0)) * 1e12
let lo_amid_ivdd_pa = -(i(vpwr_lo_amid) + i(vpb_lo_amid)) * 1e12
let lo_ahi_ivdd_pa = -(i(vpwr_lo_ahi) + i(vpb_lo_ahi)) * 1e12
let lo2_a0_ivdd_pa = -(i(vpwr_lo2_a0) + i(vpb_lo2_a0)) * 1e12
let lo2_amid_ivdd_pa = -(i(vpwr_lo2_amid) + i(vpb_lo2_amid)) * 1e12
let lo2_ahi_ivdd_pa = -(i(vpwr_lo2_ahi) + i(vpb_lo2_ahi)) * 1e12
let lo4_a0_ivdd_pa = -(i(vpwr_lo4_a0) + i(vpb_lo4_a0)) * 1e12
let lo4_amid_ivdd_pa = -(i(vpwr_lo4_amid) + i(vpb_lo4_amid)) * 1e12
let lo4_ahi_ivdd_pa = -(i(vpwr_lo4_ahi) + i(vpb_lo4_ahi)) * 1e12
let bs1_a0_ivdd_pa = -(i(vpwr_bs1_a0) + i(vpb_bs1_a0)) * 1e12
let bs1_amid_ivdd_pa = -(i(vpwr_bs1_amid) + i(vpb_bs1_amid)) * 1e12
let bs1_ahi_ivdd_pa = -(i(vpwr_bs1_ahi) + i(vpb_bs1_ahi)) * 1e12
let bs2_a0_ivdd_pa = -(i(vpwr_bs2_a0) + i(vpb_bs2_a0)) * 1e12
let bs2_amid_ivdd_pa = -(i(vpwr_bs2_amid) + i(vpb_bs2_amid)) * 1e12
let bs2_ahi_ivdd_pa = -(i(vpwr_bs2_ahi) + i(vpb_bs2_ahi)) * 1e12
let bs4_a0_ivdd_pa = -(i(vpwr_bs4_a0) + i(vpb_bs4_a0)) * 1e12
let bs4_amid_ivdd_pa = -(i(vpwr_bs4_amid) + i(vpb_bs4_amid)) * 1e12
let bs4_ahi_ivdd_pa = -(i(vpwr_bs4_ahi) + i(vpb_bs4_ahi)) * 1e12
let hi_a0_ivdd_pa = -(i(vpwr_hi_a0) + i(vpb_hi_a0)) * 1e12
let hi_amid_ivdd_pa = -(i(vpwr_hi_amid) + i(vpb_hi_amid)) * 1e12
let hi_ahi_ivdd_pa = -(i(vpwr_hi_ahi) + i(vpb_hi_ahi)) * 1e12
let kit1_a0_ivdd_pa = -(i(vpwr_kit1_a0) + i(vpb_kit1_a0)) * 1e12
let kit1_amid_ivdd_pa = -(i(vpwr_kit1_amid) + i(vpb_kit1_amid)) * 1e12
let kit1_ahi_ivdd_pa = -(i(vpwr_kit1_ahi) + i(vpb_kit1_ahi)) * 1e12
let hi2_a0_ivdd_pa = -(i(vpwr_hi2_a0) + i(vpb_hi2_a0)) * 1e12
let hi2_amid_ivdd_pa = -(i(vpwr_hi2_amid) + i(vpb_hi2_amid)) * 1e12
let hi2_ahi_ivdd_pa = -(i(vpwr_hi2_ahi) + i(vpb_hi2_ahi)) * 1e12
let or2_a0_ivdd_pa = -(i(vpwr_or2_a0) + i(vpb_or2_a0)) * 1e12
let or2_amid_ivdd_pa = -(i(vpwr_or2_amid) + i(vpb_or2_amid)) * 1e12
let or2_ahi_ivdd_pa = -(i(vpwr_or2_ahi) + i(vpb_or2_ahi)) * 1e12
let nd_a0_ivdd_pa = -(i(vpwr_nd_a0) + i(vpb_nd_a0)) * 1e12
let nd_amid_ivdd_pa = -(i(vpwr_nd_amid) + i(vpb_nd_amid)) * 1e12
let nd_ahi_ivdd_pa = -(i(vpwr_nd_ahi) + i(vpb_nd_ahi)) * 1e12
let a21_a0_ivdd_pa = -(i(vpwr_a21_a0) + i(vpb_a21_a0)) * 1e12
let a21_amid_ivdd_pa = -(i(vpwr_a21_amid) + i(vpb_a21_amid)) * 1e12
let a21_ahi_ivdd_pa = -(i(vpwr_a21_ahi) + i(vpb_a21_ahi)) * 1e12

* ours over the kit's nearest cell in the same state
let lo_a0_ivdd_vs_kit = lo_a0_ivdd_pa / bs1_a0_ivdd_pa
let lo_amid_ivdd_vs_kit = lo_amid_ivdd_pa / bs1_amid_ivdd_pa
let lo_ahi_ivdd_vs_kit = lo_ahi_ivdd_pa / bs1_ahi_ivdd_pa
let lo2_a0_ivdd_vs_kit = lo2_a0_ivdd_pa / bs2_a0_ivdd_pa
let lo2_amid_ivdd_vs_kit = lo2_amid_ivdd_pa / bs2_amid_ivdd_pa
let lo2_ahi_ivdd_vs_kit = lo2_ahi_ivdd_pa / bs2_ahi_ivdd_pa
let lo4_a0_ivdd_vs_kit = lo4_a0_ivdd_pa / bs4_a0_ivdd_pa
let lo4_amid_ivdd_vs_kit = lo4_amid_ivdd_pa / bs4_amid_ivdd_pa
let lo4_ahi_ivdd_vs_kit = lo4_ahi_ivdd_pa / bs4_ahi_ivdd_pa
let hi_a0_ivdd_vs_kit = hi_a0_ivdd_pa / kit1_a0_ivdd_pa
let hi_amid_ivdd_vs_kit = hi_amid_ivdd_pa / kit1_amid_ivdd_pa
let hi_ahi_ivdd_vs_kit = hi_ahi_ivdd_pa / kit1_ahi_ivdd_pa
let hi2_a0_ivdd_vs_kit = hi2_a0_ivdd_pa / or2_a0_ivdd_pa
let hi2_amid_ivdd_vs_kit = hi2_amid_ivdd_pa / or2_amid_ivdd_pa
let hi2_ahi_ivdd_vs_kit = hi2_ahi_ivdd_pa / or2_ahi_ivdd_pa
let nd_a0_ivdd_vs_kit = nd_a0_ivdd_pa / a21_a0_ivdd_pa
let nd_amid_ivdd_vs_kit = nd_amid_ivdd_pa / a21_amid_ivdd_pa
let nd_ahi_ivdd_vs_kit = nd_ahi_ivdd_pa / a21_ahi_ivdd_pa

print lo_a0_offrail lo_amid_offrail lo_ahi_offrail
print lo2_a0_offrail lo2_amid_offrail lo2_ahi_offrail
print lo4_a0_offrail lo4_amid_offrail lo4_ahi_offrail
print hi_a0_offrail hi_amid_offrail hi_ahi_offrail
print bs1_a0_offrail bs1_amid_offrail bs1_ahi_offrail
print bs2_a0_offrail bs2_amid_offrail bs2_ahi_offrail
print bs4_a0_offrail bs4_amid_offrail bs4_ahi_offrail
print kit1_a0_offrail kit1_amid_offrail kit1_ahi_offrail
print hi2_a0_offrail hi2_amid_offrail hi2_ahi_offrail
print or2_a0_offrail or2_amid_offrail or2_ahi_offrail
print nd_a0_offrail nd_amid_offrail nd_ahi_offrail
print a21_a0_offrail a21_amid_offrail a21_ahi_offrail
print lo_a0_ivdd_pa lo_amid_ivdd_pa lo_ahi_ivdd_pa
print lo2_a0_ivdd_pa lo2_amid_ivdd_pa lo2_ahi_ivdd_pa
print lo4_a0_ivdd_pa lo4_amid_ivdd_pa lo4_ahi_ivdd_pa
print hi_a0_ivdd_pa hi_amid_ivdd_pa hi_ahi_ivdd_pa
print bs1_a0_ivdd_pa bs1_amid_ivdd_pa bs1_ahi_ivdd_pa
print bs2_a0_ivdd_pa bs2_amid_ivdd_pa bs2_ahi_ivdd_pa
print bs4_a0_ivdd_pa bs4_amid_ivdd_pa bs4_ahi_ivdd_pa
print kit1_a0_ivdd_pa kit1_amid_ivdd_pa kit1_ahi_ivdd_pa
print hi2_a0_ivdd_pa hi2_amid_ivdd_pa hi2_ahi_ivdd_pa
print or2_a0_ivdd_pa or2_amid_ivdd_pa or2_ahi_ivdd_pa
print nd_a0_ivdd_pa nd_amid_ivdd_pa nd_ahi_ivdd_pa
print a21_a0_ivdd_pa a21_amid_ivdd_pa a21_ahi_ivdd_pa
print lo_a0_ivdd_vs_kit lo_amid_ivdd_vs_kit lo_ahi_ivdd_vs_kit
print lo2_a0_ivdd_vs_kit lo2_amid_ivdd_vs_kit lo2_ahi_ivdd_vs_kit
print lo4_a0_ivdd_vs_kit lo4_amid_ivdd_vs_kit lo4_ahi_ivdd_vs_kit
print hi_a0_ivdd_vs_kit hi_amid_ivdd_vs_kit hi_ahi_ivdd_vs_kit
print hi2_a0_ivdd_vs_kit hi2_amid_ivdd_vs_kit hi2_ahi_ivdd_vs_kit
print nd_a0_ivdd_vs_kit nd_amid_ivdd_vs_kit nd_ahi_ivdd_vs_kit
.endc
.end
