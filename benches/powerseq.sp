* powerseq: the enable shifter through LOWVDD powering down and up, with EN low and high
* Architecture, section 1 (isolation semantics) and section 7 (Benches), row
* powerseq: X at its clamp value (VGND) whenever EN = 0, while the LOWVDD
* domain ramps to 0 V and back.  One transient, VPWR = vdd throughout:
*   0 to 100 ns       enabled: EN = 1, LOWVDD = lowvdd (the corner's)
*   100 ns            EN falls (100 ps ramp)
*   0.2 to 1.2 us     LOWVDD ramps to 0 V; 0 V until 2.2 us; back to lowvdd
*                     by 3.2 us
*   3.4 us            EN rises (100 ps ramp)
*   3.6 to 6.6 us     the same LOWVDD cycle with EN = 1; the run ends at 6.8 us
* LOWVDD ramps take 1 us, slower than any edge of the cell, so the figures
* are the held states the ramps pass through.  "While EN = 0" is from 10 ns
* after EN's fall (the settling time that the lowvdd_min bench allows X) to
* EN's rise.
*
* Cell: ndl__lsbuflhen_1, three instances by what A does (A is a net of the
* LOWVDD domain; powered down, its driver's output may float anywhere):
*   ahi    A held at lowvdd throughout, above LOWVDD while LOWVDD is down
*   alo    A held at 0 V
*   atrk   A tracks LOWVDD (a driver's high output on the ramping supply)
* X drives 5 fF.
*
* Printed:
*   en0_worst_offrail   the highest V(X)/vdd of the three while EN = 0: the
*                       row's figure (X within 10% of VGND)
*   en0_S_offrail       the same for instance S alone
*   en1_S_xmin, en1_S_xmax  the lowest and highest V(X)/vdd over the LOWVDD
*                       cycle with EN = 1 (3.6 us to 6.6 us), reported
*   en1_S_xend          V(X)/vdd at 6.8 us, LOWVDD back and EN = 1, reported
*   en0_S_settle_ns     for ahi and atrk (X high while enabled): the time
*                       from EN's fall (100 ns) until X first falls through
*                       0.1 vdd, in ns, reported (alo's X is low already)

VPWR pwr 0 {vdd}
VGND VGND 0 0
VVNB VNB 0 0
VEN en 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 3.4u 0 3.4001u {vdd})
VLOW low 0 pwl(0 {lowvdd} 0.2u {lowvdd} 1.2u 0 2.2u 0 3.2u {lowvdd} 3.6u {lowvdd} 4.6u 0 5.6u 0 6.6u {lowvdd})
VAHI ahi 0 {lowvdd}
VALO alo 0 0

XAHI ahi en low VGND VNB pwr pwr x_ahi ndl__lsbuflhen_1
CX_AHI x_ahi 0 5f
XALO alo en low VGND VNB pwr pwr x_alo ndl__lsbuflhen_1
CX_ALO x_alo 0 5f
XATRK low en low VGND VNB pwr pwr x_atrk ndl__lsbuflhen_1
CX_ATRK x_atrk 0 5f

.control
tran 1n 6.8u
* the corner's supply level (the .param vdd is not a vector in .control)
let vsup = v(pwr)[0]
foreach s ahi alo atrk
  meas tran xmax0_$s max v(x_$s) from=110n to=3.4u
  meas tran xmin1_$s min v(x_$s) from=3.6u to=6.6u
  meas tran xmax1_$s max v(x_$s) from=3.6u to=6.6u
  meas tran xend_$s find v(x_$s) at=6.8u
end
let x10 = 0.1 * vsup
meas tran tx10_ahi when v(x_ahi)=$&x10 fall=1 td=100n
meas tran tx10_atrk when v(x_atrk)=$&x10 fall=1 td=100n
let en0_ahi_settle_ns = (tx10_ahi - 100n) * 1e9
let en0_atrk_settle_ns = (tx10_atrk - 100n) * 1e9
let en0_ahi_offrail = xmax0_ahi / vsup
let en0_alo_offrail = xmax0_alo / vsup
let en0_atrk_offrail = xmax0_atrk / vsup
let en0_worst_offrail = en0_ahi_offrail
if en0_alo_offrail gt en0_worst_offrail
  let en0_worst_offrail = en0_alo_offrail
end
if en0_atrk_offrail gt en0_worst_offrail
  let en0_worst_offrail = en0_atrk_offrail
end
let en1_ahi_xmin = xmin1_ahi / vsup
let en1_ahi_xmax = xmax1_ahi / vsup
let en1_ahi_xend = xend_ahi / vsup
let en1_alo_xmin = xmin1_alo / vsup
let en1_alo_xmax = xmax1_alo / vsup
let en1_alo_xend = xend_alo / vsup
let en1_atrk_xmin = xmin1_atrk / vsup
let en1_atrk_xmax = xmax1_atrk / vsup
let en1_atrk_xend = xend_atrk / vsup
print en0_worst_offrail en0_ahi_offrail en0_alo_offrail en0_atrk_offrail
print en0_ahi_settle_ns en0_atrk_settle_ns
print en1_ahi_xmin en1_ahi_xmax en1_ahi_xend
print en1_alo_xmin en1_alo_xmax en1_alo_xend
print en1_atrk_xmin en1_atrk_xmax en1_atrk_xend
.endc
.end
