# Model parameter cases

set params_dir [file join $root build tests params]
file mkdir $params_dir

# Write block logs of known parameters
# The chain follows V(k+1) = (1 - leak) V(k) + a x input - beta x D x Vr + c
# with the decisions of a comparator at zero, the amplifier's first outputs
# short by k and 2k, and the leak of an OTA of 80 dB.
proc params_logs {name settings} {
    global params_dir
    set p [dict merge {
        scale1 {0.9975 0.9977} ratio1 {1e-4 -5e-5} offset1 {3e-4 3.2e-4}
        scale2 {0.9998 0.9997} ratio2 {5e-5 2e-5} offset2 {-2e-5 2e-5}
        memory 0.006 gains {1e-4 5e-5 2e-5} threshold 0.3e-3 gain_db 80 drop {} garble {}
    } $settings]
    set folder [file join $params_dir $name]
    file mkdir $folder
    set leak [expr {57.0 / 53.0 / 10 ** ([dict get $p gain_db] / 20.0)}]

    # amplifier at gains 16, 20 and 24, with an offset that the signs cancel
    set lines {}
    foreach input {1.875e-3 -1.875e-3} {
        foreach cycle {2 3 4 5 6 7} gain {16 16 20 20 24 24} index {0 0 1 1 2 2} {
            set bridge [expr {$input * 3.0}]
            set amp [expr {$gain * (1 + [lindex [dict get $p gains] $index]) * $bridge + 1e-4}]
            lappend lines "amplifier $input cycle $cycle amp $amp bridge $bridge"
        }
    }
    params_write $folder model_amp.log $lines $p

    # both integrators and comparators in halves of a reset and 4 integrations
    set reference [expr {3.0 * 4 / 53}]
    set lines {}
    foreach input {1.875e-3 -1.875e-3} {
        set steady [expr {20 * $input * 3.0}]
        set v1 0.0
        set v2 0.0
        set d1 1
        set d2 1
        for {set k 3} {$k <= 13} {incr k} {
            set h [expr {$k >= 8}]
            set amp $steady
            if {$k == 4} { set amp [expr {$steady * (1 - [dict get $p memory])}] }
            if {$k == 9} { set amp [expr {$steady * (1 - 2 * [dict get $p memory])}] }
            set d1 [expr {$k == 4 || $k == 9 ? 1 : ($v1 >= 0 ? 1 : -1)}]
            set d2 [expr {$k == 4 ? 1 : ($v2 >= 0 ? 1 : -1)}]
            lappend lines "chain $input cycle $k v1 $v1 v2 $v2 amp $amp exc 3 d1 $d1 d2 $d2 bridge [expr {$input * 3.0}]"
            set scale1 [lindex [dict get $p scale1] $h]
            set scale2 [lindex [dict get $p scale2] $h]
            set next1 [expr {(1 - $leak) * $v1 + $scale1 * (1 + [lindex [dict get $p ratio1] $h]) * $amp - $d1 * $scale1 * $reference + [lindex [dict get $p offset1] $h]}]
            set next2 [expr {(1 - $leak) * $v2 + $scale2 * (1 + [lindex [dict get $p ratio2] $h]) * $v1 - $d2 * $scale2 * $reference + [lindex [dict get $p offset2] $h]}]
            if {$k == 3 || $k == 8} { set next1 0.0 }
            if {$k == 3} { set next2 0.0 }
            if {$k == 8} { set next2 $v2 }
            set v1 $next1
            set v2 $next2
        }
    }
    params_write $folder model_chain.log $lines $p

    # comparator ramps of 0.1 mV a strobe each way
    set lines {}
    for {set k 0} {$k < 40} {incr k} {
        set input [expr {4e-3 / 80e-6 * ($k * 2e-6 + 1e-6) - 2e-3}]
        set up [expr {$input >= [dict get $p threshold] ? 3 : 0}]
        set down [expr {-$input >= [dict get $p threshold] ? 3 : 0}]
        lappend lines "comparator $k input $input up $up down $down"
    }
    params_write $folder model_comp.log $lines $p
    params_write $folder int_ota_ac.log [list "dc_gain_db = [dict get $p gain_db]"] $p
    return $folder
}

