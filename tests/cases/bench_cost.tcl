# Bench cost cases

set cases [file join $root tests cases cost]

# Check a recorded run and a run that stopped
lassign [run bench_cost.tcl [file join $cases runs]] status figures
check bench_cost_total {$status == 0 && [dict get $figures total_cpu_s] == 180.5 && [dict get $figures runs_without_record] == 1}

# Check that a garbled figure, an empty folder and a missing folder fail
foreach folder {garbled empty absent} {
    lassign [run bench_cost.tcl [file join $cases $folder]] status figures
    check bench_cost_rejects_$folder {$status != 0 && ![dict exists $figures total_cpu_s]}
}
