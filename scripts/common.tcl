# Parts shared by the channel's measurement scripts
# A script sets script_name, then sources this file.

# Stop with a message on stderr and exit status 2
proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 2
}

# Read -key value pairs over a dict of defaults
# No arguments, an odd count or an unknown key fails with the usage line.
proc read_options {usage defaults arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2} { fail $usage }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} { fail "unknown option '$key'" }
        dict set defaults $key $value
    }
    return $defaults
}

# Cref of each gain in units of Cs1/53: 4 units at gains 16 and 20, 5 at 24
proc reference_units {gain} {
    if {$gain ni {16 20 24}} { fail "bad gain '$gain'" }
    expr {$gain == 24 ? 5 : 4}
}

# Reference step Vr = Vexc x Cref/Cs1, with Cs1 = 53 units
proc reference_v {excitation gain} {
    expr {$excitation * [reference_units $gain] / 53.0}
}

# Solve a small linear least-squares problem by its normal equations
proc fit {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} { fail "[llength $rows] steps for $size unknowns" }
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend line $sum
        lappend matrix $line
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) < 1e-30} { fail "the fit is singular" }
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set factor [expr {[lindex $matrix $k $i] / $pivot}]
            for {set j $i} {$j <= $size} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Read the "name = value" lines that a script or simulation printed
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# Pick the value of larger magnitude, keeping its sign
proc worst {values} {
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($pick)} { set pick $value }
    }
    return $pick
}