# Write one log, leaving out or garbling the lines asked
proc params_write {folder name lines p} {
    set channel [open [file join $folder $name] w]
    foreach line $lines {
        if {[lsearch -exact [dict get $p drop] $line] >= 0} continue
        foreach pattern [dict get $p drop] { if {[string match $pattern $line]} { set line "" } }
        if {$line eq ""} continue
        foreach pattern [dict get $p garble] { if {[string match $pattern $line]} { set line [string map {" v1 " " v1 x"} $line] } }
        puts $channel $line
    }
    close $channel
}

proc params_run {folder} {
    lassign [run model_params.tcl -out [file join $folder model.params] -logs $folder] status figures
    if {$status != 0} { return {} }
    set values [dict create]
    set channel [open [file join $folder model.params]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    close $channel
    return $values
}

proc near {values name expected tolerance} {
    expr {[dict exists $values $name] && abs([dict get $values $name] - $expected) <= $tolerance}
}

# Check that every known parameter comes back
set values [params_run [params_logs known {}]]
set leak [expr {57.0 / 53.0 / 1e4}]
check params_amplifier {[near $values amp_gain_error_g16 1e-4 1e-9] && [near $values amp_gain_error_g20 5e-5 1e-9] && [near $values amp_gain_error_g24 2e-5 1e-9]}
check params_memory {[near $values amp_memory_g20 0.006 1e-9] && [near $values amp_memory_g24 0.006 1e-9]}
check params_int1 {[near $values int1_scale_first 0.9975 1e-7] && [near $values int1_scale_second 0.9977 1e-7] && [near $values int1_ratio_error_first 1e-4 1e-7] && [near $values int1_ratio_error_second -5e-5 1e-7]}
check params_int2 {[near $values int2_scale_first 0.9998 1e-7] && [near $values int2_ratio_error_second 2e-5 1e-7] && [near $values int2_offset_first_v -2e-5 1e-9] && [near $values int2_offset_second_v 2e-5 1e-9]}
check params_leak {[near $values int1_leak $leak 1e-12] && [near $values int2_leak $leak 1e-12]}
check params_comparator {[near $values comp1_offset_v 0.3e-3 1e-9] && [near $values comp2_offset_v 0.3e-3 1e-9]}

# Check the opposite signs
set values [params_run [params_logs swapped {threshold -0.3e-3 ratio1 {-1e-4 5e-5} memory -0.004}]]
check params_comparator_sign {[near $values comp1_offset_v -0.3e-3 1e-9]}
check params_ratio_sign {[near $values int1_ratio_error_first -1e-4 1e-7] && [near $values int1_ratio_error_second 5e-5 1e-7]}
check params_memory_sign {[near $values amp_memory_g20 -0.004 1e-9]}

# Check that a missing or garbled reading fails
foreach {name settings} {
    no_cycle {drop {{chain -1.875e-3 cycle 11 *}}}
    no_gain {drop {{dc_gain_db*}}}
    no_amplifier_sign {drop {{amplifier -1.875e-3 *}}}
    garbled {garble {{chain 1.875e-3 cycle 6 *}}}
    no_flip {threshold 5e-3}
} {
    set folder [params_logs $name $settings]
    lassign [run model_params.tcl -out [file join $folder model.params] -logs $folder] status figures
    check params_fails_$name {$status != 0 && ![file exists [file join $folder model.params]]}
}

# Check that a stopped run fails
set folder [params_logs stopped {}]
set channel [open [file join $folder model_chain.log] a]
puts $channel "doAnalyses: TRAN:  Timestep too small; time = 6.3e-05"
close $channel
lassign [run model_params.tcl -out [file join $folder model.params] -logs $folder] status figures
check params_fails_stopped {$status != 0 && ![file exists [file join $folder model.params]]}
