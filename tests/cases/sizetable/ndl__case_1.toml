# A good size table, the base of tests/test_sizetable.py: each test edits
# one line of a copy of it in tmp_path.
name = "ndl__case_1"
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

[devices.nor_p]
type = "pfet"
w = 0.975
l = 0.15
fingers = 1
