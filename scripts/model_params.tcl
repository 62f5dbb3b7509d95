source [file join [file dirname [info script]] measure.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # phase edges after the rising clock edge, in ns, as the clock generator makes them:
    # 2 ns gaps, the late phase 2 one lead delay after the early one, 1 ns edges
    variable edge 1.0
    variable phase1_rise 3.3
    variable phase1_fall_after_half 0.5
    variable phase2_rise_after_half 2.5
    variable early_fall 0.3
    variable late_fall 1.3

    # the first cycle starts before zero, so that its reset switches give every plate and
    # summing node a dc path in the operating point
    variable start_ns -10.0

    # bench reference
    variable vref 1.0
}

# amplify phase from the summing switch closing to the next array's top plates opening,
# both at mid-edge
proc model_params::amplify_ns {period_ns} {
    variable phase2_rise_after_half
    variable early_fall
    return [expr {$period_ns / 2.0 - $phase2_rise_after_half + $early_fall}]
}

proc model_params::period_ns {clock_hz} {
    return [expr {1e9 / $clock_hz}]
}

# switch controls closed in each phase of one cycle: reset is a, b, both or none (phase 1),
# phase2 is sample, amplify_a or amplify_b
proc model_params::closed {reset phase2 decision} {
    set phase1 {ph1}
    switch -- $reset {
        a {lappend phase1 a_top a_vcm}
        b {lappend phase1 b_top b_vcm}
        both {lappend phase1 a_top a_vcm b_top b_vcm}
        none {}
        default {error "unknown reset: $reset"}
    }
    set early {ph2e}
    set late {ph2}
    switch -- $decision {
        1 {set dac dp}
        0 {set dac dz}
        -1 {set dac dn}
        default {error "unknown decision: $decision"}
    }
    switch -- $phase2 {
        sample {
            lappend early a_top
            lappend late cin a_in
        }
        amplify_a {
            lappend early b_top
            lappend late cres a_sum a_fb a_$dac b_res
        }
        amplify_b {
            lappend early a_top
            lappend late cres b_sum b_fb b_$dac a_res a_fb
        }
        default {error "unknown phase 2: $phase2"}
    }
    return [list $phase1 $early $late]
}

