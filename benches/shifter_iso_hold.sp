* shifter_iso_hold: the enable shifter holding X at VGND with EN = 0
* Architecture, section 1 (isolation semantics) and section 7 (Benches), row
* iso_hold for shifters: with EN = 0, X must stay within 10% of VGND whatever
* A does, A at 0, lowvdd/2 and lowvdd (the corner's LOWVDD level), with
* LOWVDD on (the corner's parameter lowvdd) and at 0 V (the switchable domain
* off, its outputs floating).  The static currents from VPWR and from
* LOWVDD are printed (reported), so that a crowbar through an ungated input
* stage shows.  DC only (.op): EN = 0 forces the DCVS core (MN_F holds n2 at
* VGND, MN_E cuts n1's pull-down), so the held state is a static one with no
* second solution.
*
* Cell: ndl__lsbuflhen_1 (X = A & EN).  States: LOWVDD on (on) or at 0 V
* (off), and A = 0 (a0), lowvdd/2 (amid: an input left floating by a domain
* powering down passes mid-rail) or lowvdd (ahi); A keeps the corner's
* lowvdd levels with LOWVDD at 0 V too (a floating net of the off domain).
*
* Printed, for each LOWVDD state L and A state S:
*   L_S_offrail      V(X)/vdd, X's distance from VGND as a share of vdd
*   L_S_ivpwr_pa     static current drawn from VPWR and VPB together, in pA
*   L_S_ilowvdd_pa   static current drawn from LOWVDD, in pA (0 V source
*                    with LOWVDD off: what the cell would feed back into it)
*
* One instance per state, each with its own VPWR, VPB and LOWVDD sources, so
* a source's current is that one instance's.  VPB's current is counted with
* VPWR's (pfet drain junctions and gate-induced drain leakage are fed from
* VPB, which taps tie to VPWR in a row).  A, EN, VGND and VNB are shared: the
* kit's nfet_01v8 and pfet_01v8_hvt models have no gate tunnelling (igcmod =
* igbmod = 0).  X is unloaded.

VEN en 0 0
VREF vref 0 {vdd}
VA0 a0 0 0
VAMID amid 0 {lowvdd/2}
VAHI ahi 0 {lowvdd}
VGND VGND 0 0
VVNB VNB 0 0

* LOWVDD on
VPWR_ON_A0 pwr_on_a0 0 {vdd}
VPB_ON_A0 pb_on_a0 0 {vdd}
VLOW_ON_A0 low_on_a0 0 {lowvdd}
XON_A0 a0 en low_on_a0 VGND VNB pb_on_a0 pwr_on_a0 x_on_a0 ndl__lsbuflhen_1
VPWR_ON_AMID pwr_on_amid 0 {vdd}
VPB_ON_AMID pb_on_amid 0 {vdd}
VLOW_ON_AMID low_on_amid 0 {lowvdd}
XON_AMID amid en low_on_amid VGND VNB pb_on_amid pwr_on_amid x_on_amid ndl__lsbuflhen_1
VPWR_ON_AHI pwr_on_ahi 0 {vdd}
VPB_ON_AHI pb_on_ahi 0 {vdd}
VLOW_ON_AHI low_on_ahi 0 {lowvdd}
XON_AHI ahi en low_on_ahi VGND VNB pb_on_ahi pwr_on_ahi x_on_ahi ndl__lsbuflhen_1

* LOWVDD at 0 V
VPWR_OFF_A0 pwr_off_a0 0 {vdd}
VPB_OFF_A0 pb_off_a0 0 {vdd}
VLOW_OFF_A0 low_off_a0 0 0
XOFF_A0 a0 en low_off_a0 VGND VNB pb_off_a0 pwr_off_a0 x_off_a0 ndl__lsbuflhen_1
VPWR_OFF_AMID pwr_off_amid 0 {vdd}
VPB_OFF_AMID pb_off_amid 0 {vdd}
VLOW_OFF_AMID low_off_amid 0 0
XOFF_AMID amid en low_off_amid VGND VNB pb_off_amid pwr_off_amid x_off_amid ndl__lsbuflhen_1
VPWR_OFF_AHI pwr_off_ahi 0 {vdd}
VPB_OFF_AHI pb_off_ahi 0 {vdd}
VLOW_OFF_AHI low_off_ahi 0 0
XOFF_AHI ahi en low_off_ahi VGND VNB pb_off_ahi pwr_off_ahi x_off_ahi ndl__lsbuflhen_1

.control
op
* the corner's supply level, read from the operating point (the .param vdd
* that signoff supplies is not a vector in .control)
let vsup = v(vref)

let on_a0_offrail = v(x_on_a0) / vsup
let on_amid_offrail = v(x_on_amid) / vsup
let on_ahi_offrail = v(x_on_ahi) / vsup
let off_a0_offrail = v(x_off_a0) / vsup
let off_amid_offrail = v(x_off_amid) / vsup
let off_ahi_offrail = v(x_off_ahi) / vsup

* a source's current is positive into its + node: the current it delivers
* is minus that; in pA
let on_a0_ivpwr_pa = -(i(vpwr_on_a0) + i(vpb_on_a0)) * 1e12
let on_amid_ivpwr_pa = -(i(vpwr_on_amid) + i(vpb_on_amid)) * 1e12
let on_ahi_ivpwr_pa = -(i(vpwr_on_ahi) + i(vpb_on_ahi)) * 1e12
let off_a0_ivpwr_pa = -(i(vpwr_off_a0) + i(vpb_off_a0)) * 1e12
let off_amid_ivpwr_pa = -(i(vpwr_off_amid) + i(vpb_off_amid)) * 1e12
let off_ahi_ivpwr_pa = -(i(vpwr_off_ahi) + i(vpb_off_ahi)) * 1e12
let on_a0_ilowvdd_pa = -i(vlow_on_a0) * 1e12
let on_amid_ilowvdd_pa = -i(vlow_on_amid) * 1e12
let on_ahi_ilowvdd_pa = -i(vlow_on_ahi) * 1e12
let off_a0_ilowvdd_pa = -i(vlow_off_a0) * 1e12
let off_amid_ilowvdd_pa = -i(vlow_off_amid) * 1e12
let off_ahi_ilowvdd_pa = -i(vlow_off_ahi) * 1e12

print on_a0_offrail on_amid_offrail on_ahi_offrail
print off_a0_offrail off_amid_offrail off_ahi_offrail
print on_a0_ivpwr_pa on_amid_ivpwr_pa on_ahi_ivpwr_pa
print off_a0_ivpwr_pa off_amid_ivpwr_pa off_ahi_ivpwr_pa
print on_a0_ilowvdd_pa on_amid_ilowvdd_pa on_ahi_ilowvdd_pa
print off_a0_ilowvdd_pa off_amid_ilowvdd_pa off_ahi_ilowvdd_pa
.endc
.end
