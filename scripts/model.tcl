package require Tcl 8.6

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/adc_logic.sv model/analog_model.sv model/model_tb.sv}
    variable names {
        ratio_a_p ratio_a_n ratio_b_p ratio_b_n parasitic_a parasitic_b ota_gain
        settle_error slew_v_per_ns amplify_ns threshold_hi threshold_lo offset
        noise_sample noise_amplify vref
    }

    # records: ramp hits a code, coherent sine cycles in samples
    variable hits 64
    variable samples 2048
    variable cycles 1021
}

proc model::usage {} {
    return "usage: model.tcl ?--params FILE --params-12mhz FILE | --ideal? ?--dir DIR? ?--seed N? ?--binary FILE?"
}

# a tool's output goes to a log in the run folder, and a failure shows its end
proc model::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        error "[file tail [lindex $args 0]] failed ($message):\n[join [lrange $lines end-9 end] \n]"
    }
}

proc model::options {arguments} {
    set options [dict create --params "" --params-12mhz "" --ideal 0 --dir "" --seed "" --binary ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name eq "--ideal"} {
            dict set options --ideal 1
            continue
        }
        if {![dict exists $options $name] || [llength $arguments] == 0} {
            error [model::usage]
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }

    set given [expr {[dict get $options --params] ne ""}]
    set given_12mhz [expr {[dict get $options --params-12mhz] ne ""}]
    if {$given != $given_12mhz || ($given && [dict get $options --ideal])} {
        error [model::usage]
    }
    return $options
}

# parameter files of both clocks, from the block benches unless given
proc model::parameters {options directory} {
    variable root

    if {[dict get $options --ideal]} {
        return {"" ""}
    }
    if {[dict get $options --params] ne ""} {
        set files [list [file normalize [dict get $options --params]] [file normalize [dict get $options --params-12mhz]]]
    } else {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "parameters come from the block benches only under signoff; give --params and --params-12mhz or --ideal"
        }
        model::run [file join $directory model_params.log] [info nameofexecutable] [file join $root scripts model_params.tcl]
        set files [list [file join $directory params.txt] [file join $directory params_12mhz.txt]]
    }
    foreach file $files {
        model::complete $file
    }
    return $files
}

# The model takes an omitted name as ideal, so a parameter file for figures
# must name every term. The model itself rejects unknown names and bad lines.
proc model::complete {file} {
    variable names

    if {![file isfile $file]} {
        error "no parameter file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set given {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] > 0} {
            lappend given [lindex $fields 0]
        }
    }
    set missing {}
    foreach name $names {
        if {$name ni $given} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$file does not set [join $missing {, }]"
    }
}

proc model::build {directory} {
    variable root
    variable sources

    set build [file join $directory verilator]
    file delete -force $build
    model::run [file join $directory build.log] verilator --binary --timing --timescale 1ns/1ps -O2 -j 1 \
        --top-module model_tb -Mdir $build -o model_tb \
        {*}[lmap source $sources {file join $root $source}]
    return [file join $build model_tb]
}

proc model::simulate {binary log parameters seed arguments} {
    set plusargs [list +seed=$seed]
    if {$parameters ne ""} {
        lappend plusargs +params=$parameters
    }
    model::run $log $binary {*}$plusargs {*}$arguments
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^radix = (\d+)$} $text -> radix]} {
        error "$log: no calibrated radix"
    }
    return [expr {$radix / 262144.0}]
}

proc model::main {arguments} {
    variable root
    variable hits
    variable samples
    variable cycles

    set options [model::options $arguments]
    if {[dict get $options --dir] ne ""} {
        set directory [dict get $options --dir]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build model run]
    }
    set directory [file normalize $directory]
    file mkdir $directory

    set seed [dict get $options --seed]
    if {$seed eq "" && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    if {$seed eq ""} {
        set seed 1
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number"
    }

    lassign [model::parameters $options $directory] parameters parameters_12mhz
    # a run under signoff builds its own simulator
    set binary [dict get $options --binary]
    if {$binary eq ""} {
        set binary [model::build $directory]
    } elseif {![file executable $binary]} {
        error "no model binary $binary"
    }
    set binary [file normalize $binary]

    # records at the 6 MHz clock, then the sine at 12 MHz
    set ramp [file join $directory ramp.txt]
    set sine [file join $directory sine.txt]
    set sine_12mhz [file join $directory sine_12mhz.txt]
    file delete $ramp $sine $sine_12mhz
    set radix [model::simulate $binary [file join $directory model_6mhz.log] $parameters $seed \
        [list +ramp=$ramp +sine=$sine +hits=$hits +samples=$samples +cycles=$cycles]]
    set radix_12mhz [model::simulate $binary [file join $directory model_12mhz.log] $parameters_12mhz $seed \
        [list +clock_mhz=12 +sine=$sine_12mhz +samples=$samples +cycles=$cycles]]

    set figures {}
    foreach {column suffix} {1 "" 2 _uncal} {
        set linearity [spectrum::linearity [spectrum::read_codes $ramp $column]]
        set tone [spectrum::sine [spectrum::read_codes $sine $column] 10 $cycles]
        set tone_12mhz [spectrum::sine [spectrum::read_codes $sine_12mhz $column] 10 $cycles]
        lappend figures \
            sndr$suffix\_db [dict get $tone sndr_db] \
            sfdr$suffix\_db [dict get $tone sfdr_db] \
            enob$suffix\_bits [dict get $tone enob_bits] \
            dnl$suffix\_lsb [dict get $linearity dnl_lsb] \
            inl$suffix\_lsb [dict get $linearity inl_lsb] \
            missing_codes$suffix [dict get $linearity missing_codes] \
            sndr_1msps$suffix\_db [dict get $tone_12mhz sndr_db] \
            enob_1msps$suffix\_bits [dict get $tone_12mhz enob_bits]
    }
    lappend figures radix_x $radix radix_1msps_x $radix_12mhz

    foreach {name value} $figures {
        switch -glob -- $name {
            missing* {puts [format "%s = %d" $name $value]}
            radix* {puts [format "%s = %.6f" $name $value]}
            default {puts [format "%s = %.3f" $name $value]}
        }
    }
}

if {[catch {model::main $argv} message]} {
    puts stderr "model: $message"
    exit 1
}
