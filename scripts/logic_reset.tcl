#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] tool.tcl]

namespace eval logic_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the single count that the testbench prints, from a run that checked some edges
proc logic_reset::parse {output} {
    set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "expected one unknown_outputs line, found [expr {[llength $counts] / 2}]"
    }
    if {![regexp -line {^edges checked: (\d+)$} $output -> edges] || $edges == 0} {
        error "no clock edge was checked"
    }
    if {[regexp -line {^(FATAL|ERROR|.*\$fatal).*$} $output line]} {
        error "simulation error: $line"
    }
    return [lindex $counts 1]
}

proc logic_reset::measure {source directory} {
    variable root
    if {![file readable $source]} {
        error "cannot read $source"
    }
    file mkdir $directory
    set image [file join $directory tb_logic_reset.vvp]
    file delete $image
    tool::run iverilog -g2012 -Wall -Wno-timescale -o $image $source \
        [file join $root tests logic tb_logic_reset.sv]
    set output [tool::run vvp -n $image]
    set log [open [file join $directory logic_reset.log] w]
    puts -nonewline $log $output
    close $log
    list [parse $output] [regexp -all -inline -line {^unknown after reset: .*$} $output]
}

proc logic_reset::main {arguments} {
    variable root
    set source [file join $root rtl adc_logic.sv]
    if {[llength $arguments] == 1} {
        set source [file normalize [lindex $arguments 0]]
    } elseif {[llength $arguments] > 1} {
        puts stderr "usage: logic_reset.tcl ?SOURCE?"
        exit 2
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic_reset]
    }
    if {[catch {measure $source $directory} result]} {
        puts stderr "logic_reset: $result"
        exit 1
    }
    lassign $result count lines
    foreach line $lines {
        puts $line
    }
    puts "unknown_outputs = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic_reset::main $argv
}
