* swing: static output levels of each level shifter
* Architecture, section 7 (Benches), row swing: VOH >= 0.99 VPWR and VOL <=
* 0.01 VPWR, static (.op), with A at 0 and high at the corner's LOWVDD level
* (parameter lowvdd), LOWVDD at lowvdd, the enable shifter with EN = 1.  X
* is unloaded: the rows judge the levels the cell itself holds.
*
* Cells and prefixes: lh = ndl__lsbuflh_1 (X = A), len = ndl__lsbuflhen_1
* (X = A & EN).
*
* Printed, for each PREFIX:
*   PREFIX_voh   V(X)/vdd with A = lowvdd (X high)
*   PREFIX_vol   V(X)/vdd with A = 0 (X low)

VREF vref 0 {vdd}
VA0 a0 0 0
VAHI ahi 0 {lowvdd}
VLOW low 0 {lowvdd}
VPWR pwr 0 {vdd}
VGND VGND 0 0
VVNB VNB 0 0

XLH_HI ahi low VGND VNB pwr pwr x_lh_hi ndl__lsbuflh_1
XLH_LO a0 low VGND VNB pwr pwr x_lh_lo ndl__lsbuflh_1
XLEN_HI ahi pwr low VGND VNB pwr pwr x_len_hi ndl__lsbuflhen_1
XLEN_LO a0 pwr low VGND VNB pwr pwr x_len_lo ndl__lsbuflhen_1

.control
op
* the corner's supply level, read from the operating point (the .param vdd
* that signoff supplies is not a vector in .control)
let vsup = v(vref)
let lh_voh = v(x_lh_hi) / vsup
let lh_vol = v(x_lh_lo) / vsup
let len_voh = v(x_len_hi) / vsup
let len_vol = v(x_len_lo) / vsup
print lh_voh lh_vol len_voh len_vol
.endc
.end
