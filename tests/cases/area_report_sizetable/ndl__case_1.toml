# A size table for the area report's hand sum (tests/test_report_area.py):
# made-up widths, unequal in each group, that no resize of the real cells
# changes.  nor2_nor2 has two devices in each of its four groups.
name = "ndl__case_1"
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
w = 0.5
l = 0.15
fingers = 1

[devices.inv_s_p]
type = "pfet"
w = 1.0
l = 0.15
fingers = 1

[devices.nand_n]
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.nand_p]
type = "pfet"
w = 0.65
l = 0.15
fingers = 1

[devices.out_n]
type = "nfet"
w = 0.6
l = 0.15
fingers = 1

[devices.out_p]
type = "pfet"
w = 0.9
l = 0.15
fingers = 1
