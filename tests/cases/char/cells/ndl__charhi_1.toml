# Hand-made size table of the Liberty and Verilog writers' tests
# (tests/cases/char/README.md): a clamp to 1 of 5 sites, drawn nowhere.
name = "ndl__charhi_1"
kit = "sky130"
topology = "nor2_inv"
function = "A | SLEEP"
sites = 5

[pins]
inputs = ["A", "SLEEP"]
outputs = ["X"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]

[devices.nor_n]
type = "nfet"
w = 0.65
l = 0.15
fingers = 1
