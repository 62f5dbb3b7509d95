package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. scripts measure.tcl]

proc case_log {name} {
    set channel [open [file join [file dirname [info script]] cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# cycle records of an ideal stage at G = 31/16 and vref = 1 V, with optional errors added to a
# cycle's residue; decisions are written as 1.2 V logic levels
proc chain_records {conversion vin {force 0} {errors {}}} {
    set records {}
    set previous $vin
    for {set k 1} {$k <= 11} {incr k} {
        set forced [expr {$k == 1 && $force != 0}]
        if {$forced} {
            set d $force
        } else {
            set d [expr {$previous > 0.25 ? 1 : ($previous < -0.25 ? -1 : 0)}]
        }
        set residue [expr {1.9375 * $previous - $d * 0.9375}]
        if {$k % 2 == 0} {
            set residue [expr {-$residue}]
        }
        if {[dict exists $errors $k]} {
            set residue [expr {$residue + [dict get $errors $k]}]
        }
        set hi [expr {!$forced && $d == 1 ? 1.2 : 0}]
        set lo [expr {!$forced && $d == -1 ? 1.2 : 0}]
        set force_level [expr {$forced ? 1.2 : 0}]
        set force_hi [expr {$forced && $d == 1 ? 1.2 : 0}]
        lappend records [list $residue $hi $lo $force_level $force_hi]
        set previous $residue
    }
    return $records
}

proc cycle_dict {conversions} {
    set cycles {}
    foreach {conversion records} $conversions {
        set k 0
        foreach record $records {
            dict set cycles $conversion [incr k] $record
        }
    }
    return $cycles
}

# the known run with the cycle records of an ideal stage appended
proc run_with_cycles {} {
    set log "[case_log adc_dc_run.log]result_threshold 0.6\n"
    set inputs {0 0 1 0 2 1.05 3 -0.85 4 -0.2 5 0.3 6 0.9}
    foreach {conversion vin} $inputs {
        append log "result_input $conversion $vin\n"
        set force [expr {$conversion == 0 ? -1 : ($conversion == 1 ? 1 : 0)}]
        set k 0
        foreach record [chain_records $conversion $vin $force] {
            append log "result_cycle $conversion [incr k] $record\n"
        }
    }
    return $log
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
    set figures [measure::adc_dc [run_with_cycles]]
    list [dict get $figures overrange_code] [dict get $figures code_1] [dict get $figures code_4] \
        [format %.1f [dict get $figures code_error_lsb]] [format %.1f [dict get $figures code_error_uncal_lsb]] \
        [dict get $figures radix] [format %.3f [dict get $figures analog_power_mw]] \
        [format %.2f [dict get $figures offset_lsb]] [format %.3f [dict get $figures stage_error_mv]] \
        [dict get $figures decision_errors] [format %.4f [dict get $figures calibration_residue_low_v]] \
        [format %.4f [dict get $figures calibration_residue_high_v]]
} -result {1023 77 973 0.6 9.2 0.516113 2.485 0.05 0.000 0 0.9375 -0.9375}

test adc-dc-7 {a missing cycle record fails} -body {
    set log [run_with_cycles]
    regsub -line {^result_cycle 4 7 .*$} $log {} log
    measure::adc_dc $log
} -returnCodes error -result {no cycle record for conversion 4, cycle 7}

test adc-dc-8 {a garbled cycle record fails} -body {
    set log [run_with_cycles]
    regsub -line {^(result_cycle 5 3 \S+) \S+} $log {\1} log
    measure::adc_dc $log
} -returnCodes error -match glob -result {garbled cycle record: 5 3*}

test adc-dc-9 {a run without cycle records fails} -body {
    measure::adc_dc "[case_log adc_dc_run.log]result_threshold 0.6\n"
} -returnCodes error -result {expected 7 input records, found 0}

test offset-1 {signed mean, codes above and below ideal} -body {
    list [format %.2f [measure::offset {{0.3 667} {0.9 974}}]] [format %.2f [measure::offset {{0.3 664} {-0.2 409}}]]
} -result {1.30 -1.10}

test stage-chain-1 {first two cycles of a known conversion} -body {
    set chain [measure::stage_chain {0 0.3} [cycle_dict [list 0 [chain_records 0 0.3]]] 1.0 0.6]
    lrange [dict get $chain table] 0 1
} -result {{0  1 +1 -0.35625 -0.35625 0.000} {0  2 -1 -0.24727 -0.24727 0.000}}

test stage-chain-2 {worst cycle error, larger one last} -body {
    set cycles [cycle_dict [list 0 [chain_records 0 0.3 0 {2 0.002 5 -0.003}]]]
    format %.3f [dict get [measure::stage_chain {0 0.3} $cycles 1.0 0.6] stage_error_mv]
} -result 3.000

test stage-chain-3 {worst cycle error, larger one first} -body {
    set cycles [cycle_dict [list 0 [chain_records 0 0.3 0 {2 0.003 5 -0.002}]]]
    format %.3f [dict get [measure::stage_chain {0 0.3} $cycles 1.0 0.6] stage_error_mv]
} -result 3.000

test stage-chain-4 {array b not crossed shows in the first b cycle} -body {
    set records [chain_records 0 0.3]
    lset records 1 0 [expr {-[lindex $records 1 0]}]
    set chain [measure::stage_chain {0 0.3} [cycle_dict [list 0 $records]] 1.0 0.6]
    list [lindex [dict get $chain table] 0 5] [lindex [dict get $chain table] 1 5]
} -result {0.000 494.531}

test stage-chain-5 {a half-size dac step is caught} -body {
    set chain [measure::stage_chain {0 0.3} [cycle_dict [list 0 [chain_records 0 0.3]]] 2.0 0.6]
    expr {[dict get $chain stage_error_mv] > 400}
} -result 1

test stage-chain-6 {a wrong decision far from a threshold counts, one near it does not} -body {
    set far [chain_records 0 0.9]
    lset far 0 1 0
    set near [chain_records 1 0.26]
    lset near 0 1 0
    set chain [measure::stage_chain {0 0.9 1 0.26} [cycle_dict [list 0 $far 1 $near]] 1.0 0.6]
    dict get $chain decision_errors
} -result 1

test stage-chain-7 {both comparators high counts as a decision error} -body {
    set records [chain_records 0 0.3]
    lset records 3 2 1.2
    lset records 3 1 1.2
    dict get [measure::stage_chain {0 0.3} [cycle_dict [list 0 $records]] 1.0 0.6] decision_errors
} -result 1

test stage-chain-8 {a cycle after an over-range residue is listed but not judged} -body {
    set records [chain_records 0 1.05]
    lset records 6 0 [expr {[lindex $records 6 0] + 0.5}]
    set chain [measure::stage_chain {0 1.05} [cycle_dict [list 0 $records]] 1.0 0.6]
    list [format %.3f [dict get $chain stage_error_mv]] [llength [dict get $chain table]]
} -result {0.000 11}

test decision-1 {forced, comparators and garbled levels} -body {
    list [measure::decision 0 0 1.2 0 0.6] [measure::decision 0 0 1.2 1.2 0.6] [measure::decision 1.2 0 0 0 0.6] \
        [measure::decision 0 1.2 0 0 0.6] [measure::decision 0 0 0 0 0.6] \
        [catch {measure::decision 0 x 0 0 0.6}]
} -result {-1 1 1 -1 0 1}

test adc-dc-2 {garbled conversion fails} -body {
    measure::adc_dc [case_log adc_dc_garbled.log]
} -returnCodes error -match glob -result {not a number*}

test adc-dc-3 {missing supply record fails} -body {
    measure::adc_dc [case_log adc_dc_no_supply.log]
} -returnCodes error -result {no supply record}

test adc-dc-4 {missing conversion fails} -body {
    measure::adc_dc [case_log adc_dc_short.log]
} -returnCodes error -result {expected 4 conversions within full scale, found 3}

test adc-dc-5 {a schedule a cycle off fails} -body {
    measure::adc_dc [case_log adc_dc_late.log]
} -returnCodes error -match glob -result {the first conversion starts 166.7 ns*}

test adc-dc-6 {an error line in the run fails} -body {
    measure::adc_dc "error: no valid after conversion 2\n[case_log adc_dc_run.log]"
} -returnCodes error -result {run reports: no valid after conversion 2}

# the known run without its over-range conversion, as at every supply but the typical one
proc run_without_overrange {} {
    set log [run_with_cycles]
    regsub -line {^result_conversion 0 .*\n} $log {} log
    foreach from {1 2 3 4} {
        regsub -line "^result_conversion $from " $log "result_conversion [expr {$from - 1}] " log
    }
    regsub -line {^result_input 6 .*\n} $log {} log
    regsub -all -line {^result_cycle 6 .*\n} $log {} log
    foreach from {3 4 5 6} to {2 3 4 5} {
        regsub -line "^result_input $from " $log "result_input $to " log
        regsub -all -line "^result_cycle $from " $log "result_cycle $to " log
    }
    return $log
}

test adc-dc-10 {a run without the over-range conversion} -body {
    set figures [measure::adc_dc [run_without_overrange]]
    list [dict exists $figures overrange_code] [dict get $figures code_1] [dict get $figures code_4] \
        [format %.1f [dict get $figures code_error_lsb]] [format %.3f [dict get $figures stage_error_mv]]
} -result {0 77 973 0.6 0.000}

test adc-dc-11 {an over-range input after the first conversion fails} -body {
    set log [run_with_cycles]
    regsub -line {^result_conversion 2 -0.2 } $log {result_conversion 2 -1.2 } log
    measure::adc_dc $log
} -returnCodes error -result {over-range input in conversion 2}

test adc-dc-12 {time points, collapses and stretches in order} -body {
    set figures [measure::adc_dc [run_with_cycles]]
    list [dict get $figures time_points] [dict get $figures steps_below_100fs] \
        [dict get $figures points_ramp] [dict get $figures points_warmup] [dict get $figures points_search] \
        [dict get $figures points_conversions]
} -result {76000 3 1100 7500 2000 41900}

test adc-dc-13 {a missing point record fails} -body {
    set log [run_with_cycles]
    regsub -line {^result_points .*$} $log {} log
    measure::adc_dc $log
} -returnCodes error -result {no point record}

test adc-dc-14 {stretches that do not add up to the run fail} -body {
    set log [run_with_cycles]
    regsub -line {^result_stretch 4 2000$} $log {result_stretch 4 4000} log
    measure::adc_dc $log
} -returnCodes error -result {the stretches hold 78000 points, the run 76000}

test adc-dc-15 {a missing stretch fails} -body {
    set log [run_with_cycles]
    regsub -line {^result_stretch 2 .*$} $log {} log
    measure::adc_dc $log
} -returnCodes error -result {expected 6 stretch records, found 5}

test adc-dc-16 {stretches out of order fail} -body {
    set log [run_with_cycles]
    regsub -line {^result_stretch 2 } $log {result_stretch 3 } log
    measure::adc_dc $log
} -returnCodes error -result {garbled stretch record: 3 6800}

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

test settle-5 {held run that is not the same case fails} -body {
    measure::settle [case_log settle_runs_differ.log]
} -returnCodes error -result {clocked and held runs differ by 0.280 mV at 70 ns}

test settle-6 {garbled number fails} -body {
    measure::settle [case_log settle_garbled_number.log]
} -returnCodes error -result {not a number: '0.9996x'}

test settle-7 {final value from the held run's end, not its 70 ns value} -body {
    dict get [measure::settle "result_residue 0.99962 0.99962 1.00211\n"] residue_v
} -result 1.00211

test read-log-1 {missing run folder fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::read_log
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests
