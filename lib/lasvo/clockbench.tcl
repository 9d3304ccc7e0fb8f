# Clock generator figures
package require lasvo::wave
package provide lasvo::clockbench 0.1

namespace eval lasvo::clockbench {
    # Start of the measurement window, after the divider has settled, in s
    variable window_start 250e-6

    # Span of the supply current average, two whole 200 us cycles, in s
    variable average_span 400e-6

    # NMOS and PMOS gate of each transmission gate
    variable gates {
        phase1 {v(p1) v(p1b)}
        s5 {v(p2) v(p2b)}
        s6 {v(ps) v(psb)}
    }
}

# Measure a wrdata file of the clock testbench
#
# Returns the figures as a dict in print order: gap_ns, phase_min_us,
# phase_max_us, sample_start_us, sample_us, s6_margin_ns and idd_na.
proc lasvo::clockbench::figures {path} {
    variable window_start
    variable average_span
    variable gates

    set names {v(vdd) i(vdd)}
    dict for {gate pins} $gates {
        lappend names {*}$pins
    }
    set wave [lasvo::wave::load $path $names]

    # Check the record length
    set times [dict get $wave time]
    set end [lindex $times end]
    set needed [expr {$window_start + $average_span}]
    if {$end < $needed} {
        error "$path: the record ends at [us $end] us, before the [us $needed] us\
            that the bench needs"
    }

    # Take VDD from the last sample
    set vdd [lindex [lasvo::wave::column $wave v(vdd)] end]
    if {!($vdd > 0)} {
        error "$path: v(vdd) is $vdd V at the end of the record"
    }

    # Find the intervals of each gate in the window
    set window [lasvo::wave::window $wave $window_start]
    set switches [dict create]
    dict for {gate pins} $gates {
        dict set switches $gate [switch_intervals $window {*}$pins $vdd]
    }

    set figures [dict create]
    dict set figures gap_ns [expr {1e9 * [gap $path $switches $end]}]

    # Phase lengths
    set lengths {}
    foreach gate {phase1 s5} label {{phase 1} S5} {
        set complete [lasvo::wave::complete [dict get $switches $gate on]]
        if {[llength $complete] == 0} {
            error "$path: $label has no complete ON interval after [us $window_start] us"
        }
        foreach interval $complete {
            lappend lengths [length $interval]
        }
    }
    dict set figures phase_min_us [expr {1e6 * [tcl::mathfunc::min {*}$lengths]}]
    dict set figures phase_max_us [expr {1e6 * [tcl::mathfunc::max {*}$lengths]}]

    # Sampling phase
    #
    # An S6 interval outside every S5 interval is printed as -1 for both its
    # offset and its margin, so that the run is judged as failing rather than
    # voided by an error.
    set sampling [sample $path [dict get $switches s5] [dict get $switches s6]]
    if {[dict get $sampling inside]} {
        set offset [expr {1e6 * [dict get $sampling offset]}]
        set margin [expr {1e9 * [dict get $sampling margin]}]
    } else {
        set offset -1
        set margin -1
    }
    dict set figures sample_start_us $offset
    dict set figures sample_us [expr {1e6 * [dict get $sampling length]}]
    dict set figures s6_margin_ns $margin

    # Supply current into the cell
    set current [lasvo::wave::average $times [lasvo::wave::column $wave i(vdd)] \
        [expr {$end - $average_span}] $end]
    dict set figures idd_na [expr {-1e9 * $current}]
    return $figures
}

proc lasvo::clockbench::us {seconds} {
    return [format %.6g [expr {$seconds * 1e6}]]
}

proc lasvo::clockbench::length {interval} {
    lassign $interval start end
    return [expr {$end - $start}]
}

# Find the loose ON intervals and the on-level intervals of one gate
proc lasvo::clockbench::switch_intervals {wave nmos pmos vdd} {
    set times [dict get $wave time]
    set nmos_values [lasvo::wave::column $wave $nmos]
    set pmos_values [lasvo::wave::column $wave $pmos]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set on [lasvo::wave::union \
        [lasvo::wave::intervals $times $nmos_values $low above] \
        [lasvo::wave::intervals $times $pmos_values $high below]]
    set level [lasvo::wave::intersect \
        [lasvo::wave::intervals $times $nmos_values $high above] \
        [lasvo::wave::intervals $times $pmos_values $low below]]
    return [dict create on $on level $level]
}

