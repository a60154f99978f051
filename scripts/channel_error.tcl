#!/usr/bin/env tclsh
# Channel error against the ideal code

proc fail {message} {
    puts stderr "channel_error: $message"
    exit 2
}

# Read the arguments
set usage "usage: channel_error.tcl -log FILE -ratio R -half N -gain G"
set options [dict create -log "" -ratio "" -half "" -gain ""]
if {[llength $argv] % 2} { fail $usage }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key'" }
    dict set options $key $value
}
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}

# Read the conversions the sequencer logged
# The first conversion after wake-up is the shorted-input one that stores Doff.
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set conversions {}
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^conversion (\d+) code (\d+) over ([01]) raw (-?\d+) first_raw (-?\d+) second_raw (-?\d+) cal (-?\d+) first_cal (-?\d+) second_cal (-?\d+)$} \
            $line -> number code over raw first_raw second_raw cal first_cal second_cal]} {
        fail "unreadable line '$line'"
    }
    lappend conversions [dict create number $number code $code raw $raw]
}
close $channel
if {[llength $conversions] < 2} { fail "[llength $conversions] conversions logged, 2 needed" }
lassign $conversions shorted bridge
if {[dict get $shorted number] != 1 || [dict get $bridge number] != 2} { fail "conversions out of order" }

# Convert the same input ideally
set script [file join [file dirname [file normalize [info script]]] ideal_code.tcl]
if {[catch {exec tclsh $script -ratio [dict get $options -ratio] -half [dict get $options -half] -gain [dict get $options -gain]} ideal]} {
    fail "ideal code failed: $ideal"
}
if {![regexp -line {^code = (\d+)$} $ideal -> ideal_code]} { fail "no ideal code" }

puts "code = [dict get $bridge code]"
puts "ideal_code = $ideal_code"
puts "offset_raw_lsb = [dict get $shorted raw]"
puts "error_lsb = [expr {[dict get $bridge code] - $ideal_code}]"
