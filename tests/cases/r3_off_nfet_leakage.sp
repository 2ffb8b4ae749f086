* Design review R3: leakage of sky130_fd_sc_hd__inv_1 with A=0 (state "!A").
* Appended to deck_header("tt", 25, 1.8).  Devices as the kit's netlist
* (libs.ref/sky130_fd_sc_hd/spice) draws them: no ad/as/pd/ps.
*
* The off nfet alone: gate = source = body = 0, drain at vdd.
Vd d 0 {vdd}
Xoff d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* The whole inverter with A=0, to show the on pfet adds no leakage path.
Vpwr vpwr 0 {vdd}
Xinvn y 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xinvp y 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
op
let p_off_nfet = -i(vd) * v(d)
let p_inv = -i(vpwr) * v(vpwr)
let v_y = v(y)
print p_off_nfet p_inv v_y
* the same circuit with ngspice's default gmin (the reason for R3)
option gmin=1e-12
op
let p_off_nfet_gmin12 = -i(vd) * v(d)
print p_off_nfet_gmin12
.endc
.end
