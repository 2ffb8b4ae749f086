# Made-up size table of the Liberty and Verilog writers' tests
# (tests/cases/char/README.md): a low-to-high shifter, X = A with A on
# LOWVDD, of 16 sites, drawn nowhere; devices as ndl__lsbuflh_1's.
name = "ndl__charls_1"
kit = "sky130"
topology = "dcvs_ls"
function = "A"
sites = 16

[pins]
inputs = ["A"]
outputs = ["X"]
supplies = ["VPWR", "VGND", "VPB", "VNB", "LOWVDD"]

# W and L in um; one finger each
[devices.in_p]     # MP_I, in the LOWVDD island
type = "pfet"
w = 0.75
l = 0.15
fingers = 1

[devices.in_n]     # MN_I
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.core_n]   # MN_1, MN_2
type = "nfet"
w = 0.65
l = 0.15
fingers = 1

[devices.stack_p]  # MP_1S, MP_2S
type = "pfet"
w = 0.42
l = 0.15
fingers = 1

[devices.cross_p]  # MP_1, MP_2
type = "pfet"
w = 0.42
l = 0.15
fingers = 1

[devices.out_n]    # MN_X
type = "nfet"
w = 0.65
l = 0.15
fingers = 1

[devices.out_p]    # MP_X
type = "pfet"
w = 1.0
l = 0.15
fingers = 1
