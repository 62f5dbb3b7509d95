package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    file join $::cases $name
}

test clean-route {an empty router report and a last count of 0 give 0} {
    flow::violations [case drc_clean.rpt] [case route_converged.log]
} {0}

test three-violations {every violation of the report is counted} {
    flow::violations [case drc_three.rpt] [case route_three.log]
} {3}

test last-count {the log's last count is taken, not its largest} {
    flow::logged_violations [case route_converged.log]
} {0}

test disagree {a report that the log contradicts fails} -body {
    flow::violations [case drc_clean.rpt] [case route_three.log]
} -returnCodes error -match glob -result {*lists 0 violations*counts 3}

test garbled-report {report text with no readable violation fails} -body {
    flow::route_violations [case drc_garbled.rpt]
} -returnCodes error -match glob -result {*no violation the count can read}

test missing-report {a missing router report fails} -body {
    flow::violations [case absent.rpt] [case route_converged.log]
} -returnCodes error -match glob -result {cannot read*}

test log-without-count {a router log without a count fails} -body {
    flow::logged_violations [case route_empty.log]
} -returnCodes error -match glob -result {*holds no count of violations}

test slack-known {setup and hold slack with their corner} {
    flow::slacks [case timing_slow.rpt]
} {corner slow setup 48.806 hold 0.424}

test slack-negative {a negative hold slack keeps its sign} {
    flow::slacks [case timing_negative.rpt]
} {corner fast setup 12.500 hold -0.031}

test slack-missing {a report without hold slack fails} -body {
    flow::slacks [case timing_no_hold.rpt]
} -returnCodes error -match glob -result {*expected one worst min slack, found 0}

test slack-unconstrained {an infinite slack, where nothing is timed, fails} -body {
    flow::slacks [case timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*setup slack 'INF' is not a number}

test timing-error {an error in the timing run fails, even with slack printed} -body {
    flow::slacks [case timing_error.rpt]
} -returnCodes error -match glob -result {*Error: constraint.sdc*}

test one-corner {each timing run loads the Liberty of its own corner alone} {
    set script [flow::timing_script slow /lib/slow.lib /results /constraint.sdc]
    list [regexp -all {read_liberty} $script] [string match {*read_liberty /lib/slow.lib*} $script]
} {1 1}

cleanupTests
