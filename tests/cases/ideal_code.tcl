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

# Check a conversion worked by hand: halves of 5, u = 0.5 Vr
# Cycles 2 to 4 of each half integrate with weights 3 2 1. The first half
# gives d1 = +1 -1 +1 and d2 = +1 -1 -1 +1, so 2. The second half gives
# the same d1 and d2 = +1 +1 -1 +1, so 4, and the final strobe adds +1 on
# a V2 of exactly 0. D = 7 and the residue is -1 Vr, since u x M = 6. V2
# lands on 0 twice, and taking a tie as -1 would change D.
lassign [run ideal_code.tcl -ratio 1/530 -half 5 -gain 20 -cal 0] status figures
check ideal_by_hand {[dict get $figures d] == 7 && [dict get $figures d_first] == 2 && [dict get $figures d_second] == 5 && [dict get $figures v2_vr] == -1.0}

# Check M for both half lengths
foreach {half norm} {32 930 64 3906} {
    lassign [run ideal_code.tcl -ratio 0 -half $half -gain 20] status figures
    check ideal_norm_$half {[dict get $figures norm] == $norm}
}

# Check the +75% input of the channel row in both half lengths
# K x u x M is exactly 1536 there, so the code sits off 3584 by the
# difference of the two residues in LSB, rounded.
foreach half {32 64} {
    lassign [run ideal_code.tcl -ratio 1.875e-3 -half $half -gain 20] status figures
    lassign [run ideal_code.tcl -ratio 0 -half $half -gain 20 -cal 0] status shorted
    set k [dict get $figures k]
    set expected [expr {3584 - $k * ([dict get $figures v2_vr] - [dict get $shorted v2_vr])}]
    check ideal_75_percent_$half {abs([dict get $figures code] - $expected) <= 0.5}
}

# Check that D plus the residue holds the input exactly, and the quantisation bound
foreach gain {16 20 24} {
    set worst 0
    set worst_lsb 0
    set reference [expr {$gain == 24 ? 5 : 4}]
    for {set step -40} {$step <= 40} {incr step} {
        set ratio [expr {$step * 2.5e-3 / 40.0}]
        lassign [run ideal_code.tcl -ratio $ratio -half 64 -gain $gain -cal 0] status figures
        set u [expr {$ratio * $gain * 53.0 / $reference}]
        set residue [expr {$u * [dict get $figures norm] - [dict get $figures d] - [dict get $figures v2_vr]}]
        set worst [expr {max($worst, abs($residue))}]
        set worst_lsb [expr {max($worst_lsb, abs([dict get $figures k] * [dict get $figures v2_vr]))}]
    }
    check ideal_v2_exact_$gain {$worst < 1e-9}
    check ideal_quantisation_$gain {$worst_lsb <= 1.3}
}

# Check the sign of a small input
lassign [run ideal_code.tcl -ratio 1e-4 -half 64 -gain 20] status plus
lassign [run ideal_code.tcl -ratio -1e-4 -half 64 -gain 20] status minus
check ideal_sign {[dict get $plus code] > 2048 && [dict get $minus code] < 2048}

# Check that bad arguments fail
foreach arguments {{} {-ratio} {-ratio abc} {-ratio 1e-3 -gain 18} {-ratio 1e-3 -half x} {-ratio 1/0} {-volts 1}} {
    lassign [run ideal_code.tcl {*}$arguments] status figures
    check "ideal_rejects {$arguments}" {$status != 0 && ![dict exists $figures code]}
}

# Check that an offset enters both conversions exactly
# With u = offset x G x 53 / 4 a conversion, D + V2/Vr is u x M whatever
# the decisions, so -10 uV/V at gain 20 and halves of 32 gives -2.4645.
lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20 -offset -10e-6] status figures
check ideal_offset_exact {$status == 0 && abs([dict get $figures doff_exact] + 2.4645) < 1e-9}
check ideal_offset_bridge {abs([dict get $figures d_exact] - (1.875e-3 - 10e-6) * 20 * 53 / 4.0 * 930) < 1e-9}
lassign [run ideal_code.tcl -ratio 0 -half 32 -gain 20 -offset 10e-6] status figures
check ideal_offset_sign {$status == 0 && abs([dict get $figures doff_exact] - 2.4645) < 1e-9}

# Check that a gain error scales the bridge input and not the shorted one
lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20 -gain_error 0.002] status figures
check ideal_gain_error {$status == 0 && abs([dict get $figures d_exact] - 1.875e-3 * 1.002 * 20 * 53 / 4.0 * 930) < 1e-9 && [dict get $figures doff_exact] == 0.0}

# Check that comparator offsets move decisions but not D + V2/Vr
# Offsets of 0.05 Vr change no decision at this input, 0.3 Vr do.
lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20 -comp1 0.3 -comp2 -0.3] status moved
lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20] status plain
check ideal_comparator_exact {abs([dict get $moved d_exact] - [dict get $plain d_exact]) < 1e-9}
check ideal_comparator_moves {[dict get $moved d] != [dict get $plain d] && [dict get $moved v2_vr] != [dict get $plain v2_vr]}

# Check that the offset alone moves the calibrated code by one step at most
# The input-referred offset runs to 15 uV/V each way at gain 20, halves of 32.
lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20] status base
set step [dict get $base step_lsb]
set worst 0
for {set tenth -150} {$tenth <= 150} {incr tenth 5} {
    lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20 -offset [expr {$tenth * 1e-7}]] status figures
    set steps [expr {round(([dict get $figures code] - [dict get $base code]) / $step)}]
    set worst [expr {max($worst, abs($steps))}]
}
puts "offset sweep to 15 uV/V at gain 20: at most $worst step of $step LSB"
check ideal_offset_one_step {$worst <= 1}

# Sweep offset, gain error and comparator offsets together and print the steps
set found [dict create]
foreach offset {-15e-6 -7.5e-6 0 7.5e-6 15e-6} {
    foreach gain_error {-0.002 0 0.002} {
        foreach comparator {-0.3 -0.05 0 0.05 0.3} {
            lassign [run ideal_code.tcl -ratio 1.875e-3 -half 32 -gain 20 -offset $offset -gain_error $gain_error \
                -comp1 $comparator -comp2 [expr {-$comparator}]] status figures
            set steps [expr {round(([dict get $figures code] - [dict get $base code]) / $step)}]
            dict incr found $steps
        }
    }
}
puts "steps found over offset, gain error and comparator offsets: [lsort -stride 2 -integer [dict get $found]]"
check ideal_step_sweep_ran {[tcl::mathop::+ {*}[dict values $found]] == 75}

# Check that bad offsets fail
foreach arguments {{-ratio 0 -offset abc} {-ratio 0 -gain_error 1/0} {-ratio 0 -comp1 x} {-ratio 0 -comp2}} {
    lassign [run ideal_code.tcl {*}$arguments] status figures
    check "ideal_rejects {$arguments}" {$status != 0 && ![dict exists $figures code]}
}
