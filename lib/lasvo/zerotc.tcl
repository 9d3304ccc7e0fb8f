# Zero-slope temperature of a simulated curve
package provide lasvo::zerotc 0.1
package require math::linearalgebra

namespace eval lasvo::zerotc {
    # Where a zero slope counts, in C, and the figure when there is none
    variable range {-100 200}
    variable none 999

    # Fewest points of a sweep
    variable least 5
}

# Check a sweep given as {celsius volts ...}
proc lasvo::zerotc::check {sweep} {
    variable least
    if {[llength $sweep] % 2} {
        error "the sweep has an odd count of values"
    }
    if {[llength $sweep] / 2 < $least} {
        error "the sweep holds [expr {[llength $sweep] / 2}] points, and the finder needs $least"
    }
    set previous {}
    foreach {celsius volts} $sweep {
        if {![string is double -strict $celsius] || ![string is double -strict $volts]} {
            error "the sweep holds '$celsius $volts', which is not a pair of numbers"
        }
        if {$previous ne "" && $celsius <= $previous} {
            error "the sweep's temperatures do not rise at $celsius C"
        }
        set previous $celsius
    }
}

# Temperature of zero slope, or 999 where none lies in the range
#
# Inside the sweep, the zero is found where the slope between neighbouring
# points changes sign, by linear interpolation of those slopes. Where the
# slope keeps one sign, a least-squares parabola through the whole sweep is
# extended, and its vertex counts if it lies within -100 to 200 C.
#
# A slope that changes sign more than once marks a nearly flat curve with
# ripple. The vertex of the least-squares parabola through the whole sweep is
# then taken, and it counts only if it lies within -100 to 200 C and the
# parabola bends by more than the ripple: its bow across the sweep,
# |c| (last - first)^2 / 4, must exceed the peak-to-peak residual of the
# points about it. A curve that bends less than its ripple gives 999.
proc lasvo::zerotc::find {sweep} {
    variable range
    variable none
    check $sweep
    set found [turns $sweep]
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }

    # Fit a parabola through the whole sweep
    lassign [parabola $sweep] a b c
    if {$c == 0} {
        return $none
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    lassign $range low high
    if {$vertex < $low || $vertex > $high} {
        return $none
    }

    # Refuse a bend smaller than the ripple
    if {[llength $found] > 1} {
        set residuals [lmap {celsius volts} $sweep {
            expr {$volts - ($a + $b * $celsius + $c * $celsius * $celsius)}
        }]
        set ripple [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}]
        set bow [expr {abs($c) * ([lindex $sweep end-1] - [lindex $sweep 0]) ** 2 / 4.0}]
        if {$bow <= $ripple} {
            return $none
        }
    }
    return $vertex
}

# Temperatures where the slope between neighbouring points changes sign
#
# Each is interpolated linearly between the slopes at the midpoints.
proc lasvo::zerotc::turns {sweep} {
    check $sweep

    # Slopes at the midpoints of neighbouring points
    set points {}
    foreach {celsius volts} $sweep {
        lappend points [list $celsius $volts]
    }
    set slopes {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] t1 v1
        lassign [lindex $points $index] t2 v2
        lappend slopes [list [expr {($t1 + $t2) / 2.0}] [expr {($v2 - $v1) / ($t2 - $t1)}]]
    }
    set found {}
    for {set index 1} {$index < [llength $slopes]} {incr index} {
        lassign [lindex $slopes [expr {$index - 1}]] t1 s1
        lassign [lindex $slopes $index] t2 s2
        if {$s1 == 0} {
            lappend found $t1
        } elseif {$s1 * $s2 < 0} {
            lappend found [expr {$t1 + ($t2 - $t1) * $s1 / ($s1 - $s2)}]
        }
    }
    if {[lindex $slopes end 1] == 0} {
        lappend found [lindex $slopes end 0]
    }
    return $found
}

# Least-squares parabola v = a + b t + c t^2 through a sweep
#
# Three distinct temperatures are needed. leastSquaresSVD passes over a
# singular system, so the count is checked first.
proc lasvo::zerotc::parabola {sweep} {
    set rows {}
    set values {}
    foreach {celsius volts} $sweep {
        lappend rows [list 1.0 $celsius [expr {$celsius * $celsius}]]
        lappend values $volts
    }
    if {[llength [lsort -unique -real [lmap row $rows {lindex $row 1}]]] < 3} {
        error "the sweep cannot hold a parabola"
    }
    return [math::linearalgebra::leastSquaresSVD $rows $values]
}

# Place a ratio on the curve of zero-slope temperature against ratio
#
# curve is {ratio celsius ...} with rising ratios. The temperature at the
# ratio is interpolated in ln ratio between its neighbours. A neighbour
# without a zero slope (999) gives 999.
proc lasvo::zerotc::place {curve ratio} {
    variable none
    set previous {}
    foreach {r celsius} $curve {
        if {abs($r - $ratio) <= 1e-9 * $ratio} {
            return $celsius
        }
        if {$previous ne ""} {
            lassign $previous r1 t1
            if {$ratio > $r1 && $ratio < $r} {
                if {$t1 == $none || $celsius == $none} {
                    return $none
                }
                return [expr {$t1 + ($celsius - $t1) * log(double($ratio) / $r1) / log(double($r) / $r1)}]
            }
        }
        set previous [list $r $celsius]
    }
    error "the ratio $ratio lies outside the swept ratios"
}
