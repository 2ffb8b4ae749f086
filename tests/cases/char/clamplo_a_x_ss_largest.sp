* ndl__clamplo_1 A->X at ss_100C_1v60, the largest slew and load of its grid
* A second measurement of one table point, written apart from the
* characteriser's deck (nodomainleak.char.deck): one PWL source, one load
* capacitor, trig/targ at fixed levels.  Slew 5 ns (20-80%, index_1[6] of
* sky130_fd_sc_hd__lpflow_isobufsrc_1's cell_rise in the kit's ss Liberty)
* is a straight 0-100% ramp of 5 / 0.6 = 8.333333 ns; load 0.16862 pF
* (its index_2[6]).  vdd 1.6 V: 50% = 0.8 V, 20% = 0.32 V, 80% = 1.28 V.
* Run in a folder that holds a copy of cells/ndl__clamplo_1.spice
* (tests/test_char_deck.py).  Models and options as ngspice.deck_header.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 100
.option gmin=1e-15
.include "ndl__clamplo_1.spice"

VPWR vpwr 0 1.6
VPB vpb 0 1.6
VGND vgnd 0 0
VNB vnb 0 0
VSLEEP sleep 0 0
* A rises from 1 ns to 9.333333 ns, falls from 71 ns to 79.333333 ns; the
* output settles in about 6 x 34 kohm (two pull-ups in series) x 0.169 pF
* = 34 ns after each edge
VA a 0 PWL(0 0 1n 0 9.333333n 1.6 71n 1.6 79.333333n 0)
XDUT a sleep vgnd vnb vpb vpwr x ndl__clamplo_1
CLOAD x 0 0.16862p

.control
tran 10p 150n 0 10p
meas tran cell_rise trig v(a) val=0.8 rise=1 targ v(x) val=0.8 rise=1
meas tran cell_fall trig v(a) val=0.8 fall=1 targ v(x) val=0.8 fall=1
meas tran rise_transition trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
meas tran fall_transition trig v(x) val=1.28 fall=1 targ v(x) val=0.32 fall=1
meas tran x_high find v(x) at=70n
meas tran x_low find v(x) at=149n
.endc
.end
