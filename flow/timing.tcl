# =============================================================================
# timing.tcl   slack and antennas of the routed logic at one corner
# =============================================================================
set results $::env(FLOW_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Only this corner's Liberty is loaded, so the clock that leaves on compare
# is timed against launch and capture latencies of the same corner.

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------
check_setup -unconstrained_endpoints
puts "unconstrained endpoints checked"

# -----------------------------------------------------------------------------
# Worst paths
# -----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------
check_antennas
