package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. scripts agree.tcl]

proc case {name} {
    return [model_params::read_file [file join [file dirname [info script]] cases agree $name]]
}

test points-1 {21 inputs, every decision whose residue stays within +/-1 V} -body {
    set points [agree::points]
    list [llength $points] [llength [lsort -unique [lmap point $points {lindex $point 0}]]] \
        [lsearch -all -inline -index 0 -real $points 0.0] [lsearch -all -inline -index 0 -real $points 1.0] \
        [lsearch -all -inline -index 0 -real $points -0.5]
} -result {33 21 {{0.0 -1} {0.0 0} {0.0 1}} {{1.0 1}} {{-0.5 -1} {-0.5 0}}}

test cycles-1 {warm-up, then a sampling and an amplify cycle a point} -body {
    set cycles [agree::cycles {{0.3 0} {0.3 1}}]
    list [llength $cycles] [lindex $cycles end-1] [lindex $cycles end]
} -result {14 {reset both phase2 sample decision 0 vin 0.3} {reset b phase2 amplify_a decision 1 vin 0.3}}

test transistor-1 {residue read where each amplify phase ends} -body {
    set times {}
    for {set i 0} {$i < 14} {incr i} {
        lappend times [list [expr {$i * 100.0}] [expr {$i * 100.0 + 50.0}] [expr {$i * 100.0 + 100.0}]]
    }
    set waveform {0.0 0.0 1.1e-6 0.0 1.2e-6 0.5 1.3e-6 0.5 1.4e-6 -0.25 1.5e-6 -0.25}
    agree::transistor_residues $waveform $times 2
} -result {0.5 -0.25}

test transistor-2 {a schedule too short for the points fails} -body {
    agree::transistor_residues {0.0 0.0 1e-6 0.0} {{0 50 100}} 1
} -returnCodes error -result {no amplify cycle for point 0}

test model-1 {model residues by point, in any order} -body {
    agree::model_residues [case model.log] 3
} -result {-0.99965 4e-5 0.03105}

test model-2 {a missing point fails} -body {
    agree::model_residues [case model_missing.log] 3
} -returnCodes error -result {no model residue for point 1}

test model-3 {a garbled residue fails} -body {
    agree::model_residues [case model_garbled.log] 3
} -returnCodes error -result {not a number: '0.0000x4'}

test model-4 {a model run that stopped early fails} -body {
    agree::model_residues [case model_stopped.log] 3
} -returnCodes error -result {model ran  points, expected 3}

test model-5 {a repeated point fails} -body {
    agree::model_residues [case model_repeated.log] 3
} -returnCodes error -result {two model residues for point 0}

test worst-1 {largest difference in mV, first or last, either sign} -body {
    lmap pair [list [agree::worst {0.1 0.2 0.3} {0.1015 0.2 0.3004}] [agree::worst {0.1 0.2 0.3} {0.1004 0.2 0.2985}]] {
        list [format %.4f [lindex $pair 0]] [lindex $pair 1]
    }
} -result {{1.5000 0} {1.5000 2}}

test worst-2 {unequal lists fail} -body {
    agree::worst {0.1 0.2} {0.1}
} -returnCodes error -result {2 model residues against 1 transistor residues}

cleanupTests
