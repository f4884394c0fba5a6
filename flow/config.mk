# SALTA wake sequencer, ORFS configuration

export DESIGN_NAME = salta_seq
export DESIGN_NICKNAME = salta_seq
export PLATFORM = ihp-sg13g2

SALTA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SALTA_FLOW)/../rtl/salta_seq.sv
export SDC_FILE = $(SALTA_FLOW)/salta_seq.sdc

# Every cell leaks through the power-down, 1 to 16 nA each at ff and 70 C,
# and a 1 MHz clock leaves timing slack to spare. Synthesis therefore maps
# for area, and the ports get no buffers, as the top level's nets are short.
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints are
# passed again under a name of their own.
export SALTA_SDC = $(SALTA_FLOW)/salta_seq.sdc

# corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of at least 100 um set 20 um inside the die. The
# core corners lie on the 0.48 um site and 3.78 um row grid, so that the rows
# need no snapping and pins meet the tracks.
export DIE_AREA = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(SALTA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SALTA_FLOW)/fastroute.tcl
export PLACE_DENSITY = 0.60

# clock tree
# Only the gated clock gets a tree. The free-running clk drives the clock
# gate and the two synchroniser flops alone, so that no buffer toggles in
# power-down. Liberty's fanout limit of 8 applies to the tree as well.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk_awake \
    -buf_list {sg13g2_buf_1 sg13g2_buf_2} -sink_clustering_size 8 -distance_between_buffers 100

# timing repair
# The stock repair after the tree is skipped and run from POST_CTS_TCL instead,
# once the constraints have been read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SALTA_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fill
# Decap cells break rule M1.b, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export OR_SEED = 1
export NUM_CORES = 2
