package require tcltest
namespace import tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts plots plot_data.tcl]]
set cases [file normalize [file join [file dirname [info script]] cases plots]]
source $script

# coherent 10-bit sine with an optional third harmonic, as codes
proc sine_codes {dbfs {third_dbc ""} {cycles 1021} {count 2048}} {
    set pi 3.141592653589793
    set amplitude [expr {512.0 * 10.0 ** ($dbfs / 20.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.3)}]
        if {$third_dbc ne ""} {
            set value [expr {$value + $amplitude * 10.0 ** ($third_dbc / 20.0) * sin(2.0 * $pi * 3 * $cycles * $n / $count)}]
        }
        lappend codes [expr {min(max(round(512.0 + $value), 0), 1023)}]
    }
    return $codes
}

proc power_at {rows bin} {
    return [format %.1f [lindex $rows [expr {$bin - 1}] 1]]
}

# amplify switch edge of 1 ns at rise_ns, fall at fall_ns; residue settles
# exponentially from step below (or above) one volt from rise_ns on. The
# switch may also start high and open at high_until_ns.
proc waveform {rise_ns fall_ns {tau_ns 10.0} {step -0.01} {high_until_ns -1.0}} {
    set rows {}
    for {set i 0} {$i <= 800} {incr i} {
        set ns [expr {$i * 0.5}]
        set rise [expr {min(max(($ns - $rise_ns) / 1.0, 0.0), 1.0)}]
        set fall [expr {min(max(($ns - $fall_ns) / 1.0, 0.0), 1.0)}]
        set switch [expr {$ns < $high_until_ns ? 2.7 : 2.7 * ($rise - $fall)}]
        set residue [expr {$ns < $rise_ns ? 0.0 : 1.0 + $step * exp(-($ns - $rise_ns) / $tau_ns)}]
        lappend rows [list [expr {40e-6 + $ns * 1e-9}] $residue $switch]
    }
    return $rows
}

test spectrum-full-scale {a -1 dBFS sine reads -1 dBFS in its own bin} -body {
    set rows [plot_data::spectrum [sine_codes -1.0]]
    list [llength $rows] [power_at $rows 1021]
} -result {1024 -1.0}

test spectrum-half-amplitude {half the amplitude reads 6 dB lower} -body {
    power_at [plot_data::spectrum [sine_codes -7.02]] 1021
} -result {-7.0}

test spectrum-harmonic {a third harmonic at -50 dBc folds into bin 1021 * 3 mod 2048} -body {
    set rows [plot_data::spectrum [sine_codes -1.0 -50.0]]
    # quantization noise in the bin moves it by about 0.1 dB
    format %.0f [power_at $rows [spectrum::fold [expr {3 * 1021}] 2048]]
} -result {-51}

test spectrum-short {a record that is not a power of two fails} -body {
    plot_data::spectrum [lrange [sine_codes -1.0] 0 999]
} -returnCodes error -match glob -result {1000 samples*}

test settling-known-tau {start, length and the 70 ns error of a 10 ns exponential} -body {
    set result [plot_data::settling [waveform 100.0 180.0] 1.35 1.0]
    list [format %.2f [expr {[dict get $result start_s] * 1e9 - 40000.0}]] \
        [format %.2f [dict get $result amplify_ns]] \
        [format %.4f [dict get $result probe_error_mv]]
} -result [list 100.50 80.00 [format %.4f [expr {-10.0 * exp(-7.05)}]]]

test settling-from-above {a residue that settles from above gives a positive error} -body {
    set result [plot_data::settling [waveform 100.0 180.0 10.0 0.01] 1.35 1.0]
    expr {[dict get $result probe_error_mv] > 0.0}
} -result 1

test settling-rise-after-fall {a switch that is high at the start is timed from its rise} -body {
    set result [plot_data::settling [waveform 100.0 180.0 10.0 -0.01 20.0] 1.35 1.0]
    format %.2f [expr {[dict get $result start_s] * 1e9 - 40000.0}]
} -result {100.50}

test settling-no-rise {a switch that never closes fails} -body {
    plot_data::settling [waveform 500.0 600.0] 1.35 1.0
} -returnCodes error -match glob -result {*never crosses*rise*}

test settling-ends-early {a waveform that ends inside the amplify phase fails} -body {
    plot_data::settling [waveform 100.0 1000.0] 1.35 1.0
} -returnCodes error -match glob -result {*never crosses*fall*}

test final-value {the final value is read 10 ns before the end of the held run} -body {
    set rows [waveform 100.0 1000.0 100.0 -0.01]
    set expected [expr {1.0 - 0.01 * exp(-(390.0 - 100.0) / 100.0)}]
    expr {abs([plot_data::final_value $rows] - $expected) < 1e-12}
} -result 1

test final-value-short {a held run of less than 20 ns fails} -body {
    plot_data::final_value [lrange [waveform 100.0 1000.0] 0 20]
} -returnCodes error -match glob -result {*too short*}

test waveform-header {the names line of wrdata is skipped} -setup {
    set path [makeFile " time residue v(xanalog.a_sum)\n 4.0e-05 1.0e-03 0.0\n 4.00005e-05 2.0e-03 0.0\n" header.txt]
} -body {
    plot_data::read_waveform $path
} -cleanup {
    removeFile header.txt
} -result {{4.0e-05 1.0e-03 0.0} {4.00005e-05 2.0e-03 0.0}}

test waveform-missing {a missing waveform fails} -body {
    plot_data::read_waveform [file join $cases no_such_waveform.txt]
} -returnCodes error -match glob -result {*no such waveform}

test waveform-empty {an empty waveform fails} -body {
    plot_data::read_waveform [file join $cases waveform_empty.txt]
} -returnCodes error -match glob -result {*no waveform}

test waveform-garbled {a value that is not a finite number fails} -body {
    plot_data::read_waveform [file join $cases waveform_garbled.txt]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test waveform-columns {a waveform without the switch column fails} -body {
    plot_data::read_waveform [file join $cases waveform_two_columns.txt]
} -returnCodes error -match glob -result {*line 2: 2 columns*}

cleanupTests
