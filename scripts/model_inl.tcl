#!/usr/bin/env tclsh
# Model INL and the peak of V2

set script_name model_inl
source [file join [file dirname [file normalize [info script]]] common.tcl]
set scripts [file dirname [file normalize [info script]]]
set root [file dirname $scripts]

proc model {params ratio gain half folder} {
    global scripts
    if {[catch {exec tclsh [file join $scripts model_run.tcl] -params $params -ratio $ratio -gain $gain -half $half -dir $folder 2>@1} output]} {
        fail "model run at gain $gain, ratio $ratio failed: $output"
    }
    return [figures_of $output]
}

# Read the arguments
# The model's parameters and the residues come in one file or two, which are
# joined, so a name in both fails in the model's own reading.
set usage "usage: model_inl.tcl -params FILE ?-residues FILE? ?-dir DIR? ?-gains G,G,G? ?-half N?"
set options [read_options $usage [dict create -params "" -residues "" -dir "" -gains 16,20,24 -half 64] $argv]
if {[dict get $options -params] eq ""} { fail "missing -params" }
set folder [dict get $options -dir]
if {$folder eq ""} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build model_inl]}]
}
file mkdir $folder
set gains [split [dict get $options -gains] ,]
foreach gain $gains { reference_units $gain }
set half [dict get $options -half]
set params [file join $folder inl.params]
set text ""
foreach key {-params -residues} {
    set path [dict get $options $key]
    if {$path eq ""} continue
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    append text [read $channel] \n
    close $channel
}
set channel [open $params w]
puts -nonewline $channel $text
close $channel

# Convert 33 bridge points from -2.5 to +2.5 mV/V at each gain
# Each point is one noise-free conversion after its own shorted-input one.
set codes [file join $folder inl.codes]
set channel [open $codes w]
foreach gain $gains {
    puts "model_inl: converting 33 points at gain $gain"
    for {set step -16} {$step <= 16} {incr step} {
        set ratio [format %.6g [expr {$step * 2.5e-3 / 16}]]
        set figures [model $params $ratio $gain $half [file join $folder run]]
        puts $channel "gain $gain ratio $ratio code [dict get $figures unclamped_code]"
    }
}
close $channel
if {[catch {exec tclsh [file join $scripts inl_figure.tcl] -codes $codes -points 33 2>@1} output]} { fail $output }
puts $output

# Take the peak of V2 at gain 24 over a sweep through full scale
# An exact comparator tie can go either way in a circuit, so the sweep runs
# once with both thresholds 1 nV above zero and once 1 nV below, which takes
# each tie to -1 and to +1. Nothing but a tie lies within 1 nV of a threshold.
set channel [open $params]
set lines [split [read $channel] \n]
close $channel
set peak 0.0
foreach shift {1e-9 -1e-9} {
    set variant [file join $folder tie.params]
    set channel [open $variant w]
    foreach line $lines {
        if {[regexp {^\s*(comp[12]_offset_v)\s+(\S+)} $line -> name value]} {
            set line "$name [expr {$value + $shift}]"
        }
        puts $channel $line
    }
    close $channel
    puts "model_inl: sweeping gain 24 with thresholds moved by $shift V"
    for {set step -64} {$step <= 64} {incr step} {
        set figures [model $variant [format %.6g [expr {$step * 2.5e-3 / 64}]] 24 $half [file join $folder run]]
        set peak [expr {max($peak, [dict get $figures v2_peak_v])}]
        set reference [dict get $figures reference_v]
    }
}
puts [format "v2_peak_v = %.4f" $peak]
puts [format "v2_peak_vr = %.3f" [expr {$peak / $reference}]]
