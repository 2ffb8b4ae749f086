# A fixed table for the hand calculations of tests/test_lef.py: a nor2_inv
# cell whose sizes never follow a resize of the real cells.  W and L in um.
name = "ndl__lefcase_1"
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
w = 0.5
l = 0.15
fingers = 1

[devices.nor_p]
type = "pfet"
w = 0.6
l = 0.15
fingers = 1

[devices.inv_n]
type = "nfet"
w = 0.65
l = 0.15
fingers = 1

[devices.inv_p]
type = "pfet"
w = 0.9
l = 0.15
fingers = 1
