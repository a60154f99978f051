# Model stand-in for the agreement tests
# Prints the figures that the parameter file lists for the asked ratio, and
# fails where it lists "fail".
foreach {key value} $argv { set option($key) $value }
set channel [open $option(-params)]
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] ne $option(-ratio)} continue
    if {[lindex $line 1] eq "fail"} { puts stderr "model stand-in: asked to fail"; exit 1 }
    puts "[lindex $line 1] = [lindex $line 2]"
}
close $channel
