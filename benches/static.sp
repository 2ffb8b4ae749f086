* static: VPWR static current of each level shifter, A low and A high at LOWVDD level
* Architecture, section 1 (isolation semantics) and section 7 (Benches), row
* static: a level shifter's input A drives no gate of the VPWR domain whose
* pull-up could be half on at LOWVDD levels.  The figures are the static
* current each shifter draws from VPWR and VPB with A = 0 and with A high at
* the corner's LOWVDD level (parameter lowvdd), EN = 1 for the enable
* shifter; the rows hold them to an absolute current per corner (second
* review, case S3: never a multiple of the cell's own leakage).  DC only
* (.op): the states are static.
*
* Cells and prefixes: lh = ndl__lsbuflh_1 (X = A), len = ndl__lsbuflhen_1
* (X = A & EN).  States: a0 (A = 0), ahi (A = lowvdd).
*
* Printed, for each PREFIX and state S:
*   PREFIX_S_ivpwr_pa    static current drawn from VPWR and VPB together, pA
*   PREFIX_S_ilowvdd_pa  static current drawn from LOWVDD, pA (reported)
*   PREFIX_S_x           V(X)/vdd, the state the cell settled in (reported;
*                        the swing bench judges it)
*
* One instance per cell and state, each with its own VPWR, VPB and LOWVDD
* sources, so a source's current is that one instance's.  VPB's current is
* counted with VPWR's: pfet drain junctions and gate-induced drain leakage
* are fed from VPB, which taps tie to VPWR in a row.  A, EN, VGND and VNB are
* shared: the kit's nfet_01v8 and pfet_01v8_hvt models have no gate
* tunnelling (igcmod = igbmod = 0), so no input draws a static current.  X
* is unloaded.

VA0 a0 0 0
VAHI ahi 0 {lowvdd}
VEN en 0 {vdd}
VGND VGND 0 0
VVNB VNB 0 0

* ndl__lsbuflh_1
VPWR_LH_A0 pwr_lh_a0 0 {vdd}
VPB_LH_A0 pb_lh_a0 0 {vdd}
VLOW_LH_A0 low_lh_a0 0 {lowvdd}
XLH_A0 a0 low_lh_a0 VGND VNB pb_lh_a0 pwr_lh_a0 x_lh_a0 ndl__lsbuflh_1
VPWR_LH_AHI pwr_lh_ahi 0 {vdd}
VPB_LH_AHI pb_lh_ahi 0 {vdd}
VLOW_LH_AHI low_lh_ahi 0 {lowvdd}
XLH_AHI ahi low_lh_ahi VGND VNB pb_lh_ahi pwr_lh_ahi x_lh_ahi ndl__lsbuflh_1

* ndl__lsbuflhen_1, EN = 1
VPWR_LEN_A0 pwr_len_a0 0 {vdd}
VPB_LEN_A0 pb_len_a0 0 {vdd}
VLOW_LEN_A0 low_len_a0 0 {lowvdd}
XLEN_A0 a0 en low_len_a0 VGND VNB pb_len_a0 pwr_len_a0 x_len_a0 ndl__lsbuflhen_1
VPWR_LEN_AHI pwr_len_ahi 0 {vdd}
VPB_LEN_AHI pb_len_ahi 0 {vdd}
VLOW_LEN_AHI low_len_ahi 0 {lowvdd}
XLEN_AHI ahi en low_len_ahi VGND VNB pb_len_ahi pwr_len_ahi x_len_ahi ndl__lsbuflhen_1

.control
op
* the corner's supply level, read from the operating point (the .param vdd
* that signoff supplies is not a vector in .control)
let vsup = v(en)

* a source's current is positive into its + node: the current it delivers
* is minus that; in pA
let lh_a0_ivpwr_pa = -(i(vpwr_lh_a0) + i(vpb_lh_a0)) * 1e12
let lh_ahi_ivpwr_pa = -(i(vpwr_lh_ahi) + i(vpb_lh_ahi)) * 1e12
let len_a0_ivpwr_pa = -(i(vpwr_len_a0) + i(vpb_len_a0)) * 1e12
let len_ahi_ivpwr_pa = -(i(vpwr_len_ahi) + i(vpb_len_ahi)) * 1e12
let lh_a0_ilowvdd_pa = -i(vlow_lh_a0) * 1e12
let lh_ahi_ilowvdd_pa = -i(vlow_lh_ahi) * 1e12
let len_a0_ilowvdd_pa = -i(vlow_len_a0) * 1e12
let len_ahi_ilowvdd_pa = -i(vlow_len_ahi) * 1e12
let lh_a0_x = v(x_lh_a0) / vsup
let lh_ahi_x = v(x_lh_ahi) / vsup
let len_a0_x = v(x_len_a0) / vsup
let len_ahi_x = v(x_len_ahi) / vsup

print lh_a0_ivpwr_pa lh_ahi_ivpwr_pa len_a0_ivpwr_pa len_ahi_ivpwr_pa
print lh_a0_ilowvdd_pa lh_ahi_ilowvdd_pa len_a0_ilowvdd_pa len_ahi_ilowvdd_pa
print lh_a0_x lh_ahi_x len_a0_x len_ahi_x
.endc
.end
