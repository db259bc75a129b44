# Trim-search FSM on the kit's stock flow
export DESIGN_NAME = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_FSM_ROOT)/rtl/trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FSM_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_REPORT_METRICS = 0
