# crossing16 on sky130hd: ORFS design configuration, run by `make block`
# from the project's root (architecture section 10).  The platform is read
# where it lies and never edited; the PDN script is the project's copy.
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)
# the library's cells in the block, the one list of them (floorplan.tcl and
# pdn.tcl read it too)
export NDL_CELLS := ndl__clamplo_1 ndl__clamplo_2 ndl__clamplo_4 ndl__clamphi_1 ndl__clamphi_2 ndl__nand2slp_1 ndl__lsbuflh_1 ndl__lsbuflhen_1

export DESIGN_NAME = crossing16
export PLATFORM = sky130hd
export VERILOG_FILES = $(BLOCK_DIR)/crossing16.v
export SDC_FILE = $(BLOCK_DIR)/crossing16.sdc

# the library's views as `make cells lib` builds them
export ADDITIONAL_LEFS = $(foreach c,$(NDL_CELLS),$(PROJECT_DIR)/build/lef/$(c).lef)
export ADDITIONAL_GDS = $(foreach c,$(NDL_CELLS),$(PROJECT_DIR)/build/gds/$(c).gds)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/build/lib/nodomainleak__tt_025C_1v80.lib

# timed, and repaired for hold, at both locked corners: the kit's Liberty
# and ours at tt_025C_1v80 and ss_100C_1v60 (synthesis reads LIB_FILES)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = tt ss
export TT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib $(PROJECT_DIR)/build/lib/nodomainleak__tt_025C_1v80.lib
export SS_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(PROJECT_DIR)/build/lib/nodomainleak__ss_100C_1v60.lib

# never chosen by synthesis or the resizer: each instance is the Verilog's
# (design review R16); the instances are also dont_touch (block/floorplan.tcl)
export DONT_USE_CELLS += $(NDL_CELLS)

# 18 rows of 2.72 um, 120 sites of 0.46 um; the core origin sits on the met2
# track grid, so the shifters' LOWVDD pin lands on a met2 track
export DIE_AREA = 0 0 66.24 59.84
export CORE_AREA = 5.52 5.44 60.72 54.40
export PLACE_DENSITY = 0.45

# shifter column, LOWVDD strap and dont_touch before global placement
export FOOTPRINT_TCL = $(BLOCK_DIR)/floorplan.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
# the switchable domain's bits reach the clamps and shifters unbuffered: a
# VPWR buffer before them would be powered by the wrong domain
export DONT_BUFFER_PORTS = 1
# no signal pin on the LOWVDD pin's stretch of the bottom edge
export PLACE_PINS_ARGS = -exclude bottom:22-30

export OR_SEED = 1
