# pll_ctrl through the stock flow on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

# synthesis
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,loop_filter.sv dsm.sv gain_lms.sv pll_core.sv \
                         freq_count.sv band_search.sv lock_detect.sv cycle_slip.sv sequencer.sv \
                         pll_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = TAPS 8 LAG 1
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc

# The kit's full adder takes 1.2 ns from input to sum at the slow corner, and the estimator's FIR
# built of them missed the period by 8 ns. Booth multipliers and carry-save trees mapped into gates
# meet it with the fewest cells we found.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -booth -arith_tree
export ABC_AREA = 1

# hierarchy kept through synthesis for the count of cells by module; the flow places it flat
export SYNTH_HIERARCHICAL = 1

# slow and fast corners, each repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
# At 40% and 0.60 the logic with the single-ladder estimator routed in 42 CPU minutes on three
# cores, at 30% and 0.50 in 28 on two, most of the saving in detailed routing.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export GPL_ROUTABILITY_DRIVEN = 0

# With abutting cells the router's pin access checks every pair of neighbours, which ran for over
# a quarter of an hour on one core. A site of padding on each side leaves each cell on its own.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's global routing takes 20% off every layer, which left met1 and met2 at 40 and 47% and
# met3 at 6%, and the detailed router left 12,427 violations after its first pass. Taking half of met1
# and 35% of met2 moves wires up to met3 and met4 (18 and 24%), and the first pass then left 7,916
# (doc/notes/flow-timing.md).
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# NUM_CORES comes from benches/flow/flow.py, every core the run may use unless it is set
export SKIP_REPORT_METRICS = 1
export SKIP_LAST_GASP = 1
