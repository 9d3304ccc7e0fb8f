# Zero-slope temperature of a simulated curve
package provide lasvo::zerotc 0.1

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
proc lasvo::zerotc::find {sweep} {
    variable range
    variable none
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
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    if {[llength $found] > 1} {
        error "the slope changes sign [llength $found] times, at [join [lmap t $found {format %.1f $t}] {, }] C"
    }

    # Extend a parabola beyond the sweep
    lassign [parabola $sweep] a b c
    if {$c == 0} {
        return $none
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    lassign $range low high
    if {$vertex < $low || $vertex > $high} {
        return $none
    }
    return $vertex
}

# Least-squares parabola v = a + b t + c t^2 through a sweep
proc lasvo::zerotc::parabola {sweep} {
    set sums [lrepeat 5 0.0]
    set right [lrepeat 3 0.0]
    foreach {celsius volts} $sweep {
        set power 1.0
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $power}]
            if {$k < 3} {
                lset right $k [expr {[lindex $right $k] + $power * $volts}]
            }
            set power [expr {$power * $celsius}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $right r0 r1 r2
    set det [determinant $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
    if {$det == 0} {
        error "the sweep cannot hold a parabola"
    }
    return [list \
        [expr {[determinant $r0 $s1 $s2 $r1 $s2 $s3 $r2 $s3 $s4] / $det}] \
        [expr {[determinant $s0 $r0 $s2 $s1 $r1 $s3 $s2 $r2 $s4] / $det}] \
        [expr {[determinant $s0 $s1 $r0 $s1 $s2 $r1 $s2 $s3 $r2] / $det}]]
}

proc lasvo::zerotc::determinant {a b c d e f g h i} {
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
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
