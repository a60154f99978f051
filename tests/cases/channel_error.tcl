# Channel error cases

set cases [file join $root tests cases channel]
proc channel_case {zero bridge args} {
    global cases
    run channel_error.tcl -zero [file join $cases $zero] -bridge [file join $cases $bridge] {*}$args
}

# Check a code 3 above the ideal 3577 and the raw offset of the shorted process
# Vr = 3 V x 4/53. The shorted conversion has D = 1 and a final -1 on
# V2 = -50 mV, so D + residue/Vr = 1 + 0.7792 = 1.7792, or 21.66 uV at the input.
lassign [channel_case zero_plus bridge_plus3 -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_plus {$status == 0 && [dict get $figures error_lsb] == 3 && [dict get $figures offset_raw_lsb] == 3}
check channel_error_doff_exact {abs([dict get $figures doff_exact] - 1.7792) < 1e-3 && abs([dict get $figures offset_raw_uv] - 21.658) < 0.01}
check channel_error_per_volt {abs([dict get $figures offset_raw_uv_per_v] - 7.219) < 0.01}
check channel_error_d_exact {abs([dict get $figures d_exact] - 461.4417) < 1e-3}
check channel_error_halves {[dict get $figures d_first] == 231 && [dict get $figures doff_first] == 1 && [dict get $figures doff_second] == 0 && [dict get $figures ideal_d_first] == 230 && [dict get $figures ideal_doff_second] == 1}
check channel_error_supply {abs([dict get $figures idd_ua] - 24.5) < 1e-3}

# Check a code 7 below, with a final +1 on the shorted conversion
# Doff = -2 and the residue is -50 mV - Vr, so D + residue/Vr = -3.2208.
lassign [channel_case zero_minus bridge_minus7 -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_minus {$status == 0 && [dict get $figures error_lsb] == -7 && [dict get $figures offset_raw_lsb] == -7}
check channel_error_final_sign {abs([dict get $figures doff_exact] + 3.2208) < 1e-3 && abs([dict get $figures offset_raw_uv] + 39.207) < 0.01}

# Check the clamp, unequal halves and an unknown stub in the bridge process
# D - Doff = 700 gives 2048 + 2327 before the clamp.
lassign [channel_case zero_plus bridge_over -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_clamp {$status == 0 && [dict get $figures code] == 4095 && [dict get $figures code_unclamped] == 4375}
check channel_error_bridge_halves {[dict get $figures d_first] == 350 && [dict get $figures d_second] == 351}

# Check a sequential run, whose one folder holds both conversions
lassign [channel_case whole whole -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_whole {$status == 0 && [dict get $figures error_lsb] == 3 && abs([dict get $figures doff_exact] - 1.7792) < 1e-3 && abs([dict get $figures d_exact] - 461.4417) < 1e-3}

# Check that K follows the half length
# At halves of 64 K is 0.791, so the logged raw offset of 3 no longer matches.
lassign [channel_case zero_plus bridge_plus3 -ratio 1.875e-3 -half 64 -gain 20] status figures
check channel_error_half {$status != 0 && ![dict exists $figures error_lsb]}

# Check that bad processes and arguments fail
# zero_badraw logs a raw offset of 4 where the sequencer's K gives 3.
foreach arguments [list \
        [list zero_plus bridge_one -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_plus bridge_garbled -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_plus bridge_unknown -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_plus bridge_noidd -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_plus absent -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_garbled bridge_plus3 -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_badraw bridge_plus3 -ratio 1.875e-3 -half 32 -gain 20] \
        [list absent bridge_plus3 -ratio 1.875e-3 -half 32 -gain 20] \
        [list zero_plus bridge_plus3 -half 32 -gain 20] \
        [list zero_plus bridge_plus3 -ratio 1.875e-3 -half 32 -gain 18]] {
    lassign [channel_case {*}$arguments] status figures
    check "channel_error_rejects [lrange $arguments 0 1] [llength $arguments]" {$status != 0 && ![dict exists $figures error_lsb]}
}
lassign [run channel_error.tcl -zero [file join $cases zero_plus] -ratio 1.875e-3 -half 32 -gain 20] status figures
check channel_error_rejects_no_bridge {$status != 0 && ![dict exists $figures error_lsb]}
