#!/usr/bin/env tclsh
# Offset after cancellation

proc fail {message} {
    puts stderr "offset_figure: $message"
    exit 2
}

set usage "usage: offset_figure.tcl -first V -last V -gain G -integrations N"
set options [dict create -first "" -last "" -gain "" -integrations ""]
if {[llength $argv] % 2} { fail $usage }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key'" }
    dict set options $key $value
}
dict for {key value} $options {
    if {![string is double -strict $value]} { fail "bad or missing $key '$value'" }
}
set gain [dict get $options -gain]
set count [dict get $options -integrations]
if {$gain <= 0 || $count < 1 || $count != int($count)} { fail "bad gain or integration count" }

# Sum the two halves as integrator 2 would, per integration and per unit gain
# V1 just before the reversal reset plus V1 at the end holds every
# integration of both halves with a1 = Cs1/Ci1 = 1, so the sum divided
# by the integrations that really took place is the input offset.
set sum [expr {[dict get $options -first] + [dict get $options -last]}]
puts [format "offset_uv = %.4f" [expr {$sum / ($count * $gain) * 1e6}]]
