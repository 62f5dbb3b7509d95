#!/usr/bin/env tclsh

namespace eval phase_gaps {
    variable rules
    variable pulse_rules

    # phases that close switches on the same nodes from different sources
    set phase2 {ph2 ph2e cin cres a_sum a_in a_res a_fb a_dp a_dn a_dz
        b_sum b_res b_fb b_dp b_dn b_dz}
    set exclusive {}
    foreach phase $phase2 {
        lappend exclusive [list ph1 $phase]
    }
    lappend exclusive {cin cres} {a_top a_sum} {b_top b_sum}
    foreach group {
        {a_in a_vcm a_res a_dp a_dn a_dz}
        {a_in a_vcm a_fb}
        {b_vcm b_res b_dp b_dn b_dz}
        {b_vcm b_res b_fb}
    } {
        foreach first $group {
            foreach second [lrange $group [expr {[lsearch $group $first] + 1}] end] {
                if {[list $first $second] ni $exclusive} {
                    lappend exclusive [list $first $second]
                }
            }
        }
    }

    # top plate released before its bottom plates at the end of phase 2
    set early {
        {ph2e cin} {ph2e cres}
        {a_top a_in} {a_top a_vcm} {a_top a_res} {a_top a_fb}
        {b_top b_res}
    }

    set rules [dict create exclusive $exclusive early $early reference ph2]

    # each phase is its reference phase gated by the logic's controls, sampled as that
    # reference pulse begins; dpos and dneg follow the forced decision in calibration
    set dpos {($force ? $force_hi : $hi)}
    set dneg {($force ? !$force_hi : $lo)}
    set terms [dict create \
        cin {{ph2 {$samp_in}}} \
        cres {{ph2 {!$samp_in}}} \
        a_top {{ph2e {$samp_in || $amp_b}} {ph1 {$rst_a}}} \
        a_sum {{ph2 {$amp_a}}} \
        a_in {{ph2 {$samp_in && !$cal}}} \
        a_vcm {{ph2 {$samp_in && $cal}} {ph1 {$rst_a}}} \
        a_res {{ph2 {$amp_b}}} \
        a_fb {{ph2 {$amp_a || $amp_b}}} \
        a_dp [list [list ph2 "\$amp_a && $dpos"]] \
        a_dn [list [list ph2 "\$amp_a && $dneg"]] \
        a_dz [list [list ph2 "\$amp_a && !$dpos && !$dneg"]] \
        b_top {{ph2e {$amp_a}} {ph1 {$rst_b}}} \
        b_sum {{ph2 {$amp_b}}} \
        b_vcm {{ph1 {$rst_b}}} \
        b_res {{ph2 {$amp_a}}} \
        b_fb {{ph2 {$amp_b}}} \
        b_dp [list [list ph2 "\$amp_b && $dpos"]] \
        b_dn [list [list ph2 "\$amp_b && $dneg"]] \
        b_dz [list [list ph2 "\$amp_b && !$dpos && !$dneg"]] \
    ]
    # a phase may follow its clock edge by up to delay, and a gated phase may differ
    # from its reference by up to skew at either edge (0.7 ns measured at slow_hot)
    set pulse_rules [dict create \
        phase1 ph1 phase2 ph2 early ph2e \
        controls {run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo} \
        terms $terms delay 20e-9 skew 1e-9]
}

