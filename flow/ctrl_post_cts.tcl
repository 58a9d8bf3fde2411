# bq_ctrl flow hook after the clock tree (POST_CTS_TCL; the stock post-tree repair is skipped
# by SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with the tree built, so that the clock
# is propagated and every budget counts from it, then setup and hold are repaired at both
# Liberty corners and the placement is legalised. SDC_FILE is unset in this step: the path
# comes as BQ_SDC (flow/config.mk).
set ::clock_tree_built 1
read_sdc $::env(BQ_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(BQ_ROOT)/flow/ctrl_hooks.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
