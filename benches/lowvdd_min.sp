* lowvdd_min: the lowest LOWVDD at which each level shifter still switches
* Architecture, section 7 (Benches), row lowvdd_min (design review R14).
* Definition: a shifter switches at a LOWVDD level when X settles within 10%
* of its rail within 10 ns after each edge of A: after A rises, X stays at
* or above 0.9 VPWR from 10 ns after the edge until A falls; after A falls,
* X stays at or below 0.1 VPWR from 10 ns after the edge until the end.  A
* swings from 0 to LOWVDD (a driver on LOWVDD), with 100 ps ramps, rising at
* 2 ns and falling at 22 ns; edges are counted from the end of each ramp.  X
* drives 5 fF (the second review's load).  The lowest level is found by
* bisection between 0.2 V (fails) and VPWR (switches), to 10 mV: the
* figure is the lowest level seen to switch, and the bracket under it is at
* most 10 mV wide.  A cell that does not switch at LOWVDD = VPWR, or that
* switches at 0.2 V, voids the run by an ngspice error naming it.
*
* Six instances, each with its own LOWVDD and A, bisected side by side in
* one transient per step:
*   lh, len, kit    at VPWR = vdd (the corner's)
*   lhh, lenh, kith at VPWR = 1.95 V (the shifters' worst pairing, low
*                   LOWVDD under a high VPWR: architecture section 5)
* Cells: ndl__lsbuflh_1; ndl__lsbuflhen_1 with EN at its VPWR; the kit's
* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 (pins A LOWLVPWR VGND VPB
* VPWR X), by the same definition.
*
* Printed (V):
*   lsbuflh_1, lsbuflhen_1, kit                     at VPWR = vdd
*   lsbuflh_1_1v95, lsbuflhen_1_1v95, kit_1v95      at VPWR = 1.95 V
*   NAME_step_mv    the last bracket's width under each figure, mV

.param vpwr_hi = 1.95
VPWR pwr 0 {vdd}
VPWRH pwrh 0 {vpwr_hi}
VGND VGND 0 0
VNB VNB 0 0
* A's shape, 0 to 1; each instance's A is this times its own LOWVDD
VAIN ain 0 pwl(0 0 2n 0 2.1n 1 22n 1 22.1n 0)

VLOW_LH low_lh 0 dc 1
BA_LH a_lh 0 v = v(low_lh) * v(ain)
XLH a_lh low_lh VGND VNB pwr pwr x_lh ndl__lsbuflh_1
CX_LH x_lh 0 5f
VLOW_LEN low_len 0 dc 1
BA_LEN a_len 0 v = v(low_len) * v(ain)
XLEN a_len pwr low_len VGND VNB pwr pwr x_len ndl__lsbuflhen_1
CX_LEN x_len 0 5f
VLOW_KIT low_kit 0 dc 1
BA_KIT a_kit 0 v = v(low_kit) * v(ain)
XKIT a_kit low_kit VGND pwr pwr x_kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
CX_KIT x_kit 0 5f

VLOW_LHH low_lhh 0 dc 1
BA_LHH a_lhh 0 v = v(low_lhh) * v(ain)
XLHH a_lhh low_lhh VGND VNB pwrh pwrh x_lhh ndl__lsbuflh_1
CX_LHH x_lhh 0 5f
VLOW_LENH low_lenh 0 dc 1
BA_LENH a_lenh 0 v = v(low_lenh) * v(ain)
XLENH a_lenh pwrh low_lenh VGND VNB pwrh pwrh x_lenh ndl__lsbuflhen_1
CX_LENH x_lenh 0 5f
VLOW_KITH low_kith 0 dc 1
BA_KITH a_kith 0 v = v(low_kith) * v(ain)
XKITH a_kith low_kith VGND pwrh pwrh x_kith sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
CX_KITH x_kith 0 5f

.control
* each instance's VPWR, read from an operating point (the .params are not
* vectors in .control).  The bisection's state lives in the const plot,
* which every later plot sees; each transient's measures are read from its
* own plot by name ($curplot).
op
set opplot = $curplot
setplot const
let top_lh = {$opplot}.v(pwr)
let top_len = {$opplot}.v(pwr)
let top_kit = {$opplot}.v(pwr)
let top_lhh = {$opplot}.v(pwrh)
let top_lenh = {$opplot}.v(pwrh)
let top_kith = {$opplot}.v(pwrh)
foreach k lh len kit lhh lenh kith
  let lo_$k = 0.2
  let hi_$k = top_$k
end

* sw_K = 1 when instance K switched in the transient just run: X at or above
* 0.9 VPWR over [12.1 ns, 22 ns] (A high) and at or below 0.1 VPWR over
* [32.1 ns, 42 ns] (A low).  The lowest and highest X over a window are
* taken with vecmin and vecmax, the points outside the window pushed 100 V
* out of reach (meas would print every step's value under the same name).

* both ends of every bracket first: LOWVDD = VPWR must switch
foreach k lh len kit lhh lenh kith
  let mtmp = hi_$k
  alter vlow_$k dc = $&mtmp
end
tran 50p 42n
set tp = $curplot
foreach k lh len kit lhh lenh kith
  let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
  let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
end
setplot const
foreach k lh len kit lhh lenh kith
  let sw_$k = ({$tp}.xmin_$k ge 0.9 * top_$k) * ({$tp}.xmax_$k le 0.1 * top_$k)
  if sw_$k eq 0
    let void = {$k}_does_not_switch_at_lowvdd_equal_to_vpwr
  end
end

* and 0.2 V must not
foreach k lh len kit lhh lenh kith
  let mtmp = lo_$k
  alter vlow_$k dc = $&mtmp
end
tran 50p 42n
set tp = $curplot
foreach k lh len kit lhh lenh kith
  let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
  let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
end
setplot const
foreach k lh len kit lhh lenh kith
  let sw_$k = ({$tp}.xmin_$k ge 0.9 * top_$k) * ({$tp}.xmax_$k le 0.1 * top_$k)
  if sw_$k eq 1
    let void = {$k}_switches_at_lowvdd_0v2
  end
end

* bisection: every bracket halves at each step; stop when the widest is at
* most 10 mV (the two VPWR levels' brackets differ in width)
let width = 1
while width gt 0.01
  foreach k lh len kit lhh lenh kith
    let mid_$k = (lo_$k + hi_$k) / 2
    let mtmp = mid_$k
    alter vlow_$k dc = $&mtmp
  end
  tran 50p 42n
  set tp = $curplot
  foreach k lh len kit lhh lenh kith
    let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
    let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
  end
  setplot const
  let width = 0
  foreach k lh len kit lhh lenh kith
    let sw_$k = ({$tp}.xmin_$k ge 0.9 * top_$k) * ({$tp}.xmax_$k le 0.1 * top_$k)
    if sw_$k eq 1
      let hi_$k = mid_$k
    else
      let lo_$k = mid_$k
    end
    if hi_$k - lo_$k gt width
      let width = hi_$k - lo_$k
    end
  end
  destroy $tp
end

let lsbuflh_1 = hi_lh
let lsbuflhen_1 = hi_len
let kit = hi_kit
let lsbuflh_1_1v95 = hi_lhh
let lsbuflhen_1_1v95 = hi_lenh
let kit_1v95 = hi_kith
let lsbuflh_1_step_mv = (hi_lh - lo_lh) * 1000
let lsbuflhen_1_step_mv = (hi_len - lo_len) * 1000
let kit_step_mv = (hi_kit - lo_kit) * 1000
let lsbuflh_1_1v95_step_mv = (hi_lhh - lo_lhh) * 1000
let lsbuflhen_1_1v95_step_mv = (hi_lenh - lo_lenh) * 1000
let kit_1v95_step_mv = (hi_kith - lo_kith) * 1000
print lsbuflh_1 lsbuflhen_1 kit lsbuflh_1_1v95 lsbuflhen_1_1v95 kit_1v95
print lsbuflh_1_step_mv lsbuflhen_1_step_mv kit_step_mv
print lsbuflh_1_1v95_step_mv lsbuflhen_1_1v95_step_mv kit_1v95_step_mv
.endc
.end
