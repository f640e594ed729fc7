# ---------------------------------------------------------------------------
# report.tcl : slack and violations of the finished logic at one corner
# ---------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC FLOW_CORNER} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

# Design and corner
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

# Slack
puts "== corner $::env(FLOW_CORNER)"
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== recovery"
report_checks -path_delay max -path_group asynchronous -format end -digits 4
puts "== removal"
report_checks -path_delay min -path_group asynchronous -format end -digits 4

# Electrical
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -digits 4
puts "== violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

# Antennas
if {[info exists ::env(FLOW_ANTENNAS)] && $::env(FLOW_ANTENNAS)} {
  puts "== antennas"
  check_antennas
}
puts "== end"
