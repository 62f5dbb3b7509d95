source [file join [file dirname [info script]] measure.tcl]

set bench [lindex $argv 0]
if {[catch {measure::print [measure::$bench [measure::read_log]]} message]} {
    puts stderr "$bench: $message"
    exit 1
}
