FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ninob_cal
export DESIGN_NICKNAME = ninob_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ninob_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ninob_cal.sdc
export CONTROLLER_SDC = $(SDC_FILE)
# ORFS reads the period from the SDC's text, where it is a variable
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners, as signoff's own for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 1
