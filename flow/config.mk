export DESIGN_NAME = sukcco_logic
export DESIGN_NICKNAME = sukcco
export PLATFORM = ihp-sg13g2

export DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/..)

# sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sukcco_gray_counter.sv \
                       $(PROJECT_ROOT)/rtl/sukcco_frame.sv \
                       $(PROJECT_ROOT)/rtl/sukcco_clock_gate.sv \
                       $(PROJECT_ROOT)/rtl/sukcco_decimator.sv \
                       $(PROJECT_ROOT)/rtl/sukcco_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# area mapping, as the slack is ample. OpenROAD runs flat, because its
# hierarchical mode writes a netlist that leaves nets crossing a module edge
# unconnected. the two instances kept whole in synthesis name their cells
export ABC_AREA = 1

# the platform reads the period from the sdc with sed, which misses a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 25000

# core corners on the site and row grid. the margin keeps the outer supply ring
# clear of the edge pins, which left a stubborn Metal3 spacing error at 17 um.
# the core is about 36% used. at 55% detailed routing took a third longer
export DIE_AREA = 0 0 742.56 744.66
export CORE_AREA = 21.12 22.68 721.44 721.98
export PLACE_DENSITY = 0.45

# tracks on the cell grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree builder otherwise takes buf_16 at every level, and at the ring
# clocks' rate those five trees drew about 60 uW
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# the port delays follow the built tree, so the sdc is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SUKCCO_SDC = $(SDC_FILE)

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, which the metrics only give merged
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
