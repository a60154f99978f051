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

# Check that missing or garbled inputs fail
foreach arguments {{} {-first 1e-3 -last 1e-3 -gain 20} {-first x -last 1e-3 -gain 20 -integrations 14} {-first 1e-3 -last 1e-3 -gain 0 -integrations 14}} {
    lassign [run offset_figure.tcl {*}$arguments] status figures
    check "offset_rejects {$arguments}" {$status != 0 && ![dict exists $figures offset_uv]}
}

# Check both modes read from a bench log, 12 integrations at gain 20
# The bridge readings hold 56 uV x 20 x 6 each; the shorted ones differ in sign.
set cases [file join $root tests cases offset]
lassign [run offset_figure.tcl -log [file join $cases known.log] -gain 20 -integrations 12] status figures
check offset_log {$status == 0 && abs([dict get $figures offset_uv] - 56) < 0.01 && abs([dict get $figures offset_zero_uv] - 0.4167) < 0.001}

# Check that a log with a missing or garbled reading fails
foreach name {missing garbled absent} {
    lassign [run offset_figure.tcl -log [file join $cases $name.log] -gain 20 -integrations 12] status figures
    check offset_log_rejects_$name {$status != 0 && ![dict exists $figures offset_uv]}
}
