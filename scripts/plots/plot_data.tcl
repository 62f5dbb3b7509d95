package require Tcl 8.6
package require math::fourier

source [file join [file dirname [info script]] .. spectrum.tcl]

namespace eval plot_data {
    variable samples 2048
    # odd cycle counts keep every record coherent in 2048 samples
    variable sweep_cycles {17 101 257 511 767 1021}
    variable nyquist_cycles 1021
}

# one-sided power of each bin from 1 to Nyquist, in dB against a full-scale sine
proc plot_data::spectrum {codes {bits 10}} {
    set count [llength $codes]
    if {$count < 256 || ($count & ($count - 1)) != 0} {
        error "$count samples: a spectrum needs a power of two of at least 256"
    }
    set half [expr {$count / 2}]
    set mean [::math::statistics::mean $codes]
    set centred [lmap code $codes {expr {$code - $mean}}]
    set full_scale [expr {double(1 << $bits) / 2.0}]
    set reference [expr {$full_scale * $full_scale / 2.0}]

    set rows {}
    set bin 0
    foreach value [::math::fourier::dft $centred] {
        if {$bin > 0 && $bin <= $half} {
            lassign $value real imaginary
            set scale [expr {$bin == $half ? 1.0 : 2.0}]
            set power [expr {$scale * ($real * $real + $imaginary * $imaginary) / double($count) / $count}]
            # an exact zero would have no logarithm
            set power [expr {max($power, 1e-30 * $reference)}]
            lappend rows [list $bin [expr {10.0 * log10($power / $reference)}]]
        }
        incr bin
    }
    return $rows
}

proc plot_data::finite {value} {
    return [expr {$value == $value && abs($value) < 1e300}]
}

# time, residue and amplify-switch columns of the settling deck's wrdata file
proc plot_data::read_waveform {path} {
    if {![file readable $path]} {
        error "$path: no such waveform"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ($number == 1 && ![string is double -strict [lindex $fields 0]])} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path line $number: [llength $fields] columns, expected time, residue and switch"
        }
        foreach field $fields {
            if {![string is double -strict $field] || ![plot_data::finite $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: no waveform"
    }
    return $rows
}

# time at which column 2 crosses level in the given direction, from time after on
proc plot_data::crossing {rows level direction {after -1e30}} {
    set previous ""
    foreach row $rows {
        lassign $row time - switch
        if {$time < $after} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous last_time - last_switch
            set rising [expr {$last_switch < $level && $switch >= $level}]
            set falling [expr {$last_switch > $level && $switch <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$last_time + ($level - $last_switch) / ($switch - $last_switch) * ($time - $last_time)}]
            }
        }
        set previous $row
    }
    error "the amplify switch never crosses [format %.3g $level] V ($direction)"
}

# residue at one time, by linear interpolation
proc plot_data::value_at {rows at} {
    set previous ""
    foreach row $rows {
        lassign $row time residue
        if {$time >= $at} {
            if {$previous eq ""} {
                return $residue
            }
            lassign $previous last_time last_residue
            return [expr {$last_residue + ($residue - $last_residue) * ($at - $last_time) / ($time - $last_time)}]
        }
        set previous $row
    }
    error "the waveform ends before [format %.4g $at] s"
}

# final value of a run with the amplify phase held, 10 ns before its end
proc plot_data::final_value {rows} {
    set last [lindex $rows end 0]
    if {$last - [lindex $rows 0 0] < 20e-9} {
        error "the held waveform is too short for a final value"
    }
    return [plot_data::value_at $rows [expr {$last - 10e-9}]]
}

# The amplify phase runs from the first rise of array A's summing switch to its
# fall. The error is taken against the final value of the held run.
proc plot_data::settling {rows threshold final {probe_ns 70.0}} {
    set start [plot_data::crossing $rows $threshold rise]
    set end [plot_data::crossing $rows $threshold fall $start]
    set probe [plot_data::value_at $rows [expr {$start + $probe_ns * 1e-9}]]

    set table {}
    foreach row $rows {
        lassign $row time residue
        set ns [expr {($time - $start) * 1e9}]
        if {$ns >= -20.0 && $ns <= ($end - $start) * 1e9 + 20.0} {
            lappend table [list $ns $residue [expr {($residue - $final) * 1e3}]]
        }
    }
    return [dict create start_s $start amplify_ns [expr {($end - $start) * 1e9}] \
        final_v $final probe_v $probe probe_error_mv [expr {($probe - $final) * 1e3}] table $table]
}

proc plot_data::write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plot_data::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "[file tail [lindex $args 0]] failed ($message), see $log"
    }
}

