# Offset figure cases

# Check a known offset of each sign, 14 integrations at gain 20
# An input offset of 56 uV gives 7 x 56 uV x 20 in each half.
foreach sign {1 -1} {
    set half [expr {$sign * 7 * 56e-6 * 20}]
    lassign [run offset_figure.tcl -first $half -last $half -gain 20 -integrations 14] status figures
    check offset_known_$sign {$status == 0 && abs([dict get $figures offset_uv] - $sign * 56) < 0.01}
}

# Check that a cancelled offset reads near zero in both orders
lassign [run offset_figure.tcl -first 3e-3 -last -2.9e-3 -gain 20 -integrations 14] status one
lassign [run offset_figure.tcl -first -2.9e-3 -last 3e-3 -gain 20 -integrations 14] status other
check offset_orders {abs([dict get $one offset_uv] - 0.3571) < 0.001 && [dict get $one offset_uv] == [dict get $other offset_uv]}

# Check that missing or garbled arguments fail
foreach arguments {{} {-first 1e-3 -last 1e-3 -gain 20} {-first x -last 1e-3 -gain 20 -integrations 14} {-first 1e-3 -last 1e-3 -gain 0 -integrations 14}} {
    lassign [run offset_figure.tcl {*}$arguments] status figures
    check "offset_rejects {$arguments}" {$status != 0 && ![dict exists $figures offset_uv]}
}

# Check the worst of two gains in both orders, 12 integrations
# known.log holds 60 uV at gain 16 and -20 uV at gain 24, swapped.log 20 uV
# and -60 uV, and both hold a shorted-input pair at gain 16.
set cases [file join $root tests cases offset]
lassign [run offset_figure.tcl -log [file join $cases known.log] -gains 16,24 -zero-gains 16 -integrations 12] status figures
check offset_log_gain16_worst {$status == 0 && abs([dict get $figures offset_uv] - 60) < 0.01
    && abs([dict get $figures offset_g16_uv] - 60) < 0.01 && abs([dict get $figures offset_g24_uv] + 20) < 0.01
    && abs([dict get $figures offset_zero_uv] - 0.5208) < 0.001}
lassign [run offset_figure.tcl -log [file join $cases swapped.log] -gains 16,24 -zero-gains 16 -integrations 12] status figures
check offset_log_gain24_worst {$status == 0 && abs([dict get $figures offset_uv] + 60) < 0.01
    && abs([dict get $figures offset_g16_uv] - 20) < 0.01 && abs([dict get $figures offset_g24_uv] + 60) < 0.01}
lassign [run offset_figure.tcl -log [file join $cases swapped.log] -gains 24,16 -integrations 12] status figures
check offset_log_gain_order {$status == 0 && abs([dict get $figures offset_uv] + 60) < 0.01 && ![dict exists $figures offset_zero_uv]}

# Check that a log with a missing, garbled or stepped reading fails
foreach name {missing garbled step absent} {
    lassign [run offset_figure.tcl -log [file join $cases $name.log] -gains 16,24 -zero-gains 16 -integrations 12] status figures
    check offset_log_rejects_$name {$status != 0 && ![dict exists $figures offset_uv]}
}

# Check that a gain the log does not hold, or no gain at all, fails
foreach gains {{-gains 16,20} {-gains 16 -zero-gains 24} {-zero-gains 16} {-gains 16,16}} {
    lassign [run offset_figure.tcl -log [file join $cases known.log] {*}$gains -integrations 12] status figures
    check "offset_log_rejects {$gains}" {$status != 0 && ![dict exists $figures offset_uv]}
}

# Check the channel prediction from the per-reset, per-integration and reference parts
# known.log splits 60 uV at gain 16 into 62.5 uV of integrations, -1 uV of
# resets and 3.125 uV of reference error at halves of 32, and -20 uV at gain 24
# into -22.5, 1 and -4.1667 uV. The shorted-input pair has its reference step
# of the other sign and no error.
lassign [run offset_figure.tcl -log [file join $cases known.log] -gains 16,24 -zero-gains 16 -integrations 12 -channel-half 32] status figures
check offset_channel_known {$status == 0 && abs([dict get $figures offset_channel_g16_uv] - 64.625) < 0.01
    && abs([dict get $figures offset_channel_g16_integration_uv] - 62.5) < 0.01
    && abs([dict get $figures offset_channel_g16_reset_uv] + 1) < 0.01
    && abs([dict get $figures offset_channel_g16_reference_uv] - 3.125) < 0.01
    && abs([dict get $figures offset_channel_g24_uv] + 25.6667) < 0.01
    && abs([dict get $figures offset_channel_g24_reference_uv] + 4.1667) < 0.01
    && abs([dict get $figures offset_channel_uv] - 64.625) < 0.01
    && abs([dict get $figures offset_zero_channel_uv] - 0.5208) < 0.001
    && abs([dict get $figures offset_uv] - 60) < 0.01}
lassign [run offset_figure.tcl -log [file join $cases known.log] -gains 16 -integrations 12 -channel-half 16] status figures
check offset_channel_half16 {$status == 0 && abs([dict get $figures offset_channel_g16_uv] - 66.8155) < 0.01}
lassign [run offset_figure.tcl -log [file join $cases swapped.log] -gains 24,16 -integrations 12 -channel-half 32] status figures
check offset_channel_gain24_worst {$status == 0 && abs([dict get $figures offset_channel_uv] + 60) < 0.01
    && abs([dict get $figures offset_channel_g16_uv] - 20) < 0.01}
