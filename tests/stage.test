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
    list [stage::device {@n.xreplica.xinp.nsg13_hv_pmos[vsat]}] \
        [stage::device {@n.xanalog.xcore.xota.xsinkn.nsg13_hv_nmos[vsat]}]
} -result {xinp xsinkn}

test device-2 {a vector that is not a margin fails} -body {
    stage::device {v(xanalog.outp)}
} -returnCodes error -result {not a device margin: 'v(xanalog.outp)'}

test saturation-1 {known run: margins in mV, the worst device, case and window} -body {
    lassign [stage::saturation [stage_log known.log]] figures worst netlist
    list [rounded $figures] $worst $netlist
} -result {{margin_idle_mv 200 margin_sampling_mv 300 margin_resetting_mv 300 margin_amplifying_mv 73.1 margin_min_mv 73.1 summing_low_v 0.219 summing_high_v 1.102} {xinp high_plus amplifying} extracted}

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

test netlist-1 {inner nets under their schematic names} -body {
    lassign [stage::saturation [stage_log schematic.log]] figures worst netlist
    list [format %.4g [dict get $figures margin_min_mv]] $netlist
} -result {73.1 schematic}

test netlist-2 {a net with a level under both names fails} -body {
    stage::saturation [stage_log both_names.log]
} -returnCodes error -result {case high_minus: net foldp reaches 0.9472 V as xota_foldp and 0.9472 V as xota.foldp}

test netlist-3 {a net with no level under either name fails} -body {
    stage::saturation [stage_log no_level.log]
} -returnCodes error -result {case low_zero: net srcn reaches 0.0 V as xota_srcn and 0.0 V as xota.srcn}

test netlist-4 {cases on different netlists fail} -body {
    stage::saturation [stage_log mixed_names.log]
} -returnCodes error -result {inner nets under both names in one run}

test netlist-5 {a missing net fails} -body {
    stage::saturation [stage_log missing_net.log]
} -returnCodes error -result {case high_minus has no level for net srcp}

test netlist-6 {a garbled level fails} -body {
    stage::saturation [stage_log garbled_net.log]
} -returnCodes error -result {not a number: '0.95.18'}

test netlist-7 {a net record cut short fails} -body {
    stage::saturation [stage_log short_net.log]
} -returnCodes error -result {garbled net record: low_zero foldp 0.9472}

test netlist-8 {a net that the ota lacks fails} -body {
    stage::saturation [stage_log unknown_net.log]
} -returnCodes error -result {unknown inner net: foldq}

# the script as the post step runs it, on a run folder of its own
proc run_post {log} {
    set folder [makeDirectory post_run]
    file delete -force [file join $folder run.log]
    if {$log ne ""} {
        file copy [file join [file dirname [info script]] cases stage $log] [file join $folder run.log]
    }
    set script [file join [file dirname [info script]] .. scripts stage.tcl]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $script saturation 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    removeDirectory post_run
    return [list $status $output]
}

test post-1 {the post step prints the figures, the worst device and the netlist} -body {
    run_post known.log
} -result {0 {margin_idle_mv = 200
margin_sampling_mv = 300
margin_resetting_mv = 300
margin_amplifying_mv = 73.1
margin_min_mv = 73.1
summing_low_v = 0.219
summing_high_v = 1.102
smallest margin: xinp, case high_plus, amplifying window
core netlist: extracted}}

test post-2 {the post step exits non-zero on a garbled log} -body {
    lassign [run_post garbled.log] status output
    list $status $output
} -result {1 {saturation: not a number: '0.3x'
child process exited abnormally}}

test post-3 {the post step exits non-zero without a run log} -body {
    lindex [run_post ""] 0
} -result 1

cleanupTests
