#!/usr/bin/env tclsh
# Calibrated zero code from the model

set script_name zero_code
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

# Ideal values of the model's own parameters
# They stand in only where no parameter file from the block runs is given.
set ideal {
    comp1_offset_v 0 comp2_offset_v 0
    int1_scale_first 1 int1_scale_second 1 int1_ratio_error_first 0 int1_ratio_error_second 0 int1_leak 0
    int2_scale_first 1 int2_scale_second 1 int2_ratio_error_first 0 int2_ratio_error_second 0
    int2_offset_first_v 0 int2_offset_second_v 0 int2_leak 0
}
set ideal_per_gain {amp_gain_error 0 amp_memory 0}

# Read a file of "name value" lines, '#' comments
proc read_values {path} {
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set values [dict create]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} { fail "$path:$number: not 'name value': '$line'" }
        if {[dict exists $values [lindex $line 0]]} { fail "$path:$number: '[lindex $line 0]' given twice" }
        dict set values {*}$line
    }
    close $channel
    return $values
}

set usage "usage: zero_code.tcl -residues FILE -dir DIR \[-params FILE\] \[-gains G,G\] \[-half N\] \[-model SCRIPT\]"
set options [read_options $usage [dict create -residues "" -dir "" -params "" -gains 16,20,24 -half 64 -model [file join $root scripts model_run.tcl]] $argv]
foreach key {-residues -dir} {
    if {[dict get $options $key] eq ""} { fail "no $key given" }
}
set half [dict get $options -half]
if {![string is integer -strict $half] || $half < 4 || $half % 2} { fail "bad -half '$half'" }
set gains {}
foreach gain [split [dict get $options -gains] ,] {
    reference_units $gain
    if {$gain in $gains} { fail "gain $gain twice in -gains" }
    lappend gains $gain
}
set model [dict get $options -model]
if {![file readable $model]} { fail "the model script '$model' is not there, so no zero code can be formed" }

# Take the model's own parameters, or their ideal values
set residues [read_values [dict get $options -residues]]
if {![dict exists $residues vexc_v]} { fail "no vexc_v in '[dict get $options -residues]'" }
if {[dict get $options -params] ne ""} {
    set own [read_values [dict get $options -params]]
} else {
    puts "zero_code: no model parameter file was given, so every parameter other than the residues is ideal"
    set own $ideal
    foreach gain $gains {
        dict for {name value} $ideal_per_gain { dict set own ${name}_g$gain $value }
    }
}

# Convert a balanced bridge after a shorted-input conversion at each gain
# Each gain's file holds the residues of that gain alone, in both input modes.
set folder [dict get $options -dir]
file mkdir $folder
set misses {}
foreach gain $gains {
    set lines [list "# model parameters and residues at gain $gain"]
    dict for {name value} $own { lappend lines "$name $value" }
    lappend lines "vexc_v [dict get $residues vexc_v]"
    foreach mode {bridge zero} {
        foreach half_name {first second} {
            foreach part {reset slope reference} {
                set name ${mode}_g${gain}_${half_name}_${part}_v
                if {![dict exists $residues $name]} { fail "no $name in '[dict get $options -residues]'" }
                lappend lines "$name [dict get $residues $name]"
            }
        }
    }
    set path [file join $folder gain$gain.params]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel

    puts "zero_code: model conversion at gain $gain"
    if {[catch {exec tclsh $model -params $path -ratio 0 -gain $gain -half $half -dir $folder 2>@1} output]} {
        fail "the model failed at gain $gain: $output"
    }
    set figures [figures_of $output]
    foreach name {code d_exact doff_exact d_first d_second doff_first doff_second} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "the model gave no $name at gain $gain"
        }
    }
    set code [dict get $figures code]
    if {![string is integer -strict $code]} { fail "the model gave code '$code' at gain $gain" }
    set miss [expr {$code - 2048}]
    puts "zero_code_g${gain}_lsb = $miss"
    puts "zero_d_g$gain = [expr {[dict get $figures d_first] + [dict get $figures d_second]}]"
    puts "zero_doff_g$gain = [expr {[dict get $figures doff_first] + [dict get $figures doff_second]}]"
    puts [format "zero_exact_difference_g%d_counts = %.4f" $gain [expr {[dict get $figures d_exact] - [dict get $figures doff_exact]}]]
    lappend misses $miss
}
puts "zero_error_lsb = [worst $misses]"
