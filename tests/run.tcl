#!/usr/bin/env tclsh
# Measurement script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set misses {}

proc run {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# Load the cases
source [file join $root tests cases ideal_code.tcl]
source [file join $root tests cases offset_figure.tcl]
source [file join $root tests cases channel_error.tcl]
source [file join $root tests cases channel_agreement.tcl]
source [file join $root tests cases process_cost.tcl]
source [file join $root tests cases bench_cost.tcl]
source [file join $root tests cases loop_gain.tcl]
source [file join $root tests cases model_run.tcl]
source [file join $root tests cases model_inl.tcl]
source [file join $root tests cases model_params.tcl]
source [file join $root tests cases zero_code.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
