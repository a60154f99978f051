# Conversions of the channel processes
# A script sets script_name and sources common.tcl, then this file.

# Q.20 factor of the sequencer, K = (Cref/53) / (G x M x 5e-3/4096), rounded
proc k_scaled {gain half} {
    set norm [expr {($half - 2) * ($half - 1)}]
    set numerator [expr {[reference_units $gain] * 819200 * (1 << 20)}]
    set denominator [expr {53 * $gain * $norm}]
    expr {(2 * $numerator + $denominator) / (2 * $denominator)}
}

# Scale a count by K as the sequencer does, rounding half away from zero
proc scaled {value k} {
    set product [expr {$value * $k}]
    set magnitude [expr {(abs($product) + (1 << 19)) >> 20}]
    expr {$product < 0 ? -$magnitude : $magnitude}
}

# Calibrated code from D and Doff of each half, clamped as the sequencer clamps it
proc calibrated_code {d_first d_second doff_first doff_second k} {
    set unclamped [expr {2048 + [scaled [expr {($d_first - $doff_first) + ($d_second - $doff_second)}] $k]}]
    list [expr {min(max($unclamped, 0), 4095)}] $unclamped
}

# Read the conversions that a process's sequencer logged
# A field that the sequencer left unknown reads as x, and fails where it is used.
proc read_conversions {path} {
    set fields {number code over raw first_raw second_raw cal first_cal second_cal d_first d_second d2_final}
    set value {(-?\d+|x)}
    set pattern "^conversion (\\d+) code $value over $value raw $value first_raw $value second_raw $value cal $value first_cal $value second_cal $value d_first $value d_second $value d2_final (\[01x\])\$"
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set conversions {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        set values [regexp -inline $pattern $line]
        if {$values eq ""} { fail "unreadable line '$line' in '$path'" }
        set conversion [dict create]
        foreach field $fields value [lrange $values 1 end] { dict set conversion $field $value }
        if {[dict get $conversion number] != [llength $conversions] + 1} { fail "conversions out of order in '$path'" }
        lappend conversions $conversion
    }
    close $channel
    return $conversions
}

# Pick one conversion and check the fields that the scripts use
proc conversion {conversions number path} {
    if {[llength $conversions] < $number} { fail "[llength $conversions] conversions in '$path', $number needed" }
    set conversion [lindex $conversions [expr {$number - 1}]]
    foreach field {d_first d_second d2_final raw} {
        if {[dict get $conversion $field] eq "x"} { fail "unknown $field in conversion $number of '$path'" }
    }
    return $conversion
}

# Read "name = value" lines that ngspice printed
proc read_readings {path names} {
    if {[catch {open $path} channel]} { fail "cannot read '$path'" }
    set readings [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![string is double -strict $value]} { fail "bad reading '$line' in '$path'" }
            dict set readings $name $value
        }
    }
    close $channel
    foreach name $names {
        if {![dict exists $readings $name]} { fail "no $name in '$path'" }
    }
    return $readings
}

# Read one process folder: the shorted-input conversion or a bridge conversion
# The shorted-input process logs its conversion first. A bridge process logs
# the stub of the shorted-input conversion first and its bridge conversion
# second.
proc read_process {folder kind gain} {
    set log [file join $folder sequencer.log]
    set conversions [read_conversions $log]
    if {$kind eq "zero"} {
        set conversion [conversion $conversions 1 $log]
        set readings [read_readings [file join $folder run.log] {v2_zero_v vexc_v}]
        set v2 [dict get $readings v2_zero_v]
    } else {
        set conversion [conversion $conversions 2 $log]
        set readings [read_readings [file join $folder run.log] {v2_bridge_v vexc_v idd_ua}]
        set v2 [dict get $readings v2_bridge_v]
    }
    set vexc [dict get $readings vexc_v]
    if {$vexc <= 0} { fail "excitation of $vexc V in '$folder'" }

    # Add what is left of V2 after the final decision, in units of Vr
    # The final strobe's decision counts one more reference step, so the
    # residue is V2 minus that step, and D + residue/Vr holds the input exactly.
    set vr [reference_v $vexc $gain]
    set last [expr {[dict get $conversion d2_final] ? 1 : -1}]
    set d [expr {[dict get $conversion d_first] + [dict get $conversion d_second]}]
    dict set conversion exact [expr {$d + ($v2 - $last * $vr) / $vr}]
    dict set conversion vexc $vexc
    if {[dict exists $readings idd_ua]} { dict set conversion idd_ua [dict get $readings idd_ua] }
    return $conversion
}
