* Test case (tests/test_shifter_benches.py): ndl__lsbuflhen_1 of cells/ndl__lsbuflhen_1.spice with
* its ports A and EN exchanged, so that A (at LOWVDD level) drives the EN inverter's
* hvt pull-up MP_EN: the crowbar the static rows must catch (design review R4).
.subckt ndl__lsbuflhen_1 EN A LOWVDD VGND VNB VPB VPWR X
XMP_I AB A LOWVDD LOWVDD sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN_I AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2 n2 AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_1S s1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_1 n1 n2 s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_2S s2 AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_2 n2 n1 s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_X X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_X X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN_1 n1 A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_E m EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_F n2 ENB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_EN ENB EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_EN ENB EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
