#!/usr/bin/env tclsh
# Loop gain of the integrators

set script_name loop_gain
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc rms {rows values result} {
    set sum 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach x $row p $result { set model [expr {$model + $x * $p}] }
        set sum [expr {$sum + ($value - $model) ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

# Convert as the channel does, with the fitted step of each integrator
# Each half has its own parameters, because the integrators reverse between
# them: a and beta scale the input and reference steps of V1, b and beta2
# those of V2, and first scales the first input sample of the second half.
proc convert {input half parameters} {
    set v1 0.0
    set v2 0.0
    set d 0
    foreach second {0 1} {
        set p [lindex $parameters $second]
        set v1 0.0
        if {!$second} { set v2 0.0 }
        for {set cycle 2} {$cycle <= $half} {incr cycle} {
            set d2 [expr {$cycle == 2 && !$second ? 1 : ($v2 >= 0 ? 1 : -1)}]
            set v2 [expr {$v2 + [dict get $p b] * $v1 - [dict get $p beta2] * $d2}]
            incr d $d2
            if {$cycle < $half} {
                set d1 [expr {$cycle == 2 ? 1 : ($v1 >= 0 ? 1 : -1)}]
                set step [expr {$cycle == 2 && $second ? [dict get $p first] : 1.0}]
                set v1 [expr {$v1 + [dict get $p a] * $step * $input - [dict get $p beta] * $d1}]
                incr d [expr {($half - $cycle) * $d1}]
            }
        }
    }
    set d2 [expr {$v2 >= 0 ? 1 : -1}]
    expr {$d + $d2 + $v2 - $d2}
}

proc gain_error_pct {input half parameters} {
    set norm [expr {($half - 2) * ($half - 1)}]
    set span [expr {[convert $input $half $parameters] - [convert 0.0 $half $parameters]}]
    expr {100.0 * ($span / ($norm * $input) - 1)}
}

# Read the arguments
set usage "usage: loop_gain.tcl -log FILE ?-gain G? ?-half N?"
set options [read_options $usage [dict create -log "" -gain 20 -half 32] $argv]
if {[dict get $options -log] eq ""} { fail "missing -log" }
set gain [dict get $options -gain]
set units [reference_units $gain]
set half [dict get $options -half]

# Read each cycle of both conversions
set pattern {^loop (\S+) cycle (\d+) v1 (\S+) v2 (\S+) amp (\S+) exc (\S+) d1 (\S+) d2 (\S+) d2_held (\S+) bridge (\S+)}
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set runs [dict create]
foreach line [split [read $channel] \n] {
    set values [regexp -inline $pattern $line]
    if {$values eq ""} continue
    lassign $values -> ratio cycle v1 v2 amp exc d1 d2 held bridge
    foreach value [list $ratio $v1 $v2 $amp $exc $d1 $d2 $held] {
        if {![string is double -strict $value]} { fail "bad number in '$line'" }
    }
    dict set runs $ratio $cycle [dict create v1 $v1 v2 $v2 amp $amp exc $exc \
        d1 [expr {round($d1)}] d2 [expr {round($d2)}] held [expr {round($held)}]]
}
close $channel
set ratios [lsort -real [dict keys $runs]]
if {[llength $ratios] != 2 || [lindex $ratios 0] != 0} { fail "need a balanced and a driven conversion, found '$ratios'" }
set ratio [lindex $ratios 1]
foreach key $ratios {
    for {set cycle 8} {$cycle <= 24} {incr cycle} {
        if {![dict exists $runs $key $cycle]} { fail "cycle $cycle of conversion $key is missing" }
    }
}
set vexc [dict get $runs $ratio 12 exc]
set reference [reference_v $vexc $gain]
puts "read [llength $ratios] conversions, excitation $vexc V"

# Fit the steps of each half over both conversions
# V1 and V2 are read at the end of phase 2, where integrator 2 and the
# comparators take them, so each step holds one integration. A step whose
# phase 2 holds the amplifier's reversal is left out, because the Cs1 bottom
# plates couple the reversed output into the held V1.
set parameters {}
set sign [expr {[dict get $runs $ratio 12 amp] >= 0 ? 1 : -1}]
foreach number {1 2} cycles {{9 15} {17 23}} {
    set first_rows {}
    set first_values {}
    set second_rows {}
    set second_values {}
    foreach key $ratios {
        lassign $cycles from to
        for {set cycle $from} {$cycle <= $to} {incr cycle} {
            set held [expr {[dict get $runs $ratio $cycle amp] * $sign > 0 && [dict get $runs $ratio [expr {$cycle + 1}] amp] * $sign > 0}]
            if {!$held} continue
            set now [dict get $runs $key $cycle]
            set next [dict get $runs $key [expr {$cycle + 1}]]
            lappend first_rows [list [expr {[dict get $now amp] / $reference}] [expr {-[dict get $now d1]}] 1.0]
            lappend first_values [expr {([dict get $next v1] - [dict get $now v1]) / $reference}]
            lappend second_rows [list [expr {[dict get $now v1] / $reference}] [expr {-[dict get $now d2]}] 1.0]
            lappend second_values [expr {([dict get $next v2] - [dict get $now v2]) / $reference}]
        }
    }
    lassign [fit $first_rows $first_values] a beta offset1
    lassign [fit $second_rows $second_values] b beta2 offset2
    set misfit1 [expr {[rms $first_rows $first_values [list $a $beta $offset1]] * $reference * 1e6}]
    set misfit2 [expr {[rms $second_rows $second_values [list $b $beta2 $offset2]] * $reference * 1e6}]
    puts [format "half %d: a %.5f, beta %.5f, residue %.1f uV, misfit %.1f uV; b %.5f, beta2 %.5f, misfit %.1f uV" \
        $number $a $beta [expr {$offset1 * $reference * 1e6}] $misfit1 $b $beta2 $misfit2]
    puts [format "ratio_error_h%d_pct = %.4f" $number [expr {100 * ($a / $beta - 1)}]]
    puts [format "int1_scale_h%d_pct = %.4f" $number [expr {100 * ($beta - 1)}]]
    puts [format "int2_ratio_h%d_pct = %.4f" $number [expr {100 * ($b / $beta2 - 1)}]]
    lappend parameters [dict create a $a beta $beta b $b beta2 $beta2 first 1.0]
}

# Compare the first amplifier output of the second half with the next one
set first [expr {[dict get $runs $ratio 17 amp] / [dict get $runs $ratio 18 amp]}]
lset parameters 1 [dict replace [lindex $parameters 1] first $first]
puts [format "first_sample_pct = %.4f" [expr {100 * ($first - 1)}]]
set steady [dict get $runs $ratio 14 amp]
puts [format "amp_gain_error_pct = %.4f" [expr {100 * ($steady / ($gain * $ratio * $vexc) - 1)}]]

# Take the gain error of the bench conversion itself, halves of 8
# Comparator 1 takes part here, so this figure also holds its decisions.
proc exact {cycles reference} {
    set d 0
    foreach start {8 16} {
        for {set cycle [expr {$start + 1}]} {$cycle <= $start + 6} {incr cycle} {
            incr d [expr {($start + 7 - $cycle) * [dict get $cycles $cycle d1]}]
        }
        for {set cycle [expr {$start + 1}]} {$cycle <= $start + 7} {incr cycle} {
            incr d [dict get $cycles $cycle d2]
        }
    }
    set last [dict get $cycles 24 held]
    expr {$d + $last + ([dict get $cycles 24 v2] - $last * $reference) / $reference}
}
set input [expr {$gain * $ratio * 53.0 / $units}]
set span [expr {[exact [dict get $runs $ratio] $reference] - [exact [dict get $runs 0] $reference]}]
puts [format "bench_gain_error_pct = %.4f" [expr {100 * ($span / (42 * $input) - 1)}]]

# Predict the channel's gain error, then each part alone
set ideal [dict create a 1.0 beta 1.0 b 1.0 beta2 1.0 first 1.0]
puts [format "gain_error_pct = %.4f" [gain_error_pct $input $half $parameters]]
foreach {name keys} {ratio {a} scale {a beta} int2 {b beta2} first {first}} {
    set alone {}
    foreach p $parameters {
        set q $ideal
        foreach key $keys { dict set q $key [dict get $p $key] }
        if {$name eq "ratio"} { dict set q a [expr {[dict get $p a] / [dict get $p beta]}] }
        if {$name eq "scale"} { dict set q a [dict get $p beta] }
        lappend alone $q
    }
    puts [format "gain_error_${name}_pct = %.4f" [gain_error_pct $input $half $alone]]
}
