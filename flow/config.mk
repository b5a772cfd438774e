export DESIGN_NAME = yl_trim
export PLATFORM    = sky130hd

TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/yl_trim.sv
export SDC_FILE      = $(TRIM_FLOW_DIR)/constraint.sdc

# the SDC sets its period through a Tcl variable, which the flow cannot read for ABC
export ABC_CLOCK_PERIOD_IN_PS = 100000

# the cts stage unsets SDC_FILE, so the constraints are read again after the tree under this name
export TRIM_SDC_FILE = $(SDC_FILE)

# repair at both library corners of VDIG (1.6 to 1.95 V)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the ports' budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TRIM_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96
export PLACE_DENSITY = 0.5
