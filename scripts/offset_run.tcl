#!/usr/bin/env tclsh
# Offset bench run

set script_name offset_run
source [file join [file dirname [file normalize [info script]]] common.tcl]

set usage "usage: offset_run.tcl -deck FILE -header FILE -netlist FILE -dir DIR"
set options [read_options $usage [dict create -deck "" -header "" -netlist "" -dir ""] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "no $key given" }
}
foreach key {-deck -header -netlist} {
    if {![file readable [dict get $options $key]]} { fail "cannot read [dict get $options $key]" }
}
set folder [dict get $options -dir]
if {![file isdirectory $folder]} { fail "no folder '$folder'" }

# Put the corner's header and the cells ahead of the deck
# ngspice does not expand $ROOT, so the deck's own includes get the project path here.
set channel [open [dict get $options -deck]]
set lines [split [read $channel] \n]
close $channel
set body [string map [list {$ROOT} [pwd]] [join [lrange $lines 1 end] \n]]
set deck [file join $folder offset.sp]
set channel [open $deck w]
puts $channel [lindex $lines 0]
puts $channel ".include \"[file normalize [dict get $options -header]]\""
puts $channel ".include \"[file normalize [dict get $options -netlist]]\""
puts -nonewline $channel $body
close $channel

# Run the deck
puts "offset_run: ngspice on $deck"
set log [file join $folder run.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    fail "ngspice stopped: $message; see $log"
}

# Refuse a log that holds a failure or lacks the end of the run
set channel [open $log]
set text [read $channel]
close $channel
foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {(?m)^.*\s+failed!?\s*$}} {
    if {[regexp $pattern $text found]} { fail "ngspice log holds '[string trim $found]'; see $log" }
}
foreach {name label} {offset_cpu_s {Total analysis time \(seconds\)} offset_elapsed_s {Total elapsed time \(seconds\)} offset_points {Transient timepoints}} {
    if {![regexp "(?m)^$label = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        fail "no '$label' in $log, so the run did not end"
    }
    puts "$name = $value"
}
