package require tcltest
namespace import tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts spectrum.tcl]]
set cases [file normalize [file join [file dirname [info script]] cases spectrum]]
source $script

# coherent sine of a given level and tones, rounded to codes of the given width
proc sine_codes {dbfs {bits 10} {cycles 1021} {count 2048} {tones {}} {offset 0.0}} {
    set pi 3.141592653589793
    set middle [expr {double(1 << $bits) / 2.0}]
    set top [expr {(1 << $bits) - 1}]
    set amplitude [expr {$middle * 10.0 ** ($dbfs / 20.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.3)}]
        foreach {order dbc} $tones {
            set value [expr {$value + $amplitude * 10.0 ** ($dbc / 20.0) * sin(2.0 * $pi * $order * $cycles * $n / $count + 1.1)}]
        }
        set code [expr {round($middle + $offset + $value)}]
        lappend codes [expr {min(max($code, 0), $top)}]
    }
    return $codes
}

# slow ramp through a 10-bit converter whose code k starts at level k (in LSB),
# with the given levels moved, 64 samples an LSB and over-range at both ends
proc ramp_codes {{moved {}} {hits 64}} {
    set levels {}
    for {set k 1} {$k <= 1023} {incr k} {
        lappend levels [expr {double($k)}]
    }
    foreach {k level} $moved {
        lset levels [expr {$k - 1}] $level
    }
    set codes {}
    set code 0
    set samples [expr {1028 * $hits}]
    for {set i 0} {$i < $samples} {incr i} {
        set value [expr {-2.0 + ($i + 0.37) / $hits}]
        while {$code < 1023 && [lindex $levels $code] <= $value} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

# levels of a smooth bow of the given height (in LSB) at mid scale
proc bow {height} {
    set moved {}
    for {set k 2} {$k <= 1022} {incr k} {
        lappend moved $k [expr {$k + $height * sin(3.141592653589793 * ($k - 1) / 1022.0)}]
    }
    return $moved
}

proc figure {result name} {
    return [format %.2f [dict get $result $name]]
}

proc write_codes {name codes} {
    return [makeFile [join $codes \n] $name]
}

# sine

test sine-1 {ideal 10-bit quantizer at -1 dBFS: SNDR 6.02 N + 1.76 dB - 1 dB, ENOB 10} -body {
    set result [spectrum::sine [sine_codes -1.0] 10 1021]
    list [expr {abs([dict get $result sndr_db] - 60.96) < 0.3}] [expr {abs([dict get $result enob_bits] - 10.0) < 0.05}] \
        [figure $result signal_dbfs]
} -result {1 1 -1.00}

test sine-2 {half the amplitude costs 6 dB of SNDR and no ENOB} -body {
    set result [spectrum::sine [sine_codes -7.02] 10 1021]
    list [expr {abs([dict get $result sndr_db] - 54.94) < 0.4}] [expr {abs([dict get $result enob_bits] - 10.0) < 0.07}] \
        [figure $result signal_dbfs]
} -result {1 1 -7.02}

test sine-3 {third harmonic at -60 dBc, folded from bin 3063 to 1015} -body {
    set result [spectrum::sine [sine_codes -1.0 16 1021 2048 {3 -60.0}] 16 1021]
    list [figure $result sfdr_db] [figure $result thd_db] [dict get $result spur_bin]
} -result {60.00 -60.00 1015}

test sine-4 {worst spur picked, larger one in the higher bin} -body {
    set result [spectrum::sine [sine_codes -1.0 16 101 2048 {2 -66.0 3 -62.0}] 16 101]
    list [figure $result sfdr_db] [dict get $result spur_bin]
} -result {62.00 303}

test sine-5 {worst spur picked, larger one in the lower bin} -body {
    set result [spectrum::sine [sine_codes -1.0 16 101 2048 {2 -62.0 3 -66.0}] 16 101]
    list [figure $result sfdr_db] [dict get $result spur_bin]
} -result {62.00 202}

test sine-6 {DC is left out} -body {
    set centred [spectrum::sine [sine_codes -6.0 16 1021] 16 1021]
    set shifted [spectrum::sine [sine_codes -6.0 16 1021 2048 {} 9000.0] 16 1021]
    expr {abs([dict get $centred sndr_db] - [dict get $shifted sndr_db]) < 0.01}
} -result 1

test sine-7 {a tone in the wrong bin fails} -body {
    spectrum::sine [sine_codes -1.0 10 1019] 10 1021
} -returnCodes error -match glob -result {largest tone in bin 1019*}

test sine-8 {a short record fails} -body {
    spectrum::sine [sine_codes -1.0 10 61 128] 10
} -returnCodes error -match glob -result {128 samples*}

test sine-9 {a record that is not a power of two fails} -body {
    spectrum::sine [sine_codes -1.0 10 1021 2000] 10
} -returnCodes error -match glob -result {2000 samples*}

test sine-10 {a record without a tone fails} -body {
    spectrum::sine [lrepeat 1024 512] 10
} -returnCodes error -result {no signal or no noise in the record}

# linearity

test linearity-1 {ideal ramp} -body {
    set result [spectrum::linearity [ramp_codes]]
    list [expr {[dict get $result dnl_lsb] < 0.02}] [expr {[dict get $result inl_lsb] < 0.02}] \
        [dict get $result missing_codes] [figure $result hits_per_code]
} -result {1 1 0 64.00}

test linearity-2 {missing code 300 below a wide code 700} -body {
    set result [spectrum::linearity [ramp_codes {300 300.5 301 300.5 700 699.625 701 701.375}]]
    list [figure $result dnl_worst] [dict get $result dnl_code] [dict get $result missing_codes]
} -result {-1.00 300 1}

test linearity-3 {wide code 300 below a missing code 700} -body {
    set result [spectrum::linearity [ramp_codes {300 299.625 301 301.375 700 700.5 701 700.5}]]
    list [figure $result dnl_worst] [dict get $result dnl_code] [dict get $result missing_codes]
} -result {-1.00 700 1}

test linearity-4 {wide code +0.75 above a narrow one -0.4} -body {
    set result [spectrum::linearity [ramp_codes {201 201.4 700 699.625 701 701.375}]]
    list [figure $result dnl_lsb] [figure $result dnl_worst] [dict get $result dnl_code]
} -result {0.75 0.75 700}

test linearity-5 {narrow code -0.4 above a wide one +0.75} -body {
    set result [spectrum::linearity [ramp_codes {201 200.625 202 202.375 701 701.4}]]
    list [figure $result dnl_lsb] [figure $result dnl_worst] [dict get $result dnl_code]
} -result {0.75 0.75 201}

test linearity-6 {a code twice as wide reads DNL +1, not +2 or +0.5} -body {
    set result [spectrum::linearity [ramp_codes {500 499.5 501 501.5}]]
    list [figure $result dnl_worst] [dict get $result dnl_code] [dict get $result missing_codes]
} -result {1.00 500 0}

test linearity-7 {bow of +0.8 LSB at mid scale} -body {
    set result [spectrum::linearity [ramp_codes [bow 0.8]]]
    list [expr {abs([dict get $result inl_worst] - 0.8) < 0.03}] [expr {abs([dict get $result inl_code] - 512) < 100}] \
        [expr {[dict get $result dnl_lsb] < 0.03}]
} -result {1 1 1}

test linearity-8 {bow of -0.8 LSB reads the same size} -body {
    set result [spectrum::linearity [ramp_codes [bow -0.8]]]
    list [expr {abs([dict get $result inl_worst] + 0.8) < 0.03}] [expr {abs([dict get $result inl_lsb] - 0.8) < 0.03}]
} -result {1 1}

test linearity-9 {a ramp that stops short of full scale fails} -body {
    spectrum::linearity [lrange [ramp_codes] 0 end-200]
} -returnCodes error -result {ramp does not reach code 0 and code 1023}

test linearity-10 {too few hits a code fail} -body {
    spectrum::linearity [ramp_codes {} 8]
} -returnCodes error -result {8.0 hits a code, at least 16 needed}

# records

test read-1 {both columns of a record} -body {
    set path [write_codes record.txt {{0 1} {512 510} {1023 1020}}]
    list [spectrum::read_codes $path 1] [spectrum::read_codes $path 2]
} -result {{0 512 1023} {1 510 1020}}

test read-2 {a garbled code fails} -body {
    spectrum::read_codes [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 3: '5l2' is not a 10-bit code}

test read-3 {an empty record fails} -body {
    spectrum::read_codes [file join $cases empty.txt]
} -returnCodes error -match glob -result {*: empty record}

test read-4 {a code beyond 10 bits fails} -body {
    spectrum::read_codes [write_codes wide.txt {511 1024}]
} -returnCodes error -match glob -result {*line 2: '1024' is not a 10-bit code}

test read-5 {a negative code fails} -body {
    spectrum::read_codes [write_codes negative.txt {511 -3}]
} -returnCodes error -match glob -result {*line 2: '-3' is not a 10-bit code}

test read-6 {a missing column fails} -body {
    spectrum::read_codes [write_codes short_line.txt {{511 510} 512}] 2
} -returnCodes error -match glob -result {*line 2: no column 2}

test read-7 {a missing record fails} -body {
    spectrum::read_codes [file join $cases absent.txt]
} -returnCodes error -match glob -result {*: no such record}

# command line

test command-1 {figures of a sine record} -body {
    exec [info nameofexecutable] $script sine [write_codes sine.txt [sine_codes -1.0]] -cycles 1021
} -match regexp -result {^sndr_db = 60\.\d+\nsfdr_db = \d+\.\d+\nenob_bits = (9\.9|10\.0)\d+\n}

test command-2 {a garbled record exits non-zero} -body {
    catch {exec [info nameofexecutable] $script linearity [file join $cases garbled.txt]}
} -result 1

test command-3 {a short sine record exits non-zero} -body {
    catch {exec [info nameofexecutable] $script sine [write_codes short.txt [sine_codes -1.0 10 61 128]]}
} -result 1

test command-4 {an unknown option exits non-zero} -body {
    catch {exec [info nameofexecutable] $script sine [write_codes sine.txt [sine_codes -1.0]] -window hann}
} -result 1

cleanupTests
