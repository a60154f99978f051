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
