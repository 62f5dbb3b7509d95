package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_reset.tcl]
set cases [file join $root tests cases logic_reset]
set work [file join $root build tests logic_reset]

proc unknown {source} {
    lindex [logic_reset::measure $source $::work] 0
}

test product {every output of the logic is known after reset} {
    unknown [file join $root rtl adc_logic.sv]
} {0}

test one-register {one output register without reset is counted once, by name} {
    set result [logic_reset::measure [file join $cases unreset_flag.sv] $work]
    list [lindex $result 0] [lindex $result 1]
} {1 {{unknown after reset: cal_done}}}

test whole-bus {a ten-bit output without reset counts ten bits} {
    unknown [file join $cases unreset_bus.sv]
} {10}

test missing-source {a missing source fails} -body {
    unknown [file join $cases absent.sv]
} -returnCodes error -match glob -result {cannot read*}

test garbled-source {a source that does not compile fails} -body {
    unknown [file join $cases garbled.sv]
} -returnCodes error -match glob -result {iverilog failed*}

test parse-known {the count is read from its line} {
    logic_reset::parse "edges checked: 799\nunknown_outputs = 3\n"
} {3}

test parse-missing {output without the count fails} -body {
    logic_reset::parse "edges checked: 799\n"
} -returnCodes error -match glob -result {expected one unknown_outputs line, found 0}

test parse-twice {two counts fail} -body {
    logic_reset::parse "edges checked: 9\nunknown_outputs = 0\nunknown_outputs = 2\n"
} -returnCodes error -match glob -result {expected one unknown_outputs line, found 2}

test parse-no-edges {a run that checked no edge fails} -body {
    logic_reset::parse "edges checked: 0\nunknown_outputs = 0\n"
} -returnCodes error -result {no clock edge was checked}

test parse-fatal {a fatal message fails even with a count} -body {
    logic_reset::parse "FATAL: tb.sv:3: stop\nedges checked: 9\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {simulation error: FATAL*}

cleanupTests
