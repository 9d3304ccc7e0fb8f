# Waveforms written by ngspice
package provide lasvo::wave 0.1
package require lasvo::files

namespace eval lasvo::wave {
    variable number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read the named columns of a wrdata file
#
# The file must be written with wr_singlescale and wr_vecnames, so that it
# holds one time column under a header of vector names. Columns are found by
# name, ignoring case. The result is a dict of the path, the times and the
# columns, each a list of numbers.
proc lasvo::wave::load {path names} {
    variable number
    set lines [split [lasvo::files::read_text $path waveform] \n]

    # Find the header
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {[llength $header] == 0} {
        error "$path: empty file"
    }
    if {[lindex $header 0] ne "time"} {
        error "$path line $line_number: no header of vector names starting with 'time'\
            (set wr_vecnames and wr_singlescale before wrdata)"
    }

    # Map each name to its column
    set indices {}
    set missing {}
    foreach name $names {
        set key [string tolower $name]
        set index [lsearch -exact $header $key]
        # Some ngspice versions name a source current VSRC#branch, not i(VSRC)
        if {$index < 0 && [regexp {^i\((.+)\)$} $key -> source]} {
            set index [lsearch -exact $header $source#branch]
        }
        if {$index < 0} {
            lappend missing $name
        } else {
            dict set indices $key $index
        }
    }
    if {[llength $missing] > 0} {
        error "$path: no column [join $missing {, }] in the header '[join $header]'"
    }

    # Read the samples
    set width [llength $header]
    set line_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set times {}
    set columns [dict create]
    foreach key [dict keys $indices] {
        dict set columns $key {}
    }
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $line_number: [llength $fields] fields where the header\
                has $width"
        }
        if {![regexp $line_pattern $line]} {
            foreach field $fields name $header {
                if {![regexp "^$number\$" $field]} {
                    error "$path line $line_number: $name '$field' is not a number"
                }
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && !($time > [lindex $times end])} {
            error "$path line $line_number: time $time is not after\
                [lindex $times end]"
        }
        lappend times $time
        dict for {key index} $indices {
            dict lappend columns $key [lindex $fields $index]
        }
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two samples"
    }
    return [dict create path $path time $times columns $columns]
}

proc lasvo::wave::column {wave name} {
    return [dict get $wave columns [string tolower $name]]
}

# Keep the samples at and after a time
proc lasvo::wave::window {wave from} {
    set times [dict get $wave time]
    set first 0
    foreach time $times {
        if {$time >= $from} {
            break
        }
        incr first
    }
    if {[llength $times] - $first < 2} {
        error "[dict get $wave path]: fewer than two samples after\
            [format %.6g [expr {$from * 1e6}]] us"
    }
    dict set wave time [lrange $times $first end]
    dict for {name values} [dict get $wave columns] {
        dict set wave columns $name [lrange $values $first end]
    }
    return $wave
}

# Interpolate the time at which a segment crosses a level
proc lasvo::wave::crossing {time0 value0 time1 value1 level} {
    return [expr {$time0 + double($level - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
}

# Find the intervals in which a signal is above or below a level
#
# An interval that is already open at the first sample starts at -Inf, and
# one still open at the last sample ends at Inf. The marks survive union and
# intersection, and complete drops every interval that carries one.
proc lasvo::wave::intervals {times values level side} {
    if {$side ni {above below}} {
        error "side must be above or below, not '$side'"
    }
    set result {}
    set start ""
    set previous_time ""
    foreach time $times value $values {
        if {$side eq "above"} {
            set inside [expr {$value > $level}]
        } else {
            set inside [expr {$value < $level}]
        }
        if {$previous_time eq ""} {
            if {$inside} {
                set start -Inf
            }
        } elseif {$inside && $start eq ""} {
            set start [crossing $previous_time $previous_value $time $value $level]
        } elseif {!$inside && $start ne ""} {
            lappend result [list $start \
                [crossing $previous_time $previous_value $time $value $level]]
            set start ""
        }
        set previous_time $time
        set previous_value $value
    }
    if {$start ne ""} {
        lappend result [list $start Inf]
    }
    return $result
}

# Merge two interval lists
proc lasvo::wave::union {first second} {
    set merged {}
    foreach interval [lsort -real -index 0 [concat $first $second]] {
        lassign $interval start end
        if {[llength $merged] > 0 && $start <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $end)}]
        } else {
            lappend merged $interval
        }
    }
    return $merged
}

# Keep the time that two interval lists share
proc lasvo::wave::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] first_start first_end
        lassign [lindex $second $j] second_start second_end
        set start [expr {max($first_start, $second_start)}]
        set end [expr {min($first_end, $second_end)}]
        if {$start < $end} {
            lappend result [list $start $end]
        }
        if {$first_end < $second_end} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

# Drop the intervals cut by either end of the samples
proc lasvo::wave::complete {intervals} {
    return [lmap interval $intervals {
        lassign $interval start end
        if {$start == -Inf || $end == Inf} {
            continue
        }
        set interval
    }]
}

# Average a signal from one time to another with the trapezoidal rule
proc lasvo::wave::average {times values from to} {
    if {!($to > $from)} {
        error "average needs an end after its start"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average from $from to $to s reaches outside the samples"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {double($value - $previous_value) / ($time - $previous_time)}]
            set start_value [expr {$previous_value + $slope * ($start - $previous_time)}]
            set end_value [expr {$previous_value + $slope * ($end - $previous_time)}]
            set area [expr {$area + 0.5 * ($start_value + $end_value) * ($end - $start)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}
