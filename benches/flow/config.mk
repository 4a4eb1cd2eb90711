# The sequencer's gates through the kit's stock OpenROAD flow. benches/flow.py sets SEQ_GATES
# (the listed netlist as Verilog) and SEQ_FLOW (this folder).
export DESIGN_NAME = powdcg_seq_cells
export PLATFORM = ihp-sg13g2

# the listed netlist is placed and routed as it is
export SYNTH_NETLIST_FILES = $(SEQ_GATES)
export SDC_FILE = $(SEQ_FLOW)/seq.sdc
export SEQ_SDC = $(SEQ_FLOW)/seq.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The clock tree obeys Liberty's fanout limit of 8, and timing is repaired once the tree is
# built, with its latencies, by post_cts.tcl.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW)/post_cts.tcl

# routing tracks on the cells' grid
export MAKE_TRACKS = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
