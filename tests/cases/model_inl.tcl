# INL cases

set inl_dir [file join $root build tests inl]
file mkdir $inl_dir

# Write codes of 33 points at each gain, code = 2048 + slope x step + bow x step^2
proc inl_codes {name shapes} {
    global inl_dir
    set path [file join $inl_dir $name.codes]
    set channel [open $path w]
    foreach {gain slope bow} $shapes {
        for {set step -16} {$step <= 16} {incr step} {
            set ratio [format %.6g [expr {$step * 2.5e-3 / 16}]]
            puts $channel "gain $gain ratio $ratio code [expr {2048 + $slope * $step + $bow * $step * $step}]"
        }
    }
    close $channel
    return $path
}

# Check a straight line and a known bow
# A bow b x step^2 over steps -16 to 16 has its mean at b x 2992/33 and lies
# b x (256 - 2992/33) = 165.333 b from the best-fit line at both ends.
lassign [run inl_figure.tcl -codes [inl_codes line {20 128 0}]] status figures
check inl_line {$status == 0 && [dict get $figures inl_lsb] == 0.0}
lassign [run inl_figure.tcl -codes [inl_codes bow {20 100 1}]] status figures
check inl_bow {$status == 0 && abs([dict get $figures inl_lsb] - 165.333) < 0.001}
lassign [run inl_figure.tcl -codes [inl_codes negative_bow {16 -100 -2}]] status figures
check inl_negative_bow {$status == 0 && abs([dict get $figures inl_g16_lsb] - 330.667) < 0.001}

# Check that the worst gain is picked whichever comes first
lassign [run inl_figure.tcl -codes [inl_codes worst_last {16 100 2 24 100 3}]] status figures
check inl_worst_last {$status == 0 && [dict get $figures inl_gain] == 24 && abs([dict get $figures inl_lsb] - 496.0) < 0.001}
lassign [run inl_figure.tcl -codes [inl_codes worst_first {16 100 3 24 100 2}]] status figures
check inl_worst_first {$status == 0 && [dict get $figures inl_gain] == 16 && abs([dict get $figures inl_g24_lsb] - 330.667) < 0.001}

# Check that a missing point, a garbled line or a missing file fails
set path [inl_codes short {20 128 0}]
set channel [open $path]
set lines [lrange [split [string trim [read $channel]] \n] 1 end]
close $channel
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
lassign [run inl_figure.tcl -codes $path] status figures
check inl_missing_point {$status != 0 && ![dict exists $figures inl_lsb]}
set path [file join $inl_dir garbled.codes]
set channel [open $path w]
puts $channel "gain 20 ratio 0 code 2048.5"
close $channel
lassign [run inl_figure.tcl -codes $path] status figures
check inl_garbled {$status != 0 && ![dict exists $figures inl_lsb]}
lassign [run inl_figure.tcl -codes [file join $inl_dir absent.codes]] status figures
check inl_no_file {$status != 0}

# Check the model's INL and V2 peak at gain 24 with ideal parameters
# The ideal modulator's 33 rounded codes stay within 1.32 LSB of their line at
# gain 24, and V2 peaks at 2.9 Vr there.
lassign [run model_inl.tcl -params [file join $root tests cases model ideal.params] -gains 24 -dir [file join $inl_dir model]] status figures
check model_inl_ideal {$status == 0 && [dict get $figures inl_g24_lsb] > 1.0 && [dict get $figures inl_g24_lsb] < 1.35 && abs([dict get $figures v2_peak_vr] - 2.88) < 0.05}

# Check that a garbled or missing parameter file fails
lassign [run model_inl.tcl -params [file join $root tests cases model duplicate.params] -gains 24 -dir [file join $inl_dir model]] status figures
check model_inl_garbled_params {$status != 0 && ![dict exists $figures inl_lsb]}
lassign [run model_inl.tcl -params [file join $root tests cases model absent.params] -gains 24 -dir [file join $inl_dir model]] status figures
check model_inl_no_params {$status != 0 && ![dict exists $figures inl_lsb]}
