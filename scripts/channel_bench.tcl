#!/usr/bin/env tclsh
# Channel bench by conversion

set script_name channel_bench
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

# Read the arguments
set usage "usage: channel_bench.tcl -dir DIR -header FILE -netlist FILE -corner NAME -agreement 0|1"
set options [read_options $usage [dict create -dir "" -header "" -netlist "" -corner "" -agreement ""] $argv]
dict for {key value} $options {
    if {$value eq ""} { fail "missing $key" }
}
set folder [file normalize [dict get $options -dir]]
set header [file normalize [dict get $options -header]]
set netlist [file normalize [dict get $options -netlist]]
set corner [dict get $options -corner]
set agreement [dict get $options -agreement]
if {$agreement ni {0 1}} { fail "bad -agreement '$agreement'" }
if {$agreement && $corner ne "tt"} { fail "the agreement runs at tt only" }
foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "cannot read '$path'" }
}

# List the processes
# Each process is the whole channel from the supply ramp. The sequencer
# leaves power-down at the falling edge of 85 us and settles for 8 cycles, so
# the shorted-input conversion takes its first phase 1 at 510 us and reports
# at 3710 us. The bridge processes enter the tail cycle of that conversion at
# the end of settling, so their bridge conversion reports at 3760 us. The bench
# top level logs a conversion at the rising edge after its valid pulse, so
# each process stops 10 us after that edge, one cycle after its report.
set half 32
set gain 20
set period 50e-6
set row_ratio 1.875e-3
set processes [list \
    [dict create name zero ratio $row_ratio stop 3.77e-3 sequencer channel_sequencer_$half] \
    [dict create name bridge ratio $row_ratio stop 3.82e-3 sequencer channel_sequencer_tail_$half]]
if {$agreement} {
    lappend processes \
        [dict create name negative ratio -1.19e-3 stop 3.82e-3 sequencer channel_sequencer_tail_$half] \
        [dict create name near_zero ratio 9.9e-5 stop 3.82e-3 sequencer channel_sequencer_tail_$half]
}

# Read the circuit part of the channel deck
set path [file join $root benches channel.sp]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set source [read $channel]
close $channel
set end [string first "\n.control" $source]
if {$end < 0} { fail "no .control in '$path'" }
set circuit [string range $source [expr {[string first \n $source] + 1}] $end]
set circuit [string map [list {$ROOT} $root] $circuit]

# Replace one line of the circuit, which must be there exactly once
proc replace {text pattern replacement} {
    set count [regsub -all -line $pattern $text $replacement result]
    if {$count != 1} { fail "'$pattern' found $count times in benches/channel.sp" }
    return $result
}

# Write the measurements of each kind of process
proc measurements {name stop} {
    set lines [list \
        ".control" \
        "set num_threads=1" \
        "save v(vddl) v(top) valid i(vsup) v(xchannel.v1p) v(xchannel.v1n) v(xchannel.v2p) v(xchannel.v2n) v(d1) v(d2) v(phase)" \
        "tran 100n $stop 0 250n" \
        "meas tran logic_v find v(vddl) at=1u" \
        "let threshold = logic_v / 2" \
        "let v2 = v(xchannel.v2p) - v(xchannel.v2n)"]
    if {$name eq "zero"} {
        lappend lines \
            "meas tran zero_end when v(valid)=\$&threshold rise=1" \
            "let zero_hold = zero_end - 1u" \
            "meas tran v2_zero_v find v2 at=\$&zero_hold" \
            "meas tran vexc_v find v(top) at=\$&zero_hold" \
            "print v2_zero_v vexc_v"
    } else {
        # The stub of the shorted-input conversion reports at the first valid pulse.
        lappend lines \
            "meas tran bridge_start when v(valid)=\$&threshold rise=1" \
            "meas tran bridge_end when v(valid)=\$&threshold rise=2" \
            "meas tran isup avg i(vsup) from=\$&bridge_start to=\$&bridge_end" \
            "let idd_ua = -isup * 1e6" \
            "print idd_ua" \
            "let bridge_hold = bridge_end - 1u" \
            "meas tran v2_bridge_v find v2 at=\$&bridge_hold" \
            "meas tran vexc_v find v(top) at=\$&bridge_hold" \
            "print v2_bridge_v vexc_v"
    }
    lappend lines "rusage all" ".endc" ".end"
    join $lines \n
}

