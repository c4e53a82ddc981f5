# rt_trim through OpenROAD-flow-scripts (ORFS, under $FLOW_HOME) on sky130_fd_sc_hd.
# Read as DESIGN_CONFIG by ORFS's Makefile; flow/run.sh sets RT_ROOT (the project's root) and
# the work folder. Nothing of $FLOW_HOME is copied here: the platform's own files are used.
export DESIGN_NAME     = rt_trim
export DESIGN_NICKNAME = rt_trim
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, always_ff, always_comb): read with slang, built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RT_ROOT)/rtl/rt_trim.sv
export SDC_FILE      = $(RT_ROOT)/flow/rt_trim.sdc
# the same SDC, under a name of our own for flow/post_cts.tcl (ORFS unsets SDC_FILE by then)
export RT_TRIM_SDC   = $(RT_ROOT)/flow/rt_trim.sdc
# ABC's delay target, in ps (the SDC's 5.0 ns period); ORFS would otherwise pass the SDC's
# number in ns as if it were ps
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Corners. Placement, the clock tree, timing repair and routing see both at once.
# slow: ss_n40C_1v60, the nearest file to the specification's slow corner (ss, 1.62 V, -40 C):
#   the same process and temperature, 20 mV below the 1.62 V, so a little slower than the corner
#   (the next ss file at -40 C is 1.76 V, far above it).
# fast: ff_n40C_1v95, the nearest file to the specification's fast corner (ff, 1.98 V, -40 C):
#   the same process and temperature, 30 mV below the 1.98 V, so a little slower than the corner,
#   the side that flatters hold (no ff file at -40 C lies above 1.95 V; the _ccsnoise file holds
#   the same NLDM tables plus noise data, not used here).
# Synthesis maps with the platform's typical file (tt_025C_1v80, ORFS's LIB_FILES); it only picks
# cells, and every timing judgement is made at the two corners above.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair: ORFS's repair after the tree is replaced by flow/post_cts.tcl, which first
# reads the SDC again with the tree built, so that the port budgets count from the tree's mean
# arrival. Repair aims 100 ps past zero slack for setup and hold: the final timing
# (flow/sta.tcl) re-extracts with RC scaled per corner, which the flow's estimates don't.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# Floorplan: about 150 cells from synthesis and 41 pins; a core at 35 % utilisation leaves the
# pins room on the edges and the router free tracks.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# conb_1 (a tie cell) beside some cells breaks the kit's npc.2 rule ('signoff help closing',
# sky130hd): one site of padding either side in every legalisation
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# at most two cores (the CI machine may have only two)
export NUM_CORES = 2
