#!/usr/bin/env tclsh
# Model parameters from block runs

set script_name model_params
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

proc misfit {rows values result} {
    set worst 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach x $row p $result { set model [expr {$model + $x * $p}] }
        set worst [expr {max($worst, abs($value - $model))}]
    }
    return $worst
}

# Read the lines of one kind from a log, each a list of name value pairs
# Every number must parse, and the log must show no failed run.
proc read_lines {path kind fields} {
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|transient stopped} $line]} {
            fail "$path: '[string trim $line]'"
        }
    }
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^$kind (\\S+) (.*)$" $line -> key rest]} continue
        if {[llength $rest] != 2 * [llength $fields]} { fail "$path: unreadable line '$line'" }
        set record [dict create key $key]
        foreach {name value} $rest field $fields {
            if {$name ne $field || ![string is double -strict $value]} { fail "$path: unreadable line '$line'" }
            dict set record $name $value
        }
        if {![string is double -strict $key]} { fail "$path: unreadable line '$line'" }
        lappend found $record
    }
    if {[llength $found] == 0} { fail "no '$kind' lines in '$path'" }
    return $found
}

# Index records by input and cycle
proc by_cycle {records} {
    set table [dict create]
    foreach record $records {
        dict set table [dict get $record key] [expr {int([dict get $record cycle])}] $record
    }
    return $table
}

proc reading {table input cycle name} {
    if {![dict exists $table $input $cycle]} { fail "cycle $cycle of the run at $input is missing" }
    dict get $table $input $cycle $name
}

# Amplifier gain at each gain from the difference of both bridge signs
proc amplifier_figures {path} {
    set table [by_cycle [read_lines $path amplifier {cycle amp bridge}]]
    set inputs [lsort -real [dict keys $table]]
    if {[llength $inputs] != 2 || [lindex $inputs 0] != -[lindex $inputs 1]} { fail "$path: need the bridge at both signs, found '$inputs'" }
    lassign $inputs minus plus
    set figures [dict create]
    foreach {gain cycle} {16 3 20 5 24 7} {
        set out [expr {[reading $table $plus $cycle amp] - [reading $table $minus $cycle amp]}]
        set in [expr {[reading $table $plus $cycle bridge] - [reading $table $minus $cycle bridge]}]
        if {$in == 0} { fail "$path: no bridge signal at cycle $cycle" }
        dict set figures amp_gain_error_g$gain [expr {$out / ($gain * $in) - 1}]
    }
    return $figures
}

