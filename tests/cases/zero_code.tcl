# Zero code cases

# Check the worst calibrated code of three gains in both orders, keeping its sign
# The stand-in model gives each gain's code from ZERO_CODE_STUB.
set cases [file join $root tests cases zero_code]
set stub [file join $cases model_stub.tcl]
set folder [file join $root build zero_code_test]
set arguments [list -residues [file join $cases residues.txt] -dir $folder -model $stub]
foreach {name table worst} {
    low_g20 {16 2049 20 2046 24 2048} -2
    high_g24 {16 2046 20 2047 24 2051} 3
    high_g16 {16 2051 20 2047 24 2046} 3
} {
    set ::env(ZERO_CODE_STUB) $table
    lassign [run zero_code.tcl {*}$arguments] status figures
    check zero_code_$name {$status == 0 && [dict get $figures zero_error_lsb] == $worst
        && [dict get $figures zero_code_g16_lsb] == [dict get $table 16] - 2048
        && [dict get $figures zero_code_g20_lsb] == [dict get $table 20] - 2048
        && abs([dict get $figures zero_exact_difference_g24_counts] - 0.25) < 1e-9}
}

# Check that a missing code, a failed model, a missing residue or a missing model fails
set ::env(ZERO_CODE_STUB) {16 2049 24 2048}
lassign [run zero_code.tcl {*}$arguments] status figures
check zero_code_rejects_missing_code {$status != 0 && ![dict exists $figures zero_error_lsb]}
set ::env(ZERO_CODE_STUB) fail
lassign [run zero_code.tcl {*}$arguments] status figures
check zero_code_rejects_failed_model {$status != 0 && ![dict exists $figures zero_error_lsb]}
set ::env(ZERO_CODE_STUB) {16 2049 20 2046 24 2048}
lassign [run zero_code.tcl -residues [file join $cases residues_no_zero_g20.txt] -dir $folder -model $stub] status figures
check zero_code_rejects_missing_residue {$status != 0 && ![dict exists $figures zero_error_lsb]}
lassign [run zero_code.tcl {*}[lrange $arguments 0 3] -model [file join $cases absent.tcl]] status figures
check zero_code_rejects_missing_model {$status != 0 && ![dict exists $figures zero_error_lsb]}
lassign [run zero_code.tcl {*}$arguments -gains 16,16] status figures
check zero_code_rejects_gain_twice {$status != 0 && ![dict exists $figures zero_error_lsb]}
unset ::env(ZERO_CODE_STUB)
