# Process check and cost cases

set cases [file join $root tests cases process]

# Check the cost of a finished run of 74.4 cycles
lassign [run process_cost.tcl -log [file join $cases clean.log] -name bridge -cycles 74.4] status figures
check process_cost_clean {$status == 0 && [dict get $figures bridge_cpu_s] == 3559.4 && [dict get $figures bridge_points] == 190711}
check process_cost_rate {abs([dict get $figures bridge_cpu_s_per_cycle] - 47.84) < 0.01 && [dict get $figures bridge_iterations] == 594950}
check process_cost_elapsed {abs([dict get $figures bridge_elapsed_s] - 3560.9) < 0.05}

# Check that a failed, unfinished or garbled run fails
foreach log {error measure timestep unfinished garbled absent} {
    lassign [run process_cost.tcl -log [file join $cases $log.log] -name bridge -cycles 74.4] status figures
    check "process_cost_rejects $log" {$status != 0 && ![dict exists $figures bridge_cpu_s]}
}
lassign [run process_cost.tcl -log [file join $cases clean.log] -name bridge -cycles 0] status figures
check process_cost_rejects_no_cycles {$status != 0 && ![dict exists $figures bridge_cpu_s]}
