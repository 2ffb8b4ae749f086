* lowvdd_min_hi: the lowest LOWVDD at which each level shifter still switches, at VPWR = vdd
* Architecture, section 7 (Benches), row lowvdd_min_hi (second review, case
* S2: low LOWVDD under a high VPWR is the worst pairing of the two separate
* supplies).  The deck is benches/lowvdd_min.sp's at VPWR = vdd alone: its
* rows set vdd = 1.95 and temp = -40 by `at`, at each locked corner's
* process, and the command bench lowvdd_min_sf runs this same deck at the
* models' sf section (benches/lowvdd_min_sf.py).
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
* Instances, each with its own LOWVDD and A, bisected side by side in one
* transient per step, all at VPWR = vdd: lh = ndl__lsbuflh_1, len =
* ndl__lsbuflhen_1 with EN at VPWR, kit = the kit's
* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 (reported).
*
* Printed:
*   lsbuflh_1, lsbuflhen_1, kit   the lowest switching LOWVDD, V
*   NAME_step_mv                  the last bracket's width under it, mV
*   vdd_v, lowvdd_v, temp_c       the run's vdd, its .param lowvdd and its
*                                 temperature, so that a row's `at` is seen
*                                 to reach the deck (lowvdd is not used)

VPWR pwr 0 {vdd}
VLOWPAR lowpar 0 {lowvdd}
BTEMP tempc 0 v = temper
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
foreach k lh len kit
  let lo_$k = 0.2
  let hi_$k = top_$k
end

* sw_K = 1 when instance K switched in the transient just run: X at or above
* 0.9 VPWR over [12.1 ns, 22 ns] (A high) and at or below 0.1 VPWR over
* [32.1 ns, 42 ns] (A low).  The lowest and highest X over a window are
* taken with vecmin and vecmax, the points outside the window pushed 100 V
* out of reach (meas would print every step's value under the same name).

* both ends of every bracket first: LOWVDD = VPWR must switch
foreach k lh len kit
  let mtmp = hi_$k
  alter vlow_$k dc = $&mtmp
end
tran 50p 42n
set tp = $curplot
foreach k lh len kit
  let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
  let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
end
setplot const
foreach k lh len kit
  let sw_$k = ({$tp}.xmin_$k ge 0.9 * top_$k) * ({$tp}.xmax_$k le 0.1 * top_$k)
  if sw_$k eq 0
    let void = {$k}_does_not_switch_at_lowvdd_equal_to_vpwr
  end
end

* and 0.2 V must not
foreach k lh len kit
  let mtmp = lo_$k
  alter vlow_$k dc = $&mtmp
end
tran 50p 42n
set tp = $curplot
foreach k lh len kit
  let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
  let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
end
setplot const
foreach k lh len kit
  let sw_$k = ({$tp}.xmin_$k ge 0.9 * top_$k) * ({$tp}.xmax_$k le 0.1 * top_$k)
  if sw_$k eq 1
    let void = {$k}_switches_at_lowvdd_0v2
  end
end

* bisection: every bracket halves at each step; stop when the widest is at
* most 10 mV
let width = 1
while width gt 0.01
  foreach k lh len kit
    let mid_$k = (lo_$k + hi_$k) / 2
    let mtmp = mid_$k
    alter vlow_$k dc = $&mtmp
  end
  tran 50p 42n
  set tp = $curplot
  foreach k lh len kit
    let xmin_$k = vecmin(v(x_$k) + 100 * ((time lt 12.1n) + (time gt 22n)))
    let xmax_$k = vecmax(v(x_$k) - 100 * ((time lt 32.1n) + (time gt 42n)))
  end
  setplot const
  let width = 0
  foreach k lh len kit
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
let lsbuflh_1_step_mv = (hi_lh - lo_lh) * 1000
let lsbuflhen_1_step_mv = (hi_len - lo_len) * 1000
let kit_step_mv = (hi_kit - lo_kit) * 1000
let vdd_v = {$opplot}.v(pwr)
let lowvdd_v = {$opplot}.v(lowpar)
let temp_c = {$opplot}.v(tempc)
print lsbuflh_1 lsbuflhen_1 kit
print lsbuflh_1_step_mv lsbuflhen_1_step_mv kit_step_mv
print vdd_v lowvdd_v temp_c
.endc
.end
