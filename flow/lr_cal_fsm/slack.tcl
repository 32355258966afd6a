# =============================================================================
#  slack.tcl                     routed FSM slack at slow and fast corners
# =============================================================================

# Layout and libraries
read_db $::env(FSM_ODB)
define_corners slow fast
read_liberty -corner slow $::env(FSM_SLOW_LIB)
read_liberty -corner fast $::env(FSM_FAST_LIB)

# Parasitics and constraints
# The SPEF is read before the constraints, so that at_mean_arrival picks its
# reference pins on the extracted clock tree, and again after them, because
# the timing page of 'signoff help' says that a load set after a SPEF is
# timed wrongly until the SPEF is read again. On this layout, reading it only
# before gave the same slacks as reading it twice, and reading it only after
# gave 0.5 ps more setup slack and 0.3 ps more hold slack.
read_spef -corner slow $::env(FSM_SLOW_SPEF)
read_spef -corner fast $::env(FSM_FAST_SPEF)
set ::clock_tree_built 1
source $::env(FSM_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(FSM_SLOW_SPEF)
read_spef -corner fast $::env(FSM_FAST_SPEF)
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Checks
# Every register and port must be constrained, so an empty or unclocked
# design can't report a clean slack.
if {![check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked logic"
}
set endpoints [llength [sta::endpoints]]
if {$endpoints == 0} {
  error "no timing endpoints"
}

# Reports
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
# An unconstrained design gives an infinite worst slack, which must not pass.
foreach corner {slow fast} {
  puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {abs($value) > 1e3} {
    error "no constrained path for a worst slack"
  }
}
puts [format "fsm_setup_slack_ns = %.4f" $setup]
puts [format "fsm_hold_slack_ns = %.4f" $hold]
