#!/usr/bin/env tclsh
# Model conversion

set script_name model_run
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

# Names of the model's own parameters and of the residues
# Each gain and half has its own residues in both input modes. The amplifier
# figures are taken per gain.
set model_names {
    comp1_offset_v comp2_offset_v
    int1_scale_first int1_scale_second int1_ratio_error_first int1_ratio_error_second int1_leak
    int2_scale_first int2_scale_second int2_ratio_error_first int2_ratio_error_second
    int2_offset_first_v int2_offset_second_v int2_leak
}
set gain_names {amp_gain_error amp_memory}
set residue_names {}
foreach mode {bridge zero} {
    foreach half {first second} {
        foreach part {reset slope reference} { lappend residue_names ${mode}_${half}_${part}_v }
    }
}

# Read a parameter file, one "name value" a line
# An unknown, repeated or non-numeric entry fails, whatever the run needs.
proc read_parameters {path} {
    global model_names gain_names residue_names
    if {[catch {open $path} channel]} { fail "cannot read parameter file '$path'" }
    set parameters [dict create]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2} { fail "$path:$number: not 'name value': '$line'" }
        lassign $line name value
        set known [expr {$name in $model_names || $name eq "vexc_v"}]
        if {[regexp {^(\w+)_g(16|20|24)$} $name -> base gain] && $base in $gain_names} { set known 1 }
        if {[regexp {^(bridge|zero)_g(16|20|24)_(first|second)_(reset|slope|reference)_v$} $name]} { set known 1 }
        if {!$known} { fail "$path:$number: unknown parameter '$name'" }
        if {![string is double -strict $value]} { fail "$path:$number: '$name' is not a number: '$value'" }
        if {[dict exists $parameters $name]} { fail "$path:$number: '$name' given twice" }
        dict set parameters $name $value
    }
    close $channel
    return $parameters
}

# Read the arguments
set usage "usage: model_run.tcl -params FILE -ratio R -gain G -half N ?-dir DIR?"
set options [read_options $usage [dict create -params "" -ratio "" -gain "" -half "" -dir ""] $argv]
foreach key {-params -ratio -gain -half} {
    if {[dict get $options $key] eq ""} { fail "missing $key" }
}
set gain [dict get $options -gain]
reference_units $gain
set half [dict get $options -half]
if {![string is integer -strict $half] || $half < 4 || $half > 64} { fail "bad half length '$half'" }
set ratio [dict get $options -ratio]
if {![string is double -strict $ratio]} { fail "bad ratio '$ratio'" }
set parameters [read_parameters [dict get $options -params]]

# Pass the parameters of this gain to the bench
set arguments [list +ratio=$ratio +gain=$gain]
foreach name [list {*}$model_names vexc_v] {
    if {![dict exists $parameters $name]} { fail "no $name in '[dict get $options -params]'" }
    lappend arguments +$name=[dict get $parameters $name]
}
foreach name $gain_names {
    if {![dict exists $parameters ${name}_g$gain]} { fail "no ${name}_g$gain in '[dict get $options -params]'" }
    lappend arguments +$name=[dict get $parameters ${name}_g$gain]
}
foreach name $residue_names {
    regexp {^(bridge|zero)_(.*)$} $name -> mode rest
    set key ${mode}_g${gain}_$rest
    if {![dict exists $parameters $key]} { fail "no $key in '[dict get $options -params]'" }
    lappend arguments +$name=[dict get $parameters $key]
}
if {[dict get $parameters vexc_v] <= 0} { fail "excitation of [dict get $parameters vexc_v] V" }

# Compile the model with the sequencer, once a folder and half length
set folder [dict get $options -dir]
if {$folder eq ""} {
    file mkdir [file join $root build model]
    set folder [file join $root build model run[pid]]
}
file mkdir $folder
set sources [list model/parameters.sv rtl/sequencer.sv model/reference.sv model/amplifier.sv \
    model/comparator.sv model/integrator1.sv model/integrator2.sv model/channel.sv model/bench.sv]
set compiled [file join $folder model_$half.vvp]
set stale [expr {![file exists $compiled]}]
foreach source $sources {
    if {!$stale && [file mtime [file join $root $source]] > [file mtime $compiled]} { set stale 1 }
}
if {$stale} {
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s model_bench -Pmodel_bench.HALF=$half -o $compiled {*}$paths 2>@1} message]} {
        file delete $compiled
        fail "iverilog failed: $message"
    }
}

# Run the wake-up, the shorted-input and the bridge conversion
if {[catch {exec vvp -n $compiled {*}$arguments 2>@1} output]} { fail "the model run failed: $output" }
set figures [figures_of $output]
set names {code unclamped_code over d_first d_second doff_first doff_second d_exact doff_exact v2_peak_v reference_v}
foreach name $names {
    if {![dict exists $figures $name]} { fail "the model printed no $name:\n$output" }
}
foreach name $names { puts "$name = [dict get $figures $name]" }
