export DESIGN_NAME = romux_logic
export PLATFORM = sky130hd

ROMUX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
ROMUX_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ROMUX_ROOT)/rtl/*.sv))
export SDC_FILE = $(ROMUX_ROOT)/flow/romux_logic.sdc

# slow: 1.60 V is the nearest library at or below 1.71 V, and at 1.60 V the cells are slower at -40 C than at 100 C
# fast: 1.95 V at -40 C is the nearest library at or above 1.89 V, at the fast end of the temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ROMUX_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ROMUX_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis maps against the slow library, whose delays bind, and without the kit's full adders, whose
# carry outputs are slow; the platform sets LIB_FILES after this file, hence the override
override export LIB_FILES = $(SLOW_LIB_FILES)
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 6430

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
# keeps the pins on the die's edge clear of the rails' via stacks
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
# two free sites beside every cell keep neighbouring pins' met1 apart, so that detailed routing
# needs fewer iterations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.15

# the output budgets count from the built tree, so timing is repaired once the tree exists and the
# constraints have been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROMUX_ROOT)/flow/post_cts.tcl
export ROMUX_SDC = $(SDC_FILE)

# pin access runs once, in global routing, and detailed routing takes its access points from the database
export PRE_GLOBAL_ROUTE_TCL = $(ROMUX_ROOT)/flow/pre_global_route.tcl
export PRE_DETAIL_ROUTE_TCL = $(ROMUX_ROOT)/flow/pre_detail_route.tcl
export OR_SEED = 7
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -no_pin_access -verbose 1 -drc_report_iter_step 5

# one thread, because the flow runs beside the simulations
export NUM_CORES ?= 1