# Integrator steps of each half over both bridge signs
# V1(k+1) - V1(k) = a x Vamp - beta x D1 x Vr + c - leak x V1(k), and V2
# likewise on V1. The leak comes from the OTA's gain and is taken out of each
# step before the fit, because the decisions follow the sign of V1 and a free
# leak term would trade against beta.
# The last step of the first half is left out of integrator 1's fit because
# its phase 2 holds the amplifier's reversal, which the Cs1 bottom plates
# couple into the held V1.
proc chain_figures {path leak} {
    set table [by_cycle [read_lines $path chain {cycle v1 v2 amp exc d1 d2 bridge}]]
    set inputs [lsort -real [dict keys $table]]
    if {[llength $inputs] != 2 || [lindex $inputs 0] != -[lindex $inputs 1]} { fail "$path: need the bridge at both signs, found '$inputs'" }
    lassign $inputs minus plus
    set excitation [reading $table $plus 10 exc]
    set reference [reference_v $excitation 20]
    set figures [dict create vexc_chain_v $excitation]
    foreach half {first second} int1_cycles {{4 6} {9 12}} int2_cycles {{4 7} {9 12}} {
        foreach stage {1 2} cycles [list $int1_cycles $int2_cycles] {
            set rows {}
            set values {}
            foreach input $inputs {
                lassign $cycles from to
                for {set k $from} {$k <= $to} {incr k} {
                    set next [expr {$k + 1}]
                    if {$stage == 1} {
                        lappend rows [list [expr {[reading $table $input $k amp] / $reference}] [expr {-[reading $table $input $k d1]}] 1.0]
                        lappend values [expr {([reading $table $input $next v1] - (1 - $leak) * [reading $table $input $k v1]) / $reference}]
                    } else {
                        lappend rows [list [expr {[reading $table $input $k v1] / $reference}] [expr {-[reading $table $input $k d2]}] 1.0]
                        lappend values [expr {([reading $table $input $next v2] - (1 - $leak) * [reading $table $input $k v2]) / $reference}]
                    }
                }
            }
            set result [fit $rows $values]
            lassign $result input_scale scale offset
            if {$scale < 0.9 || $scale > 1.1} { fail "$path: integrator $stage reference step of $scale Vr in the $half half" }
            dict set figures int${stage}_scale_$half $scale
            dict set figures int${stage}_ratio_error_$half [expr {$input_scale / $scale - 1}]
            dict set figures int${stage}_offset_${half}_v [expr {$offset * $reference}]
            dict set figures int${stage}_misfit_${half}_v [expr {[misfit $rows $values $result] * $reference}]
        }
    }

    # Compare the first amplifier output of each half with the next one
    # The first half follows a shorted input, the second the reversal.
    foreach name {first_zero first_reversal} cycle {4 9} {
        set next [expr {$cycle + 1}]
        set now [expr {[reading $table $plus $cycle amp] - [reading $table $minus $cycle amp]}]
        set later [expr {[reading $table $plus $next amp] - [reading $table $minus $next amp]}]
        if {$later == 0} { fail "$path: no amplifier signal at cycle $next" }
        dict set figures amp_$name [expr {$now / $later - 1}]
    }
    return $figures
}

# Comparator threshold from the flips of both ramp directions
proc comparator_figures {path} {
    set records [read_lines $path comparator {input up down}]
    if {[llength $records] < 10} { fail "$path: [llength $records] strobes" }
    set high [expr {0.5 * max([dict get [lindex $records 0] up], [dict get [lindex $records end] up])}]
    set flips {}
    foreach direction {up down} {
        set last ""
        set count 0
        set place ""
        foreach record $records {
            set decision [expr {[dict get $record $direction] > $high}]
            if {$last ne "" && $decision != $last} {
                incr count
                set input [dict get $record input]
                set place [expr {$direction eq "up" ? $input - 0.05e-3 : 0.05e-3 - $input}]
            }
            set last $decision
        }
        if {$count != 1} { fail "$path: the $direction ramp flipped $count times" }
        lappend flips $place
    }
    lassign $flips rising falling
    dict create comp_offset_v [expr {($rising + $falling) / 2}] comp_hysteresis_v [expr {$rising - $falling}]
}

# Open-loop gain of the integrator OTA as loaded in integrator 1
proc ota_figures {path} {
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set text [read $channel]
    close $channel
    if {![regexp -line {^dc_gain_db\s*=\s*(\S+)} $text -> gain_db] || ![string is double -strict $gain_db]} {
        fail "no dc_gain_db in '$path'"
    }
    dict create ota_gain_db $gain_db
}

# Read the arguments
set usage "usage: model_params.tcl -out FILE ?-dir DIR? ?-header FILE? ?-netlist FILE? ?-logs DIR?"
set defaults [dict create -out "" -dir "" -header "" -netlist "" -logs ""]
foreach {key variable} {-dir SIGNOFF_DIR -header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST} {
    if {[info exists ::env($variable)]} { dict set defaults $key $::env($variable) }
}
set options [read_options $usage $defaults $argv]
if {[dict get $options -out] eq ""} { fail "missing -out" }
set decks {model_amp model_chain model_comp int_ota_ac}

