#!/usr/bin/env tclsh
# Check and cost of one channel process

set script_name process_cost
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read the arguments
set usage "usage: process_cost.tcl -log FILE -name NAME -cycles N"
set options [read_options $usage [dict create -log "" -name "" -cycles ""] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}
set name [dict get $options -name]
set cycles [dict get $options -cycles]
if {![string is double -strict $cycles] || $cycles <= 0} { fail "bad cycle count '$cycles'" }

# Find the lines that make a run worthless and read the cost
# ngspice can leave a run early with exit status 0, so the log decides.
set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|failed!|no such vector}
set labels {cpu_s {Total analysis time \(seconds\)} elapsed_s {Total elapsed time \(seconds\)} points {Transient timepoints} iterations {Total iterations}}
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set problems {}
set cost [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp $error_pattern $line]} { lappend problems [string trim $line] }
    foreach {key label} $labels {
        if {[regexp "^$label = (\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} { lappend problems "bad $key '$value'" }
            dict set cost $key $value
        }
    }
}
close $channel
foreach {key label} $labels {
    if {![dict exists $cost $key]} { lappend problems "no $key, so the run did not end" }
}
if {[llength $problems]} {
    foreach problem $problems { puts stderr "process_cost: $name: $problem" }
    fail "[llength $problems] problems in '$path'"
}

puts [format "%s_cpu_s = %.1f" $name [dict get $cost cpu_s]]
puts [format "%s_elapsed_s = %.1f" $name [dict get $cost elapsed_s]]
puts "${name}_points = [dict get $cost points]"
puts "${name}_iterations = [dict get $cost iterations]"
puts [format "%s_cycles = %.1f" $name $cycles]
puts [format "%s_cpu_s_per_cycle = %.2f" $name [expr {[dict get $cost cpu_s] / $cycles}]]
