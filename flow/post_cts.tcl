# ---------------------------------------------------------------------------
# post_cts.tcl : timing repair on the built clock tree
# ---------------------------------------------------------------------------

# The SDC is read again so that its clocks are propagated before repair
set ::clock_tree_built 1
source $::env(INGROT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
