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

# Split one half's readings into its reset, per-integration and reference parts
# The decisions of a half are taken to follow the ideal modulator's, whose
# forced first decision leaves one reference step after each odd count of
# integrations and none after an even count. The reference part is the step's
# deficit against the ideal Vr.
proc residue_parts {reset odd last integrations reference} {
    set slope [expr {($last - $reset) / $integrations}]
    set step [expr {$reset + ($integrations - 1) * $slope - $odd}]
    if {abs(abs($step) / $reference - 1) > 0.1} { return {} }
    list $reset $slope [expr {$reference - abs($step)}]
}

# Predict one half's share of the raw offset of a conversion in halves of N
# Integrator 2 sums V1 after every integration of a half, so a residue left at
# the reset counts in every sample and the reference error in every sample
# after an odd count of decisions.
proc channel_parts {reset slope error half} {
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

proc half_count {key value} {
    if {$value ne "" && (![string is integer -strict $value] || $value < 4 || $value % 2)} {
        fail "bad $key '$value'"
    }
    return $value
}

proc integration_count {key value} {
    set value [number $key $value]
    if {$value < 1 || $value != int($value)} { fail "bad $key '$value'" }
    return [expr {int($value)}]
}

set usage "usage: offset_figure.tcl -first V -last V -gain G -integrations N | -log FILE -gains G,G \[-zero-gains G,G\] \[-zero-integrations N\] \[-extra-gains G,G\] \[-extra-integrations N\] -integrations N \[-max-reading V\] \[-channel-half N\] \[-count-half N\] \[-residues FILE\]"
set options [dict create -first "" -last "" -gain "" -log "" -gains "" -zero-gains "" -extra-gains "" -integrations "" \
    -zero-integrations "" -extra-integrations "" -max-reading 0.1 -channel-half "" -count-half "" -residues ""]
set options [read_options $usage $options $argv]
set count [integration_count -integrations [dict get $options -integrations]]
set limit [number -max-reading [dict get $options -max-reading]]
if {$limit <= 0} { fail "bad -max-reading '$limit'" }
set channel_half [half_count -channel-half [dict get $options -channel-half]]
set count_half [half_count -count-half [dict get $options -count-half]]
set residue_path [dict get $options -residues]

# Take one pair of readings from the arguments
if {[dict get $options -log] eq ""} {
    foreach key {-gains -zero-gains -extra-gains -zero-integrations -extra-integrations -channel-half -count-half -residues} {
        if {[dict get $options $key] ne ""} { fail $usage }
    }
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
set extra_gains [gain_list -extra-gains [dict get $options -extra-gains]]
foreach gain $extra_gains {
    if {$gain in $bridge_gains} { fail "gain $gain in both -gains and -extra-gains" }
}
set counts [dict create]
foreach {key gains} [list -integrations $bridge_gains -zero-integrations $zero_gains -extra-integrations $extra_gains] {
    set value [dict get $options $key]
    if {$value ne "" && [llength $gains] == 0} { fail "$key without its gains" }
    dict set counts $key [expr {$value eq "" ? $count : [integration_count $key $value]}]
}
set parts_asked [expr {$channel_half ne "" || $count_half ne "" || $residue_path ne ""}]
dict for {name integrations} $counts {
    if {$parts_asked && $integrations % 2} { fail "odd count in $name '$integrations'" }
}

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
if {$parts_asked} {
    if {![dict exists $readings vexc_v]} { fail "no vexc_v in '$path'" }
    set excitation [dict get $readings vexc_v]
    if {$excitation <= 0} { fail "excitation of $excitation V" }
}

proc reading {name} {
    global readings path
    if {![dict exists $readings $name]} { fail "no $name in '$path'" }
    dict get $readings $name
}

# Give each gain's figure, then the worst of each mode
# Print nothing until every reading is there, so a failed log gives no figure.
# Extra gains get figures of their own and stay out of the worst.
set lines {}
set residues [dict create]
set predicted [dict create]
foreach {mode gains extras name prefix} [list \
        bridge $bridge_gains $extra_gains offset_uv offset_channel \
        zero $zero_gains {} offset_zero_uv offset_zero_channel] {
    if {[llength $gains] == 0} continue
    set values {}
    set predictions {}
    foreach gain [concat $gains $extras] {
        set integrations [dict get $counts [expr {$gain in $extras ? "-extra-integrations" : $mode eq "zero" ? "-zero-integrations" : "-integrations"}]]
        set value [figure [reading v1_first_${mode}_g$gain] [reading v1_last_${mode}_g$gain] $gain $integrations]
        set label [expr {$mode eq "bridge" ? "offset_g${gain}_uv" : "offset_zero_g${gain}_uv"}]
        lappend lines [format "%s = %.4f" $label $value]
        if {$gain in $gains} { lappend values $value }
        if {!$parts_asked} continue

        # Split each half into its parts
        set reference [reference_v $excitation $gain]
        foreach part {first last} half {first second} {
            set key v1_${part}_${mode}_g$gain
            set split [residue_parts [reading ${key}_reset] [reading ${key}_odd] [reading $key] [expr {$integrations / 2}] $reference]
            if {$split eq ""} { fail "${key}_odd does not hold exactly one reference step of $reference V" }
            dict set residues ${mode}_g${gain}_${half} $split
        }

        # Add the parts of both halves, referred to the input
        if {$channel_half eq ""} continue
        set sums {0 0 0}
        foreach half {first second} {
            set shares [channel_parts {*}[dict get $residues ${mode}_g${gain}_${half}] $channel_half]
            set sums [lmap sum $sums share $shares {expr {$sum + $share}}]
        }
        set shares [lmap sum $sums {expr {$sum / (2 * $gain) * 1e6}}]
        foreach label {integration reset reference} share $shares {
            lappend lines [format "%s_g%d_%s_uv = %.4f" $prefix $gain $label $share]
        }
        set prediction [tcl::mathop::+ {*}$shares]
        lappend lines [format "%s_g%d_uv = %.4f" $prefix $gain $prediction]
        if {$gain in $gains} { lappend predictions $prediction }
    }
    lappend lines [format "%s = %.4f" $name [worst $values]]
    if {$channel_half ne ""} { lappend lines [format "%s_uv = %.4f" $prefix [worst $predictions]] }
}

# Compare the two input paths in counts of D of a conversion in halves of N
# One count is Vr / (G x M) at the input, with M = (N - 2)(N - 1).
if {$count_half ne ""} {
    set differences {}
    foreach gain [lsort -integer [concat $bridge_gains $extra_gains]] {
        if {$gain ni $zero_gains} continue
        set offsets {}
        foreach mode {bridge zero} {
            set sum 0
            foreach half {first second} {
                set sum [expr {$sum + [tcl::mathop::+ {*}[channel_parts {*}[dict get $residues ${mode}_g${gain}_${half}] $count_half]]}]
            }
            lappend offsets [expr {$sum / (2 * $gain)}]
        }
        set integrations [expr {($count_half - 2) * ($count_half - 1)}]
        set value [expr {([lindex $offsets 0] - [lindex $offsets 1]) * $gain * $integrations / [reference_v $excitation $gain]}]
        lappend lines [format "residue_difference_g%d_counts = %.4f" $gain $value]
        lappend differences $value
    }
    if {[llength $differences] == 0} { fail "no gain has both input modes for -count-half" }
    lappend lines [format "residue_difference_counts = %.4f" [worst $differences]]
}

# Write the residues for the model
if {$residue_path ne ""} {
    set text [list "# V1 residues from [file tail $path], written by offset_figure.tcl"]
    foreach key [lsort [dict keys $residues]] {
        foreach label {reset slope reference} value [dict get $residues $key] {
            lappend text [format "%s_%s_v %.9e" $key $label $value]
        }
    }
    lappend text [format "vexc_v %.9e" $excitation]
    if {[catch {
        set channel [open $residue_path w]
        puts $channel [join $text \n]
        close $channel
    } message]} { fail "cannot write '$residue_path': $message" }
}
puts [join $lines \n]
