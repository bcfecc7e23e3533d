# After the clock tree (POST_CTS_TCL; the flow's own repair there is off, SKIP_CTS_REPAIR_TIMING):
# read the constraints again with the tree built, so that the register port's budgets count from
# the word clock's mean arrival at its registers, then repair setup and hold at both corners and
# legalise. The flow has unset SDC_FILE by now; flow/config.mk passes the same file as RX_SDC.
set ::clock_tree_built 1
source $::env(RX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
