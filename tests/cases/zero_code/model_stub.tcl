#!/usr/bin/env tclsh
# Stand-in model for the zero-code cases

# Answer from the table in ZERO_CODE_STUB, one "gain code" pair a gain
# A gain that the table lacks prints no code, and "fail" exits with an error.
array set options $argv
set gain $options(-gain)
set channel [open $options(-params)]
set text [read $channel]
close $channel
foreach mode {bridge zero} {
    if {![regexp "(?m)^${mode}_g${gain}_second_slope_v " $text]} {
        puts "stub: no $mode residue of gain $gain"
        exit 1
    }
}
if {[regexp "(?m)^\\w+_g(?!$gain)\\d+_first_reset_v " $text]} {
    puts "stub: residues of another gain"
    exit 1
}
set table $::env(ZERO_CODE_STUB)
if {$table eq "fail"} { exit 1 }
if {[dict exists $table $gain]} { puts "code = [dict get $table $gain]" }
foreach name {d_first d_second doff_first doff_second} { puts "$name = 1" }
puts "d_exact = 2.25"
puts "doff_exact = 2.0"
