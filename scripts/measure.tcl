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

# worst |code - ideal| over conversions given as {vin code} pairs
proc measure::code_error {conversions} {
    if {[llength $conversions] == 0} {
        error "no conversions"
    }
    set worst 0.0
    foreach conversion $conversions {
        lassign $conversion vin code
        set error [expr {abs([measure::number $code] - [measure::ideal_code [measure::number $vin]])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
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

# figures of the whole-converter run: the first conversion is over range, the next four are judged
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
    if {[llength $conversions] != 5} {
        error "expected 5 conversion records, found [llength $conversions]"
    }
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
        if {$index == 0} {
            lappend figures overrange_code $code
            continue
        }
        lappend figures code_$index $code code_uncal_$index $uncal
        lappend calibrated [list $vin $code]
        lappend uncalibrated [list $vin $uncal]
    }
    lappend figures code_error_lsb [measure::code_error $calibrated]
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
    return $figures
}

proc measure::settle {log} {
    set samples [measure::records $log result_residue]
    if {[llength $samples] != 1 || [llength [lindex $samples 0]] != 2} {
        error "no residue record"
    }
    lassign [lindex $samples 0] at_70ns final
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
