# Channel error cases

set cases [file join $root tests cases channel]
set spice [file join $cases spice.log]

# Check a code 3 above the ideal 3577 and the raw offset of the first conversion
# Vr = 3 V x 4/53. The shorted conversion has D = 1 and a final -1 on
# V2 = -50 mV, so D + residue/Vr = 1 + 0.7792 = 1.7792, or 21.66 uV at the input.
lassign [run channel_error.tcl -log [file join $cases plus3.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_plus {$status == 0 && [dict get $figures error_lsb] == 3 && [dict get $figures offset_raw_lsb] == 3}
check channel_error_doff_exact {abs([dict get $figures doff_exact] - 1.7792) < 1e-3 && abs([dict get $figures offset_raw_uv] - 21.658) < 0.01}
check channel_error_per_volt {abs([dict get $figures offset_raw_uv_per_v] - 7.219) < 0.01}
check channel_error_d_exact {abs([dict get $figures d_exact] - 461.4417) < 1e-3}
check channel_error_halves {[dict get $figures d_first] == 231 && [dict get $figures doff_first] == 1 && [dict get $figures ideal_d_first] == 230 && [dict get $figures ideal_doff_second] == 1}

# Check a code 7 below, with a final +1 on the shorted conversion
# D = -2 and the residue is -50 mV - Vr, so D + residue/Vr = -3.2208.
lassign [run channel_error.tcl -log [file join $cases minus7.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_minus {$status == 0 && [dict get $figures error_lsb] == -7 && [dict get $figures offset_raw_lsb] == -7}
check channel_error_final_sign {abs([dict get $figures doff_exact] + 3.2208) < 1e-3 && abs([dict get $figures offset_raw_uv] + 39.207) < 0.01}

# Check that the ideal code follows the half length
lassign [run channel_error.tcl -log [file join $cases plus3.log] -spice $spice -ratio 1.875e-3 -half 64 -gain 20] status figures
check channel_error_half {$status == 0 && [dict get $figures ideal_code] == 3583 && [dict get $figures error_lsb] == -3}

# Check that bad logs and arguments fail
foreach arguments [list \
        [list -log [file join $cases one.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases garbled.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases absent.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -spice [file join $cases spice_nozero.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -spice [file join $cases spice_garbled.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -spice [file join $cases absent.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -ratio 1.875e-3 -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -spice $spice -half 32 -gain 20] \
        [list -log [file join $cases plus3.log] -spice $spice -ratio 1.875e-3 -half 32 -gain 18]] {
    lassign [run channel_error.tcl {*}$arguments] status figures
    check "channel_error_rejects [file tail [lindex $arguments 1]] [file tail [lindex $arguments 3]] [llength $arguments]" {$status != 0 && ![dict exists $figures error_lsb]}
}
