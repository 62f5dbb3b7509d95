package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts phase_gaps.tcl]
set cases [file join $root tests cases phase_gaps]

set pair_rules [dict create exclusive {{a b}} early {{t s}} reference r]
set two_pairs [dict create exclusive {{a b} {c d}} early {} reference r]

proc gap {name rules} {
    set result [phase_gaps::measure [file join $::cases $name.txt] $rules]
    format %.3f [dict get $result gap_min_ns]
}

proc stuck {name rules} {
    dict get [phase_gaps::measure [file join $::cases $name.txt] $rules] stuck
}

test known-gap {1.5 ns between a falling and b rising at mid-rail} {
    list [gap known $pair_rules] [stuck known $pair_rules]
} {1.500 0}

test early-lead {the top plate released 1.8 ns before the bottom plate} {
    gap known [dict create exclusive {} early {{t s}} reference r]
} {1.800}

test late-device {a gate that turns off late or on early narrows the gap} {
    gap skewed $pair_rules
} {1.100}

test worst-first {the smaller gap is found in the first pair} {
    gap pairs_first $two_pairs
} {1.200}

test worst-second {the smaller gap is found in the second pair} {
    gap pairs_second $two_pairs
} {1.200}

test overlap-negative {overlapping phases give a negative gap} {
    gap overlap $pair_rules
} {-0.500}

test bottom-first {a bottom plate opening before its top plate gives a negative lead} {
    gap reversed $pair_rules
} {-1.000}

test stuck-count {a short swing and a phase that never switches are both stuck} {
    set rules [dict create exclusive {{a b} {a c}} early {} reference r]
    list [gap stuck $rules] [stuck stuck $rules]
} {2.000 2}

test missing-file {a missing waveform file fails} {
    list [catch {phase_gaps::measure [file join $cases absent.txt] $pair_rules} message] \
        [string match "cannot read*" $message]
} {1 1}

test garbled-value {a value that is not a number fails} -body {
    phase_gaps::measure [file join $cases garbled.txt] $pair_rules
} -returnCodes error -match glob -result {*is not a number}

test missing-column {a phase without its complement fails} -body {
    phase_gaps::measure [file join $cases missing_column.txt] $pair_rules
} -returnCodes error -result {no column b_hb}

test header-only {a file without samples fails} -body {
    phase_gaps::measure [file join $cases header_only.txt] $pair_rules
} -returnCodes error -match glob -result {*fewer than two samples}

test unexercised-early {an early pair that never samples together fails} -body {
    phase_gaps::measure [file join $cases known.txt] \
        [dict create exclusive {{a b}} early {{a b}} reference r]
} -returnCodes error -result {a never samples together with b}

# three cycles of 100 ns; x is phase 2 gated by amp, y phase 1 gated by rst
set pulse_rules [dict create phase1 r1 phase2 r2 early r2e controls {run amp rst} \
    terms {x {{r2 {$amp}}} y {{r1 {$rst}}}} delay 20e-9 skew 1e-9]

proc glitches {name} {
    phase_gaps::count_glitches [file join $::cases $name.txt] $::pulse_rules
}

test glitch-none {controls sampled as each reference pulse begins, not as it ends} {
    glitches glitch_none
} 0

test glitch-once {a pulse in the gap on both devices counts once} {
    glitches glitch_once
} 1

test glitch-one-device {a pulse on the nmos gate alone counts} {
    glitches glitch_one_device
} 1

test glitch-wrong-cycle {a pulse moved to the next cycle is one out of place and one missing} {
    glitches glitch_wrong_cycle
} 2

test glitch-extra-cycle {a pulse repeated in a cycle whose control is low} {
    glitches glitch_extra_cycle
} 1

test glitch-extended {a pulse that outlasts its phase by 1.9 ns counts once} {
    glitches glitch_extended
} 1

test glitch-phase1 {a phase-1 pulse in a cycle whose reset control is low} {
    glitches glitch_phase1
} 1

test glitch-run-low {phase 2 while run is low, and phase 1 cut short by it} {
    glitches glitch_run_low
} 4

test glitch-missing-control {waveforms without a control fail} -body {
    phase_gaps::count_glitches [file join $cases glitch_none.txt] \
        [dict replace $pulse_rules controls {run amp rst cal}]
} -returnCodes error -result {no column cal}

test glitch-missing-phase {waveforms without a gated phase fail} -body {
    phase_gaps::count_glitches [file join $cases glitch_none.txt] \
        [dict replace $pulse_rules terms {z {{r2 {$amp}}}}]
} -returnCodes error -result {no column z_h}

test glitch-garbled {a value that is not a number fails} -body {
    phase_gaps::count_glitches [file join $cases garbled.txt] $pulse_rules
} -returnCodes error -match glob -result {*is not a number}

test glitch-no-clock {waveforms whose clock never runs a phase 2 fail} -body {
    phase_gaps::count_glitches [file join $cases glitch_idle.txt] $pulse_rules
} -returnCodes error -result {the clock never runs a phase 2}

test command-fails {the command exits non-zero and prints no figure on a missing file} {
    set status [catch {exec tclsh [file join $root scripts phase_gaps.tcl] \
        [file join $cases absent.txt]} output]
    list $status [regexp {gap_min_ns =} $output]
} {1 0}

test command-adc-phases {the command fails on waveforms without the converter's phases} {
    set status [catch {exec tclsh [file join $root scripts phase_gaps.tcl] \
        [file join $cases known.txt]} output]
    list $status [regexp {gap_min_ns =} $output]
} {1 0}

cleanupTests
