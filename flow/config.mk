# cupram_seq: the power-mode sequencer (rtl/cupram_seq.sv) through the kit's stock flow,
# OpenROAD-flow-scripts on ihp-sg13g2. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run.sh
# gives the run folder (WORK_HOME), so that nothing is written beside this file.
export DESIGN_NAME = cupram_seq
export PLATFORM    = ihp-sg13g2

CUPRAM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(CUPRAM_ROOT)/rtl/cupram_seq.sv
# SystemVerilog (logic, always_ff, always_comb) through Yosys' slang front end
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CUPRAM_ROOT)/flow/constraint.sdc
# the same file again after the clock tree (flow/post_cts.tcl): SDC_FILE is unset by then
export CUPRAM_SDC = $(SDC_FILE)

# The kit's own Liberty, the views that the routed design is judged on (flow/sta.tcl): repair at
# the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner, report at typical
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# About 30 cells (560 um2). The platform's power grid (TopMetal1 and TopMetal2 rings and straps at
# a 75.6 um pitch, 13.6 um in) needs a core wider than about 54 um: 65 um, a sixth filled
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY    = 0.60

# Timing repair after the tree, on the propagated clock (flow/post_cts.tcl), with some hold margin
# over the 5 % derate that the routed design is judged with
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(CUPRAM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The kit's Liberty limits fanout to 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up) and a lighter layer adjustment
export MAKE_TRACKS   = $(CUPRAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CUPRAM_ROOT)/flow/fastroute.tcl

# Fillers only: the kit's decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
