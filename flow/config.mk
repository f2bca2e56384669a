# Boctide logic on sky130hd
export DESIGN_NAME     = boctide_logic
export DESIGN_NICKNAME = boctide_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(BOCTIDE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BOCTIDE_ROOT)/rtl/boctide_logic.sdc
export BOCTIDE_SDC        = $(SDC_FILE)

# Keep Yosys's own adders, which ABC turns into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# Repair at both corners. The kit's nearest views to 1.71 to 1.89 V and -40 to 125 C are
# 1.60 V at 100 C and 1.95 V at -40 C, which lie outside the range on both sides.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Build the tree from a strong divider, then repair timing once, after the tree, with the SDC
# read again on it. Repair after global routing would again mix the corners' latencies.
export PRE_CTS_TCL            = $(BOCTIDE_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BOCTIDE_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export CTS_CLUSTER_SIZE       = 50
export CTS_CLUSTER_DIAMETER   = 200

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Skip the IR drop analysis and metal fill, which nothing reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export USE_FILL          = 0
