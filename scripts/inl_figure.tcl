#!/usr/bin/env tclsh
# INL against the best-fit line

set script_name inl_figure
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Fit code = offset + slope x ratio by least squares, and take the largest distance
proc inl {points} {
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} [join $points] {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} [join $points] {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} { fail "every point at one input" }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach {x y} [join $points] {
        set worst [expr {max($worst, abs($y - $mean_y - $slope * ($x - $mean_x)))}]
    }
    return $worst
}

# Read the arguments and the codes, one "gain G ratio R code C" a line
set usage "usage: inl_figure.tcl -codes FILE ?-points N?"
set options [read_options $usage [dict create -codes "" -points 33] $argv]
set path [dict get $options -codes]
if {$path eq ""} { fail "missing -codes" }
set expected [dict get $options -points]
if {![string is integer -strict $expected] || $expected < 3} { fail "bad point count '$expected'" }
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set codes [dict create]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^gain (16|20|24) ratio (\S+) code (-?\d+)$} [string trim $line] -> gain ratio code]
        || ![string is double -strict $ratio]} {
        fail "unreadable line '$line'"
    }
    if {[dict exists $codes $gain $ratio]} { fail "gain $gain, ratio $ratio twice" }
    dict set codes $gain $ratio $code
}
close $channel
if {[dict size $codes] == 0} { fail "no codes in '$path'" }

# Give each gain's figure, then the worst with its gain
set worst -1
foreach gain [lsort -integer [dict keys $codes]] {
    set points [dict get $codes $gain]
    if {[dict size $points] != $expected} { fail "[dict size $points] points at gain $gain, $expected needed" }
    set value [inl [lmap {ratio code} $points {list $ratio $code}]]
    puts [format "inl_g%d_lsb = %.3f" $gain $value]
    if {$value > $worst} {
        set worst $value
        set worst_gain $gain
    }
}
puts [format "inl_lsb = %.3f" $worst]
puts "inl_gain = $worst_gain"