# sine of the given cycles on one parameter file, codes in both columns
proc plot_data::sine {binary parameters cycles directory name} {
    variable samples
    set record [file join $directory $name.txt]
    file delete $record
    plot_data::run [file join $directory $name.log] $binary +params=$parameters +seed=1 \
        +sine=$record +samples=$samples +cycles=$cycles
    return $record
}

proc plot_data::model {binary parameters low_parameters directory} {
    variable samples
    variable sweep_cycles
    variable nyquist_cycles

    foreach file [list $binary $parameters $low_parameters] {
        if {![file exists $file]} {
            error "no such file $file"
        }
    }
    file mkdir $directory
    set figures {}

    # ramp and near-Nyquist sine in one run, as scripts/model.tcl records them
    set ramp [file join $directory ramp.txt]
    set nyquist [file join $directory nyquist.txt]
    file delete $ramp $nyquist
    plot_data::run [file join $directory records.log] $binary +params=$parameters +seed=1 \
        +ramp=$ramp +sine=$nyquist +samples=$samples +cycles=$nyquist_cycles
    set linearity [spectrum::linearity [spectrum::read_codes $ramp 1]]
    set rows {}
    set code 1
    foreach dnl [dict get $linearity dnl] inl [lrange [dict get $linearity inl] 0 end-1] {
        lappend rows [list $code [format %.4f $dnl] [format %.4f $inl]]
        incr code
    }
    plot_data::write_table [file join $directory linearity.dat] "code dnl_lsb inl_lsb" $rows
    lappend figures dnl_lsb [dict get $linearity dnl_lsb] inl_lsb [dict get $linearity inl_lsb] \
        missing_codes [dict get $linearity missing_codes]

    set conversion_khz 500.0
    set codes [spectrum::read_codes $nyquist 1]
    set tone [spectrum::sine $codes 10 $nyquist_cycles]
    set rows [lmap row [plot_data::spectrum $codes] {
        lassign $row bin dbfs
        list [format %.4f [expr {$bin * $conversion_khz / $samples}]] [format %.2f $dbfs]
    }]
    plot_data::write_table [file join $directory spectrum.dat] "frequency_khz power_dbfs" $rows
    lappend figures sine_khz [expr {$nyquist_cycles * $conversion_khz / $samples}] \
        sndr_db [dict get $tone sndr_db] sfdr_db [dict get $tone sfdr_db] \
        enob_bits [dict get $tone enob_bits] thd_db [dict get $tone thd_db]

    # SNDR against input frequency, calibrated and with the drawn radix
    set rows {}
    foreach cycles $sweep_cycles {
        set row [list [format %.3f [expr {$cycles * $conversion_khz / $samples}]]]
        foreach file [list $parameters $low_parameters] name {first second} {
            set record [plot_data::sine $binary $file $cycles $directory sweep_${name}_$cycles]
            foreach column {1 2} {
                set tone [spectrum::sine [spectrum::read_codes $record $column] 10 $cycles]
                lappend row [format %.2f [dict get $tone sndr_db]]
            }
        }
        lappend rows $row
    }
    plot_data::write_table [file join $directory sndr.dat] \
        "frequency_khz first_db first_drawn_db second_db second_drawn_db" $rows
    return $figures
}

proc plot_data::main {arguments} {
    set usage "usage: plot_data.tcl model BINARY PARAMS LOW_PARAMS DIR | settling CLOCKED HELD THRESHOLD_V DIR"
    set arguments [lassign $arguments mode]
    switch -- $mode {
        model {
            if {[llength $arguments] != 4} {
                error $usage
            }
            set figures [plot_data::model {*}$arguments]
        }
        settling {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments clocked held threshold directory
            set final [plot_data::final_value [plot_data::read_waveform $held]]
            set result [plot_data::settling [plot_data::read_waveform $clocked] $threshold $final]
            file mkdir $directory
            plot_data::write_table [file join $directory settling.dat] "time_ns residue_v error_mv" \
                [lmap row [dict get $result table] {
                    lassign $row ns residue error
                    list [format %.3f $ns] [format %.6f $residue] [format %.4f $error]
                }]
            set figures [list amplify_ns [dict get $result amplify_ns] residue_70ns_v [dict get $result probe_v] \
                residue_final_v [dict get $result final_v] error_70ns_mv [dict get $result probe_error_mv]]
        }
        default {
            error $usage
        }
    }
    foreach {name value} $figures {
        if {$name eq "missing_codes"} {
            puts [format "%s = %d" $name $value]
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plot_data::main $::argv} message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
