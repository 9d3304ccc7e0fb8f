# Supply dependence of the bias outputs
package provide lasvo::biasline 0.1
package require lasvo::ngspice

namespace eval lasvo::biasline {
    variable supplies {2.0 3.3 5.0}
    variable outputs {ik in ia}
}

# Measure name of an output at a supply, such as ik_3v3
proc lasvo::biasline::name {output supply} {
    return ${output}_[string map {. v} $supply]
}

# Currents of a run's log: {supply {ik amps in amps ia amps} ...}
proc lasvo::biasline::currents {text where} {
    variable supplies
    variable outputs
    set values [lasvo::ngspice::values $text $where]
    set result {}
    foreach supply $supplies {
        foreach output $outputs {
            set key [name $output $supply]
            if {![dict exists $values $key]} {
                error "$where holds no $key"
            }
            set amps [dict get $values $key]
            if {!($amps > 0)} {
                error "$where: $key is $amps A, not a current into the load"
            }
            dict set result $supply $output $amps
        }
    }
    return $result
}

# Figures of one run
#
# Each output's supply dependence is (I(5.0 V) - I(2.0 V)) / (I(3.3 V) x 3 V)
# in %/V, the worst is the largest in size, and the match is the largest
# difference of IN from IK over the supplies, in %.
proc lasvo::biasline::figures {currents} {
    variable supplies
    variable outputs
    lassign $supplies low middle high
    set figures {}
    set worst 0.0
    foreach output $outputs {
        set slope [expr {100.0 * ([dict get $currents $high $output] - [dict get $currents $low $output]) \
            / ([dict get $currents $middle $output] * ($high - $low))}]
        dict set figures line_${output}_pct_per_v $slope
        set worst [expr {max($worst, abs($slope))}]
    }
    dict set figures line_pct_per_v $worst
    set match 0.0
    foreach supply $supplies {
        set match [expr {max($match, 100.0 * abs([dict get $currents $supply in] \
            / [dict get $currents $supply ik] - 1.0))}]
    }
    dict set figures match_pct $match
    return $figures
}
