# Not TOML: a SPICE line where a size table is expected.
name = "ndl__case_1"
XMN_A Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
