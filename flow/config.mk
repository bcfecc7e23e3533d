# rx_core through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2). Read by $FLOW_HOME's Makefile
# as DESIGN_CONFIG; flow/run.sh sets RX_ROOT (the project's root) and WORK_HOME (build/flow).
export DESIGN_NAME     = rx_core
export DESIGN_NICKNAME = rx_core
export PLATFORM        = ihp-sg13g2

# The RTL as the logic's other targets read it: every rtl/*.sv through Yosys's built-in read_slang.
export VERILOG_FILES      = $(sort $(wildcard $(RX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RX_ROOT)/flow/rx_core.sdc
# The same SDC under a name of our own: the flow unsets SDC_FILE before POST_CTS_TCL reads it again.
export RX_SDC             = $(RX_ROOT)/flow/rx_core.sdc

# Both Liberty corners in every step, so that repair sees the slow setup and the fast hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 50 ps over the fast corner's need (the flow's slack came within 25 ps of an
# independent timer's on a small block, `signoff help closing`).
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: a square core at 40 % cell area after synthesis, the platform's 17.5 um margin for the
# rings. At 55 % the routing took as long and the slowest input path (dodd, the falling edge of
# ck250) came out 35 ps worse, 1 ps short at the slow corner.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# A root buffer for the word clock after its divider (flow/post_floorplan.tcl).
export POST_FLOORPLAN_TCL = $(RX_ROOT)/flow/post_floorplan.tcl

# Tracks on the cells' grid and the global router's layer adjustment (`signoff help closing`;
# Metal2 held back further, flow/fastroute.tcl).
export MAKE_TRACKS   = $(RX_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(RX_ROOT)/flow/fastroute.tcl

# One access point a pin in the router's pin access, before global routing (flow/pin_access.tcl)
# and in the detailed router, whose arguments are otherwise the flow's own (iterations to 64, a
# DRC report every 5): design note "Flow: the detailed router's run time".
export PRE_GLOBAL_ROUTE_TCL = $(RX_ROOT)/flow/pin_access.tcl
export DETAILED_ROUTE_ARGS  = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaf clusters of at most 8 and a
# buffer every 100 um from the root. Timing is repaired after the tree by flow/post_cts.tcl, with
# the port budgets measured on the built tree (the flow's own repair there would use the budgets
# as set before the tree).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# Leaf clusters within 100 um: at the tree builder's default of 50 um the word clock's 375
# registers made 70 clusters (96 buffers), at 100 um 49 (62 buffers).
export CTS_CLUSTER_DIAMETER   = 100
# The flow's own arguments to the tree builder with those three, and no dummy loads (53 cells that
# only balance the tree's branches; the design note "Flow: where rx_core's cells go").
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RX_ROOT)/flow/post_cts.tcl

# No buffers of the flow's own on the ports (82 cells): each input's driver and each output's load
# is in the constraints, and the repair buffers a port where its slew or load needs it.
export DONT_BUFFER_PORTS = 1

# Filler cells without the decap cells (`signoff help closing`, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
