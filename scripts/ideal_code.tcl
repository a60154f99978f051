#!/usr/bin/env tclsh
# Ideal todzero conversion

proc fail {message} {
    puts stderr "ideal_code: $message"
    exit 2
}

# Parse a decimal or a fraction into an exact numerator and denominator
proc exact {text} {
    if {[regexp {^([+-]?[0-9]+)/([0-9]+)$} $text -> numerator denominator]} {
        if {$denominator == 0} { fail "zero denominator in '$text'" }
        return [list [expr {$numerator}] [expr {$denominator}]]
    }
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> sign whole fraction exponent]} {
        fail "not a number: '$text'"
    }
    if {$whole eq "" && $fraction eq ""} { fail "not a number: '$text'" }
    set digits [string trimleft "$whole$fraction" 0]
    if {$digits eq ""} { set digits 0 }
    set scale [expr {[string length $fraction] - ($exponent eq "" ? 0 : $exponent)}]
    set numerator [expr {$sign eq "-" ? -$digits : $digits}]
    if {$scale >= 0} {
        return [list $numerator [expr {10 ** $scale}]]
    }
    return [list [expr {$numerator * 10 ** (-$scale)}] 1]
}

proc decide {value} {
    expr {$value >= 0 ? 1 : -1}
}

# Run one conversion in integer units of 1/scale of the reference
#
# Cycle 0 of each half resets integrator 1 while integrator 2 takes the
# last V1 of the previous half; the first integrator-1 decision after a
# reset and the first integrator-2 decision of a conversion are forced to
# +1. Integrator 2 takes the last V1 of the conversion in one extra cycle.
proc convert {input scale half} {
    set v1 0
    set v2 0
    set d 0
    set first2 1
    foreach reversal {0 1} {
        for {set cycle 0} {$cycle < $half} {incr cycle} {
            set sample1 $v1
            set d2 [expr {$first2 ? 1 : [decide $v2]}]
            set first2 0
            if {$cycle == 0} {
                set v1 0
            } else {
                set d1 [expr {$cycle == 1 ? 1 : [decide $v1]}]
                set v1 [expr {$v1 + $input - $d1 * $scale}]
                incr d [expr {($half - $cycle) * $d1}]
            }
            set v2 [expr {$v2 + $sample1 - $d2 * $scale}]
            incr d $d2
        }
    }
    set d2 [decide $v2]
    set v2 [expr {$v2 + $v1 - $d2 * $scale}]
    incr d $d2
    return [list $d $v2]
}

# Read the arguments
set options [dict create -ratio "" -half 64 -gain 20 -cal 1]
if {[llength $argv] % 2} { fail "usage: ideal_code.tcl -ratio R ?-half N? ?-gain 16|20|24? ?-cal 0|1?" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key'" }
    dict set options $key $value
}
if {[dict get $options -ratio] eq ""} { fail "missing -ratio" }
set half [dict get $options -half]
set gain [dict get $options -gain]
set calibrate [dict get $options -cal]
if {![string is integer -strict $half] || $half < 2} { fail "bad half length '$half'" }
if {$gain ni {16 20 24}} { fail "bad gain '$gain'" }
if {$calibrate ni {0 1}} { fail "bad calibration flag '$calibrate'" }
lassign [exact [dict get $options -ratio]] numerator denominator

# Scale the ratio by gain and the reference Vexc x 4/53
set scale [expr {4 * $denominator}]
set input [expr {$gain * 53 * $numerator}]
set norm [expr {$half * ($half - 1)}]

lassign [convert $input $scale $half] d v2
set doff 0
if {$calibrate} {
    lassign [convert 0 $scale $half] doff
}

# Form the code, K = (4/53) / (G x M x 1 LSB), 1 LSB = 5e-3 / 4096
set k [expr {(4.0 / 53.0) / ($gain * $norm * 5e-3 / 4096.0)}]
set raw [expr {2048 + round($k * ($d - $doff))}]
set code [expr {min(max($raw, 0), 4095)}]
set over [expr {$raw != $code}]

puts "d = $d"
puts "doff = $doff"
puts "norm = $norm"
puts "v2_vr = [expr {double($v2) / $scale}]"
puts "code = $code"
puts "over = $over"
