export DESIGN_NAME = diaring_test
export DESIGN_NICKNAME = diaring_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(DIARING_ROOT)/rtl/diaring_test.sv
export SDC_FILE = $(DIARING_ROOT)/flow/diaring_test.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both Liberty corners that sign-off times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
