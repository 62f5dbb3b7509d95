source [file join [file dirname [info script]] measure.tcl]

set bench [lindex $argv 0]
if {[catch {measure::print [measure::$bench [measure::read_log]]} message]} {
    puts stderr "$bench: $message"
    exit 1
}

# the cycle table of the whole-converter run goes beside its log
if {[info exists measure::residue_table]} {
    set channel [open [file join $::env(SIGNOFF_DIR) residues.txt] w]
    puts $channel "conversion cycle decision residue_v ideal_v error_mv"
    puts $channel [join $measure::residue_table \n]
    close $channel
}
