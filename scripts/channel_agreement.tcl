#!/usr/bin/env tclsh
# Model against the channel processes

set script_name channel_agreement
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here conversion.tcl]

# Read the arguments
# -model names the script that runs the model, so that the tests can stand
# a fixed one in for it.
set usage "usage: channel_agreement.tcl -dir DIR -inputs {NAME RATIO ...} -params FILE -half N -gain G ?-model SCRIPT?"
set options [read_options $usage [dict create -dir "" -inputs "" -params "" -half "" -gain "" \
    -model [file join $here model_run.tcl]] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}
set folder [dict get $options -dir]
set gain [dict get $options -gain]
set half [dict get $options -half]
reference_units $gain
if {![string is integer -strict $half] || $half < 4} { fail "bad half length '$half'" }
set inputs [dict get $options -inputs]
if {[llength $inputs] == 0 || [llength $inputs] % 2} { fail "bad input list '$inputs'" }
set k [k_scaled $gain $half]

# Read the shorted-input process
set shorted [read_process [file join $folder zero] zero $gain]

# Keep one figure of the transistors and one of the model
# Nothing is printed until every input has converted, so a failure gives no figure.
set lines {}
proc pair {name transistors model {format %s}} {
    lappend ::lines "$name = [format $format $transistors]" "model_$name = [format $format $model]"
}

# Convert each input on the model and compare the calibrated codes
set worst ""
set shorted_printed 0
foreach {name ratio} $inputs {
    if {![string is double -strict $ratio]} { fail "bad ratio '$ratio' of $name" }
    set bridge [read_process [file join $folder $name] bridge $gain]
    lassign [calibrated_code [dict get $bridge d_first] [dict get $bridge d_second] \
        [dict get $shorted d_first] [dict get $shorted d_second] $k] code

    # Run the model through the same wake-up and both conversions
    set place [file join $folder model_$name]
    file mkdir $place
    if {[catch {exec tclsh [dict get $options -model] -params [dict get $options -params] \
            -ratio $ratio -gain $gain -half $half -dir $place 2>@1} output]} {
        fail "the model failed at $name: $output"
    }
    set model [figures_of $output]
    foreach key {code d_first d_second doff_first doff_second d_exact doff_exact} {
        if {![dict exists $model $key]} { fail "the model printed no $key at $name" }
        if {![string is double -strict [dict get $model $key]]} { fail "bad model $key '[dict get $model $key]' at $name" }
    }

    # Check the model's code against D and Doff that it printed
    lassign [calibrated_code [dict get $model d_first] [dict get $model d_second] \
        [dict get $model doff_first] [dict get $model doff_second] $k] model_code
    if {$model_code != [dict get $model code]} {
        fail "the model's code [dict get $model code] at $name is not $model_code from its D and Doff"
    }

    # Give the model's shorted-input conversion once
    # Every model run converts the shorted input after its own wake-up, and
    # each gives the same Doff. The channel error script prints the
    # transistors' Doff under the plain names.
    if {!$shorted_printed} {
        lappend lines "model_doff_first = [dict get $model doff_first]" "model_doff_second = [dict get $model doff_second]"
        lappend lines [format "model_doff_exact = %.4f" [dict get $model doff_exact]]
        set shorted_printed 1
        set model_doff [list [dict get $model doff_first] [dict get $model doff_second]]
    } elseif {$model_doff ne [list [dict get $model doff_first] [dict get $model doff_second]]} {
        fail "the model's Doff at $name differs from its Doff at the first input"
    }
    pair ${name}_code $code [dict get $model code]
    pair ${name}_d_first [dict get $bridge d_first] [dict get $model d_first]
    pair ${name}_d_second [dict get $bridge d_second] [dict get $model d_second]
    pair ${name}_d_exact [dict get $bridge exact] [dict get $model d_exact] %.4f
    set difference [expr {[dict get $model code] - $code}]
    lappend lines "${name}_difference_lsb = $difference"
    if {$worst eq "" || abs($difference) > abs($worst)} { set worst $difference }
}
lappend lines "difference_lsb = $worst"
puts [join $lines \n]
