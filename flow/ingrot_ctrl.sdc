# ---------------------------------------------------------------------------
# ingrot_ctrl.sdc : timing constraints of the decoder and retiming register
# ---------------------------------------------------------------------------

set period        4.0
set tco           0.9
set code_launch   1.0
set reset_release 0.8
set edge          0.05
set output_load   0.010

# Update clock
create_clock -name upd_clk -period $period [get_ports upd_clk]
set_input_transition $edge [get_ports upd_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Inputs
set_input_transition $edge [get_ports {code[*] rst_n}]
set_input_delay -clock upd_clk -min $code_launch [get_ports {code[*]}]
set_input_delay -clock upd_clk -max [expr {$code_launch + $edge}] [get_ports {code[*]}]

# Reset
# rst_n is asynchronous, and the benches release it either before the first
# upd_clk edge or 0.8 ns after one. Its recovery and removal at the
# synchronizer are timed against that window.
set ::sta_recovery_removal_checks_enabled 1
set_input_delay -clock upd_clk -min $reset_release [get_ports rst_n]
set_input_delay -clock upd_clk -max [expr {$code_launch + $edge}] [get_ports rst_n]

# Outputs
# Output delays count from the clock port, so the budget of tco holds the
# clock tree, the register and the output wiring together. The load stands
# for a unit's steering-switch gates and the wire across the core.
set outputs [all_outputs]
set_load $output_load $outputs
set_output_delay -clock upd_clk -max [expr {$period - $tco}] $outputs
set_output_delay -clock upd_clk -min 0.0 $outputs