# Write each process's deck in a folder of its own
foreach process $processes {
    set name [dict get $process name]
    set place [file join $folder $name]
    file delete -force $place
    file mkdir $place
    set binary [file join $root build sim [dict get $process sequencer]]
    if {![file exists $binary]} { fail "no sequencer '$binary': run make sequencers" }
    # Link the sequencer beside the deck, because ngspice lowers the case of the path in sim_args.
    file link -symbolic [file join $place sequencer] $binary
    set text [replace $circuit {^\.param ratio = .*$} ".param ratio = [dict get $process ratio]"]
    set text [replace $text {sim_args=\["[^"]*"\]} {sim_args=["./sequencer"]}]
    set deck [join [list \
        "* channel process $name at $corner" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        $text \
        [measurements $name [dict get $process stop]]] \n]
    set channel [open [file join $place run.sp] w]
    puts $channel $deck
    close $channel
}

# Start the model's block runs at tt
# The block decks and the offset deck at gain 20 in both input modes give
# the model's parameters, never a figure of the channel processes. They run
# beside the channel processes on a fifth core, because after them they would
# add about 20 minutes to the wall time of CI.
set blocks ""
if {$agreement} {
    set model [file join $folder model]
    file delete -force $model
    file mkdir [file join $model offset]
    set steps [list \
        [list tclsh scripts/model_params.tcl -out [file join $model blocks.params] -dir $model \
            -header $header -netlist $netlist > [file join $model params.log]] \
        [list tclsh scripts/offset_run.tcl -deck benches/offset.sp -header $header -netlist $netlist \
            -dir [file join $model offset] > [file join $model offset_run.log]] \
        [list tclsh scripts/offset_figure.tcl -log [file join $model offset run.log] -gains 16,24 \
            -integrations 12 -extra-gains 20 -extra-integrations 4 -zero-gains 16,20,24 \
            -zero-integrations 4 -residues [file join $model residues.params] > [file join $model offset_figure.log]]]
    set command "cd '$root'"
    foreach step $steps { append command " && [join $step] 2>&1" }
    puts "channel_bench: starting the model's block runs"
    flush stdout
    set blocks [open |[list sh -c $command] r]
}

# Run the processes side by side
set running {}

foreach process $processes {
    set name [dict get $process name]
    set place [file join $folder $name]
    set command "cd '$place' && exec stdbuf -oL ngspice -b run.sp > run.log 2>&1"
    puts "channel_bench: starting $name, ratio [dict get $process ratio], to [dict get $process stop] s"
    flush stdout
    dict set running $name [open |[list sh -c $command] r]
}
set failures {}
dict for {name pipe} $running {
    if {[catch {close $pipe} message]} {
        lappend failures "$name: ngspice stopped ($message)"
    }
}
if {$blocks ne "" && [catch {close $blocks} message]} {
    lappend failures "the model's block runs failed (see $model): $message"
}

# Check each log and read its cost
foreach process $processes {
    set name [dict get $process name]
    set script [file join $root scripts process_cost.tcl]
    set cycles [expr {[dict get $process stop] / $period}]
    if {[catch {exec tclsh $script -log [file join $folder $name run.log] -name $name -cycles $cycles 2>@1} output]} {
        lappend failures $output
    } else {
        puts $output
    }
}
if {[llength $failures]} {
    foreach failure $failures { puts stderr "channel_bench: $failure" }
    fail "[llength $failures] of the channel processes failed"
}

# Judge the channel row
set script [file join $root scripts channel_error.tcl]
if {[catch {exec tclsh $script -zero [file join $folder zero] -bridge [file join $folder bridge] \
        -ratio $row_ratio -half $half -gain $gain 2>@1} output]} {
    fail "channel error failed: $output"
}
puts $output

# Judge the model against the transistors at three inputs
if {$agreement} {
    set parameters [file join $model channel.params]
    set channel [open $parameters w]
    foreach part {blocks.params residues.params} {
        set path [file join $model $part]
        if {[catch {open $path} input]} { fail "cannot read '$path'" }
        puts $channel [read $input]
        close $input
    }
    close $channel
    set inputs {}
    foreach process [lrange $processes 1 end] {
        lappend inputs [dict get $process name] [dict get $process ratio]
    }
    set script [file join $root scripts channel_agreement.tcl]
    if {[catch {exec tclsh $script -dir $folder -inputs $inputs -params $parameters \
            -half $half -gain $gain 2>@1} output]} {
        fail "agreement failed: $output"
    }
    puts $output
}
