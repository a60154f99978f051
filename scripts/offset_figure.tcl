#!/usr/bin/env tclsh
# Offset after cancellation

set script_name offset_figure
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# Predict the raw offset of a conversion in halves of the channel bench
# Integrator 2 sums V1 after every integration of a half, so a residue left at
# the reset counts in every sample and the reference error in every sample
# after an odd count of decisions. The channel's decisions are taken to follow
# the ideal modulator's, whose forced first decision leaves one positive
# reference step after each odd count of integrations.
proc channel_parts {reset odd last integrations reference half} {
    set slope [expr {($last - $reset) / $integrations}]
    set step [expr {$reset + ($integrations - 1) * $slope - $odd}]
    if {abs(abs($step) / $reference - 1) > 0.1} { return {} }
    set error [expr {$reference - abs($step)}]
    list $slope [expr {2 * $reset / ($half - 2)}] [expr {$error / ($half - 1)}]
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

set usage "usage: offset_figure.tcl -first V -last V -gain G -integrations N | -log FILE -gains G,G \[-zero-gains G,G\] -integrations N \[-max-reading V\] \[-channel-half N\]"
set options [dict create -first "" -last "" -gain "" -log "" -gains "" -zero-gains "" -integrations "" -max-reading 0.1 -channel-half ""]
set options [read_options $usage $options $argv]
set count [number -integrations [dict get $options -integrations]]
if {$count < 1 || $count != int($count)} { fail "bad integration count '$count'" }
set limit [number -max-reading [dict get $options -max-reading]]
if {$limit <= 0} { fail "bad -max-reading '$limit'" }
set channel_half [dict get $options -channel-half]
if {$channel_half ne "" && (![string is integer -strict $channel_half] || $channel_half < 4 || $channel_half % 2)} {
    fail "bad -channel-half '$channel_half'"
}
if {$channel_half ne "" && $count % 2} { fail "odd integration count '$count' with -channel-half" }

# Take one pair of readings from the arguments
if {[dict get $options -log] eq ""} {
    if {[dict get $options -gains] ne "" || [dict get $options -zero-gains] ne "" || $channel_half ne ""} { fail $usage }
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

# Read every V1 reading and the excitation from the bench log
# A reading after an odd count of integrations holds one reference step, so
# the limit does not apply to it.
set path [dict get $options -log]
if {[catch {open $path} channel]} { fail "cannot read '$path'" }
set readings [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(v1_(?:first|last)_(?:bridge|zero)_g\d+(_reset|_odd)?|vexc_v)\s*=\s*(\S+)\s*$} $line -> name kind value]} {
        if {![string is double -strict $value]} { fail "bad reading '[string trim $line]'" }
        if {$name ne "vexc_v" && $kind ne "_odd" && abs($value) > $limit} {
            fail "reading '[string trim $line]' is beyond $limit V, which only a reference step gives"
        }
        dict set readings $name $value
    }
}
close $channel
if {$channel_half ne ""} {
    if {![dict exists $readings vexc_v]} { fail "no vexc_v in '$path'" }
    set excitation [dict get $readings vexc_v]
    if {$excitation <= 0} { fail "excitation of $excitation V" }
}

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
    if {$channel_half eq ""} continue

    # Add the parts of both halves, referred to the input
    set prefix [expr {$mode eq "bridge" ? "offset_channel" : "offset_zero_channel"}]
    set predictions {}
    foreach gain $gains {
        set reference [reference_v $excitation $gain]
        set sums {0 0 0}
        foreach part {first last} {
            set key v1_${part}_${mode}_g$gain
            foreach kind {_reset _odd} {
                if {![dict exists $readings $key$kind]} { fail "no $key$kind in '$path'" }
            }
            set parts [channel_parts [dict get $readings ${key}_reset] [dict get $readings ${key}_odd] \
                [dict get $readings $key] [expr {$count / 2}] $reference $channel_half]
            if {$parts eq ""} { fail "${key}_odd does not hold exactly one reference step of $reference V" }
            set sums [lmap sum $sums value $parts {expr {$sum + $value}}]
        }
        set parts [lmap sum $sums {expr {$sum / (2 * $gain) * 1e6}}]
        foreach label {integration reset reference} value $parts {
            lappend lines [format "%s_g%d_%s_uv = %.4f" $prefix $gain $label $value]
        }
        set value [expr {[tcl::mathop::+ {*}$parts]}]
        lappend lines [format "%s_g%d_uv = %.4f" $prefix $gain $value]
        lappend predictions $value
    }
    lappend lines [format "%s_uv = %.4f" $prefix [worst $predictions]]
}
puts [join $lines \n]
