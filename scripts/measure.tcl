namespace eval measure {}

# lines of a run log that start with a key, split into words
# keys start with result_ because ngspice also lists node names such as radix at the operating point
proc measure::records {log key} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $key} {
            lappend found [lrange $words 1 end]
        }
    }
    return $found
}

proc measure::number {text} {
    if {![string is double -strict $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc measure::ideal_code {vin} {
    return [expr {512.0 + $vin * 512.0}]
}

# code - ideal of each conversion given as {vin code} pairs
proc measure::signed_errors {conversions} {
    if {[llength $conversions] == 0} {
        error "no conversions"
    }
    set errors {}
    foreach conversion $conversions {
        lassign $conversion vin code
        lappend errors [expr {[measure::number $code] - [measure::ideal_code [measure::number $vin]]}]
    }
    return $errors
}

# worst |code - ideal|
proc measure::code_error {conversions} {
    set worst 0.0
    foreach error [measure::signed_errors $conversions] {
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

# mean signed code error, the converter's offset in lsb
proc measure::offset {conversions} {
    set errors [measure::signed_errors $conversions]
    return [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
}

proc measure::power_mw {avdd_current avdd_volts reference_current reference_volts} {
    foreach value [list $avdd_current $avdd_volts $reference_current $reference_volts] {
        measure::number $value
    }
    return [expr {($avdd_current * $avdd_volts + $reference_current * $reference_volts) * 1e3}]
}

proc measure::settle_error_mv {at_70ns final} {
    return [expr {abs([measure::number $at_70ns] - [measure::number $final]) * 1e3}]
}

# decision as the dac took it: forced in cycle 1 of a calibration conversion, else the two comparators
proc measure::decision {hi lo force force_hi threshold} {
    foreach value [list $hi $lo $force $force_hi $threshold] {
        measure::number $value
    }
    if {$force > $threshold} {
        return [expr {$force_hi > $threshold ? 1 : -1}]
    }
    set high [expr {$hi > $threshold}]
    set low [expr {$lo > $threshold}]
    if {$high && $low} {
        return both
    }
    return [expr {$high - $low}]
}

# residue of cycle k at the ota outputs from the previous one; array b (even k) amplifies crossed
proc measure::ideal_residue {previous decision cycle gain step} {
    set residue [expr {$gain * $previous - $decision * $step}]
    if {$cycle % 2 == 0} {
        set residue [expr {-$residue}]
    }
    return $residue
}

# Each cycle is held to the ideal stage driven by the measured previous residue and the decision
# the dac really took, so one bad cycle shows as itself and is not multiplied along the chain.
# A decision counts as wrong only where the previous residue is more than 80 mV from a threshold,
# and a cycle whose previous residue lies beyond +/-vref (over range) is listed but not judged.
proc measure::stage_chain {inputs cycles vref threshold} {
    set gain [expr {31.0 / 16.0}]
    set step [expr {($gain - 1.0) * $vref}]
    set trip [expr {$vref / 4.0}]
    set worst 0.0
    set decision_errors 0
    set first {}
    set table {}
    foreach {conversion vin} $inputs {
        set previous [measure::number $vin]
        for {set k 1} {$k <= 11} {incr k} {
            if {![dict exists $cycles $conversion $k]} {
                error "no cycle record for conversion $conversion, cycle $k"
            }
            lassign [dict get $cycles $conversion $k] residue hi lo force force_hi
            set residue [measure::number $residue]
            set taken [measure::decision $hi $lo $force $force_hi $threshold]
            set forced [expr {$force > $threshold}]
            set expected [expr {$previous > $trip ? 1 : ($previous < -$trip ? -1 : 0)}]
            set margin [expr {min(abs($previous - $trip), abs($previous + $trip))}]
            if {$taken eq "both" || (!$forced && $taken != $expected && $margin > 0.08)} {
                incr decision_errors
            }
            if {$taken eq "both"} {
                set taken 0
            }
            set ideal [measure::ideal_residue $previous $taken $k $gain $step]
            set error [expr {abs($residue - $ideal) * 1e3}]

            # past the stage's input range the ideal residue lies beyond the ota's swing
            if {$error > $worst && abs($previous) <= $vref} {
                set worst $error
            }
            if {$k == 1} {
                dict set first $conversion $residue
            }
            lappend table [format "%d %2d %+d %+.5f %+.5f %.3f" $conversion $k $taken $residue $ideal $error]
            set previous $residue
        }
    }
    return [list stage_error_mv $worst decision_errors $decision_errors first_residues $first table $table]
}

# points of a run and of each stretch: ramp, warm-up, wait, calibration, search, conversions
proc measure::points {log} {
    set points [measure::records $log result_points]
    if {[llength $points] != 1 || [llength [lindex $points 0]] != 2} {
        error "no point record"
    }
    lassign [lindex $points 0] total collapses
    set total [expr {round([measure::number $total])}]
    set figures [list time_points $total steps_below_100fs [expr {round([measure::number $collapses])}]]
    set names {ramp warmup wait calibration search conversions}
    set stretches [measure::records $log result_stretch]
    if {[llength $stretches] != [llength $names]} {
        error "expected [llength $names] stretch records, found [llength $stretches]"
    }
    set sum 0
    foreach record $stretches name $names index {0 1 2 3 4 5} {
        if {[llength $record] != 2 || [lindex $record 0] != $index} {
            error "garbled stretch record: $record"
        }
        set count [expr {round([measure::number [lindex $record 1]])}]
        lappend figures points_$name $count
        incr sum $count
    }
    if {$sum != $total} {
        error "the stretches hold $sum points, the run $total"
    }
    return $figures
}

# figures of the whole-converter run: an over-range conversion where the run has one, then the four judged
proc measure::adc_dc {log} {
    if {[regexp -line {^error: (.*)$} $log -> reason]} {
        error "run reports: $reason"
    }
    set schedule [measure::records $log result_schedule]
    if {[llength $schedule] != 1} {
        error "no schedule record"
    }
    if {[measure::number [lindex $schedule 0 0]] > 50.0} {
        error "the first conversion starts [lindex $schedule 0 0] ns away from the input steps"
    }
    set conversions [measure::records $log result_conversion]
    set calibrated {}
    set uncalibrated {}
    set figures {}
    foreach record $conversions {
        if {[llength $record] != 4} {
            error "garbled conversion record: $record"
        }
        lassign $record index vin code uncal
        set code [expr {round([measure::number $code])}]
        set uncal [expr {round([measure::number $uncal])}]
        if {abs([measure::number $vin]) > 1.0} {
            if {$index != 0} {
                error "over-range input in conversion $index"
            }
            lappend figures overrange_code $code
            continue
        }
        set judged [expr {[llength $calibrated] + 1}]
        lappend figures code_$judged $code code_uncal_$judged $uncal
        lappend calibrated [list $vin $code]
        lappend uncalibrated [list $vin $uncal]
    }
    if {[llength $calibrated] != 4} {
        error "expected 4 conversions within full scale, found [llength $calibrated]"
    }
    lappend figures code_error_lsb [measure::code_error $calibrated]
    lappend figures offset_lsb [measure::offset $calibrated]
    lappend figures code_error_uncal_lsb [measure::code_error $uncalibrated]
    set radix [measure::records $log result_radix]
    if {[llength $radix] != 1} {
        error "no radix record"
    }
    lappend figures radix [measure::number [lindex $radix 0 0]]
    set supply [measure::records $log result_supply]
    if {[llength $supply] != 1 || [llength [lindex $supply 0]] != 4} {
        error "no supply record"
    }
    lappend figures analog_power_mw [measure::power_mw {*}[lindex $supply 0]]

    lappend figures {*}[measure::points $log]

    # stage residues: conversions 0 and 1 calibrate with the input shorted, the rest are the ones above
    set inputs {}
    foreach record [measure::records $log result_input] {
        if {[llength $record] != 2} {
            error "garbled input record: $record"
        }
        lappend inputs {*}$record
    }
    set expected [expr {2 + [llength $conversions]}]
    if {[llength $inputs] != 2 * $expected} {
        error "expected $expected input records, found [expr {[llength $inputs] / 2}]"
    }
    set cycles {}
    foreach record [measure::records $log result_cycle] {
        if {[llength $record] != 7} {
            error "garbled cycle record: $record"
        }
        dict set cycles [lindex $record 0] [lindex $record 1] [lrange $record 2 end]
    }
    set threshold [measure::records $log result_threshold]
    if {[llength $threshold] != 1} {
        error "no threshold record"
    }
    set chain [measure::stage_chain $inputs $cycles [lindex $supply 0 3] [lindex $threshold 0 0]]
    lappend figures stage_error_mv [dict get $chain stage_error_mv]
    lappend figures decision_errors [dict get $chain decision_errors]
    lappend figures calibration_residue_low_v [dict get $chain first_residues 0]
    lappend figures calibration_residue_high_v [dict get $chain first_residues 1]
    variable residue_table [dict get $chain table]
    return $figures
}

# the record holds the clocked run's residue at 70 ns, then the held run's at 70 ns and at its end
proc measure::settle {log} {
    set samples [measure::records $log result_residue]
    if {[llength $samples] != 1 || [llength [lindex $samples 0]] != 3} {
        error "no residue record"
    }
    lassign [lindex $samples 0] at_70ns held_at_70ns final

    # both runs are the same deck until the clocked run's amplify phase ends, so a
    # difference at 70 ns means the held run is not the same case
    set difference [measure::settle_error_mv $at_70ns $held_at_70ns]
    if {$difference > 0.01} {
        error "clocked and held runs differ by [format %.3f $difference] mV at 70 ns"
    }
    return [list residue_v [measure::number $final] error_mv [measure::settle_error_mv $at_70ns $final]]
}

proc measure::print {figures} {
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

proc measure::read_log {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set channel [open [file join $::env(SIGNOFF_DIR) run.log]]
    set log [read $channel]
    close $channel
    return $log
}
