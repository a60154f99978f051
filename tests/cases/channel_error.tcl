# Channel error cases

set cases [file join $root tests cases channel]

# Check a code 3 above the ideal 3577 and the raw offset of the first conversion
lassign [run channel_error.tcl -log [file join $cases plus3.log] -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_plus {$status == 0 && [dict get $figures error_lsb] == 3 && [dict get $figures offset_raw_lsb] == 3}

# Check a code 6 below, with a negative raw offset
lassign [run channel_error.tcl -log [file join $cases minus6.log] -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_minus {$status == 0 && [dict get $figures error_lsb] == -6 && [dict get $figures offset_raw_lsb] == -5}

# Check that the ideal code follows the half length
lassign [run channel_error.tcl -log [file join $cases plus3.log] -ratio 1.875e-3 -half 64 -gain 20] status figures
check channel_error_half {$status == 0 && [dict get $figures ideal_code] == 3583 && [dict get $figures error_lsb] == -3}

# Check that bad logs and arguments fail
foreach arguments [list \
        [list -log [file join $cases one.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases garbled.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases absent.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -ratio 1.875e-3 -half 32 -gain 18]] {
    lassign [run channel_error.tcl {*}$arguments] status figures
    check "channel_error_rejects [file tail [lindex $arguments 1]] [llength $arguments]" {$status != 0 && ![dict exists $figures error_lsb]}
}
