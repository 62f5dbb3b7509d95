package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. scripts model_params.tcl]

proc case {name} {
    return [model_params::read_file [file join [file dirname [info script]] cases model_params $name]]
}

proc rounded {values {digits 6}} {
    set result {}
    foreach {name value} $values {
        lappend result $name [format %.${digits}g $value]
    }
    return $result
}

test amplify-1 {amplify phase at both clocks} -body {
    list [format %.4f [model_params::amplify_ns [model_params::period_ns 6e6]]] \
        [format %.4f [model_params::amplify_ns [model_params::period_ns 12e6]]]
} -result {81.1333 39.4667}

test closed-1 {array a amplifying with d = +1, array b sampling} -body {
    model_params::closed b amplify_a 1
} -result {{ph1 b_top b_vcm} {ph2e b_top} {ph2 cres a_sum a_fb a_dp b_res}}

test closed-2 {array b amplifying with d = -1, array a sampling the outputs} -body {
    model_params::closed a amplify_b -1
} -result {{ph1 a_top a_vcm} {ph2e a_top} {ph2 cres b_sum b_fb b_dn a_res a_fb}}

test closed-3 {a decision out of range fails} -body {
    model_params::closed a sample 2
} -returnCodes error -result {unknown decision: 2}

test schedule-1 {edges of a sampling cycle and an amplify cycle, and the input step} -body {
    lassign [model_params::schedule [model_params::conversion 0.5 1] 100.0 0.0 3.3] text times end
    set lines [split $text \n]
    list [lindex $lines [lsearch -glob $lines "v_a_sum *"]] \
        [lindex $lines [lsearch -glob $lines "v_b_topb *"]] \
        [lindex $lines [lsearch -glob $lines "vinp *"]] $times $end
} -result [list \
    {v_a_sum a_sum_source 0 pwl(0 0 152.500n 0 153.500n {vdd} 201.300n {vdd} 202.300n 0)} \
    {v_b_topb b_topb_source 0 pwl(0 {vdd} 3.300n {vdd} 4.300n 0 50.500n 0 51.500n {vdd} 103.300n {vdd} 104.300n 0 150.500n 0 151.500n {vdd} 152.500n {vdd} 153.500n 0 200.300n 0 201.300n {vdd})} \
    {vinp inp_source 0 pwl(0 {vdd/2+0.250000})} \
    {{0.0 53.0 100.8} {100.0 153.0 200.8}} 200.0]

test schedule-2 {a held amplify phase moves every later edge} -body {
    lassign [model_params::schedule [model_params::conversion 0 -1 hold_ns 50] 100.0 0.0 3.3] text times end
    list $times $end
} -result {{{0.0 53.0 100.8} {100.0 153.0 250.8}} 250.0}

test schedule-3 {the input moves 10 ns into the cycle that samples it} -body {
    set cycles [concat [model_params::conversion 0 0] [model_params::conversion -0.4 -1]]
    lassign [model_params::schedule $cycles 100.0 0.0 3.3] text
    set lines [split $text \n]
    lindex $lines [lsearch -glob $lines "vinn *"]
} -result {vinn inn_source 0 pwl(0 {vdd/2-0.000000} 210.000n {vdd/2-0.000000} 211.000n {vdd/2--0.200000})}

test schedule-4 {a cycle without a decision fails} -body {
    model_params::schedule {{reset a phase2 sample vin 0}} 100.0 0.0 3.3
} -returnCodes error -result {cycle without decision: reset a phase2 sample vin 0}

test schedule-5 {a first cycle that starts before zero holds its reset switches closed at zero} -body {
    lassign [model_params::schedule [model_params::warm_up] 100.0 -10.0 3.3] text times
    set lines [split $text \n]
    list [lindex $lines [lsearch -glob $lines "v_b_vcm *"]] [lindex $times 0]
} -result [list {v_b_vcm b_vcm_source 0 pwl(0 {vdd} 40.500n {vdd} 41.500n 0 93.300n 0 94.300n {vdd} 140.500n {vdd} 141.500n 0 193.300n 0 194.300n {vdd} 240.500n {vdd} 241.500n 0 293.300n 0 294.300n {vdd} 340.500n {vdd} 341.500n 0 393.300n 0 394.300n {vdd} 440.500n {vdd} 441.500n 0 493.300n 0 494.300n {vdd} 540.500n {vdd} 541.500n 0 593.300n 0 594.300n {vdd} 640.500n {vdd} 641.500n 0 693.300n 0 694.300n {vdd} 740.500n {vdd} 741.500n 0 793.300n 0 794.300n {vdd} 840.500n {vdd} 841.500n 0 893.300n 0 894.300n {vdd} 940.500n {vdd} 941.500n 0)} {-10.0 43.0 90.8}]

test schedule-6 {a pulse that rises across zero fails} -body {
    model_params::schedule [model_params::warm_up] 100.0 -3.5 3.3
} -returnCodes error -result {ph1: a pulse rises across zero}

