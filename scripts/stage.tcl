source [file join [file dirname [info script]] measure.tcl]

namespace eval stage {
    variable windows {idle sampling resetting amplifying}
    variable inner_nets {tail foldp foldn srcp srcn}
}

# residue of an ideal stage at G = 31/16 and vref = 1 V
proc stage::ideal_residue {vin decision} {
    return [expr {1.9375 * $vin - 0.9375 * $decision}]
}

# device name from a saved operating-point vector such as @n.xreplica.xinp.nsg13_hv_pmos[vsat]
proc stage::device {vector} {
    if {![regexp {\.(x[^.]+)\.n[^.]+\[vsat\]$} $vector -> device]} {
        error "not a device margin: '$vector'"
    }
    return $device
}

# netlist of the core from the largest level of each inner ota net under its extracted name
# (xota_tail) and its schematic name (xota.tail), of which exactly one may exist
proc stage::netlist {log cases} {
    variable inner_nets
    set forms [dict create]
    foreach record [measure::records $log result_net] {
        if {[llength $record] != 4} {
            error "garbled net record: $record"
        }
        lassign $record name net extracted schematic
        if {$name ni $cases} {
            error "net of an unknown case: $name"
        }
        if {$net ni $inner_nets} {
            error "unknown inner net: $net"
        }
        set extracted [measure::number $extracted]
        set schematic [measure::number $schematic]
        if {$extracted > 0.1 && abs($schematic) < 1e-3} {
            dict set forms $name $net extracted
        } elseif {$schematic > 0.1 && abs($extracted) < 1e-3} {
            dict set forms $name $net schematic
        } else {
            error "case $name: net $net reaches $extracted V as xota_$net and $schematic V as xota.$net"
        }
    }

    set found {}
    foreach name $cases {
        foreach net $inner_nets {
            if {![dict exists $forms $name $net]} {
                error "case $name has no level for net $net"
            }
            lappend found [dict get $forms $name $net]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "inner nets under both names in one run"
    }
    return $found
}

# smallest vds - vdsat over every case, window and device of the saturation run
proc stage::saturation {log} {
    variable windows
    set cases {}
    set summing_low {}
    set summing_high {}
    foreach record [measure::records $log result_case] {
        if {[llength $record] != 6} {
            error "garbled case record: $record"
        }
        lassign $record name vin decision residue low high
        set expected [stage::ideal_residue [measure::number $vin] [measure::number $decision]]
        # a wrong decision moves the residue by 0.94 V, finite gain by a few mV
        if {abs([measure::number $residue] - $expected) > 0.05} {
            error "case $name: residue $residue V, expected about [format %.4f $expected] V"
        }
        lappend cases $name
        lappend summing_low [measure::number $low]
        lappend summing_high [measure::number $high]
    }
    if {[llength $cases] == 0} {
        error "no case records"
    }
    set netlist [stage::netlist $log $cases]

    set margins [dict create]
    foreach record [measure::records $log result_margin] {
        if {[llength $record] != 4} {
            error "garbled margin record: $record"
        }
        lassign $record name window vector value
        if {$name ni $cases} {
            error "margin of an unknown case: $name"
        }
        if {$window ni $windows} {
            error "unknown window: $window"
        }
        # an empty window leaves the 10 V filler of the bench's masked minimum
        set value [measure::number $value]
        if {$value >= 9.0} {
            error "case $name, $window: no time point in the window"
        }
        dict set margins $name $window [stage::device $vector] $value
    }

    # every case needs every window, each with the devices of the first
    set devices {}
    foreach name $cases {
        foreach window $windows {
            if {![dict exists $margins $name $window]} {
                error "case $name has no margins in the $window window"
            }
            set names [lsort [dict keys [dict get $margins $name $window]]]
            if {$devices eq {}} {
                set devices $names
            } elseif {$names ne $devices} {
                error "case $name, $window: devices $names, expected $devices"
            }
        }
    }

    set worst {}
    set figures {}
    foreach window $windows {
        set window_worst {}
        dict for {name by_window} $margins {
            dict for {device value} [dict get $by_window $window] {
                if {$window_worst eq {} || $value < [lindex $window_worst 0]} {
                    set window_worst [list $value $device $name $window]
                }
            }
        }
        lappend figures margin_${window}_mv [expr {[lindex $window_worst 0] * 1e3}]
        if {$worst eq {} || [lindex $window_worst 0] < [lindex $worst 0]} {
            set worst $window_worst
        }
    }
    lappend figures margin_min_mv [expr {[lindex $worst 0] * 1e3}]
    lappend figures summing_low_v [tcl::mathfunc::min {*}$summing_low]
    lappend figures summing_high_v [tcl::mathfunc::max {*}$summing_high]
    return [list $figures [lrange $worst 1 end] $netlist]
}

proc stage::main {bench} {
    set log [measure::read_log]
    switch -- $bench {
        saturation {
            lassign [stage::saturation $log] figures worst netlist
            measure::print $figures
            lassign $worst device name window
            puts "smallest margin: $device, case $name, $window window"
            puts "core netlist: $netlist"
        }
        default {
            error "unknown bench: $bench"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stage::main [lindex $::argv 0]} message]} {
        puts stderr "[lindex $::argv 0]: $message"
        exit 1
    }
}
