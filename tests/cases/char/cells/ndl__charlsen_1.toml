# Made-up size table of the Liberty and Verilog writers' tests
# (tests/cases/char/README.md): a low-to-high shifter with enable,
# X = A & EN with A on LOWVDD, of 20 sites, drawn nowhere; devices as
# ndl__lsbuflhen_1's.
name = "ndl__charlsen_1"
kit = "sky130"
topology = "dcvs_ls_en"
function = "A & EN"
sites = 20

[pins]
inputs = ["A", "EN"]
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

[devices.en_n]     # MN_E, in series under MN_1
type = "nfet"
w = 0.65
l = 0.15
fingers = 1

[devices.force_n]  # MN_F
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.eninv_n]  # MN_EN
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.eninv_p]  # MP_EN
type = "pfet"
w = 0.42
l = 0.15
fingers = 1
