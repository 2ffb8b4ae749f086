* ndl__lsbuflh_1 A->X at ss_100C_1v60, the largest slew and the middle load
* A second measurement of one table point, written apart from the
* characteriser's deck (nodomainleak.char.deck): one PWL source, one load
* capacitor, trig/targ at fixed levels.  A is on LOWVDD: it swings 0 to
* lowvdd = 1.08 V (the corner's parameter), so its 50% is 0.54 V; X is on
* VPWR = 1.6 V: 50% = 0.8 V, 20% = 0.32 V, 80% = 1.28 V.  Slew 5 ns (20-80%,
* the last index_1 of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1's
* cell_rise in the kit's ss Liberty) is a straight 0-100% ramp of
* 5 / 0.6 = 8.333333 ns, where a threshold at 50% of VPWR in place of
* LOWVDD's moves the trigger by (0.8 - 0.54) / 1.08 x 8.33 = 2.0 ns; load
* 0.0116373 pF (its middle index_2).
* Run in a folder that holds the schematic netlist ndl__lsbuflh_1.spice
* (tests/test_char_deck.py writes it).  Models and options as
* ngspice.deck_header.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 100
.option gmin=1e-15
.include "ndl__lsbuflh_1.spice"

VPWR vpwr 0 1.6
VPB vpb 0 1.6
VGND vgnd 0 0
VNB vnb 0 0
VLOWVDD lowvdd 0 1.08
* A rises from 1 ns to 9.333333 ns, falls from 21 ns to 29.333333 ns; X
* settles within about 1 ns of A's crossing (the DCVS core's slowest edge
* at ss is 0.5 ns)
VA a 0 PWL(0 0 1n 0 9.333333n 1.08 21n 1.08 29.333333n 0)
XDUT a lowvdd vgnd vnb vpb vpwr x ndl__lsbuflh_1
CLOAD x 0 0.0116373p

.control
tran 5p 40n 0 5p
meas tran cell_rise trig v(a) val=0.54 rise=1 targ v(x) val=0.8 rise=1
meas tran cell_fall trig v(a) val=0.54 fall=1 targ v(x) val=0.8 fall=1
meas tran rise_transition trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
meas tran fall_transition trig v(x) val=1.28 fall=1 targ v(x) val=0.32 fall=1
meas tran x_high find v(x) at=20n
meas tran x_low find v(x) at=39n
.endc
.end
