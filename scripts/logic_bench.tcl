#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] tool.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the failure count, which must agree with the FAIL lines above it
proc logic_bench::parse {output} {
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        error "simulation error: $line"
    }
    set counts [regexp -all -inline -line {^failures = (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "expected one failures line, found [expr {[llength $counts] / 2}]"
    }
    if {![regexp -line {^(\d+) checks passed$} $output -> passed]} {
        error "no count of passed checks"
    }
    set failed [regexp -all -line {^FAIL } $output]
    set count [lindex $counts 1]
    if {$failed != $count || [regexp -all -line {^PASS } $output] != $passed} {
        error "the bench counted $count failures and $passed passes, its lines show $failed failures"
    }
    if {$count + $passed == 0} {
        error "no check ran"
    }
    return $count
}

proc logic_bench::measure {source parameters directory} {
    variable root
    foreach path [list $source $parameters] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $directory
    set image [file join $directory tb_logic_bench.vvp]
    file delete $image
    tool::run iverilog -g2012 -Wall -Wno-timescale -o $image $source \
        [file join $root model analog_model.sv] [file join $root tests logic tb_logic_bench.sv]
    set output [tool::run vvp -n $image +params=$parameters]
    set log [open [file join $directory logic_bench.log] w]
    puts -nonewline $log $output
    close $log
    list [parse $output] [regexp -all -inline -line {^FAIL .*$} $output]
}

proc logic_bench::main {arguments} {
    variable root
    set source [file join $root rtl adc_logic.sv]
    set parameters [file join $root tests cases logic_bench params.txt]
    if {[llength $arguments] == 2} {
        lassign [lmap path $arguments {file normalize $path}] source parameters
    } elseif {[llength $arguments] != 0} {
        puts stderr "usage: logic_bench.tcl ?SOURCE PARAMETERS?"
        exit 2
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic_bench]
    }
    if {[catch {measure $source $parameters $directory} result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    lassign $result count lines
    foreach line $lines {
        puts $line
    }
    puts "failures = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic_bench::main $argv
}
