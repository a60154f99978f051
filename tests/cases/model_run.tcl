# Model cases

set model_cases [file join $root tests cases model]
set model_dir [file join $root build tests model]
file mkdir $model_dir

# Write a copy of the ideal parameters with some entries changed
proc model_parameters {name changes} {
    global model_cases model_dir
    set channel [open [file join $model_cases ideal.params]]
    set text [read $channel]
    close $channel
    foreach {key value} $changes {
        if {![regsub -line "^$key .*$" $text "$key $value" text]} { append text "$key $value\n" }
    }
    set path [file join $model_dir $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc model {params ratio gain half} {
    global model_dir
    run model_run.tcl -params $params -ratio $ratio -gain $gain -half $half -dir [file join $model_dir run]
}

# Check the ideal model against the ideal code at every gain and both half lengths
set ideal [file join $model_cases ideal.params]
foreach half {32 64} {
    foreach gain {16 20 24} {
        set misses {}
        foreach ratio {-2.5e-3 -1.2e-3 0 3.1e-4 1.875e-3 2.5e-3} {
            lassign [model $ideal $ratio $gain $half] status figures
            lassign [run ideal_code.tcl -ratio $ratio -gain $gain -half $half] ideal_status expected
            if {$status != 0 || $ideal_status != 0} { lappend misses $ratio; continue }
            foreach {name reference} {code code unclamped_code code_unclamped d_first d_first d_second d_second doff_first doff_first doff_second doff_second} {
                if {[dict get $figures $name] != [dict get $expected $reference]} { lappend misses "$ratio $name" }
            }
            foreach name {d_exact doff_exact} {
                if {abs([dict get $figures $name] - [dict get $expected $name]) > 1e-5} { lappend misses "$ratio $name" }
            }
        }
        if {[llength $misses]} { puts "model_ideal_${gain}_$half misses: $misses" }
        check model_ideal_${gain}_$half {[llength $misses] == 0}
    }
}

# Check an amplifier gain error against the ideal code's
lassign [model [model_parameters gain_error {amp_gain_error_g20 0.004}] 1.875e-3 20 32] status figures
lassign [run ideal_code.tcl -ratio 1.875e-3 -gain 20 -half 32 -gain_error 0.004] ideal_status expected
check model_gain_error {$status == 0 && [dict get $figures d_first] == [dict get $expected d_first] && [dict get $figures d_second] == [dict get $expected d_second] && abs([dict get $figures d_exact] - [dict get $expected d_exact]) < 1e-5}

# Check the amplifier's memory
# The bridge conversion follows the shorted-input one with REV = 1, so its
# first sample misses the fraction k of its step from zero, the first sample
# of the second half 2k of it, from the reversed output, and each later
# sample k times what the one before missed. The sample after i others
# reaches half - 2 - i samples of integrator 2. With k = 1%, u = 159/320 and
# halves of 32, D is short by 0.4515 counts, 0.4472 of it in the first samples.
lassign [model [model_parameters memory {amp_memory_g20 0.01}] 1.875e-3 20 32] status figures
set missing 0.0
for {set i 0} {$i < 30} {incr i} { set missing [expr {$missing + 3 * 0.01 ** ($i + 1) * (30 - $i)}] }
set expected [expr {159.0 / 320 * (930 - $missing)}]
check model_memory {$status == 0 && abs([dict get $figures d_exact] - $expected) < 1e-5}

# Check each residue against the parts that offset_figure.tcl predicts
# Halves of 32, gain 20, Vexc = 3 V, Vr = 12/53 V: a slope s in both halves
# gives s x 930/Vr, a reset residue V0 in one half V0 x 31/Vr, and a
# reference deficit e in one half e x 15/Vr, since 15 of its 30 decisions
# leave one step in the samples that follow.
set reference [expr {12.0 / 53}]
foreach {name changes field expected} [list \
    slope {zero_g20_first_slope_v 1e-4 zero_g20_second_slope_v 1e-4} doff_exact [expr {1e-4 * 930 / $reference}] \
    reset {zero_g20_second_reset_v 2e-3} doff_exact [expr {2e-3 * 31 / $reference}] \
    reference {zero_g20_first_reference_v 1e-3} doff_exact [expr {1e-3 * 15 / $reference}] \
    bridge_slope {bridge_g20_first_slope_v -1e-4 bridge_g20_second_slope_v -1e-4} d_exact [expr {159.0 / 320 * 930 - 1e-4 * 930 / $reference}]] {
    lassign [model [model_parameters $name $changes] 1.875e-3 20 32] status figures
    check model_residue_$name {$status == 0 && abs([dict get $figures $field] - $expected) < 1e-5}
}

# Check that a bridge residue leaves the shorted conversion alone, and the reverse
lassign [model [model_parameters bridge_only {bridge_g20_first_slope_v 1e-4}] 0 20 32] status figures
check model_residue_mode {$status == 0 && abs([dict get $figures doff_exact]) < 1e-9 && [dict get $figures d_exact] > 0.1}

# Check that a comparator threshold moves the decisions but leaves D exact
lassign [model [model_parameters threshold {comp1_offset_v 0.05 comp2_offset_v -0.03}] 1.875e-3 20 32] status figures
check model_comparator {$status == 0 && abs([dict get $figures d_exact] - 159.0 / 320 * 930) < 1e-5}

# Check that a bad parameter file fails
foreach {name changes} {
    unknown {int1_gain 1}
    garbled {int1_leak 1e-4x}
    missing_value {int1_leak {}}
} {
    lassign [model [model_parameters $name $changes] 1.875e-3 20 32] status figures
    check model_params_$name {$status != 0 && ![dict exists $figures code]}
}
foreach {name file} {missing_entry missing_entry.params duplicate duplicate.params no_file absent.params} {
    lassign [model [file join $model_cases $file] 1.875e-3 20 32] status figures
    check model_params_$name {$status != 0 && ![dict exists $figures code]}
}

# Check that residues of another gain do not stand in for the run's
lassign [model $ideal 1.875e-3 20 32] status figures
set channel [open $ideal]
set text [regsub -all -line {^(bridge|zero)_g20_.*$} [read $channel] ""]
close $channel
set path [file join $model_dir no_g20.params]
set channel [open $path w]
puts $channel $text
close $channel
lassign [model $path 1.875e-3 20 32] status figures
check model_params_other_gain {$status != 0}
lassign [model $path 1.875e-3 16 32] status figures
check model_params_own_gain {$status == 0 && [dict exists $figures code]}

# Check the arguments
lassign [run model_run.tcl -params $ideal -ratio 1.875e-3 -gain 22 -half 32] status figures
check model_bad_gain {$status != 0}
lassign [run model_run.tcl -params $ideal -gain 20 -half 32] status figures
check model_no_ratio {$status != 0}
