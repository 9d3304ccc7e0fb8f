# Zero-slope finder on nearly flat curves

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::zerotc

# Sign +1 or -1 of the Thue-Morse sequence at k
#
# Over 32 points the sequence is orthogonal to every polynomial in k below
# degree 5, so its least-squares parabola is zero. A parabola with this
# ripple added fits back to the bare parabola, with the ripple as residual.
proc thue_morse {k} {
    set ones 0
    while {$k} {
        incr ones [expr {$k & 1}]
        set k [expr {$k >> 1}]
    }
    return [expr {$ones % 2 ? -1 : 1}]
}

# 0.44 V - curvature (t - vertex)^2 + ripple x Thue-Morse, -40 to 115 C by 5
proc rippled {vertex curvature ripple} {
    set sweep {}
    for {set k 0} {$k < 32} {incr k} {
        set celsius [expr {-40 + 5 * $k}]
        lappend sweep $celsius [expr {0.44 - $curvature * ($celsius - $vertex) ** 2 \
            + $ripple * [thue_morse $k]}]
    }
    return $sweep
}

# Sign changes of the slope between neighbouring points, a zero slope counted
#
# The temperatures are evenly spaced, so the steps of V stand for the slopes.
proc sign_changes {sweep} {
    set volts [lmap {celsius value} $sweep {set value}]
    set slopes [lmap first [lrange $volts 0 end-1] second [lrange $volts 1 end] {
        expr {$second - $first}
    }]
    set count 0
    foreach first [lrange $slopes 0 end-1] second [lrange $slopes 1 end] {
        if {$first == 0 || $first * $second < 0} {
            incr count
        }
    }
    return $count
}

# Vertex of a rippled parabola
#
# 0.44 - 1e-8 (t - 42.5)^2 with a ripple of 2 uV: the ripple's slope of
# 0.8 uV/K beats the parabola's 2e-8 |t - 42.5| V/K within 40 C of the
# vertex. The bow 1e-8 x 155^2 / 4 = 60 uV exceeds the ripple's 4 uV
# peak-to-peak, so the vertex, 42.5 C by construction, counts.
test zerotc-1.1 {a rippled parabola changes slope sign at least three times} -body {
    expr {[sign_changes [rippled 42.5 1e-8 2e-6]] >= 3}
} -result 1
test zerotc-1.2 {a rippled parabola gives its vertex within 1e-6 C} -body {
    set found [lasvo::zerotc::find [rippled 42.5 1e-8 2e-6]]
    list [format %.3f $found] [expr {abs($found - 42.5) < 1e-6}]
} -result {42.500 1}

# Bow against ripple
#
# The residual is the 2 uV ripple, 4 uV peak-to-peak, so the bow
# c x 155^2 / 4 reaches it at c = 4e-6 x 4 / 155^2 = 6.660e-10 per K^2.
set limit [expr {4e-6 * 4 / 155.0 ** 2}]
test zerotc-2.1 {a bow 2 % above the ripple counts} -body {
    set sweep [rippled 42.5 [expr {1.02 * $limit}] 2e-6]
    set found [lasvo::zerotc::find $sweep]
    list [expr {[sign_changes $sweep] >= 3}] [format %.3f $found]
} -result {1 42.500}
test zerotc-2.2 {a bow 2 % below the ripple gives 999} -body {
    set sweep [rippled 42.5 [expr {0.98 * $limit}] 2e-6]
    list [expr {[sign_changes $sweep] >= 3}] [lasvo::zerotc::find $sweep]
} -result {1 999}

# Range of the vertex with a ripple of 10 uV, bow 60 uV against 20 uV
foreach {number vertex expected} {
    1 199.5 199.500
    2 200.5 999
    3 -99.5 -99.500
    4 -100.5 999
} {
    test zerotc-3.$number "a rippled parabola with its vertex at $vertex C" -body {
        set sweep [rippled $vertex 1e-8 1e-5]
        set found [lasvo::zerotc::find $sweep]
        if {$found != 999} {
            set found [format %.3f $found]
        }
        list [expr {[sign_changes $sweep] >= 2}] $found
    } -result [list 1 $expected]
}