# Least separation of phase-1 and phase-2 ON intervals, in s
#
# Every ON interval that starts in the window is paired with the latest
# interval of each gate of the other phase that starts before it. The real
# edge of an interval cut by the window still counts, and an interval still ON
# at the end of the record is taken to end there, so that an overlap lasting
# to the end is still seen.
proc lasvo::clockbench::gap {path switches end} {
    set forward {}
    set back {}
    set first [dict get $switches phase1 on]
    foreach gate {s5 s6} {
        set second [dict get $switches $gate on]
        foreach interval $second {
            set start [lindex $interval 0]
            set before [latest_before $first $start 1]
            if {$start > -Inf && $before ne ""} {
                lappend forward [expr {$start - min([lindex $before 1], $end)}]
            }
        }
        foreach interval $first {
            set start [lindex $interval 0]
            set before [latest_before $second $start 0]
            if {$start > -Inf && $before ne ""} {
                lappend back [expr {$start - min([lindex $before 1], $end)}]
            }
        }
    }
    if {[llength $forward] == 0} {
        error "$path: no transition from phase 1 to phase 2 in the window"
    }
    if {[llength $back] == 0} {
        error "$path: no transition from phase 2 to phase 1 in the window"
    }
    return [tcl::mathfunc::min {*}$forward {*}$back]
}

# Return the interval that starts last before a time, or at it when
# inclusive, or nothing
proc lasvo::clockbench::latest_before {intervals time inclusive} {
    set found ""
    foreach interval $intervals {
        set start [lindex $interval 0]
        if {$start < $time || ($inclusive && $start == $time)} {
            set found $interval
        }
    }
    return $found
}

# Offset, length and margin of the sampling phase, in s
#
# Returns a dict of the least start of S6 within S5 (offset), the least S6
# length and the least time from the end of S6 until S5 leaves its on level
# (margin). Inside is 0 when some S6 interval is not inside an S5 interval,
# and offset and margin are then left out.
proc lasvo::clockbench::sample {path s5 s6} {
    set complete [lasvo::wave::complete [dict get $s6 on]]
    if {[llength $complete] == 0} {
        error "$path: S6 has no complete ON interval in the window"
    }
    set lengths [lmap interval $complete {length $interval}]

    set offsets {}
    set margins {}
    set outside 0
    foreach interval $complete {
        lassign $interval start end
        set host ""
        foreach candidate [dict get $s5 on] {
            if {[lindex $candidate 0] <= $start && $end <= [lindex $candidate 1]} {
                set host $candidate
                break
            }
        }
        if {$host eq ""} {
            set outside 1
            continue
        }

        # Skip S6 intervals whose S5 interval is cut by the window
        lassign $host host_start host_end
        if {$host_start == -Inf || $host_end == Inf} {
            continue
        }
        lappend offsets [expr {$start - $host_start}]

        # Find where S5 leaves its on level for the last time
        set level_end ""
        foreach level [dict get $s5 level] {
            if {[lindex $level 0] >= $host_start && [lindex $level 0] <= $host_end} {
                set level_end [lindex $level 1]
            }
        }
        if {$level_end eq ""} {
            error "$path: S5 never reaches its on level while ON from\
                [us $host_start] to [us $host_end] us"
        }
        lappend margins [expr {$level_end - $end}]
    }

    set result [dict create inside [expr {!$outside}] \
        length [tcl::mathfunc::min {*}$lengths]]
    if {$outside} {
        return $result
    }
    if {[llength $offsets] == 0} {
        error "$path: no complete S6 ON interval lies in a complete S5 ON interval"
    }
    dict set result offset [tcl::mathfunc::min {*}$offsets]
    dict set result margin [tcl::mathfunc::min {*}$margins]
    return $result
}
