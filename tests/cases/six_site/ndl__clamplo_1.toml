# The six-site form of ndl__clamplo_1 (topology inv_nand2_inv), the
# library's clamp-low before the five-site form took its name; kept for the
# generator's tests of that floorplan (tests/test_rowcell.py).
#
# ndl__clamplo_1: isolation clamp to 0, X = A & !SLEEP.
# SB = !SLEEP, Z = NAND2(A, SB), X = !Z: the kit's form.  SLEEP = 1 cuts
# the NAND2's pull-down stack, so A at mid-rail leaves no path from VPWR to
# VGND; each edge of X passes one output transistor.
#
# Sized as the kit's lpflow_inputiso0p_1 (its drive, input load and
# leakage are the targets of reports/kit_comparison.md): the output stage
# one nfet W 0.65 and one hvt pfet W 1.0, SLEEP's inverter and the NAND2 at
# W 0.42, all at the least L.  The floorplan is topology inv_nand2_inv's
# (nodomainleak.topologies), six sites as the kit's cell.
name = "ndl__clamplo_1"
kit = "sky130"
topology = "inv_nand2_inv"
function = "A & !SLEEP"
sites = 6

[pins]
inputs = ["A", "SLEEP"]
outputs = ["X"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]

# W and L in um; one finger each
[devices.inv_s_n]  # MN_S
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.inv_s_p]  # MP_S
type = "pfet"
w = 0.42
l = 0.15
fingers = 1

[devices.nand_n]   # MN_B, MN_A in series
type = "nfet"
w = 0.42
l = 0.15
fingers = 1

[devices.nand_p]   # MP_B, MP_A in parallel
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
