# Ideal code cases

# Check a zero input against its own calibration
lassign [run ideal_code.tcl -ratio 0 -half 64 -gain 20] status figures
check ideal_zero {$status == 0 && [dict get $figures code] == 2048}

# Check plus and minus full scale at each gain
foreach gain {16 20 24} {
    lassign [run ideal_code.tcl -ratio 2.5e-3 -half 64 -gain $gain] status plus
    lassign [run ideal_code.tcl -ratio -2.5e-3 -half 64 -gain $gain] status minus
    check ideal_full_scale_$gain {[dict get $plus code] >= 4092 && [dict get $minus code] <= 3}
}

# Check that an input beyond full scale clamps and flags
lassign [run ideal_code.tcl -ratio 3e-3 -half 64 -gain 20] status figures
check ideal_over_range {[dict get $figures code] == 4095 && [dict get $figures over] == 1}

# Check a conversion worked by hand: halves of 4, u = 0.5
# Each half gives d1 = +1 -1 +1 with weights 3 2 1, so 2 a half. The
# comparator-2 decisions sum to 0 in each half, and the extra cycle adds
# +1, so D = 5 with a final V2 of 1.0 Vr (D + V2 = u x 12). V2 lands on
# 0 twice, and taking 0 as -1 there would change D.
lassign [run ideal_code.tcl -ratio 1/530 -half 4 -gain 20 -cal 0] status figures
check ideal_by_hand {[dict get $figures d] == 5 && [dict get $figures v2_vr] == 1.0}

# Check the +75% input of the channel row in both half lengths
foreach half {32 64} {
    lassign [run ideal_code.tcl -ratio 1.875e-3 -half $half -gain 20] status figures
    set error [expr {[dict get $figures code] - 3584}]
    check ideal_75_percent_$half {abs($error) <= 3}
}

# Check the V2 bound over many inputs and both halves
set worst 0
for {set step -40} {$step <= 40} {incr step} {
    set ratio [expr {$step * 2.5e-3 / 40.0}]
    lassign [run ideal_code.tcl -ratio $ratio -half 64 -gain 20 -cal 0] status figures
    set u [expr {$ratio * 20 * 53 / 4.0}]
    set residue [expr {$u * [dict get $figures norm] - [dict get $figures d] - [dict get $figures v2_vr]}]
    set worst [expr {max($worst, abs($residue))}]
}
check ideal_v2_bound {$worst < 1e-9}

# Check the sign of a small input
lassign [run ideal_code.tcl -ratio 1e-4 -half 64 -gain 20] status plus
lassign [run ideal_code.tcl -ratio -1e-4 -half 64 -gain 20] status minus
check ideal_sign {[dict get $plus code] > 2048 && [dict get $minus code] < 2048}

# Check that bad arguments fail
foreach arguments {{} {-ratio} {-ratio abc} {-ratio 1e-3 -gain 18} {-ratio 1e-3 -half x} {-ratio 1/0} {-volts 1}} {
    lassign [run ideal_code.tcl {*}$arguments] status figures
    check "ideal_rejects {$arguments}" {$status != 0 && ![dict exists $figures code]}
}
