# Self-test sequencer on sky130hd, for the stock OpenROAD flow

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM         = sky130hd
export DESIGN_NAME      = tia_seq
export DESIGN_NICKNAME  = tia_seq

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/tia_seq.sv)
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# slow and fast corners
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired in post_cts.tcl instead, once the SDC has been read
# again with the clock tree propagated. The flow unsets SDC_FILE by then,
# so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
