package require Tcl 8.6
package require math::fourier
package require math::statistics

namespace eval spectrum {}

# codes of one column of a record, one conversion a line
proc spectrum::read_codes {path {column 1} {bits 10}} {
    if {![file readable $path]} {
        error "$path: no such record"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $column} {
            error "$path line $number: no column $column"
        }
        set code [lindex $fields [expr {$column - 1}]]
        if {![string is digit -strict $code] || $code > $top} {
            error "$path line $number: '$code' is not a $bits-bit code"
        }
        lappend codes [scan $code %d]
    }
    if {[llength $codes] == 0} {
        error "$path: empty record"
    }
    return $codes
}

# DNL and INL from a ramp that overdrives both ends
# The end codes collect the over-range and are left out. Transition levels are
# taken from the cumulative histogram, and INL is measured against the straight
# line through the first and last transitions of codes 1 to top-1 (end-point INL).
proc spectrum::linearity {codes {bits 10} {minimum_hits 16}} {
    set top [expr {(1 << $bits) - 1}]
    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    if {[lindex $hits 0] == 0 || [lindex $hits $top] == 0} {
        error "ramp does not reach code 0 and code $top"
    }

    set inner [lrange $hits 1 end-1]
    set mean [::math::statistics::mean $inner]
    if {$mean < $minimum_hits} {
        error [format "%.1f hits a code, at least %d needed" $mean $minimum_hits]
    }

    set dnl {}
    set inl {0.0}
    set sum 0.0
    set missing 0
    foreach count $inner {
        set step [expr {$count / $mean - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
        if {$count == 0} {
            incr missing
        }
    }

    set dnl_worst 0.0
    set dnl_code 0
    set code 1
    foreach step $dnl {
        if {abs($step) > abs($dnl_worst)} {
            set dnl_worst $step
            set dnl_code $code
        }
        incr code
    }
    set inl_worst 0.0
    set inl_code 0
    set code 1
    foreach level $inl {
        if {abs($level) > abs($inl_worst)} {
            set inl_worst $level
            set inl_code $code
        }
        incr code
    }

    return [dict create dnl_lsb [expr {abs($dnl_worst)}] inl_lsb [expr {abs($inl_worst)}] \
        dnl_worst $dnl_worst dnl_code $dnl_code inl_worst $inl_worst inl_code $inl_code \
        missing_codes $missing hits_per_code $mean dnl $dnl inl $inl]
}

# SNDR, SFDR and ENOB of a coherent sine record, without a window
# Powers are one-sided, DC is excluded, and the harmonics 2 to 9 are folded
# into the first Nyquist zone. ENOB is referred to full scale, so a -1 dBFS
# sine gets its 1 dB back.
proc spectrum::sine {codes {bits 10} {cycles ""}} {
    set count [llength $codes]
    if {$count < 256 || ($count & ($count - 1)) != 0} {
        error "$count samples: a coherent record needs a power of two of at least 256"
    }
    set half [expr {$count / 2}]

    set mean [::math::statistics::mean $codes]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }

    set power {0.0}
    set bin 0
    foreach value [::math::fourier::dft $centred] {
        if {$bin > 0 && $bin <= $half} {
            lassign $value real imaginary
            set scale [expr {$bin == $half ? 1.0 : 2.0}]
            lappend power [expr {$scale * ($real * $real + $imaginary * $imaginary) / double($count) / $count}]
        }
        incr bin
    }

    set signal_bin 1
    for {set bin 2} {$bin <= $half} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $signal_bin]} {
            set signal_bin $bin
        }
    }
    if {$cycles ne ""} {
        set expected [spectrum::fold $cycles $count]
        if {$signal_bin != $expected} {
            error "largest tone in bin $signal_bin, the record was made with $cycles cycles (bin $expected)"
        }
    }

    set signal [lindex $power $signal_bin]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $signal_bin} {
            continue
        }
        set value [lindex $power $bin]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $bin
        }
    }
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "no signal or no noise in the record"
    }

    set harmonics 0.0
    for {set order 2} {$order <= 9} {incr order} {
        set bin [spectrum::fold [expr {$order * $signal_bin}] $count]
        if {$bin != 0 && $bin != $signal_bin} {
            set harmonics [expr {$harmonics + [lindex $power $bin]}]
        }
    }

    set full_scale [expr {double(1 << $bits) / 2.0}]
    set amplitude [expr {sqrt(2.0 * $signal)}]
    set sndr [expr {10.0 * log10($signal / $rest)}]
    set dbfs [expr {20.0 * log10($amplitude / $full_scale)}]
    set enob [expr {($sndr - $dbfs - 1.76) / 6.02}]
    set sfdr [expr {$spur > 0.0 ? 10.0 * log10($signal / $spur) : 200.0}]
    set thd [expr {$harmonics > 0.0 ? 10.0 * log10($harmonics / $signal) : -200.0}]

    return [dict create sndr_db $sndr sfdr_db $sfdr enob_bits $enob thd_db $thd \
        signal_dbfs $dbfs signal_bin $signal_bin spur_bin $spur_bin]
}

# bin of a tone after folding into the first Nyquist zone
proc spectrum::fold {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc spectrum::main {arguments} {
    set usage "usage: spectrum.tcl linearity|sine FILE ?-column N? ?-bits N? ?-cycles N?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2 != 0} {
        error $usage
    }
    set arguments [lassign $arguments measure path]
    set options [dict create -column 1 -bits 10 -cycles ""]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error $usage
        }
        dict set options $name $value
    }
    set codes [spectrum::read_codes $path [dict get $options -column] [dict get $options -bits]]

    switch -- $measure {
        linearity {
            set result [spectrum::linearity $codes [dict get $options -bits]]
            set names {dnl_lsb inl_lsb missing_codes}
        }
        sine {
            set result [spectrum::sine $codes [dict get $options -bits] [dict get $options -cycles]]
            set names {sndr_db sfdr_db enob_bits thd_db signal_dbfs}
        }
        default {
            error $usage
        }
    }
    foreach name $names {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
