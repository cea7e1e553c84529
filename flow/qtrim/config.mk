# qtrim on sky130hd
export DESIGN_NAME = qtrim
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/qtrim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export WORK_HOME = $(PROJECT_DIR)/build/flow

# slow and fast corners over the vccd range
# At 1.60 V the -40 C Liberty is slower than the 100 C one, so it is the slow corner. The 1.95 V
# Liberty is the kit's fastest, 30 mV below the top of vccd.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# synthesis
# The flow's own abc pass takes its period in ps, which it would otherwise read from the SDC in ns.
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# floorplan for a few dozen cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# two threads, because the machine is shared
export NUM_CORES ?= 2