# Cycles are dicts with reset, phase2, decision, vin (stage input during the cycle, V) and
# an optional hold_ns that stretches phase 2. Returns the pwl sources of every control and
# of the input, and the times of each cycle in ns: {start amplify_start end}.
proc model_params::schedule {cycles period_ns start_ns vdd} {
    variable edge
    variable phase1_rise
    variable phase1_fall_after_half
    variable phase2_rise_after_half
    variable early_fall
    variable late_fall

    set controls {ph1 ph2 ph2e cin cres a_top a_sum a_in a_vcm a_res a_fb a_dp a_dn a_dz
        b_top b_sum b_vcm b_res b_fb b_dp b_dn b_dz}
    foreach control $controls {
        set pulses($control) {}
    }
    set input {}
    set times {}
    set time $start_ns
    foreach cycle $cycles {
        foreach key {reset phase2 decision vin} {
            if {![dict exists $cycle $key]} {
                error "cycle without $key: $cycle"
            }
        }
        set hold 0.0
        if {[dict exists $cycle hold_ns]} {
            set hold [measure::number [dict get $cycle hold_ns]]
        }
        lassign [model_params::closed [dict get $cycle reset] [dict get $cycle phase2] \
            [dict get $cycle decision]] phase1 early late
        set half [expr {$time + $period_ns / 2.0}]
        set next [expr {$time + $period_ns + $hold}]
        foreach control $phase1 {
            lappend pulses($control) [expr {$time + $phase1_rise}] [expr {$half + $phase1_fall_after_half}]
        }
        foreach control $early {
            lappend pulses($control) [expr {$half + $phase2_rise_after_half}] [expr {$next + $early_fall}]
        }
        foreach control $late {
            lappend pulses($control) [expr {$half + $phase2_rise_after_half}] [expr {$next + $late_fall}]
        }
        lappend input $time [measure::number [dict get $cycle vin]]
        lappend times [list $time [expr {$half + $phase2_rise_after_half + $edge / 2.0}] \
            [expr {$next + $early_fall + $edge / 2.0}]]
        set time $next
    }

    # a first pulse that rises before zero holds its switches closed in the operating point
    set lines {}
    foreach control $controls {
        set high [list 0 0]
        set low [list 0 {{vdd}}]
        set last -1e9
        foreach {rise fall} $pulses($control) {
            if {$rise <= $last} {
                error "$control: pulses overlap at [format %.1f $rise] ns"
            }
            if {$rise + $edge <= 0.0} {
                if {$last > -1e9 || $fall <= 0.0} {
                    error "$control: only its first pulse may start before zero"
                }
                set high [list 0 {{vdd}}]
                set low [list 0 0]
            } else {
                if {$rise <= 0.0} {
                    error "$control: a pulse rises across zero"
                }
                lappend high [format %.3fn $rise] 0 [format %.3fn [expr {$rise + $edge}]] {{vdd}}
                lappend low [format %.3fn $rise] {{vdd}} [format %.3fn [expr {$rise + $edge}]] 0
            }
            lappend high [format %.3fn $fall] {{vdd}} [format %.3fn [expr {$fall + $edge}]] 0
            lappend low [format %.3fn $fall] 0 [format %.3fn [expr {$fall + $edge}]] {{vdd}}
            set last [expr {$fall + $edge}]
        }
        lappend lines "v_$control ${control}_source 0 pwl([join $high])"
        lappend lines "r_$control ${control}_source $control 100"
        lappend lines "v_${control}b ${control}b_source 0 pwl([join $low])"
        lappend lines "r_${control}b ${control}b_source ${control}b 100"
    }

    # the input moves 10 ns into a cycle, while array a holds its sample or resets
    set pointsp {}
    set pointsn {}
    set previous {}
    foreach {at_cycle vin} $input {
        if {$previous eq {}} {
            lappend pointsp 0 [format {{vdd/2+%.6f}} [expr {$vin / 2.0}]]
            lappend pointsn 0 [format {{vdd/2-%.6f}} [expr {$vin / 2.0}]]
        } elseif {$vin != $previous} {
            foreach {at value} [list [expr {$at_cycle + 10.0}] $previous [expr {$at_cycle + 10.0 + $edge}] $vin] {
                lappend pointsp [format %.3fn $at] [format {{vdd/2+%.6f}} [expr {$value / 2.0}]]
                lappend pointsn [format %.3fn $at] [format {{vdd/2-%.6f}} [expr {$value / 2.0}]]
            }
        }
        set previous $vin
    }
    lappend lines "vinp inp_source 0 pwl([join $pointsp])"
    lappend lines "vinn inn_source 0 pwl([join $pointsn])"
    return [list [join $lines \n] $times $time]
}

# pwl points broken over continuation lines
proc model_params::wrap {line} {
    if {![regexp {^(.*?pwl\()(.*)\)$} $line -> head points]} {
        return $line
    }
    set words [regexp -all -inline {\S+} $points]
    set lines [list $head]
    for {set i 0} {$i < [llength $words]} {incr i 16} {
        lappend lines "+ [join [lrange $words $i [expr {$i + 15}]]]"
    }
    return "[join $lines \n])"
}

