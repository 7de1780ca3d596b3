# ----------------------------------------------------------------------
# timing.tcl  routed sequencer timed at one corner
# ----------------------------------------------------------------------
# One corner a session, because a session holding both mixes their
# latencies along the clock tree.
set results $::env(FLOW_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(FRITONE_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# Paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Figures
puts "corner library [file tail $::env(CORNER_LIB)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "antenna nets [check_antennas]"
