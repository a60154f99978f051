#!/usr/bin/env tclsh
# Ideal todzero conversion

set script_name ideal_code
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# Work with exact fractions
proc gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

proc fraction {numerator denominator} {
    if {$denominator < 0} { lassign [list [expr {-$numerator}] [expr {-$denominator}]] numerator denominator }
    set divisor [gcd $numerator $denominator]
    if {$divisor == 0} { return [list 0 1] }
    list [expr {$numerator / $divisor}] [expr {$denominator / $divisor}]
}

proc add {a b} {
    lassign $a an ad
    lassign $b bn bd
    fraction [expr {$an * $bd + $bn * $ad}] [expr {$ad * $bd}]
}

proc multiply {a b} {
    lassign $a an ad
    lassign $b bn bd
    fraction [expr {$an * $bn}] [expr {$ad * $bd}]
}

# Decide as a comparator does, a tie counting as +1
# The threshold is the comparator's offset in the same units.
proc decide {value {threshold 0}} {
    expr {$value - $threshold >= 0 ? 1 : -1}
}

# Run one conversion in integer units of 1/scale of the reference
#
# Each half is a reset cycle, half - 2 integrations of integrator 1 and a
# tail cycle in which integrator 2 alone takes the last V1. Integrator 2
# is reset in the first reset cycle and holds in the second. The first
# decision after each reset is forced to +1, for integrator 2 in the first
# half only. Comparator 2's decision on the final V2 closes the sum.
proc convert {input scale half {threshold1 0} {threshold2 0}} {
    set v1 0
    set v2 0
    set total 0
    set parts {}
    foreach second {0 1} {
        set part 0

        # reset cycle
        set v1 0
        if {!$second} { set v2 0 }

        # integrations
        for {set cycle 2} {$cycle < $half} {incr cycle} {
            set d1 [expr {$cycle == 2 ? 1 : [decide $v1 $threshold1]}]
            set d2 [expr {$cycle == 2 && !$second ? 1 : [decide $v2 $threshold2]}]
            set v2 [expr {$v2 + $v1 - $d2 * $scale}]
            set v1 [expr {$v1 + $input - $d1 * $scale}]
            incr part [expr {($half - $cycle) * $d1 + $d2}]
        }

        # tail cycle
        set d2 [decide $v2 $threshold2]
        set v2 [expr {$v2 + $v1 - $d2 * $scale}]
        incr part $d2
        lappend parts $part
    }

    # final strobe
    set d2 [decide $v2 $threshold2]
    lset parts end [expr {[lindex $parts end] + $d2}]
    set residue [expr {$v2 - $d2 * $scale}]
    set total [expr {[lindex $parts 0] + [lindex $parts 1]}]
    return [list $total $residue {*}$parts]
}

# Read the arguments
# The offset is input-referred (V/V of the excitation) and enters both
# conversions. The gain error scales the bridge input alone. Comparator
# offsets are in units of the reference Vr.
set usage "usage: ideal_code.tcl -ratio R ?-half N? ?-gain 16|20|24? ?-cal 0|1? ?-offset R? ?-gain_error E? ?-comp1 C? ?-comp2 C?"
set options [read_options $usage [dict create -ratio "" -half 64 -gain 20 -cal 1 -offset 0 -gain_error 0 -comp1 0 -comp2 0] $argv]
if {[dict get $options -ratio] eq ""} { fail "missing -ratio" }
set half [dict get $options -half]
set gain [dict get $options -gain]
set calibrate [dict get $options -cal]
if {![string is integer -strict $half] || $half < 4} { fail "bad half length '$half'" }
if {$calibrate ni {0 1}} { fail "bad calibration flag '$calibrate'" }
set ratio [exact [dict get $options -ratio]]
set offset [exact [dict get $options -offset]]
set gain_error [exact [dict get $options -gain_error]]
set comparator1 [exact [dict get $options -comp1]]
set comparator2 [exact [dict get $options -comp2]]

# Scale an input ratio by gain and the reference Vexc x Cref/53
# Every quantity is an integer count of 1/scale of Vr.
set reference [reference_units $gain]
set norm [expr {($half - 2) * ($half - 1)}]

proc run_conversion {ratio} {
    global reference gain half comparator1 comparator2
    lassign $ratio numerator denominator
    lassign $comparator1 c1n c1d
    lassign $comparator2 c2n c2d
    set scale [expr {$reference * $denominator * $c1d * $c2d}]
    set input [expr {$gain * 53 * $numerator * $c1d * $c2d}]
    set threshold1 [expr {$c1n * $reference * $denominator * $c2d}]
    set threshold2 [expr {$c2n * $reference * $denominator * $c1d}]
    lassign [convert $input $scale $half $threshold1 $threshold2] d residue first second
    list $d [expr {double($residue) / $scale}] $first $second
}

# Convert, and convert a shorted input for the calibration
set bridge [add [multiply $ratio [add {1 1} $gain_error]] $offset]
lassign [run_conversion $bridge] d v2_vr first second
set doff 0
set doff_first 0
set doff_second 0
set v2_zero_vr 0.0
if {$calibrate} {
    lassign [run_conversion $offset] doff v2_zero_vr doff_first doff_second
}

# Form the code, K = (Cref/53) / (G x M x 1 LSB), 1 LSB = 5e-3 / 4096
set k [expr {($reference / 53.0) / ($gain * $norm * 5e-3 / 4096.0)}]
set unclamped [expr {2048 + round($k * ($d - $doff))}]
set code [expr {min(max($unclamped, 0), 4095)}]
set over [expr {$unclamped != $code}]

puts "d = $d"
puts "d_first = $first"
puts "d_second = $second"
puts "doff = $doff"
puts "doff_first = $doff_first"
puts "doff_second = $doff_second"
puts "d_exact = [expr {$d + $v2_vr}]"
puts "doff_exact = [expr {$doff + $v2_zero_vr}]"
puts "norm = $norm"
puts "k = $k"
puts "step_lsb = [expr {2 * $k}]"
puts "v2_vr = $v2_vr"
puts "v2_zero_vr = $v2_zero_vr"
puts "code_unclamped = $unclamped"
puts "code = $code"
puts "over = $over"