# Flat curves with ripple
#
# With an odd count of points the alternating ripple is symmetric about the
# middle, so its parabola has the vertex at 40 C, inside the range. Its bow
# is far below the 2 uV peak-to-peak ripple, so no zero slope is given.
test zerotc-4.1 {a flat curve with alternating ripple of 33 points gives 999} -body {
    set sweep {}
    set k 0
    for {set celsius -40} {$celsius <= 120} {incr celsius 5} {
        lappend sweep $celsius [expr {0.44 + ($k % 2 ? 1e-6 : -1e-6)}]
        incr k
    }
    lassign [lasvo::zerotc::parabola $sweep] a b c
    list [sign_changes $sweep] [format %.3f [expr {-$b / (2.0 * $c)}]] [lasvo::zerotc::find $sweep]
} -result {31 40.000 999}
test zerotc-4.2 {a flat curve with Thue-Morse ripple gives 999} -body {
    set sweep [rippled 42.5 0 2e-6]
    list [expr {[sign_changes $sweep] >= 3}] [lasvo::zerotc::find $sweep]
} -result {1 999}

# Random curvature, vertex and ripple from a fixed seed, in which 198 of 200
# curves change slope sign more than once
test zerotc-4.3 {rippled curves from a fixed seed never raise an error} -body {
    expr {srand(7)}
    set multiple 0
    set results {}
    for {set trial 0} {$trial < 200} {incr trial} {
        set curvature [expr {(rand() - 0.5) * 2e-9}]
        set vertex [expr {-150 + 400 * rand()}]
        set sweep {}
        for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
            lappend sweep $celsius [expr {0.44 - $curvature * ($celsius - $vertex) ** 2 \
                + 2e-6 * (rand() - 0.5)}]
        }
        if {[sign_changes $sweep] >= 2} {
            incr multiple
        }
        set found [lasvo::zerotc::find $sweep]
        if {$found != 999 && ($found < -100 || $found > 200)} {
            lappend results "$trial: $found"
        }
    }
    list $multiple $results
} -result {198 {}}

# Least-squares parabola by hand
#
# Through (-2, 1) (-1, 0) (0, 0) (1, 0) (2, 1): sums of t are 0, of t^2 10,
# of t^4 34, of v 2, of t v 0 and of t^2 v 8. The normal equations
# 5a + 10c = 2 and 10a + 34c = 8 give c = 2/7, a = -6/35, and b = 0.
test zerotc-5.1 {the parabola through five points against the normal equations} -body {
    lassign [lasvo::zerotc::parabola {-2 1 -1 0 0 0 1 0 2 1}] a b c
    list [expr {abs($a + 6.0 / 35) < 1e-12}] [expr {abs($b) < 1e-12}] \
        [expr {abs($c - 2.0 / 7) < 1e-12}]
} -result {1 1 1}
test zerotc-5.2 {an exact parabola gives back a, b and c} -body {
    set sweep {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend sweep $celsius [expr {0.45 + 1e-4 * $celsius - 2e-7 * $celsius ** 2}]
    }
    lassign [lasvo::zerotc::parabola $sweep] a b c
    list [expr {abs($a / 0.45 - 1) < 1e-9}] [expr {abs($b / 1e-4 - 1) < 1e-9}] \
        [expr {abs($c / -2e-7 - 1) < 1e-9}]
} -result {1 1 1}

# Bad input
test zerotc-6.1 {a parabola through two temperatures is refused} -body {
    lasvo::zerotc::parabola {-40 0.43 -40 0.44 0 0.45}
} -returnCodes error -result {the sweep cannot hold a parabola}
test zerotc-6.2 {a rippled sweep with an odd count of values is refused} -body {
    lasvo::zerotc::find [lrange [rippled 42.5 1e-8 2e-6] 0 end-1]
} -returnCodes error -result {the sweep has an odd count of values}
test zerotc-6.3 {a rippled sweep with a garbled value is refused} -body {
    lasvo::zerotc::find [lreplace [rippled 42.5 1e-8 2e-6] 9 9 0.44x]
} -returnCodes error -result {the sweep holds '-20 0.44x', which is not a pair of numbers}

cleanupTests
