# DIPSHA control logic on sky130hd

CTL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dipsha_ctl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CTL_FLOW)/../../rtl/dipsha_ctl.sv)
export SDC_FILE = $(CTL_FLOW)/dipsha_ctl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the path is passed again here.
export CTL_SDC = $(SDC_FILE)

# A 50 um core holds one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# slow and fast corners for repair and timing
CTL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
