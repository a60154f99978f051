# Model agreement cases

set cases [file join $root tests cases agreement]
set stub [file join $cases model_stub.tcl]

# Run the agreement on a copy of the processes, since it writes the model's folders
proc agreement {params args} {
    global root cases stub
    set copy [file join $root build tests agreement]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy $cases $copy
    run channel_agreement.tcl -dir $copy -params [file join $cases $params] -half 32 -gain 20 -model $stub {*}$args
}
set inputs {positive 1.875e-3 negative -1.19e-3}

# Check model codes 3 and 4 below the transistors' 3580 and 1071
# Transistors: Doff = 1, D = 462 and -293. Model: Doff = 1, D = 461 and -294.
lassign [agreement below.params -inputs $inputs] status figures
check agreement_below {$status == 0 && [dict get $figures difference_lsb] == -4 && [dict get $figures positive_difference_lsb] == -3}
check agreement_codes {[dict get $figures positive_code] == 3580 && [dict get $figures model_positive_code] == 3577 && [dict get $figures negative_code] == 1071}
check agreement_doff {[dict get $figures model_doff_first] == 0 && [dict get $figures model_doff_second] == 1 && ![dict exists $figures doff_first]}
check agreement_d {[dict get $figures negative_d_second] == -145 && [dict get $figures model_negative_d_second] == -146 && abs([dict get $figures negative_d_exact] + 292.4417) < 1e-3}

# Check that the largest difference wins in the other order, with its sign
lassign [agreement above.params -inputs $inputs] status figures
check agreement_above {$status == 0 && [dict get $figures difference_lsb] == 7 && [dict get $figures negative_difference_lsb] == -4}

# Check that a bad model run or a missing process fails
foreach {label params arguments} [list \
        wrong_code wrong_code.params [list -inputs $inputs] \
        moving_doff moving_doff.params [list -inputs $inputs] \
        missing missing.params [list -inputs $inputs] \
        stops stops.params [list -inputs $inputs] \
        no_process below.params [list -inputs {positive 1.875e-3 absent -1.19e-3}] \
        odd_inputs below.params [list -inputs {positive 1.875e-3 negative}] \
        no_inputs below.params {}] {
    lassign [agreement $params {*}$arguments] status figures
    check "agreement_rejects $label" {$status != 0 && ![dict exists $figures difference_lsb]}
}
