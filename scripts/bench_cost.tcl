#!/usr/bin/env tclsh
# Simulation cost of each bench run
#
# ngspice's rusage gives the CPU time, time points and iterations of the last
# analysis only (a reset clears them), so a deck with several analyses reports
# one of them there. The whole run's time is the elapsed time since ngspice
# started, which the time-out of a bench is set from.

proc fail {message} {
    puts stderr "bench_cost: $message"
    exit 2
}

# Find every run log below a folder
proc logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[file tail $path] eq "run.log"} {
            lappend found $path
        }
    }
    return $found
}

# Read ngspice's rusage lines from one log
# cpu_s, points and iterations belong to the last analysis, elapsed_s to the whole run.
proc cost {path} {
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set record [dict create]
    foreach line [split [read $channel] \n] {
        foreach {name label} {cpu_s {Total analysis time \(seconds\)} elapsed_s {Total elapsed time \(seconds\)} points {Transient timepoints} iterations {Total iterations}} {
            if {[regexp "^$label = (\\S+)\\s*\$" $line -> value]} {
                if {![string is double -strict $value]} { fail "bad $name '$value' in '$path'" }
                dict set record $name $value
            }
        }
    }
    close $channel
    return $record
}

if {[llength $argv] == 0} { fail "usage: bench_cost.tcl FOLDER ?FOLDER ...?" }

# Report each run, then the sums over the runs that recorded
set total 0.0
set total_elapsed 0.0
set missing 0
foreach folder $argv {
    if {![file isdirectory $folder]} { fail "no folder '$folder'" }
    set found [logs $folder]
    if {[llength $found] == 0} { fail "no run.log below '$folder'" }
    foreach path $found {
        set name [file dirname [string range $path [string length $folder] end]]
        set name [string trimleft $name /]
        set record [cost $path]
        if {![dict exists $record cpu_s] || ![dict exists $record elapsed_s]} {
            puts "$folder $name: no cost recorded, the run stopped or has no rusage"
            incr missing
            continue
        }
        set cpu [dict get $record cpu_s]
        set elapsed [dict get $record elapsed_s]
        set total [expr {$total + $cpu}]
        set total_elapsed [expr {$total_elapsed + $elapsed}]
        puts [format "%s %s: elapsed_s = %.1f, last analysis cpu_s = %.1f, points = %s, iterations = %s" \
            $folder $name $elapsed $cpu \
            [expr {[dict exists $record points] ? [dict get $record points] : "not recorded"}] \
            [expr {[dict exists $record iterations] ? [dict get $record iterations] : "not recorded"}]]
    }
}
puts [format "total_elapsed_s = %.1f" $total_elapsed]
puts [format "total_cpu_s = %.1f" $total]
puts "runs_without_record = $missing"