proc model_params::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# ngspice reads .spiceinit from the folder it runs in: one thread, the kit's compiled models
proc model_params::spiceinit {dir} {
    variable root
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# the bench with the corner's header, the core's netlist and the generated sources after its title
proc model_params::deck {bench dir generated} {
    variable root
    set channel [open [file join $root $bench]]
    set text [read $channel]
    close $channel
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set lines [list $title]
    lappend lines ".include \"[model_params::environment SIGNOFF_HEADER]\""
    lappend lines ".include \"[model_params::environment SIGNOFF_NETLIST]\""
    foreach line [split $generated \n] {
        lappend lines [model_params::wrap $line]
    }
    lappend lines $body
    set deck [file join $dir [file rootname [file tail $bench]].run.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return $deck
}

# one batch run; a non-zero exit, an error line or a stopped transient fails it
proc model_params::ngspice {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    foreach pattern {{^Error[: ]} {^error[: ]} {timestep too small} {simulation\(s\) aborted} {run simulation\(s\) aborted}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "[file tail $deck]: [string trim $line]"
        }
    }
    return $text
}

# time and value columns of a wrdata file
proc model_params::waveform {text} {
    set points {}
    set last {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            error "garbled waveform line: $line"
        }
        lassign $words time value
        set time [measure::number $time]
        set value [measure::number $value]
        if {$last ne {} && $time <= $last} {
            error "waveform time does not increase at $time s"
        }
        lappend points $time $value
        set last $time
    }
    if {[llength $points] < 4} {
        error "waveform has fewer than two points"
    }
    return $points
}

