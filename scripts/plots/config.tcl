package require Tcl 8.6

# The plots run the settling waveform from a copy of the sign-off configuration
# with one bench added, so the committed configuration keeps its own benches.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set output [lindex $argv 0]
if {[llength $argv] != 1} {
    puts stderr "usage: config.tcl OUTPUT"
    exit 1
}

set channel [open [file join $root signoff adc.toml] r]
set text [read $channel]
close $channel
if {![regexp {^include = "[^"]+"\n} $text header]} {
    puts stderr "config: signoff/adc.toml does not start with its include line"
    exit 1
}

file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel $header
puts $channel {name = "plots"}
puts -nonewline $channel [string range $text [string length $header] end]
puts $channel {
[[bench]]
name = "residue_settling"
deck = "benches/plots/residue_settling.sp"
minutes = 30}
close $channel
