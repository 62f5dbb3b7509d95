package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. scripts stage.tcl]

proc stage_log {name} {
    set channel [open [file join [file dirname [info script]] cases stage $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {figures} {
    set result {}
    foreach {name value} $figures {
        lappend result $name [format %.4g $value]
    }
    return $result
}

test ideal-residue-1 {full scale with d = +1 and -1, and d = 0} -body {
    list [stage::ideal_residue 1.0 1] [stage::ideal_residue -1.0 -1] [stage::ideal_residue 0.2 0]
} -result {1.0 -1.0 0.3875}

test device-1 {device name from a saved vector} -body {
    list [stage::device {@n.xanalog.xcore.xota.xinp.nsg13_hv_pmos[vsat]}] \
        [stage::device {@n.xanalog.xcore.xota.xsinkn.nsg13_hv_nmos[vsat]}]
} -result {xinp xsinkn}

test device-2 {a vector that is not a margin fails} -body {
    stage::device {v(xanalog.outp)}
} -returnCodes error -result {not a device margin: 'v(xanalog.outp)'}

test saturation-1 {known run: margins in mV, the worst device, case and window} -body {
    lassign [stage::saturation [stage_log known.log]] figures worst
    list [rounded $figures] $worst
} -result {{margin_idle_mv 200 margin_sampling_mv 300 margin_resetting_mv 300 margin_amplifying_mv 73.1 margin_min_mv 73.1 summing_low_v 0.219 summing_high_v 1.102} {xinp high_plus amplifying}}

test saturation-2 {a device in triode counts below zero, worst first in the log} -body {
    lassign [stage::saturation [stage_log worst_first.log]] figures worst
    list [format %.4g [dict get $figures margin_min_mv]] $worst
} -result {-12.5 {xsinkp high_plus idle}}

test saturation-3 {the same with the worst last in the log} -body {
    lassign [stage::saturation [stage_log worst_last.log]] figures worst
    list [format %.4g [dict get $figures margin_min_mv]] $worst
} -result {-12.5 {xinp low_zero amplifying}}

test saturation-4 {a missing window fails} -body {
    stage::saturation [stage_log missing_window.log]
} -returnCodes error -result {case low_zero has no margins in the resetting window}

test saturation-5 {a garbled margin fails} -body {
    stage::saturation [stage_log garbled.log]
} -returnCodes error -result {not a number: '0.3x'}

test saturation-6 {an empty window fails} -body {
    stage::saturation [stage_log empty_window.log]
} -returnCodes error -result {case high_minus, amplifying: no time point in the window}

test saturation-7 {a case whose residue shows the wrong decision fails} -body {
    stage::saturation [stage_log wrong_decision.log]
} -returnCodes error -result {case low_zero: residue -0.5502 V, expected about 0.3875 V}

test saturation-8 {an empty log fails} -body {
    stage::saturation ""
} -returnCodes error -result {no case records}

cleanupTests
