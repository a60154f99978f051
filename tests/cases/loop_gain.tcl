# Loop gain cases

# Write the log of the loop gain bench for integrators with known steps
# The bench reads V1, V2 and the amplifier output at the end of each phase 2
# and the decisions of the phase 1 that follows, at cycles 8 to 24, with
# resets in cycles 8 and 16 and integrator 2 idle in cycle 16.
proc loop_log {path parameters {vexc 3.0} {ratio 1.875e-3}} {
    set reference [expr {$vexc * 4 / 53.0}]
    set file [open $path w]
    foreach input [list $ratio 0] {
        set amp [expr {20 * $input * $vexc}]
        set v1 0.0
        set v2 0.0
        for {set cycle 8} {$cycle <= 24} {incr cycle} {
            set p [lindex $parameters [expr {$cycle >= 16}]]
            set d1 [expr {$cycle == 9 || $cycle == 17 ? 1 : ($v1 >= 0 ? 1 : -1)}]
            set d2 [expr {$cycle == 9 ? 1 : ($v2 >= 0 ? 1 : -1)}]
            set sample [expr {$cycle == 17 ? [dict get $p first] * $amp : $amp}]
            puts $file "loop $input cycle $cycle v1 $v1 v2 $v2 amp $sample exc $vexc d1 $d1 d2 $d2 d2_held $d2 bridge [expr {$input * $vexc}]"
            if {$cycle == 8} {
                set v1 0.0
                set v2 0.0
            } elseif {$cycle == 16} {
                set v1 0.0
            } else {
                set v2 [expr {$v2 + [dict get $p b] * $v1 - [dict get $p beta2] * $d2 * $reference}]
                set v1 [expr {$v1 + [dict get $p a] * $sample - [dict get $p beta] * $d1 * $reference}]
            }
        }
    }
    close $file
}

set ideal [dict create a 1.0 beta 1.0 b 1.0 beta2 1.0 first 1.0]
set folder [file join $root build tests]
file mkdir $folder

# Check that ideal integrators give no gain error
set path [file join $folder loop_ideal.log]
loop_log $path [list $ideal $ideal]
lassign [run loop_gain.tcl -log $path] status figures
check loop_ideal {$status == 0 && abs([dict get $figures gain_error_pct]) < 1e-3
    && abs([dict get $figures bench_gain_error_pct]) < 1e-3 && abs([dict get $figures ratio_error_h1_pct]) < 1e-3}

# Check that a ratio error of 0.1% in both halves is found and carried through
set ratio [dict replace $ideal a 1.001]
set path [file join $folder loop_ratio.log]
loop_log $path [list $ratio $ratio]
lassign [run loop_gain.tcl -log $path] status figures
check loop_ratio {$status == 0 && abs([dict get $figures ratio_error_h1_pct] - 0.1) < 1e-3
    && abs([dict get $figures ratio_error_h2_pct] - 0.1) < 1e-3 && abs([dict get $figures gain_error_pct] - 0.1) < 1e-3}

# Check that a scale of integrator 1 in one half and a low first sample are found
set first [dict replace $ideal a 0.98 beta 0.98]
set second [dict replace $ideal first 0.988]
set path [file join $folder loop_scale.log]
loop_log $path [list $first $second]
lassign [run loop_gain.tcl -log $path] status figures
check loop_scale {$status == 0 && abs([dict get $figures int1_scale_h1_pct] + 2) < 1e-3
    && abs([dict get $figures int1_scale_h2_pct]) < 1e-3 && abs([dict get $figures first_sample_pct] + 1.2) < 1e-3
    && abs([dict get $figures ratio_error_h1_pct]) < 1e-3}

# Check that a log without the balanced conversion fails
set path [file join $folder loop_half.log]
loop_log $path [list $ideal $ideal]
set file [open $path]
set lines [lsearch -all -inline -not [split [read $file] \n] "loop 0 *"]
close $file
set file [open $path w]
puts $file [join $lines \n]
close $file
lassign [run loop_gain.tcl -log $path] status figures
check loop_rejects_one_conversion {$status != 0 && ![dict exists $figures gain_error_pct]}