# linear interpolation, never beyond the ends
proc model_params::value_at {points time} {
    if {$time < [lindex $points 0] || $time > [lindex $points end-1]} {
        error "no waveform at [format %.4g $time] s"
    }
    set previous_time {}
    foreach {t v} $points {
        if {$t >= $time} {
            if {$previous_time eq {} || $t == $time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
}

# largest |dv/dt| between neighbouring points inside the window, in V/ns
proc model_params::slew {points from to} {
    set fastest 0.0
    set previous_time {}
    set count 0
    foreach {t v} $points {
        if {$t >= $from && $t <= $to} {
            if {$previous_time ne {}} {
                set rate [expr {abs($v - $previous_value) / ($t - $previous_time) * 1e-9}]
                if {$rate > $fastest} {
                    set fastest $rate
                }
            }
            set previous_time $t
            set previous_value $v
            incr count
        }
    }
    if {$count < 2} {
        error "no waveform points between [format %.4g $from] and [format %.4g $to] s"
    }
    return $fastest
}

# Effective sampling and feedback capacitance of each array and side in F, from the currents
# into its summing node (top plates and ota input wiring). Each group is driven at +/-0.5 V;
# array b amplifies crossed, so its p side feeds back from the net driven at -0.5 V.
proc model_params::capacitors {log} {
    set groups {a_sample {a sample 1 -1} a_feedback {a feedback 1 -1}
        b_sample {b sample 1 -1} b_feedback {b feedback -1 1}}
    set found {}
    foreach record [measure::records $log result_plate] {
        if {[llength $record] != 6} {
            error "garbled plate record: $record"
        }
        lassign $record group hertz ap an bp bn
        if {![dict exists $groups $group]} {
            error "unknown plate group: $group"
        }
        lassign [dict get $groups $group] array kind sign_p sign_n
        set scale [expr {2.0 * acos(-1.0) * [measure::number $hertz] * 0.5}]
        set p [expr {$sign_p * [measure::number [set ${array}p]] / $scale}]
        set n [expr {$sign_n * [measure::number [set ${array}n]] / $scale}]
        foreach side {p n} value [list $p $n] {
            if {$value <= 0.0} {
                error "$kind capacitance of array $array, side $side, is not positive: $value F"
            }
            dict set found $array $side $kind $value
        }
    }
    foreach array {a b} {
        foreach side {p n} {
            foreach kind {sample feedback} {
                if {![dict exists $found $array $side $kind]} {
                    error "no $kind capacitance of array $array, side $side"
                }
            }
        }
    }
    return $found
}

# summing-node capacitance in each amplify state, less the amplifying array's own units,
# over its feedback capacitor. array b is crossed, so sump carries its n side
proc model_params::parasitics {log capacitors} {
    set records [measure::records $log result_summing]
    if {[llength $records] != 1 || [llength [lindex $records 0]] != 5} {
        error "no summing-node record"
    }
    lassign [lindex $records 0] hertz ap an bp bn
    set scale [expr {2.0 * acos(-1.0) * [measure::number $hertz] * 0.5}]
    set total(a,p) [expr {-[measure::number $ap] / $scale}]
    set total(a,n) [expr {[measure::number $an] / $scale}]
    set total(b,n) [expr {-[measure::number $bp] / $scale}]
    set total(b,p) [expr {[measure::number $bn] / $scale}]
    set result {}
    foreach array {a b} {
        set sum 0.0
        foreach side {p n} {
            set sample [dict get $capacitors $array $side sample]
            set feedback [dict get $capacitors $array $side feedback]
            set parasitic [expr {$total($array,$side) - $sample - $feedback}]
            if {$parasitic < 0.0} {
                error "summing node of array $array, side $side, holds less than its own units"
            }
            set sum [expr {$sum + $parasitic / $feedback}]
        }
        dict set result parasitic_$array [expr {$sum / 2.0}]
    }
    return $result
}

# the gain that gives the same ota input over the output swing as the measured gains:
# the swing over the integral of 1/A, by trapezoids
proc model_params::effective_gain {log} {
    set points {}
    foreach record [measure::records $log result_gain] {
        if {[llength $record] != 2} {
            error "garbled gain record: $record"
        }
        lassign $record swing gain
        set gain [measure::number $gain]
        if {$gain <= 0.0} {
            error "gain at a swing of $swing V is not positive: $gain"
        }
        lappend points [list [measure::number $swing] $gain]
    }
    if {[llength $points] < 2} {
        error "fewer than two gain records"
    }
    set points [lsort -real -index 0 $points]
    set integral 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] v0 a0
        lassign [lindex $points $i] v1 a1
        if {$v1 == $v0} {
            error "two gain records at a swing of $v0 V"
        }
        set integral [expr {$integral + ($v1 - $v0) * (1.0 / $a0 + 1.0 / $a1) / 2.0}]
    }
    set span [expr {[lindex $points end 0] - [lindex $points 0 0]}]
    return [list [expr {$span / $integral}] [lindex [lsearch -inline -real -index 0 $points 0.0] 1]]
}

# trip points, the middle of each final bisection interval; an interval on the edge of the
# search means the trip point lies outside it
proc model_params::thresholds {log} {
    set result {}
    foreach record [measure::records $log result_threshold] {
        if {[llength $record] != 3} {
            error "garbled threshold record: $record"
        }
        lassign $record name low high
        if {$name ni {hi lo}} {
            error "unknown comparator: $name"
        }
        set low [measure::number $low]
        set high [measure::number $high]
        if {$high <= $low || $high - $low > 0.001} {
            error "comparator $name: bisection did not close ($low, $high)"
        }
        set edges [expr {$name eq "hi" ? {0.0 1.28} : {-1.28 0.0}}]
        foreach edge $edges {
            if {abs($low - $edge) < 1e-9 || abs($high - $edge) < 1e-9} {
                error "comparator $name trips outside the search, at its edge $edge V"
            }
        }
        dict set result threshold_$name [expr {($low + $high) / 2.0}]
    }
    foreach name {hi lo} {
        if {![dict exists $result threshold_$name]} {
            error "no threshold record of comparator $name"
        }
    }
    return $result
}

# the next array's sampling noise is added by the model on its own, so it is taken out of
# the residue before the residue is referred to the stage input
proc model_params::noise {log gain} {
    set records [measure::records $log result_noise]
    if {[llength $records] != 1 || [llength [lindex $records 0]] != 2} {
        error "no noise record"
    }
    lassign [lindex $records 0] sample residue
    set sample [measure::number $sample]
    set residue [measure::number $residue]
    if {$sample <= 0.0 || $residue <= $sample} {
        error "noise record out of order: sample $sample V, residue $residue V"
    }
    return [list noise_sample $sample \
        noise_amplify [expr {sqrt($residue * $residue - $sample * $sample) / $gain}]]
}

# Warm-up as the logic clocks it, then vin = 0 at each decision for the offset, then a
# full-scale step held long after its amplify phase for its final value.
# Both arrays reset before every sample, because the residue that array b would still hold
# couples into the new sample (about 1 mV per volt on the extracted core at tt).
proc model_params::warm_up {} {
    set cycles {}
    for {set i 0} {$i < 10} {incr i} {
        lappend cycles {reset both phase2 sample decision 0 vin 0}
    }
    return $cycles
}

proc model_params::conversion {vin decision args} {
    return [list [list reset both phase2 sample decision 0 vin $vin] \
        [list reset b phase2 amplify_a decision $decision vin $vin {*}$args]]
}

proc model_params::step_cycles {hold_ns} {
    set cycles [model_params::warm_up]
    foreach decision {-1 0 1} {
        lappend cycles {*}[model_params::conversion 0 $decision]
    }
    lappend cycles {*}[model_params::conversion 1.0 1 hold_ns $hold_ns]
    return $cycles
}

# Figures of the step run from its residue waveform and the cycle times of its schedule (ns).
# The held residue droops with junction leakage when hot (about 2 mV/us at slow_hot), so its
# final value is the straight line through two and three 6 MHz amplify phases into the hold,
# taken back to the moment of each reading.
proc model_params::step_figures {points times amplify_6mhz amplify_12mhz} {
    set offsets {}
    foreach cycle {11 13 15} {
        lappend offsets [model_params::value_at $points [expr {[lindex $times $cycle 2] * 1e-9}]]
    }
    lassign [lindex $times 17] start amplify end
    set early [expr {$amplify + 2.0 * $amplify_6mhz}]
    set late [expr {$amplify + 3.0 * $amplify_6mhz}]
    if {$late > $end} {
        error "held amplify phase ends before [format %.1f $late] ns"
    }
    set early_value [model_params::value_at $points [expr {$early * 1e-9}]]
    set late_value [model_params::value_at $points [expr {$late * 1e-9}]]
    if {$early_value < 0.5} {
        error "full-scale step reaches only $early_value V"
    }
    set droop [expr {($late_value - $early_value) / ($late - $early)}]
    set result [list offset_residues $offsets \
        final [expr {$early_value + $droop * ($amplify + $amplify_6mhz - $early)}]]

    # The model settles from below, so a small overshoot counts by its size. The slew rate
    # is read once the switch edges are over, because the first half nanosecond holds the
    # step that the dac and feedback plates couple straight through to the outputs.
    foreach name {6mhz 12mhz} length [list $amplify_6mhz $amplify_12mhz] {
        set time [expr {$amplify + $length}]
        set value [model_params::value_at $points [expr {$time * 1e-9}]]
        set final [expr {$early_value + $droop * ($time - $early)}]
        lappend result settle_error_$name [expr {abs($final - $value) / $final}]
        lappend result slew_$name [model_params::slew $points [expr {($amplify + 1.0) * 1e-9}] \
            [expr {$time * 1e-9}]]
    }
    return $result
}

proc model_params::read_file {path} {
    if {![file exists $path]} {
        error "missing [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the schematic core comes with its ota subcircuit, the extracted one is flat
proc model_params::netlist_kind {path} {
    if {[regexp -line -nocase {^\s*\.subckt\s+ota\s} [model_params::read_file $path]]} {
        return schematic
    }
    return extracted
}

proc model_params::format_file {values comments} {
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach name {ratio_a_p ratio_a_n ratio_b_p ratio_b_n parasitic_a parasitic_b ota_gain
        settle_error slew_v_per_ns amplify_ns threshold_hi threshold_lo offset
        noise_sample noise_amplify vref} {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        lappend lines [format "%-14s %.6g" $name [dict get $values $name]]
    }
    return "[join $lines \n]\n"
}

# Every parameter at both clocks, from the four decks. Without full, the comparator and noise
# decks are left out for the agreement sweep, which forces every decision and runs without
# noise, and the thresholds are taken as nominal.
proc model_params::measure {dir {full 1}} {
    variable vref
    model_params::spiceinit $dir
    set vdd [measure::number [model_params::environment SIGNOFF_VDD]]
    set kind [model_params::netlist_kind [model_params::environment SIGNOFF_NETLIST]]

    set log [model_params::ngspice [model_params::deck benches/model/core_ac.sp $dir ""]]
    set capacitors [model_params::capacitors $log]
    set values {}
    foreach array {a b} {
        foreach side {p n} {
            dict set values ratio_${array}_$side [expr {[dict get $capacitors $array $side sample] \
                / [dict get $capacitors $array $side feedback]}]
        }
    }
    set values [dict merge $values [model_params::parasitics $log $capacitors]]
    lassign [model_params::effective_gain $log] gain small_signal
    dict set values ota_gain $gain

    set stage_gain [expr {1.0 + ([dict get $values ratio_a_p] + [dict get $values ratio_a_n]) / 2.0}]
    if {$full} {
        set log [model_params::ngspice [model_params::deck benches/model/comparator.sp $dir ""]]
        set values [dict merge $values [model_params::thresholds $log]]
        set log [model_params::ngspice [model_params::deck benches/model/noise.sp $dir ""]]
        set values [dict merge $values [model_params::noise $log $stage_gain]]
    } else {
        dict set values threshold_hi [expr {$vref / 4.0}]
        dict set values threshold_lo [expr {-$vref / 4.0}]
        dict set values noise_sample 0.0
        dict set values noise_amplify 0.0
    }

    set period [model_params::period_ns 6e6]
    lassign [model_params::schedule [model_params::step_cycles 300.0] $period $model_params::start_ns $vdd] sources times end
    append sources "\n.csparam tend=[format %.6e [expr {$end * 1e-9}]]"
    file delete [file join $dir step.txt]
    model_params::ngspice [model_params::deck benches/model/step.sp $dir $sources]
    set points [model_params::waveform [model_params::read_file [file join $dir step.txt]]]
    if {[lindex $points end-1] < $end * 1e-9 * 0.999999} {
        error "step run ends at [lindex $points end-1] s, before [expr {$end * 1e-9}] s"
    }
    set amplify_6mhz [model_params::amplify_ns $period]
    set amplify_12mhz [model_params::amplify_ns [model_params::period_ns 12e6]]
    set step [model_params::step_figures $points $times $amplify_6mhz $amplify_12mhz]
    set offset_residues [dict get $step offset_residues]
    dict set values offset [expr {[tcl::mathop::+ {*}$offset_residues] / 3.0 / $stage_gain}]
    dict set values vref $vref

    return [list $values $step $kind $small_signal]
}

# the values with the settling terms of one clock, 6mhz or 12mhz
proc model_params::clocked {values step clock} {
    set hertz [dict get {6mhz 6e6 12mhz 12e6} $clock]
    return [dict merge $values [list settle_error [dict get $step settle_error_$clock] \
        slew_v_per_ns [dict get $step slew_$clock] \
        amplify_ns [model_params::amplify_ns [model_params::period_ns $hertz]]]]
}

proc model_params::main {} {
    set dir [model_params::environment SIGNOFF_DIR]
    set corner [model_params::environment SIGNOFF_CORNER]
    set seed none
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    lassign [model_params::measure $dir] values step kind small_signal

    foreach clock {6mhz 12mhz} hertz {6e6 12e6} file {params.txt params_12mhz.txt} {
        set clocked [model_params::clocked $values $step $clock]
        set comments [list \
            "stage parameters at corner $corner, mismatch seed $seed, [expr {$hertz / 1e6}] MHz clock" \
            "measured by scripts/model_params.tcl from benches/model/*.sp on the $kind core" \
            "noise_sample and noise_amplify are estimates from .noise, referred to the stage input"]
        set channel [open [file join $dir $file] w]
        puts -nonewline $channel [model_params::format_file $clocked $comments]
        close $channel
    }
    return [list $values $step $small_signal]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_params::main} result]} {
        puts stderr "model_params: $result"
        exit 1
    }
    lassign $result values step small_signal
    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
    foreach name {settle_error_6mhz settle_error_12mhz slew_6mhz slew_12mhz final} {
        puts [format "%s = %.6g" $name [dict get $step $name]]
    }
    puts [format "ota_gain_small_signal = %.6g" $small_signal]
}
