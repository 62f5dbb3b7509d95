#!/usr/bin/env tclsh

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable flow_home /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)]} {
        set flow_home $::env(FLOW_HOME)
    }
    variable libraries [dict create \
        slow sg13g2_stdcell_slow_1p08V_125C.lib \
        fast sg13g2_stdcell_fast_1p32V_m40C.lib]
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# output into a log, and a non-zero exit or a signal is an error
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code in {CHILDSTATUS CHILDKILLED POSIX}} {
            error "[file tail [lindex $args 0]] failed, see $log"
        }
    }
}

# violations in the detailed router's report, one 'violation type' line each
proc flow::route_violations {path} {
    set text [read_file $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path holds text but no violation the count can read"
    }
    return $count
}

# the detailed router's own count after its last iteration
proc flow::logged_violations {path} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} [read_file $path]]
    if {[llength $counts] == 0} {
        error "$path holds no count of violations"
    }
    lindex $counts end
}

# the report and the log must agree
proc flow::violations {report log} {
    set reported [route_violations $report]
    set logged [logged_violations $log]
    if {$reported != $logged} {
        error "$report lists $reported violations, $log counts $logged"
    }
    return $reported
}

# worst setup and hold slack of one timing run
proc flow::slacks {path} {
    set text [read_file $path]
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
        error "$path: $line"
    }
    if {![regexp -line {^corner: (\S+)$} $text -> corner]} {
        error "$path names no corner"
    }
    set result [dict create corner $corner]
    foreach {check type} {setup max hold min} {
        set values [regexp -all -inline -line "^worst slack $type (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "$path: expected one worst $type slack, found [expr {[llength $values] / 2}]"
        }
        set value [lindex $values 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "$path: $check slack '$value' is not a number"
        }
        dict set result $check $value
    }
    return $result
}

# one Liberty corner loaded, with the routed netlist and its extracted parasitics
proc flow::timing_script {corner library results sdc} {
    set lines [list \
        "read_liberty $library" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design adc_logic" \
        "read_sdc $sdc" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "puts \"corner: $corner\"" \
        "report_checks -path_delay max -fields {slew cap} -digits 3" \
        "report_checks -path_delay min -fields {slew cap} -digits 3" \
        "report_worst_slack -max -digits 3" \
        "report_worst_slack -min -digits 3" \
        "exit"]
    join $lines \n
}

proc flow::time_corner {corner work results sdc} {
    variable flow_home
    variable libraries
    foreach name {6_final.v 6_final.spef} {
        if {![file readable [file join $results $name]]} {
            error "the flow left no $name"
        }
    }
    set library [file join $flow_home platforms ihp-sg13g2 lib [dict get $libraries $corner]]
    set script [file join $work timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [timing_script $corner $library $results $sdc]
    close $channel
    set report [file join $work timing_$corner.rpt]
    run $report sta -no_init -no_splash -exit $script
    slacks $report
}

proc flow::measure {work} {
    variable root
    variable flow_home
    file delete -force $work
    file mkdir $work
    set results [file join $work results ihp-sg13g2 adc_logic base]
    set reports [file join $work reports ihp-sg13g2 adc_logic base]

    set start [clock seconds]
    run [file join $work flow.log] make -C $flow_home \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish
    set seconds [expr {[clock seconds] - $start}]

    set logs [file join $work logs ihp-sg13g2 adc_logic base]
    set figures [dict create seconds $seconds route_violations \
        [violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]]
    foreach corner {slow fast} {
        set slack [time_corner $corner $work $results [file join $root flow constraint.sdc]]
        dict set figures setup_slack_${corner}_ns [dict get $slack setup]
        dict set figures hold_slack_${corner}_ns [dict get $slack hold]
    }
    return $figures
}

proc flow::main {arguments} {
    variable root
    if {[llength $arguments] != 0} {
        puts stderr "usage: flow.tcl"
        exit 2
    }
    if {[catch {measure [file join $root build flow]} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    puts "flow run time: [dict get $figures seconds] s"
    puts "route_violations = [dict get $figures route_violations]"
    foreach corner {slow fast} {
        foreach check {setup hold} {
            set name ${check}_slack_${corner}_ns
            puts [format "%s = %.3f" $name [dict get $figures $name]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