test wrap-1 {pwl points go on continuation lines of 16 words} -body {
    set points [lrepeat 20 1]
    split [model_params::wrap "v1 a 0 pwl([join $points])"] \n
} -result [list {v1 a 0 pwl(} "+ [join [lrepeat 16 1]]" "+ 1 1 1 1)"]

test waveform-1 {wrdata columns} -body {
    model_params::waveform " 0.0e+00  1.0e-03 \n 1.0e-09 2.0e-03\n"
} -result {0.0 0.001 1e-9 0.002}

test waveform-2 {a garbled value fails} -body {
    model_params::waveform "0 0\n1e-9 0.0x1\n"
} -returnCodes error -result {not a number: '0.0x1'}

test waveform-3 {time that does not increase fails} -body {
    model_params::waveform "0 0\n1e-9 1\n1e-9 2\n"
} -returnCodes error -result {waveform time does not increase at 1e-9 s}

test waveform-4 {an empty file fails} -body {
    model_params::waveform ""
} -returnCodes error -result {waveform has fewer than two points}

test value-at-1 {interpolation between points and on a point} -body {
    set points {0.0 0.0 1e-9 1.0 3e-9 -1.0}
    lmap time {0.5e-9 1.5e-9 1e-9 2.5e-9} {format %.6f [model_params::value_at $points $time]}
} -result {0.500000 0.500000 1.000000 -0.500000}

test value-at-2 {a time past the end fails} -body {
    model_params::value_at {0.0 0.0 1e-9 1.0} 2e-9
} -returnCodes error -result {no waveform at 2e-09 s}

test slew-1 {the steeper segment wins, first or last, rising or falling} -body {
    list [format %.3f [model_params::slew {0 0 1e-9 0.3 2e-9 0.4 3e-9 0.45} 0 3e-9]] \
        [format %.3f [model_params::slew {0 0 1e-9 -0.05 2e-9 -0.15 3e-9 -0.45} 0 3e-9]]
} -result {0.300 0.300}

test slew-2 {the window leaves out the edge step} -body {
    format %.3f [model_params::slew {0 0 0.5e-9 0.3 1e-9 0.35 2e-9 0.45} 1e-9 2e-9]
} -result 0.100

test slew-3 {an empty window fails} -body {
    model_params::slew {0 0 1e-9 1} 2e-9 3e-9
} -returnCodes error -result {no waveform points between 2e-09 and 3e-09 s}

test capacitors-1 {summing-node currents at 1 MHz and +/-0.5 V give the capacitors in fF, array b crossed} -body {
    set found [model_params::capacitors [case core_ac.log]]
    set result {}
    foreach array {a b} {
        foreach side {p n} {
            foreach kind {sample feedback} {
                lappend result [format %.2f [expr {[dict get $found $array $side $kind] * 1e15}]]
            }
        }
    }
    set result
} -result {600.00 640.00 600.00 640.00 615.00 640.00 300.00 400.00}

test capacitors-2 {a current of the wrong sign fails} -body {
    model_params::capacitors [case swapped_sign.log]
} -returnCodes error -match glob -result {feedback capacitance of array a, side n, is not positive: *}

test capacitors-3 {a missing group fails} -body {
    model_params::capacitors [case missing_group.log]
} -returnCodes error -result {no feedback capacitance of array b, side p}

test capacitors-4 {a garbled current fails} -body {
    model_params::capacitors [case garbled.log]
} -returnCodes error -result {not a number: '1.9x-06'}

test parasitics-1 {summing node less the units, over cf, with array b crossed} -body {
    set log [case core_ac.log]
    rounded [model_params::parasitics $log [model_params::capacitors $log]]
} -result {parasitic_a 0.5 parasitic_b 0.5}

test parasitics-2 {no summing-node record fails} -body {
    set log [case no_summing.log]
    model_params::parasitics $log [model_params::capacitors [case core_ac.log]]
} -returnCodes error -result {no summing-node record}

test gain-1 {the swing over the integral of 1/A, records in any order} -body {
    lassign [model_params::effective_gain [case core_ac.log]] effective small
    list [format %.2f $effective] $small
} -result {6666.67 10000.0}

test gain-2 {a negative gain fails} -body {
    model_params::effective_gain [case negative_gain.log]
} -returnCodes error -result {gain at a swing of 0 V is not positive: -8000.0}

test thresholds-1 {middles of the final intervals} -body {
    rounded [model_params::thresholds [case comparator.log]]
} -result {threshold_hi 0.249727 threshold_lo -0.251055}

test thresholds-2 {an interval on the edge of the search fails} -body {
    model_params::thresholds [case comparator_edge.log]
} -returnCodes error -result {comparator hi trips outside the search, at its edge 1.28 V}

test thresholds-3 {an interval still open fails} -body {
    model_params::thresholds [case comparator_open.log]
} -returnCodes error -result {comparator hi: bisection did not close (0.24, 0.26)}

test thresholds-4 {a missing comparator fails} -body {
    model_params::thresholds [case comparator_one.log]
} -returnCodes error -result {no threshold record of comparator lo}

test noise-1 {the next sample's share taken out, referred to the input} -body {
    rounded [model_params::noise [case noise.log] 2.0]
} -result {noise_sample 8e-05 noise_amplify 3e-05}

test noise-2 {a residue quieter than the sample fails} -body {
    model_params::noise [case noise_order.log] 2.0
} -returnCodes error -result {noise record out of order: sample 0.0001 V, residue 8e-5 V}

# A step of 1 V with a 10 ns time constant from the start of the held amplify phase, less a
# droop in V/ns, and constant residues in the three offset conversions.
proc step_waveform {{droop 0.0}} {
    set period [model_params::period_ns 6e6]
    lassign [model_params::schedule [model_params::step_cycles 300.0] $period 0.0 3.3] text times end
    set points {0.0 0.0}
    foreach cycle {11 13 15} value {0.9 -0.002 -0.9} {
        lassign [lindex $times $cycle] start amplify stop
        lappend points [expr {($amplify - 0.1) * 1e-9}] 0.0 [expr {$amplify * 1e-9}] $value \
            [expr {($stop + 2.0) * 1e-9}] $value [expr {($stop + 2.1) * 1e-9}] 0.0
    }
    lassign [lindex $times 17] start amplify stop
    lappend points [expr {$amplify * 1e-9}] 0.0
    for {set t 0.1} {$t < $stop - $amplify} {set t [expr {$t + ($t < 120 ? 0.1 : 10.0)}]} {
        lappend points [expr {($amplify + $t) * 1e-9}] [expr {1.0 - exp(-$t / 10.0) - $droop * $t}]
    }
    lappend points [expr {$stop * 1e-9}] [expr {1.0 - $droop * ($stop - $amplify)}]
    return [list $points $times $period]
}

test step-1 {offset residues, final value, settling error at both clocks and slew rate} -body {
    lassign [step_waveform] points times period
    set figures [model_params::step_figures $points $times [model_params::amplify_ns $period] \
        [model_params::amplify_ns [model_params::period_ns 12e6]]]
    list [dict get $figures offset_residues] [format %.6f [dict get $figures final]] \
        [format %.4g [dict get $figures settle_error_6mhz]] [format %.4g [dict get $figures settle_error_12mhz]] \
        [format %.4f [dict get $figures slew_6mhz]]
} -result {{0.9 -0.002 -0.9} 1.000000 0.0002993 0.01932 0.0900}

test step-2 {a leaking hold is taken back to the reading, not read at its end} -body {
    lassign [step_waveform 2e-6] points times period
    set figures [model_params::step_figures $points $times [model_params::amplify_ns $period] \
        [model_params::amplify_ns [model_params::period_ns 12e6]]]
    list [format %.6f [dict get $figures final]] [format %.4g [dict get $figures settle_error_6mhz]] \
        [format %.4g [dict get $figures settle_error_12mhz]]
} -result {0.999838 0.0002994 0.01932}

test step-3 {a step that never rises fails} -body {
    lassign [step_waveform] points times period
    set flat {}
    foreach {t v} $points {
        lappend flat $t [expr {$v * 0.1}]
    }
    model_params::step_figures $flat $times 81.0 39.0
} -returnCodes error -match glob -result {full-scale step reaches only 0.0999*}

test format-1 {every name in order, with the comments first} -body {
    set values {}
    foreach name {vref noise_amplify noise_sample offset threshold_lo threshold_hi amplify_ns slew_v_per_ns
        settle_error ota_gain parasitic_b parasitic_a ratio_b_n ratio_b_p ratio_a_n ratio_a_p} {
        dict set values $name 1.5
    }
    split [model_params::format_file $values {{first note}}] \n
} -result [list {# first note} {ratio_a_p      1.5} {ratio_a_n      1.5} {ratio_b_p      1.5} {ratio_b_n      1.5} \
    {parasitic_a    1.5} {parasitic_b    1.5} {ota_gain       1.5} {settle_error   1.5} {slew_v_per_ns  1.5} \
    {amplify_ns     1.5} {threshold_hi   1.5} {threshold_lo   1.5} {offset         1.5} {noise_sample   1.5} \
    {noise_amplify  1.5} {vref           1.5} {}]

test format-2 {a missing parameter fails} -body {
    model_params::format_file {ratio_a_p 0.9} {}
} -returnCodes error -result {no value for ratio_a_n}

test netlist-1 {schematic and extracted core} -setup {
    set schematic [makeFile ".subckt core a b\nxota a b ota\n.ends\n.subckt ota a b\n.ends\n" schematic.spice]
    set extracted [makeFile ".subckt core a b\nX0 a b cap_cmim l=5u w=5u\n.ends\n" extracted.spice]
} -body {
    list [model_params::netlist_kind $schematic] [model_params::netlist_kind $extracted]
} -cleanup {
    removeFile schematic.spice
    removeFile extracted.spice
} -result {schematic extracted}

test netlist-2 {a missing netlist fails} -body {
    model_params::netlist_kind /nonexistent/cells.spice
} -returnCodes error -result {missing cells.spice}

test environment-1 {an unset variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_UNSET_FOR_TEST)
    model_params::environment SIGNOFF_UNSET_FOR_TEST
} -returnCodes error -result {SIGNOFF_UNSET_FOR_TEST is not set}

cleanupTests