# Run each block deck at the corner, unless -logs names runs already made
# -logs is for the script's own tests, which have no simulator.
set logs [dict get $options -logs]
if {$logs eq ""} {
    foreach key {-dir -header -netlist} {
        if {[dict get $options $key] eq ""} { fail "missing $key" }
    }
    foreach key {-header -netlist} {
        if {![file readable [dict get $options $key]]} { fail "cannot read [dict get $options $key]" }
    }
    set logs [file join [dict get $options -dir] model_params]
    file mkdir $logs
    foreach deck $decks {
        set source [file join $root benches $deck.sp]
        if {[catch {open $source} channel]} { fail "cannot read '$source'" }
        set lines [split [read $channel] \n]
        close $channel
        set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
        set path [file join $logs $deck.sp]
        set channel [open $path w]
        puts $channel "[lindex $lines 0]"
        puts $channel ".include \"[dict get $options -header]\""
        puts $channel ".include \"[dict get $options -netlist]\""
        puts $channel $body
        close $channel
        puts "model_params: running $deck"
        if {[catch {exec ngspice -b $path > [file join $logs $deck.log] 2>@1} message]} {
            fail "ngspice failed on $deck: $message (see [file join $logs $deck.log])"
        }
    }
}

# Take the leak of each integrator from the OTA's open-loop gain
# At each transfer Cs and Cref discharge to the virtual-ground error V/A, so
# (Cs + Cref)/Ci of V is lost per cycle, with Cs = Ci = 53 units and Cref = 4.
set figures [ota_figures [file join $logs int_ota_ac.log]]
set gain [expr {10 ** ([dict get $figures ota_gain_db] / 20.0)}]
set leak [expr {57.0 / 53.0 / $gain}]

# Form the other parameters
set figures [dict merge $figures \
    [amplifier_figures [file join $logs model_amp.log]] \
    [chain_figures [file join $logs model_chain.log] $leak] \
    [comparator_figures [file join $logs model_comp.log]]]

# The chopper reverses each memory step, so take the reversal, where the
# output steps by twice its value, for the fraction that C3 holds back.
set memory [expr {-[dict get $figures amp_first_reversal] / 2}]

set parameters [list \
    amp_gain_error_g16 [dict get $figures amp_gain_error_g16] \
    amp_gain_error_g20 [dict get $figures amp_gain_error_g20] \
    amp_gain_error_g24 [dict get $figures amp_gain_error_g24] \
    amp_memory_g16 $memory amp_memory_g20 $memory amp_memory_g24 $memory \
    comp1_offset_v [dict get $figures comp_offset_v] \
    comp2_offset_v [dict get $figures comp_offset_v] \
    int1_scale_first [dict get $figures int1_scale_first] \
    int1_scale_second [dict get $figures int1_scale_second] \
    int1_ratio_error_first [dict get $figures int1_ratio_error_first] \
    int1_ratio_error_second [dict get $figures int1_ratio_error_second] \
    int1_leak $leak \
    int2_scale_first [dict get $figures int2_scale_first] \
    int2_scale_second [dict get $figures int2_scale_second] \
    int2_ratio_error_first [dict get $figures int2_ratio_error_first] \
    int2_ratio_error_second [dict get $figures int2_ratio_error_second] \
    int2_offset_first_v [dict get $figures int2_offset_first_v] \
    int2_offset_second_v [dict get $figures int2_offset_second_v] \
    int2_leak $leak]

# Write the parameter file and report the figures behind it
set path [dict get $options -out]
if {[catch {open $path w} channel]} { fail "cannot write '$path'" }
puts $channel "# Model parameters from block runs (scripts/model_params.tcl)"
foreach {name value} $parameters { puts $channel [format "%s %.9g" $name $value] }
close $channel
foreach name {amp_first_zero amp_first_reversal} {
    puts [format "model_params: %s_pct = %.4f" $name [expr {100 * [dict get $figures $name]}]]
}
foreach name {int1_misfit_first_v int1_misfit_second_v int2_misfit_first_v int2_misfit_second_v int1_offset_first_v int1_offset_second_v comp_hysteresis_v ota_gain_db} {
    puts [format "model_params: %s = %.6g" $name [dict get $figures $name]]
}
puts "model_params: wrote [expr {[llength $parameters] / 2}] parameters to $path"
