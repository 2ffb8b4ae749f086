"""The row template: the physical contract every cell keeps, in nm.

y is measured from the cell's bottom edge, x from its left edge; W is the
cell width.  The template study tools/kit_template.py reads each kit number
here again from sky130_fd_sc_hd, and tests/test_kit_template.py fails where
the two disagree.
"""

SITE_W = 460  # unithd site width (kit)
CELL_H = 2720  # unithd site height (kit)

# rails: met1 and li1, full width, mcon at x = 230 + 460k (kit)
VGND_MET1 = (-240, 240)
VPWR_MET1 = (2480, 2960)
VGND_LI1 = (-85, 85)
VPWR_LI1 = (2635, 2805)
RAIL_MCON_X0 = 230  # first rail mcon centre; pitch SITE_W

# wells and implants (kit): x spans are relative to the cell edges
NWELL_Y = (1305, 2910)
NWELL_X_OVERHANG = 190  # x -0.19 .. W + 0.19
HVTP_Y = (1250, 2720)
PSDM_Y = (1355, 2910)
NSDM_Y = (-190, 1015)

# device bands (ours; kit inv_1 uses the same two diffusion edges)
NDIFF_BOTTOM = 235  # pull-down diffusion starts here, width up to NDIFF_MAX_W
NDIFF_MAX_W = 650  # nsdm top 1015 - the kit's 130 nsdm enclosure of diffusion
PDIFF_TOP = 2485  # pull-up diffusion ends here, width up to PDIFF_MAX_W
PDIFF_MAX_W = 1000  # psdm bottom 1355 + the kit's 130 psdm enclosure of diffusion
POLY_ENDCAP_N = 105  # lowest poly edge: mirrors to 210 across a flipped row (poly.2)

# pins
PIN_TRACK_X0 = 230  # li1 tracks x = 230 + 460k (make_tracks.tcl)
PIN_TRACK_Y0 = 170  # li1 tracks y = 170 + 340k
TRACK_PITCH_Y = 340

# LOWVDD island, shifters only (architecture section 2), drawn by
# nodomainleak.layout.shifter and measured by nodomainleak.layout.island:
# bottom diff/tap.9 (0.34) over a flipped kit cell's n+ at y -0.235 in the
# row below, top nwell.2a (1.27) under the flipped row above's well at 2.53.
ISLAND_Y = (105, 1260)
ISLAND_EDGE_MIN_X = 1460  # from each cell edge: neighbour well reaches 190 in
ISLAND_VPWR_WELL_SPACE = 1270  # nwell.2a against any VPWR well


def cell_width(sites):
    """Cell width in nm of a cell of `sites` unithd sites."""
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"a cell is a whole number of sites, not {sites}")
    return int(sites) * SITE_W