proc phase_gaps::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }

    set names {}
    foreach name [lindex $lines 0] {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: row of [llength $line] values under [llength $names] names"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' in column $name is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# times at which a signal crosses level, with the state after each crossing
proc phase_gaps::crossings {times values levels polarity} {
    set events {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set previous_level [lindex $levels 0]
    set state [expr {($previous_value > $previous_level) == $polarity}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] level [lrange $levels 1 end] {
        set now [expr {($value > $level) == $polarity}]
        if {$now != $state} {
            set before [expr {$previous_value - $previous_level}]
            set after [expr {$value - $level}]
            set fraction [expr {$before / ($before - $after)}]
            lappend events [expr {$previous_time + $fraction * ($time - $previous_time)}] $now
            set state $now
        }
        set previous_time $time
        set previous_value $value
        set previous_level $level
    }
    return $events
}

proc phase_gaps::column {columns name} {
    if {![dict exists $columns $name]} {
        error "no column $name"
    }
    return [dict get $columns $name]
}

# closed intervals of a phase: union (either device on) and full (both on);
# pulses are the union intervals with those cut by the ends of the run included
proc phase_gaps::intervals {columns phase} {
    foreach suffix {_h _hb} {
        column $columns $phase$suffix
    }
    set times [dict get $columns time]
    set half {}
    foreach supply [column $columns avdd] {
        lappend half [expr {$supply / 2.0}]
    }

    set events {}
    foreach {suffix polarity device} [list _h 1 n _hb 0 p] {
        set values [dict get $columns $phase$suffix]
        set initial [expr {([lindex $values 0] > [lindex $half 0]) == $polarity}]
        dict set state $device $initial
        foreach {time now} [crossings $times $values $half $polarity] {
            lappend events [list $time $device $now]
        }
    }
    set events [lsort -real -index 0 $events]

    set union {}
    set full {}
    set pulses {}
    set union_start ""
    set full_start ""
    set pulse_start ""
    if {[dict get $state n] || [dict get $state p]} {
        set union_start open
        set pulse_start [lindex $times 0]
    }
    if {[dict get $state n] && [dict get $state p]} {
        set full_start open
    }
    foreach event $events {
        lassign $event time device now
        set was_any [expr {[dict get $state n] || [dict get $state p]}]
        set was_both [expr {[dict get $state n] && [dict get $state p]}]
        dict set state $device $now
        set is_any [expr {[dict get $state n] || [dict get $state p]}]
        set is_both [expr {[dict get $state n] && [dict get $state p]}]
        if {!$was_any && $is_any} {
            set union_start $time
            set pulse_start $time
        } elseif {$was_any && !$is_any} {
            if {$union_start ne "open"} {
                lappend union [list $union_start $time]
            }
            lappend pulses [list $pulse_start $time]
            set union_start ""
            set pulse_start ""
        }
        if {!$was_both && $is_both} {
            set full_start $time
        } elseif {$was_both && !$is_both} {
            if {$full_start ne "open"} {
                lappend full [list $full_start $time]
            }
            set full_start ""
        }
    }
    if {$pulse_start ne ""} {
        lappend pulses [list $pulse_start [lindex $times end]]
    }
    return [dict create union $union full $full pulses $pulses]
}

# a phase is stuck unless it completes a pulse and every level reaches its rail
proc phase_gaps::is_stuck {columns phase pulses} {
    if {[llength $pulses] == 0} {
        return 1
    }
    set supplies [dict get $columns avdd]
    foreach {suffix polarity} {_h 1 _hb 0} {
        set values [dict get $columns $phase$suffix]
        set extreme ""
        set state ""
        foreach value $values supply $supplies {
            set high [expr {$value > $supply / 2.0}]
            set fraction [expr {$value / $supply}]
            if {$high ne $state} {
                if {$extreme ne "" && !([expr {$state ? $extreme >= 0.9 : $extreme <= 0.1}])} {
                    return 1
                }
                set state $high
                set extreme $fraction
            } elseif {$high} {
                set extreme [expr {max($extreme, $fraction)}]
            } else {
                set extreme [expr {min($extreme, $fraction)}]
            }
        }
        if {!([expr {$state ? $extreme >= 0.9 : $extreme <= 0.1}])} {
            return 1
        }
    }
    return 0
}

proc phase_gaps::measure {path rules} {
    set columns [read_table $path]
    column $columns avdd

    set phases [list [dict get $rules reference]]
    foreach pair [concat [dict get $rules exclusive] [dict get $rules early]] {
        foreach phase $pair {
            if {$phase ni $phases} {
                lappend phases $phase
            }
        }
    }

    set stuck 0
    foreach phase $phases {
        set found [intervals $columns $phase]
        dict set union $phase [dict get $found union]
        dict set full $phase [dict get $found full]
        if {[is_stuck $columns $phase [dict get $found union]]} {
            incr stuck
        }
    }

    set smallest ""
    set worst ""
    foreach pair [dict get $rules exclusive] {
        lassign $pair first second
        foreach one [dict get $union $first] {
            foreach other [dict get $union $second] {
                set gap [expr {max([lindex $other 0] - [lindex $one 1], [lindex $one 0] - [lindex $other 1])}]
                if {$smallest eq "" || $gap < $smallest} {
                    set smallest $gap
                    set worst "$first and $second near [format %.4g [lindex $one 1]] s"
                }
            }
        }
    }

    set reference [dict get $union [dict get $rules reference]]
    foreach pair [dict get $rules early] {
        lassign $pair top bottom
        set checked 0
        foreach outer [dict get $union $bottom] {
            if {![overlaps [list $outer] $reference]} {
                continue
            }

            # the first device of the bottom-plate switch to open ends its last full interval
            set opened [lindex $outer 0]
            foreach inner [dict get $full $bottom] {
                if {[lindex $inner 0] >= [lindex $outer 0] && [lindex $inner 1] <= [lindex $outer 1]} {
                    set opened [lindex $inner 1]
                }
            }

            foreach released [dict get $union $top] {
                if {![overlaps [list $released] [list $outer]]} {
                    continue
                }
                set lead [expr {$opened - [lindex $released 1]}]
                incr checked
                if {$smallest eq "" || $lead < $smallest} {
                    set smallest $lead
                    set worst "$top released before $bottom near [format %.4g [lindex $released 1]] s"
                }
            }
        }
        if {$checked == 0 && $stuck == 0} {
            error "$top never samples together with $bottom"
        }
    }

    if {$smallest eq ""} {
        error "no pair of exclusive phases was exercised"
    }
    return [dict create gap_min_ns [expr {$smallest * 1e9}] stuck $stuck worst $worst]
}

proc phase_gaps::overlaps {intervals others} {
    foreach one $intervals {
        foreach other $others {
            if {[lindex $one 0] < [lindex $other 1] && [lindex $other 0] < [lindex $one 1]} {
                return 1
            }
        }
    }
    return 0
}

# logic level of a column at a time, against half of dvdd
proc phase_gaps::level {columns name time} {
    set times [dict get $columns time]
    set values [column $columns $name]
    set supplies [dict get $columns dvdd]
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index < 0} {
        set index 0
    }
    return [expr {[lindex $values $index] > [lindex $supplies $index] / 2.0}]
}

# clock edges at half of dvdd
proc phase_gaps::edges {columns} {
    set half {}
    foreach supply [column $columns dvdd] {
        lappend half [expr {$supply / 2.0}]
    }
    set rising {}
    set falling {}
    foreach {time now} [crossings [dict get $columns time] [column $columns clk] $half 1] {
        if {$now} {
            lappend rising $time
        } else {
            lappend falling $time
        }
    }
    return [list $rising $falling]
}

# pulses that a phase must show, from the clock and run: phase 2 in every cycle with
# run high at its falling edge, phase 1 from the end of one phase 2 to the next
proc phase_gaps::clock_windows {columns delay} {
    lassign [edges $columns] rising falling
    set start [lindex [dict get $columns time] 0]
    set end [lindex [dict get $columns time] end]

    set phase2 {}
    foreach fall $falling {
        set next [lsearch -real -sorted -bisect $rising $fall]
        incr next
        if {$next >= [llength $rising] || ![level $columns run $fall]} {
            continue
        }
        set rise [lindex $rising $next]
        lappend phase2 [list $fall [expr {$fall + $delay}] $rise [expr {$rise + $delay}]]
    }

    # a run that starts with the clock low starts in phase 2
    if {![level $columns clk $start] && [level $columns run $start] && [llength $rising] > 0} {
        set rise [lindex $rising 0]
        set phase2 [linsert $phase2 0 [list $start $start $rise [expr {$rise + $delay}]]]
    }

    set phase1 {}
    set from [list $start $start]
    foreach window $phase2 {
        lassign $window earliest latest
        if {$earliest > $start} {
            lappend phase1 [list {*}$from $earliest $latest]
        }
        set from [lrange $window 2 3]
    }
    lappend phase1 [list {*}$from $end $end]
    return [dict create phase1 $phase1 phase2 $phase2]
}

# one-to-one match of pulses against expected pulses, each given as
# {earliest start, latest start, earliest end, latest end}; returns the
# pulses that fit none and the expected pulses that no pulse even touches
proc phase_gaps::match {pulses expected} {
    set used {}
    set extra 0
    foreach pulse $pulses {
        lassign $pulse start end
        set found 0
        set index 0
        foreach window $expected {
            lassign $window first last earliest latest
            if {$index ni $used && $start >= $first && $start <= $last
                    && $end >= $earliest && $end <= $latest} {
                lappend used $index
                set found 1
                break
            }
            incr index
        }
        if {!$found} {
            incr extra
        }
    }
    set missing 0
    set index 0
    foreach window $expected {
        if {$index ni $used} {
            lassign $window first last earliest latest
            if {![overlaps [list [list $first $latest]] $pulses]} {
                incr missing
            }
        }
        incr index
    }
    return [expr {$extra + $missing}]
}

proc phase_gaps::holds {condition values} {
    dict with values {}
    expr $condition
}

# pulses out of their phase or cycle, and pulses that the controls call for but
# that never come
proc phase_gaps::count_glitches {path rules} {
    set columns [read_table $path]
    foreach name [concat {avdd dvdd clk} [dict get $rules controls]] {
        column $columns $name
    }
    set delay [dict get $rules delay]
    set skew [dict get $rules skew]
    set windows [clock_windows $columns $delay]
    if {[llength [dict get $windows phase2]] == 0} {
        error "the clock never runs a phase 2"
    }

    # phases against the clock
    set count 0
    set references [dict create]
    foreach {kind phase} [list phase1 [dict get $rules phase1] phase2 [dict get $rules phase2] \
            phase2 [dict get $rules early]] {
        set pulses [dict get [intervals $columns $phase] pulses]
        incr count [match $pulses [dict get $windows $kind]]
        dict set references $phase $pulses
    }

    # gated phases against their reference pulses
    dict for {phase terms} [dict get $rules terms] {
        set expected {}
        foreach term $terms {
            lassign $term reference condition
            foreach pulse [dict get $references $reference] {
                lassign $pulse start end
                set values [dict create]
                foreach name [dict get $rules controls] {
                    dict set values $name [level $columns $name $start]
                }
                if {[holds $condition $values]} {
                    lappend expected [list [expr {$start - $skew}] [expr {$start + $skew}] \
                        [expr {$end - $skew}] [expr {$end + $skew}]]
                }
            }
        }
        incr count [match [dict get [intervals $columns $phase] pulses] $expected]
    }
    return $count
}

proc phase_gaps::main {arguments} {
    variable rules
    variable pulse_rules
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) phases.txt]
    } else {
        puts stderr "usage: phase_gaps.tcl WAVEFORMS"
        exit 2
    }
    if {[catch {
        set result [measure $path $rules]
        set glitches [count_glitches $path $pulse_rules]
    } message]} {
        puts stderr "phase_gaps: $message"
        exit 1
    }
    puts "worst pair: [dict get $result worst]"
    puts [format "gap_min_ns = %.4f" [dict get $result gap_min_ns]]
    puts "stuck = [dict get $result stuck]"
    puts "glitches = $glitches"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    phase_gaps::main $argv
}
