# ----------------------------------------------------------------------
# config.mk  the stock OpenROAD flow on saulock_sar, sky130hd
# ----------------------------------------------------------------------
#
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG; benches/flow.tcl
# runs it with WORK_HOME in the bench's folder and one thread.

export DESIGN_NAME     = saulock_sar
export DESIGN_NICKNAME = saulock_sar
export PLATFORM        = sky130hd

SAULOCK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(SAULOCK_ROOT)/rtl/saulock_sar.sv
export SDC_FILE           = $(SAULOCK_ROOT)/flow/saulock_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# The supply runs from 1.62 to 1.98 V and the die from 0 to 70 C. The
# slow view (ss, 1.60 V, 100 C) and the fast view (ff, 1.95 V, -40 C)
# are the kit's nearest views outside that range on each side.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 130 cells: a small die at low utilisation routes in one pass.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# The stock tree of clkbuf_16 drew 1.04 mW at the slow corner over a
# calibration; clkbuf_4 and clkbuf_8 drive the 43 sinks at 0.85 mW.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair aims above zero, so that the last slack, read one corner at a
# time, keeps some margin over the flow's own. With a setup margin of
# 0.05 ns the repair stopped at -0.01 ns on one clk path (design notes).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2
