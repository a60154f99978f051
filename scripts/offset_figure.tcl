#!/usr/bin/env tclsh
# Offset after cancellation

proc fail {message} {
    puts stderr "offset_figure: $message"
    exit 2
}

# Sum the two halves as integrator 2 would, per integration and per unit gain
# V1 at the end of each half's last integration holds every integration of
# that half with a1 = Cs1/Ci1 = 1, so the sum divided by the integrations
# that really took place is the input offset.
proc figure {first last gain count} {
    expr {($first + $last) / ($count * $gain) * 1e6}
}

set usage "usage: offset_figure.tcl (-first V -last V | -log FILE) -gain G -integrations N"
set options [dict create -first "" -last "" -log "" -gain "" -integrations ""]
if {[llength $argv] % 2} { fail $usage }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key'" }
    dict set options $key $value
}
set gain [dict get $options -gain]
set count [dict get $options -integrations]
foreach {key value} [list -gain $gain -integrations $count] {
    if {![string is double -strict $value]} { fail "bad or missing $key '$value'" }
}
if {$gain <= 0 || $count < 1 || $count != int($count)} { fail "bad gain or integration count" }

# Take the two readings from the arguments
if {[dict get $options -log] eq ""} {
    foreach key {-first -last} {
        if {![string is double -strict [dict get $options $key]]} { fail "bad or missing $key '[dict get $options $key]'" }
    }
    puts [format "offset_uv = %.4f" [figure [dict get $options -first] [dict get $options -last] $gain $count]]
    exit 0
}

# Or take both modes from a bench log
if {[dict get $options -first] ne "" || [dict get $options -last] ne ""} { fail $usage }
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set readings [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(v1_(?:first|last)_(?:bridge|zero))\s*=\s*(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} { fail "bad reading '$line'" }
        dict set readings $name $value
    }
}
close $channel
foreach {mode name} {bridge offset_uv zero offset_zero_uv} {
    foreach part {first last} {
        if {![dict exists $readings v1_${part}_$mode]} { fail "no v1_${part}_$mode in '$path'" }
    }
    set value [figure [dict get $readings v1_first_$mode] [dict get $readings v1_last_$mode] $gain $count]
    puts [format "%s = %.4f" $name $value]
}
