#!/usr/bin/env tclsh

namespace eval logic_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a non-zero exit or a signal is an error
proc logic_reset::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code in {CHILDSTATUS CHILDKILLED POSIX}} {
            error "[file tail [lindex $args 0]] failed: [string trim $output]"
        }
    }
    return $output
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
    run iverilog -g2012 -Wall -Wno-timescale -o $image $source \
        [file join $root tests logic tb_logic_reset.sv]
    set output [run vvp -n $image]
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
