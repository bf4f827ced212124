ubslack_root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = ub_mulmon
export DESIGN_NICKNAME = ub_mulmon
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(ubslack_root)/block/ub_mulmon.v $(ubslack_root)/build/block/src/ub_ladder16.v
export SDC_FILE = $(ubslack_root)/block/ub_mulmon.sdc

# library views
export ADDITIONAL_LEFS = $(ubslack_root)/build/lef/ub_dlystage_1.lef $(ubslack_root)/build/lef/ub_dutytrim_1.lef \
    $(ubslack_root)/build/lef/ubslack_site.lef
export ADDITIONAL_GDS = $(ubslack_root)/build/gds/ub_dlystage_1.gds $(ubslack_root)/build/gds/ub_dutytrim_1.gds
export ADDITIONAL_LIBS = $(ubslack_root)/lib/ubslack__tt_025C_1v80.lib

# timing corners
# synthesis maps onto the typical set alone, the platform's Liberty with ADDITIONAL_LIBS, while
# OpenROAD times and repairs at both corners
export CORNERS = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    $(ubslack_root)/lib/ubslack__tt_025C_1v80.lib
export SS_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
    $(ubslack_root)/lib/ubslack__ss_100C_1v60.lib

# floorplan
export PLACE_SITE = unithd
export ADDITIONAL_SITES = ubslack_double
export DIE_AREA = 0 0 54.28 54.40
export CORE_AREA = 5.52 5.44 48.76 48.96

# power grid
export PRE_PDN_TCL = $(ubslack_root)/block/rows_before_pdn.tcl
export POST_PDN_TCL = $(ubslack_root)/block/rows_after_pdn.tcl

# placement
# only the inputs take port buffers, and plain ones, so that no buffer sits between the clock select and CKT
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1

# run bounds
export NUM_CORES ?= $(shell nproc)
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
