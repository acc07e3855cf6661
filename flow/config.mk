PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM    = asap7
export DESIGN_NAME = hs_ctrl

# SOURCES
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
  hs_ctrl.sv hs_regs.sv hs_idle.sv hs_train.sv hs_track.sv hs_rx_fifo.sv hs_deser.sv hs_prbs7_chk.sv)
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner, and repair and final timing see both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
# One empty site each side of every cell keeps neighbours' pins apart, so pin access
# analyses each cell alone instead of every abutting group (about 850 CPU-s less in each of
# global and detailed routing).
export CORE_UTILIZATION                   = 50
export PLACE_DENSITY                      = 0.75
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# GLOBAL ROUTE
# Global routing holds back this share of the tracks on M2 to M7, the platform's own value.
# flow/global_route.tcl holds back more on M2 and M3.
export ROUTING_LAYER_ADJUSTMENT = 0.25
export PRE_GLOBAL_ROUTE_TCL     = $(PROJECT_DIR)/flow/global_route.tcl

# The router's extra passes against overflow run only on a route that overflows, which the clean
# route here never does. Five of them, not the stock 30, bound the time that a failing route takes.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 5 -congestion_report_iter_step 5 -verbose

# HOLD
# Repair aims 5 ps past zero hold slack, because the final timing on extracted wiring has come
# within 1 to 5 ps of zero at the fast corner.
export HOLD_SLACK_MARGIN = 5

# RUN TIME
# Placement is neither timing- nor routability-driven and the per-stage metrics are skipped, to
# keep the flow's CPU time down. Timing repair after the tree and after global routing stays on.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export ENABLE_DPO             = 0
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1

# FINAL REPORT
# No IR drop analysis: the logic's grid is the platform's stock one.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
