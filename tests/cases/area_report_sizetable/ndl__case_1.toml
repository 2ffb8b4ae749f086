# A size table for the area report's hand sum (tests/test_report_area.py):
# made-up widths, unequal in each group, that no resize of the real cells
# changes.  nor2_nor2 has two devices in each of its four groups.
name = "ndl__case_1"
kit = "sky130"
topology = "nor2_nor2"
function = "A & !SLEEP"
sites = 6

[pins]
inputs = ["A", "SLEEP"]
outputs = ["X"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]

[devices.nor1_n]
type = "nfet"
w = 0.5
l = 0.15
fingers = 1

[devices.nor1_p]
type = "pfet"
w = 1.0
l = 0.15
fingers = 1

[devices.nor2_n]
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.nor2_p]
type = "pfet"
w = 0.65
l = 0.15
fingers = 1
