package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]
set cases [file join $root tests cases logic_bench]
set parameters [file join $cases params.txt]
set work [file join $root build tests logic_bench]

proc failures {source parameters} {
    lindex [logic_bench::measure $source $parameters $::work] 0
}

test product {the logic passes every check around the non-ideal model} {
    failures [file join $root rtl adc_logic.sv] $parameters
} {0}

test planted-parity {the planted parity fault fails the radix and the codes} -setup {
    set copy [file join $work fault]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl adc_logic.sv] [file join $copy rtl]
    exec git -C $copy apply [file join $root tests faults parity_after_array_a.patch]
} -body {
    set result [logic_bench::measure [file join $copy rtl adc_logic.sv] $parameters $work]
    list [expr {[lindex $result 0] > 0}] \
        [llength [lsearch -all [lindex $result 1] {FAIL power-up radix*}]]
} -result {1 1}

test missing-parameters {a missing parameter file fails} -body {
    failures [file join $root rtl adc_logic.sv] [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read*}

test unknown-parameter {a parameter the model does not know stops the run} -body {
    failures [file join $root rtl adc_logic.sv] [file join $cases unknown_parameter.txt]
} -returnCodes error -match glob -result {vvp failed*unknown parameter ota_gian*}

test parse-known {the count agrees with the FAIL lines} {
    logic_bench::parse "PASS a: x\nFAIL b: y\nFAIL c: z\n1 checks passed\nfailures = 2\n"
} {2}

test parse-disagree {a count that the FAIL lines contradict fails} -body {
    logic_bench::parse "FAIL b: y\n0 checks passed\nfailures = 0\n"
} -returnCodes error -match glob -result {*its lines show 1 failures}

test parse-missing {output without the count fails} -body {
    logic_bench::parse "PASS a: x\n1 checks passed\n"
} -returnCodes error -result {expected one failures line, found 0}

test parse-no-checks {a run with no check fails} -body {
    logic_bench::parse "0 checks passed\nfailures = 0\n"
} -returnCodes error -result {no check ran}

test parse-fatal {a fatal message fails even with a count} -body {
    logic_bench::parse "FATAL: model.sv:3: stop\nPASS a: x\n1 checks passed\nfailures = 0\n"
} -returnCodes error -match glob -result {simulation error: FATAL*}

cleanupTests
