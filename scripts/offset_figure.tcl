#!/usr/bin/env tclsh
# Offset after cancellation

proc fail {message} {
    puts stderr "offset_figure: $message"
    exit 2
}

# Sum the two halves as integrator 2 would, per integration and per unit gain
# V1 after each half's last integration holds every integration of that half
# with a1 = Cs1/Ci1 = 1, so the sum divided by the integrations that really
# took place is the input offset.
proc figure {first last gain count} {
    expr {($first + $last) / ($count * $gain) * 1e6}
}

# Pick the figure of larger magnitude, keeping its sign
proc worst {values} {
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($pick)} { set pick $value }
    }
    return $pick
}

proc number {key value} {
    if {![string is double -strict $value]} { fail "bad or missing $key '$value'" }
    return $value
}

proc gain_list {key text} {
    set gains {}
    foreach gain [split $text ,] {
        if {![string is integer -strict $gain] || $gain <= 0} { fail "bad gain '$gain' in $key" }
        if {$gain in $gains} { fail "gain $gain twice in $key" }
        lappend gains $gain
    }
    return $gains
}

set usage "usage: offset_figure.tcl -first V -last V -gain G -integrations N | -log FILE -gains G,G \[-zero-gains G,G\] -integrations N \[-max-reading V\]"
set options [dict create -first "" -last "" -gain "" -log "" -gains "" -zero-gains "" -integrations "" -max-reading 0.1]
if {[llength $argv] == 0 || [llength $argv] % 2} { fail $usage }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option '$key'" }
    dict set options $key $value
}
set count [number -integrations [dict get $options -integrations]]
if {$count < 1 || $count != int($count)} { fail "bad integration count '$count'" }
set limit [number -max-reading [dict get $options -max-reading]]
if {$limit <= 0} { fail "bad -max-reading '$limit'" }

# Take one pair of readings from the arguments
if {[dict get $options -log] eq ""} {
    if {[dict get $options -gains] ne "" || [dict get $options -zero-gains] ne ""} { fail $usage }
    set gain [number -gain [dict get $options -gain]]
    if {$gain <= 0} { fail "bad gain '$gain'" }
    set first [number -first [dict get $options -first]]
    set last [number -last [dict get $options -last]]
    puts [format "offset_uv = %.4f" [figure $first $last $gain $count]]
    exit 0
}
foreach key {-first -last -gain} {
    if {[dict get $options $key] ne ""} { fail "$key goes without -log" }
}
set bridge_gains [gain_list -gains [dict get $options -gains]]
if {[llength $bridge_gains] == 0} { fail "no bridge gains given" }
set zero_gains [gain_list -zero-gains [dict get $options -zero-gains]]

# Read every V1 reading of the bench log
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set readings [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(v1_(?:first|last)_(?:bridge|zero)_g\d+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} { fail "bad reading '[string trim $line]'" }
        if {abs($value) > $limit} { fail "reading '[string trim $line]' is beyond $limit V, which only a reference step gives" }
        dict set readings $name $value
    }
}
close $channel

# Give each gain's figure, then the worst of each mode
# Print nothing until every reading is there, so a failed log gives no figure.
set lines {}
foreach {mode gains name} [list bridge $bridge_gains offset_uv zero $zero_gains offset_zero_uv] {
    if {[llength $gains] == 0} continue
    set values {}
    foreach gain $gains {
        foreach part {first last} {
            if {![dict exists $readings v1_${part}_${mode}_g$gain]} { fail "no v1_${part}_${mode}_g$gain in '$path'" }
        }
        set value [figure [dict get $readings v1_first_${mode}_g$gain] [dict get $readings v1_last_${mode}_g$gain] $gain $count]
        set label [expr {$mode eq "bridge" ? "offset_g${gain}_uv" : "offset_zero_g${gain}_uv"}]
        lappend lines [format "%s = %.4f" $label $value]
        lappend values $value
    }
    lappend lines [format "%s = %.4f" $name [worst $values]]
}
puts [join $lines \n]
