package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. scripts measure.tcl]

proc case_log {name} {
    set channel [open [file join [file dirname [info script]] cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test ideal-code-1 {full scale and midscale} -body {
    list [measure::ideal_code 0] [measure::ideal_code 0.9] [measure::ideal_code -1.0]
} -result {512.0 972.8 0.0}

test code-error-1 {worst of two, larger last} -body {
    measure::code_error {{0.3 666} {0.9 974}}
} -result 1.2000000000000455

test code-error-2 {worst of two, larger first} -body {
    measure::code_error {{0.9 974} {0.3 666}}
} -result 1.2000000000000455

test code-error-3 {a code below ideal counts as much as one above} -body {
    measure::code_error {{-0.2 407} {0.3 666}}
} -result 2.6000000000000227

test code-error-4 {no conversions fail} -body {
    measure::code_error {}
} -returnCodes error -result {no conversions}

test code-error-5 {garbled code fails} -body {
    measure::code_error {{0.3 x66}}
} -returnCodes error -match glob -result {not a number*}

test power-1 {avdd and reference power} -body {
    format %.4f [measure::power_mw 7.5e-4 3.3 1.0e-5 1.0]
} -result 2.4850

test settle-1 {settling error in mV, either side of the final value} -body {
    list [format %.3f [measure::settle_error_mv 0.99962 1.00011]] [format %.3f [measure::settle_error_mv 1.00060 1.00011]]
} -result {0.490 0.490}

test adc-dc-1 {figures of a known run} -body {
    set figures [measure::adc_dc [case_log adc_dc_run.log]]
    list [dict get $figures overrange_code] [dict get $figures code_1] [dict get $figures code_4] \
        [format %.1f [dict get $figures code_error_lsb]] [format %.1f [dict get $figures code_error_uncal_lsb]] \
        [dict get $figures radix] [format %.3f [dict get $figures analog_power_mw]]
} -result {1023 77 973 0.6 9.2 0.516113 2.485}

test adc-dc-2 {garbled conversion fails} -body {
    measure::adc_dc [case_log adc_dc_garbled.log]
} -returnCodes error -match glob -result {not a number*}

test adc-dc-3 {missing supply record fails} -body {
    measure::adc_dc [case_log adc_dc_no_supply.log]
} -returnCodes error -result {no supply record}

test adc-dc-4 {missing conversion fails} -body {
    measure::adc_dc [case_log adc_dc_short.log]
} -returnCodes error -result {expected 5 conversion records, found 4}

test adc-dc-5 {a schedule a cycle off fails} -body {
    measure::adc_dc [case_log adc_dc_late.log]
} -returnCodes error -match glob -result {the first conversion starts 166.7 ns*}

test adc-dc-6 {an error line in the run fails} -body {
    measure::adc_dc "error: no valid after conversion 2\n[case_log adc_dc_run.log]"
} -returnCodes error -result {run reports: no valid after conversion 2}

test settle-2 {figures of a known run} -body {
    set figures [measure::settle [case_log settle_run.log]]
    list [dict get $figures residue_v] [format %.2f [dict get $figures error_mv]]
} -result {1.00011 0.49}

test settle-3 {garbled residue record fails} -body {
    measure::settle [case_log settle_garbled.log]
} -returnCodes error -result {no residue record}

test settle-4 {empty log fails} -body {
    measure::settle ""
} -returnCodes error -result {no residue record}

test read-log-1 {missing run folder fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::read_log
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests
