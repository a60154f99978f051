# Bench cost cases

set cases [file join $root tests cases cost]

# Check two recorded runs and a run that stopped
# The second run made two analyses: its elapsed time is twice its last analysis.
lassign [run bench_cost.tcl [file join $cases runs]] status figures
check bench_cost_total {$status == 0 && [dict get $figures total_cpu_s] == 210.6 && [dict get $figures runs_without_record] == 1}
check bench_cost_elapsed {$status == 0 && [dict get $figures total_elapsed_s] == 251.2}

# Check that a garbled figure, an empty folder and a missing folder fail
foreach folder {garbled garbled_elapsed empty absent} {
    lassign [run bench_cost.tcl [file join $cases $folder]] status figures
    check bench_cost_rejects_$folder {$status != 0 && ![dict exists $figures total_cpu_s]}
}