lassign [run offset_figure.tcl -log [file join $cases known.log] -gains 16,24 -integrations 12] status figures
check offset_channel_only_when_asked {$status == 0 && ![dict exists $figures offset_channel_uv]}

# Check that a missing or garbled part of the prediction fails
foreach name {no_reset no_step no_excitation garbled_odd} {
    lassign [run offset_figure.tcl -log [file join $cases $name.log] -gains 16,24 -integrations 12 -channel-half 32] status figures
    check offset_channel_rejects_$name {$status != 0 && ![dict exists $figures offset_uv] && ![dict exists $figures offset_channel_uv]}
}
foreach arguments {{-channel-half 7} {-channel-half 0} {-channel-half x} {-integrations 11 -channel-half 32}} {
    lassign [run offset_figure.tcl -log [file join $cases known.log] -gains 16,24 -integrations 12 {*}$arguments] status figures
    check "offset_channel_rejects {$arguments}" {$status != 0 && ![dict exists $figures offset_channel_uv]}
}
lassign [run offset_figure.tcl -first 1e-3 -last 1e-3 -gain 20 -integrations 14 -channel-half 32] status figures
check offset_channel_rejects_pair {$status != 0 && ![dict exists $figures offset_uv]}

# Check both input modes at three gains, with short sequences of 2 integrations a half
# modes.log holds residues set by hand: at gain 20 the bridge second half has a
# slope of 100 uV against 150 uV on the shorted input, so the bridge reads
# 0.5 x 50 uV x 3906 / Vr = 0.4313 counts low, and the gain 20 bridge figure
# of 3.75 uV stays out of offset_uv.
set modes {-gains 16,24 -integrations 12 -zero-gains 16,20,24 -zero-integrations 4 -extra-gains 20 -extra-integrations 4}
set residue_file [file join $root build offset_figure_test.residues]
file mkdir [file dirname $residue_file]
file delete $residue_file
lassign [run offset_figure.tcl -log [file join $cases modes.log] {*}$modes -count-half 64 -residues $residue_file] status figures
check offset_modes_known {$status == 0 && abs([dict get $figures offset_uv] - 0.8333) < 0.001
    && abs([dict get $figures offset_g20_uv] - 3.75) < 0.001
    && abs([dict get $figures offset_zero_g16_uv] - 3.75) < 0.001
    && abs([dict get $figures offset_zero_uv] - 5) < 0.001
    && abs([dict get $figures residue_difference_g16_counts] - 0.0712) < 0.001
    && abs([dict get $figures residue_difference_g20_counts] + 0.4313) < 0.001
    && abs([dict get $figures residue_difference_g24_counts] - 0.2168) < 0.001
    && abs([dict get $figures residue_difference_counts] + 0.4313) < 0.001}

# Check the residue file against the residues set by hand
proc residue_file {path} {
    set values [dict create]
    if {[catch {open $path} channel]} { return $values }
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    close $channel
    return $values
}
set written [residue_file $residue_file]
check offset_residues_known {[dict size $written] == 37
    && abs([dict get $written bridge_g16_first_reset_v] - 1e-4) < 1e-9
    && abs([dict get $written bridge_g16_second_slope_v] - 1e-5) < 1e-9
    && abs([dict get $written bridge_g24_first_reference_v] - 2e-3) < 1e-9
    && abs([dict get $written zero_g16_first_reference_v] - 1e-3) < 1e-9
    && abs([dict get $written zero_g20_second_slope_v] - 1.5e-4) < 1e-9
    && abs([dict get $written zero_g16_second_slope_v] + 1e-5) < 1e-9
    && [dict get $written vexc_v] == 3.0}

# Check that swapped input modes at gain 20 swap the sign of the difference
file delete $residue_file
lassign [run offset_figure.tcl -log [file join $cases modes_swapped.log] {*}$modes -count-half 64 -residues $residue_file] status figures
set written [residue_file $residue_file]
check offset_modes_swapped {$status == 0 && abs([dict get $figures residue_difference_g20_counts] - 0.4313) < 0.001
    && abs([dict get $figures residue_difference_counts] - 0.4313) < 0.001
    && abs([dict get $figures offset_g20_uv] - 5) < 0.001
    && abs([dict get $written bridge_g20_second_slope_v] - 1.5e-4) < 1e-9
    && abs([dict get $written zero_g20_second_slope_v] - 1e-4) < 1e-9}

# Check that a missing reading or a missing mode fails and writes no residues
foreach {name arguments} [list \
        missing [list -log [file join $cases modes_missing.log] {*}$modes -residues $residue_file] \
        no_zero_gain [list -log [file join $cases modes.log] -gains 16,24 -integrations 12 -count-half 64] \
        gain_twice [list -log [file join $cases modes.log] -gains 16,20 -extra-gains 20 -integrations 12] \
        odd_short [list -log [file join $cases modes.log] {*}[lrange $modes 0 3] -zero-integrations 3 -residues $residue_file] \
        no_excitation [list -log [file join $cases no_excitation.log] -gains 16,24 -integrations 12 -residues $residue_file]] {
    file delete $residue_file
    lassign [run offset_figure.tcl {*}$arguments] status figures
    check offset_modes_rejects_$name {$status != 0 && [dict size $figures] == 0 && ![file exists $residue_file]}
}
file delete $residue_file
