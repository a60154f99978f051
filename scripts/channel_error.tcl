#!/usr/bin/env tclsh
# Channel error against the ideal code

set script_name channel_error
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here conversion.tcl]

# Read the arguments
set usage "usage: channel_error.tcl -zero DIR -bridge DIR -ratio R -half N -gain G"
set options [read_options $usage [dict create -zero "" -bridge "" -ratio "" -half "" -gain ""] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}
set gain [dict get $options -gain]
set half [dict get $options -half]
reference_units $gain
if {![string is integer -strict $half] || $half < 4} { fail "bad half length '$half'" }

# Read the shorted-input and the bridge process
set shorted [read_process [dict get $options -zero] zero $gain]
set bridge [read_process [dict get $options -bridge] bridge $gain]

# Form the codes as the sequencer does
# The shorted-input process logs its own raw offset, which checks the
# factor and the rounding here against the sequencer's.
set k [k_scaled $gain $half]
set offset_raw [scaled [expr {[dict get $shorted d_first] + [dict get $shorted d_second]}] $k]
if {$offset_raw != [dict get $shorted raw]} {
    fail "raw offset $offset_raw against [dict get $shorted raw] from the sequencer"
}
lassign [calibrated_code [dict get $bridge d_first] [dict get $bridge d_second] \
    [dict get $shorted d_first] [dict get $shorted d_second] $k] code unclamped

# Convert the same input ideally
set script [file join $here ideal_code.tcl]
if {[catch {exec tclsh $script -ratio [dict get $options -ratio] -half $half -gain $gain} ideal]} {
    fail "ideal code failed: $ideal"
}
set expected [figures_of $ideal]
foreach name {code d_first d_second doff_first doff_second d_exact doff_exact} {
    if {![dict exists $expected $name]} { fail "no $name from the ideal code" }
}

# Refer the shorted conversion to the input
set norm [expr {($half - 2) * ($half - 1)}]
set vexc [dict get $shorted vexc]
set offset_uv [expr {[dict get $shorted exact] * [reference_v $vexc $gain] / ($gain * $norm) * 1e6}]

puts "code = $code"
puts "code_unclamped = $unclamped"
puts "ideal_code = [dict get $expected code]"
foreach {name conversion half_name} {d bridge first d bridge second doff shorted first doff shorted second} {
    puts "${name}_$half_name = [dict get [set $conversion] d_$half_name]"
    puts "ideal_${name}_$half_name = [dict get $expected ${name}_$half_name]"
}
puts [format "d_exact = %.4f" [dict get $bridge exact]]
puts "ideal_d_exact = [dict get $expected d_exact]"
puts [format "doff_exact = %.4f" [dict get $shorted exact]]
puts "ideal_doff_exact = [dict get $expected doff_exact]"
puts [format "offset_raw_uv = %.3f" $offset_uv]
puts [format "offset_raw_uv_per_v = %.3f" [expr {$offset_uv / $vexc}]]
puts "offset_raw_lsb = $offset_raw"
puts [format "idd_ua = %.3f" [dict get $bridge idd_ua]]
puts "error_lsb = [expr {$code - [dict get $expected code]}]"
