* Test case (tests/test_shifter_benches.py): ndl__lsbuflh_1 with its MN_1 on a model
* that the kit does not have, so that the simulation fails.
.subckt ndl__lsbuflh_1 A LOWVDD VGND VNB VPB VPWR X
XMP_I AB A LOWVDD LOWVDD sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN_I AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2 n2 AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_1S s1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_1 n1 n2 s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_2S s2 AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_2 n2 n1 s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_X X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_X X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN_1 n1 A VGND VNB nokit_nfet w=0.65 l=0.15
.ends
