source [file join [file dirname [info script]] model_params.tcl]

namespace eval agree {
    variable gain [expr {31.0 / 16.0}]
    variable step [expr {15.0 / 16.0}]
}

# 21 inputs over +/-1 V, each at every decision whose ideal residue stays within +/-vref
proc agree::points {} {
    variable gain
    variable step
    set points {}
    for {set i -10} {$i <= 10} {incr i} {
        set vin [expr {$i / 10.0}]
        foreach decision {-1 0 1} {
            if {abs($gain * $vin - $decision * $step) <= 1.0 + 1e-9} {
                lappend points [list $vin $decision]
            }
        }
    }
    return $points
}

proc agree::cycles {points} {
    set cycles [model_params::warm_up]
    foreach point $points {
        lappend cycles {*}[model_params::conversion {*}$point]
    }
    return $cycles
}

# residue at the end of each amplify phase, where array b opens
proc agree::transistor_residues {waveform times count} {
    set first [llength [model_params::warm_up]]
    set residues {}
    for {set i 0} {$i < $count} {incr i} {
        set cycle [expr {$first + 2 * $i + 1}]
        if {$cycle >= [llength $times]} {
            error "no amplify cycle for point $i"
        }
        lappend residues [model_params::value_at $waveform [expr {[lindex $times $cycle 2] * 1e-9}]]
    }
    return $residues
}

proc agree::model_residues {log count} {
    set found {}
    foreach record [measure::records $log result_residue] {
        if {[llength $record] != 2} {
            error "garbled model residue: $record"
        }
        lassign $record index value
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "model residue of an unknown point: $index"
        }
        if {[dict exists $found $index]} {
            error "two model residues for point $index"
        }
        dict set found $index [measure::number $value]
    }
    set points [measure::records $log result_points]
    if {[llength $points] != 1 || [lindex $points 0 0] != $count} {
        error "model ran [lindex $points 0 0] points, expected $count"
    }
    set residues {}
    for {set i 0} {$i < $count} {incr i} {
        if {![dict exists $found $i]} {
            error "no model residue for point $i"
        }
        lappend residues [dict get $found $i]
    }
    return $residues
}

# largest |model - transistor| in mV, and the point where it falls
proc agree::worst {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model residues against [llength $transistor] transistor residues"
    }
    set worst -1.0
    set where -1
    set i 0
    foreach m $model t $transistor {
        set error [expr {abs($m - $t) * 1e3}]
        if {$error > $worst} {
            set worst $error
            set where $i
        }
        incr i
    }
    return [list $worst $where]
}

proc agree::main {} {
    set dir [model_params::environment SIGNOFF_DIR]
    set vdd [measure::number [model_params::environment SIGNOFF_VDD]]
    set root $model_params::root

    # parameters of this corner, then the transistor sweep
    lassign [model_params::measure $dir 0] values step
    set points [agree::points]
    set period [model_params::period_ns 6e6]
    lassign [model_params::schedule [agree::cycles $points] $period $model_params::start_ns $vdd] sources times end
    # the last residue is read just after its cycle ends
    append sources "\n.csparam tend=[format %.6e [expr {($end + 10.0) * 1e-9}]]"
    file delete [file join $dir agree.txt]
    model_params::ngspice [model_params::deck benches/agree.sp $dir $sources]
    set waveform [model_params::waveform [model_params::read_file [file join $dir agree.txt]]]
    set transistor [agree::transistor_residues $waveform $times [llength $points]]

    # the model on the same points
    set corner [model_params::environment SIGNOFF_CORNER]
    set channel [open [file join $dir agree_params.txt] w]
    puts -nonewline $channel [model_params::format_file [model_params::clocked $values $step 6mhz] \
        [list "stage parameters at corner $corner, 6.0 MHz clock, without noise and with nominal thresholds"]]
    close $channel
    set channel [open [file join $dir agree_points.txt] w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
    set binary [file join $dir agree_tb.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $binary \
        [file join $root model analog_model.sv] [file join $root benches agree_tb.sv] 2>@1
    set log [exec vvp -n $binary +params=[file join $dir agree_params.txt] \
        +points=[file join $dir agree_points.txt] 2>@1]
    set model [agree::model_residues $log [llength $points]]

    lassign [agree::worst $model $transistor] worst where
    set channel [open [file join $dir agree_table.txt] w]
    puts $channel "vin decision transistor_v model_v error_mv"
    foreach point $points m $model t $transistor {
        puts $channel [format "%+.2f %+d %+.6f %+.6f %+.3f" {*}$point $t $m [expr {($m - $t) * 1e3}]]
    }
    close $channel
    return [list $worst [lindex $points $where] [llength $points]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {agree::main} result]} {
        puts stderr "agree: $result"
        exit 1
    }
    lassign $result worst point count
    puts "points = $count"
    puts [format "residue_error_mv = %.4f" $worst]
    puts "largest error: vin [lindex $point 0] V, decision [lindex $point 1]"
}
