#!/usr/bin/env tclsh
# Channel error against the ideal code

set script_name channel_error
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read the arguments
set usage "usage: channel_error.tcl -log FILE -spice FILE -ratio R -half N -gain G"
set options [read_options $usage [dict create -log "" -spice "" -ratio "" -half "" -gain ""] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}
set gain [dict get $options -gain]
set half [dict get $options -half]
reference_units $gain
if {![string is integer -strict $half] || $half < 4} { fail "bad half length '$half'" }

# Read the conversions the sequencer logged
# The first conversion after wake-up is the shorted-input one that stores Doff.
set fields {number code over raw first_raw second_raw cal first_cal second_cal d_first d_second d2_final}
set pattern {^conversion (\d+) code (\d+) over ([01]) raw (-?\d+) first_raw (-?\d+) second_raw (-?\d+) cal (-?\d+) first_cal (-?\d+) second_cal (-?\d+) d_first (-?\d+) d_second (-?\d+) d2_final ([01])$}
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set conversions {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    set values [regexp -inline $pattern $line]
    if {$values eq ""} { fail "unreadable line '$line'" }
    set conversion [dict create]
    foreach field $fields value [lrange $values 1 end] { dict set conversion $field $value }
    lappend conversions $conversion
}
close $channel
if {[llength $conversions] < 2} { fail "[llength $conversions] conversions logged, 2 needed" }
lassign $conversions shorted bridge
if {[dict get $shorted number] != 1 || [dict get $bridge number] != 2} { fail "conversions out of order" }

# Read V2 after each final strobe and the excitation from the deck's log
set path [dict get $options -spice]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set readings [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(v2_zero_v|v2_bridge_v|vexc_v)\s*=\s*(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} { fail "bad reading '$line'" }
        dict set readings $name $value
    }
}
close $channel
foreach name {v2_zero_v v2_bridge_v vexc_v} {
    if {![dict exists $readings $name]} { fail "no $name in '$path'" }
}
set vexc [dict get $readings vexc_v]
if {$vexc <= 0} { fail "excitation of $vexc V" }

# Convert the same input ideally
set script [file join [file dirname [file normalize [info script]]] ideal_code.tcl]
if {[catch {exec tclsh $script -ratio [dict get $options -ratio] -half $half -gain $gain} ideal]} {
    fail "ideal code failed: $ideal"
}
set expected [dict create]
foreach line [split $ideal \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set expected $name $value }
}
foreach name {code d_first d_second doff_first doff_second d_exact doff_exact} {
    if {![dict exists $expected $name]} { fail "no $name from the ideal code" }
}

# Add what is left of V2 after the final decision, in units of Vr
# The final strobe's decision counts one more reference step, so the
# residue is V2 minus that step, and D + residue/Vr holds the input exactly.
set vr [reference_v $vexc $gain]
set norm [expr {($half - 2) * ($half - 1)}]
proc exact_d {conversion v2 vr} {
    set d [expr {[dict get $conversion d_first] + [dict get $conversion d_second]}]
    set last [expr {[dict get $conversion d2_final] ? 1 : -1}]
    expr {$d + ($v2 - $last * $vr) / $vr}
}
set d_exact [exact_d $bridge [dict get $readings v2_bridge_v] $vr]
set doff_exact [exact_d $shorted [dict get $readings v2_zero_v] $vr]

# Refer the shorted conversion to the input
set offset_uv [expr {$doff_exact * $vr / ($gain * $norm) * 1e6}]

puts "code = [dict get $bridge code]"
puts "ideal_code = [dict get $expected code]"
foreach {name conversion half_name} {d bridge first d bridge second doff shorted first doff shorted second} {
    set value [dict get [set $conversion] d_$half_name]
    puts "${name}_$half_name = $value"
    puts "ideal_${name}_$half_name = [dict get $expected ${name}_$half_name]"
}
puts [format "d_exact = %.4f" $d_exact]
puts "ideal_d_exact = [dict get $expected d_exact]"
puts [format "doff_exact = %.4f" $doff_exact]
puts "ideal_doff_exact = [dict get $expected doff_exact]"
puts [format "offset_raw_uv = %.3f" $offset_uv]
puts [format "offset_raw_uv_per_v = %.3f" [expr {$offset_uv / $vexc}]]
puts "offset_raw_lsb = [dict get $shorted raw]"
puts "error_lsb = [expr {[dict get $bridge code] - [dict get $expected code]}]"
