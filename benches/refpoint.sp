* refpoint: rise and fall delays of every clamp arc at the kit's middle table point
* Input slew 0.1225 ns (20-80%, a straight ramp of 0.2041 ns 0-100%), load
* 9.0776 fF: index_1[3] and index_2[3] of sky130_fd_sc_hd__lpflow_inputiso1p_1
* at tt_025C_1v80.  Delays at 50%.  The other input holds its enabling level.
.param tr=0.2041n
VP VPWR 0 {vdd}
VG VGND 0 0
VN VNB 0 0
VW VPB 0 {vdd}

* ndl__clamphi_1, A arc (SLEEP = 0) and SLEEP arc (A = 0)
VHA ha 0 PWL(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0)
VHS0 hs0 0 0
XHA ha hs0 VGND VNB VPB VPWR hxa ndl__clamphi_1
CHA hxa 0 9.0776f
VHA0 ha0 0 0
VHS hs 0 PWL(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0)
XHS ha0 hs VGND VNB VPB VPWR hxs ndl__clamphi_1
CHS hxs 0 9.0776f

* ndl__clamplo_1, A arc (SLEEP = 0) and SLEEP arc (A = 1)
XLA ha hs0 VGND VNB VPB VPWR lxa ndl__clamplo_1
CLA lxa 0 9.0776f
VLA1 la1 0 {vdd}
XLS la1 hs VGND VNB VPB VPWR lxs ndl__clamplo_1
CLS lxs 0 9.0776f

.tran 1p 11n
.meas tran hi_a_rise_s trig v(ha) val='vdd/2' rise=1 targ v(hxa) val='vdd/2' rise=1
.meas tran hi_a_fall_s trig v(ha) val='vdd/2' fall=1 targ v(hxa) val='vdd/2' fall=1
.meas tran hi_sleep_rise_s trig v(hs) val='vdd/2' rise=1 targ v(hxs) val='vdd/2' rise=1
.meas tran hi_sleep_fall_s trig v(hs) val='vdd/2' fall=1 targ v(hxs) val='vdd/2' fall=1
.meas tran lo_a_rise_s trig v(ha) val='vdd/2' rise=1 targ v(lxa) val='vdd/2' rise=1
.meas tran lo_a_fall_s trig v(ha) val='vdd/2' fall=1 targ v(lxa) val='vdd/2' fall=1
.meas tran lo_sleep_fall_s trig v(hs) val='vdd/2' rise=1 targ v(lxs) val='vdd/2' fall=1
.meas tran lo_sleep_rise_s trig v(hs) val='vdd/2' fall=1 targ v(lxs) val='vdd/2' rise=1
.meas tran hi_a_ratio param='hi_a_rise_s / hi_a_fall_s'
.meas tran hi_sleep_ratio param='hi_sleep_rise_s / hi_sleep_fall_s'
.meas tran lo_a_ratio param='lo_a_rise_s / lo_a_fall_s'
.meas tran lo_sleep_ratio param='lo_sleep_rise_s / lo_sleep_fall_s'
.end
