# The logic (sagmar_ctrl) through the kit's stock OpenROAD flow on ihp-sg13g2; run by flow/run_flow.py.
SAGMAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sagmar_ctrl
export DESIGN_NICKNAME = sagmar_ctrl
export PLATFORM        = ihp-sg13g2

# Yosys reads the SystemVerilog through read_slang, as rtl/rules.mk does; -noalumacc keeps Yosys
# from merging a sum's adders into one chain (the logic's wide counts are carry-save trees written
# bit by bit, which it leaves alone either way: an earlier state of this logic read within 1 %
# the same with alumacc)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(SAGMAR_ROOT)/rtl/,sagmar_pkg.sv regs.sv prbs7.sv margin_cnt.sv \
                         cdr_filter.sv train_seq.sv sagmar_ctrl.sv)
export SYNTH_ARGS = -noalumacc
# ABC maps for area: the logic's budget is 12,000 cells and 150,000 um2 after synthesis (the
# architecture, Logic, firmware, model); the speed script's buffering and duplication cost ~2,200
# cells, and the paths have the room (doc/logic.rst, Size and timing)
export ABC_AREA = 1
export SDC_FILE = $(SAGMAR_ROOT)/flow/sagmar_ctrl.sdc
# the same SDC under a name of the project's own, for flow/post_cts.tcl (the flow unsets SDC_FILE)
export SAGMAR_SDC = $(SAGMAR_ROOT)/flow/sagmar_ctrl.sdc

# The kit's Liberty at both ends; synthesis maps on the slow one
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# floorplan and placement: the core of the routed trial at 50 % utilisation (148,745 um2 of cells
# after synthesis; doc/logic.rst, The logic through the flow), its corner on the cells' grid
# (0.48 um x 0.42 um), 17.5 um of margin for the rings; cells spread at 55 % so that the router
# meets no crowded corner
export DIE_AREA      = 0 0 580.32 577.08
export CORE_AREA     = 17.76 18.9 562.56 559.44
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the tree: leaves of 8 at most, root buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the flow's repair at the clock tree runs in flow/post_cts.tcl, after the SDC is read again with
# the tree built (port and register timing on the tree's latencies)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAGMAR_ROOT)/flow/post_cts.tcl

# repair to a little past zero; the final timing is judged by flow/figures.tcl. Setup repair works
# on the worst 5 % of the failing endpoints and skips the last gasp, which bounds its CPU time
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# the flow's own metric reports are not read (flow/figures.tcl times the final block)
export SKIP_REPORT_METRICS = 1

# tracks on the cells' grid (0.48 um x, 0.42 um y); global routing holds back 30 % of each layer,
# 80 % of Metal2 and 50 % of Metal3 (flow/fastroute.tcl)
export MAKE_TRACKS   = $(SAGMAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAGMAR_ROOT)/flow/fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
