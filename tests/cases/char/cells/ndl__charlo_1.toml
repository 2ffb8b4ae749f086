# Made-up size table of the Liberty and Verilog writers' tests
# (tests/cases/char/README.md): a clamp to 0 of 6 sites, drawn nowhere.
name = "ndl__charlo_1"
kit = "sky130"
topology = "inv_nand2_inv"
function = "A & !SLEEP"
sites = 6

[pins]
inputs = ["A", "SLEEP"]
outputs = ["X"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]

[devices.inv_s_n]
type = "nfet"
w = 0.42
l = 0.15
fingers = 1
