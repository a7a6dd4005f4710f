# post_cts.tcl: run by the flow after the clock tree is built (POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1 in flow/config.mk): the SDC is read again with the tree built, so
# that the output budgets count from the registers' mean clock arrival, and only then is
# timing repaired (setup and hold, at both corners the flow loads) and the placement legalised.
# SDC_FILE is unset at this step: the path comes as TH_SDC_FILE.
set ::clock_tree_built 1
source $::env(TH_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
