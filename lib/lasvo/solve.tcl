# Sizing of the reference from the fits
package provide lasvo::solve 0.1
package require lasvo::files
package require lasvo::fit
package require lasvo::characterise
package require lasvo::sizes

namespace eval lasvo::solve {
    # Temperature range of the specification, in C
    variable range {-40 125}

    # Step of the temperature derivative, in C
    variable delta 0.5

    # Ratio search, S_TN/S_TK
    variable ratio_range {1.0 1000.0}

    # Grid of drawn widths, in um
    variable grid 0.005

    # Largest relative difference between a drawn and a characterised
    # finger width, since the models are binned in width
    variable tolerance 0.005

    # Leave out the progress lines, for the tests
    variable quiet 0

    # Most fingers in each group of the leakage dummy
    variable leak_most 32

    # Slope below which a curve's turn is not counted, in V/K
    variable turn_floor 0.2e-6

    # Supplies of the specification's range, in V
    variable supplies {2.0 2.5 3.3 4.2 5.0}

    # Entries of a targets file
    variable schema {
        output positive
        zero_tc number
        clock positive
        pair {
            current positive
            mtk {l positive nf count inversion part}
            mtn {l positive nf count}
            leak {slope number}
            groups count
            dummies count
        }
        capacitors {
            unit name trim name bits count code whole step range c2_trim whole
            parasitic positive recharge positive
        }
        bias {
            core positive k counts inversion part amplifier positive
            resistor {w positive l positive}
            model name
            cascode {
                n {w positive l positive m1 count drop positive}
                p {w positive l positive drop positive}
                headroom positive
            }
            startup {cap {w positive l positive} sense {nf count} inject {w positive l positive}}
            dummies count
        }
    }
}

# Read the targets in a safe interpreter and check every entry
#
# Every error names the file, the entry and its value, so that a targets
# file is refused before anything is characterised, fitted or written.
proc lasvo::solve::targets {path} {
    variable range
    variable schema
    variable supplies
    set names {output zero_tc clock pair capacitors bias}
    set result [lasvo::files::read_vars $path $names targets]
    set where "targets file $path"
    foreach name $names {
        check_entry $where $name [dict get $result $name] [dict get $schema $name]
    }

    # Entries that depend on each other or on the specification
    set output [dict get $result output]
    if {$output >= [lindex $supplies 0]} {
        error "$where: output is $output V, not below the least supply of [lindex $supplies 0] V"
    }
    lassign $range low high
    set zero_tc [dict get $result zero_tc]
    if {$zero_tc < $low || $zero_tc > $high} {
        error "$where: zero_tc is $zero_tc C, outside the specification's $low to $high C"
    }
    finger_counts [dict get $result pair] $where
    set caps [dict get $result capacitors]
    set codes [expr {(1 << [dict get $caps bits]) - 1}]
    if {[dict get $caps code] > $codes} {
        error "$where: capacitors.code is [dict get $caps code], beyond the $codes of [dict get $caps bits] trim bits"
    }
    lassign [dict get $caps step] step_low step_high
    if {$step_low >= $step_high} {
        error "$where: capacitors.step is '[dict get $caps step]', which does not rise"
    }
    foreach k [dict get $result bias k] {
        if {$k < 2} {
            error "$where: bias.k holds $k, and the beta multiplier needs a K of at least 2"
        }
    }
    return $result
}

# Check one entry of the targets against its schema
#
# A schema is a kind or a dict of keys and schemas. The kinds are number,
# positive (above 0), part (above 0 and at most 1), count (a whole number of
# at least 1), whole (at least 0), name (one word), counts (a list of
# counts) and range (two positive numbers).
proc lasvo::solve::check_entry {where path value schema} {
    if {[llength $schema] > 1} {
        lasvo::characterise::keys $value [dict keys $schema] "$where: $path"
        dict for {key inner} $schema {
            check_entry $where $path.$key [dict get $value $key] $inner
        }
        return
    }
    set numbers [expr {$schema in {counts range} ? $value : [list $value]}]
    if {$schema in {counts range} && ![llength $value]} {
        set numbers {{}}
    }
    foreach number $numbers {
        switch -- $schema {
            number {set good [string is double -strict $number]}
            positive - range {set good [expr {[string is double -strict $number] && $number > 0}]}
            part {set good [expr {[string is double -strict $number] && $number > 0 && $number <= 1}]}
            count - counts {set good [expr {[string is integer -strict $number] && $number >= 1}]}
            whole {set good [expr {[string is integer -strict $number] && $number >= 0}]}
            name {set good [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $number]}
        }
        if {!$good} {
            error "$where: $path is '$value', not [dict get {
                number {a number} positive {a positive number} part {a number above 0 and at most 1}
                count {a whole count of at least 1} whole {a whole number} name {a name}
                counts {a list of whole counts of at least 1} range {two positive numbers}
            } $schema]"
        }
    }
    if {$schema eq "range" && [llength $value] != 2} {
        error "$where: $path is '$value', not two positive numbers"
    }
}

# Refuse finger counts of the pair that its generator cannot draw
proc lasvo::solve::finger_counts {pair {where ""}} {
    set prefix [expr {$where eq "" ? "" : "$where: "}]
    foreach device {mtk mtn} {
        lassign [dict get $lasvo::sizes::limits $device nf] least most
        set fingers [dict get $pair $device nf]
        if {![string is integer -strict $fingers] || $fingers < $least || $fingers > $most} {
            error "$prefix[string toupper $device] has $fingers fingers, outside the drawn range of $least to $most"
        }
    }
}

# Refuse targets that name devices or capacitors other than those of the
# characterisation settings
proc lasvo::solve::agree {targets targets_path settings} {
    set asked [lasvo::characterise::named $settings]
    foreach device {mtk mtn} {
        if {![dict exists $settings devices $device]} {
            error "$asked characterises no $device, which the pair of $targets_path needs"
        }
        set drawn [dict get $targets pair $device l]
        set characterised [dict get $settings devices $device l]
        if {abs($drawn - $characterised) > 1e-9} {
            error "targets file $targets_path: pair.$device.l is $drawn um, but $asked characterises $device at $characterised um"
        }
    }
    foreach role {unit trim} {
        set name [dict get $targets capacitors $role]
        if {![dict exists $settings capacitors $name]} {
            error "targets file $targets_path: capacitors.$role is '$name', which $asked does not characterise (it has [join [dict keys [dict get $settings capacitors]] {, }])"
        }
    }
}

# Core current of the beta multiplier at a temperature
#
# M1 (m1 fingers) is diode-connected through its cascode and M2 (K times as
# many) carries R in its source, with both bodies on VSS. Both gates sit at
# one voltage, so
#
#     V_GS1(I / W1) = I R(T) + V_GS2(I / (K W1), V_SB = I R(T))
#
# where V_GS2 is taken between the fits of the bias NMOS with its source on
# its body and with the source raised by vsb, linearly in V_SB. The
# cascodes hold M1 and M2 at one drain voltage and M3 and M4 at one
# source-drain voltage, none of which follows the supply, so both branches
# carry I and the drain terms of the two sides cancel. In weak inversion
# this gives I = m U_T ln K / R with m = n_w / (1 + b), b the body-effect
# slope of V_GS. Returns I; bisection in ln I.
proc lasvo::solve::core_current {fits bias celsius} {
    set plain [dict get $fits bias_n]
    set raised [dict get $fits bias_nb]
    set vsb [dict get $raised vsb]
    set ohms [resistance $fits $bias $celsius]
    set width [expr {[dict get $bias m1] * [dict get $plain w]}]
    set k [dict get $bias k]
    set low [expr {log(1e-12)}]
    set high [expr {log(1e-5)}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {($low + $high) / 2.0}]
        set amps [expr {exp($middle)}]
        set volts [expr {$amps * $ohms}]
        set first [lasvo::fit::vgs $plain [expr {$amps / $width}] $celsius]
        set second [body $plain $raised $vsb [expr {$amps / ($k * $width)}] $volts $celsius]
        if {$first - $volts - $second < 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# V_GS of the bias NMOS at a density and a source-body voltage
proc lasvo::solve::body {plain raised vsb density volts celsius} {
    set base [lasvo::fit::vgs $plain $density $celsius]
    return [expr {$base + ([lasvo::fit::vgs $raised $density $celsius] - $base) * $volts / $vsb}]
}

# Resistance of the bias resistor at a temperature
#
# R(T) follows the characterisation, unless the bias dict carries drift
# {tc1 tc2}, the model card's coefficients about 27 C, which then replace
# the characterised ones on the same R at 27 C.
proc lasvo::solve::resistance {fits bias celsius} {
    set resistor [dict get $fits resistor]
    set x [expr {$celsius - 27.0}]
    lassign [list [dict get $resistor tc1] [dict get $resistor tc2]] tc1 tc2
    if {[dict exists $bias drift]} {
        lassign [dict get $bias drift] tc1 tc2
    }
    return [expr {[dict get $bias segments] * [dict get $resistor r0] \
        * (1.0 + $tc1 * $x + $tc2 * $x * $x)}]
}

# Pair current at a temperature: the mirror's MTK output, whose cascode
# holds its mirror finger at M3's source-drain voltage
proc lasvo::solve::pair_current {fits bias celsius} {
    return [expr {[dict get $bias mirror] * [core_current $fits $bias $celsius]}]
}

# m(T) of the bias law I_B = m k T ln K / (q R), from the core current
proc lasvo::solve::slope_factor {fits bias celsius} {
    return [expr {[core_current $fits $bias $celsius] * [resistance $fits $bias $celsius] \
        / ([lasvo::fit::thermal $celsius] * log([dict get $bias k]))}]
}

# Fewest whole segments, and at least two, whose drops reach a drop
proc lasvo::solve::segments_for {drop per_segment} {
    return [expr {max(2, int(ceil($drop / $per_segment - 1e-9)))}]
}

# Least voltage across a cascode at a temperature and supply
#
# The mirror's gate VP sits V_SG of M3 below VDD and the PMOS cascodes'
# gate VPC a further I RP below it; M2C's drain is VPC and its source lies
# at most I R + I RB above VSS. M4C's source lies at most I RP below VDD and
# its drain at VNC, V_GS of M1 plus I RB. An output cascode's source lies at
# most I RP below VDD and its drain at the load. The bounds take the
# mirror's and M1's source-drain voltages as the whole drop of their
# resistors, which they are not quite, so the figure errs low. amps is the
# core current. Returns {volts name} of the least.
proc lasvo::solve::headroom {fits bias amps celsius vdd load} {
    set unit [expr {[resistance $fits $bias $celsius] / [dict get $bias segments]}]
    set drop_r [expr {$amps * $unit * [dict get $bias segments]}]
    set drop_n [expr {$amps * $unit * [dict get $bias cascode n]}]
    set drop_p [expr {$amps * $unit * [dict get $bias cascode p]}]
    set source_gate [lasvo::fit::vgs [dict get $fits bias_p] [expr {$amps / [dict get $fits bias_p w]}] $celsius]
    set first [lasvo::fit::vgs [dict get $fits bias_n] \
        [expr {$amps / ([dict get $bias m1] * [dict get $fits bias_n w])}] $celsius]
    set least {}
    foreach {name volts} [list \
            M2C [expr {$vdd - $source_gate - $drop_p - $drop_r - $drop_n}] \
            M4C [expr {$vdd - $drop_p - $first - $drop_n}] \
            output [expr {$vdd - $drop_p - $load}]] {
        if {$least eq "" || $volts < [lindex $least 0]} {
            set least [list $volts $name]
        }
    }
    return $least
}

# Delta V_GS of the pair at a temperature
#
# widths holds the total widths of MTK and MTN and the junction halves of
# the leakage dummy on MTK's node. The dummy's leakage at V_GS,K is taken
# from MTK's current, and once is enough, since it moves V_GS,K by a few
# microvolts.
proc lasvo::solve::dvgs {fits widths current celsius} {
    lassign $widths mtk mtn halves
    set gate [lasvo::fit::vgs [dict get $fits mtk] [expr {$current / $mtk}] $celsius]
    if {$halves ne "" && $halves > 0} {
        set leak [expr {$halves * [lasvo::fit::leakage [dummy_fit $fits] $gate $celsius]}]
        set gate [lasvo::fit::vgs [dict get $fits mtk] [expr {($current - $leak) / $mtk}] $celsius]
    }
    return [expr {$gate - [lasvo::fit::vgs [dict get $fits mtn] [expr {$current / $mtn}] $celsius]}]
}

# Leakage fit of the dummy's finger, which is MTN's
proc lasvo::solve::dummy_fit {fits} {
    if {![dict exists $fits leak_mtn]} {
        error "the fits hold no leakage of an MTN finger; run lasvo characterise and lasvo fit again"
    }
    return [dict get $fits leak_mtn]
}

# Junction halves of the leakage dummy: two groups of nf fingers, each
# with nf + 1 columns on DK of two halves
proc lasvo::solve::dummy_halves {pair} {
    if {![dict exists $pair leak nf]} {
        return 0
    }
    set fingers [dict get $pair leak nf]
    return [expr {$fingers > 0 ? 4 * ($fingers + 1) : 0}]
}

# Delta V_GS at every temperature of a pair current table: {celsius volts ...}
proc lasvo::solve::curve {fits widths table} {
    return [concat {*}[lmap {celsius amps} $table {
        list $celsius [dvgs $fits $widths $amps $celsius]
    }]]
}

# Turns and hot-end slope of a law's curve at a corner's own ratio
#
# Returns {ratio turns slope}, the slope in V/K over the table's last step
# and signed so that it is positive where the curve leaves its turn, as a
# maximum falls and a minimum rises after it.
proc lasvo::solve::shape {fits pair bias table zero_tc} {
    set ratio [zero_tc_ratio $fits $pair $bias $zero_tc]
    set points [curve $fits [widths $pair $ratio] $table]
    lassign [lrange $points end-3 end] t1 v1 t2 v2
    set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
    lassign [turn_sides $points] before
    return [list $ratio [turns $points] [expr {$before > 0 ? -$slope : $slope}]]
}

# Signs of a curve's slopes between neighbouring points, {celsius volts
# ...}, leaving out each slope within turn_floor of zero: 1 rising, -1
# falling
proc lasvo::solve::slope_signs {points} {
    variable turn_floor
    set signs {}
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
        if {abs($slope) > $turn_floor} {
            lappend signs [expr {$slope > 0 ? 1 : -1}]
        }
    }
    return $signs
}

# Sign of the curve's slope at its cold end, past turn_floor, or 0 if flat
proc lasvo::solve::turn_sides {points} {
    set signs [slope_signs $points]
    return [expr {[llength $signs] ? [lindex $signs 0] : 0}]
}

# Count of turns of a curve {celsius volts ...}
#
# A turn counts where the slope between neighbouring points changes sign,
# but a slope within turn_floor of zero keeps the sign before it. Near the
# zero-TC point the flat law's curve is so flat that the fitted laws'
# small kinks, where the current density crosses a row of the residual
# table, wiggle its slope by up to about 0.1 uV/K about zero.
proc lasvo::solve::turns {points} {
    set signs [slope_signs $points]
    set count 0
    foreach before [lrange $signs 0 end-1] after [lrange $signs 1 end] {
        if {$before != $after} {
            incr count
        }
    }
    return $count
}

# Least leakage dummy that leaves each law's curve one turn
#
# MTN's drain junctions leak over 1 % of the pair current at 125 C, which
# lifts Delta V_GS at the hot end and gives a curve with a maximum a second
# turn, while the dummy on DK lowers it. Each law is judged at each
# corner's own ratio, where MTN runs at another density than at the drawn
# ratio, so its leakage share differs from law to law. Each count of
# fingers in the dummy's groups is tried from none up to most, and the
# first whose curves under both laws turn once at every corner and still
# leave their turn at 125 C by at least margin V/K is taken. Returns
# {fingers {corner {law {ratio turns slope} ...} ...}}.
proc lasvo::solve::leak_count {fits names pair laws tables zero_tc margin most} {
    set tried {}
    for {set fingers 0} {$fingers <= $most} {incr fingers} {
        dict set pair leak nf $fingers
        set shapes {}
        set passed 1
        foreach name $names {
            dict for {law bias} $laws {
                set shape [shape [dict get $fits $name] $pair $bias [dict get $tables $name $law] $zero_tc]
                dict set shapes $name $law $shape
                lassign $shape ratio turns slope
                if {$turns != 1 || $slope < $margin} {
                    set passed 0
                    lappend tried [format "%d halves: %s %s turns %d times, leaves its turn by %.1f uV/K at 125 C" \
                        [dummy_halves $pair] $law $name $turns [expr {1e6 * $slope}]]
                    break
                }
            }
            if {!$passed} break
        }
        progress [format "leakage dummy of %d halves: %s" [dummy_halves $pair] \
            [expr {$passed ? "one turn under both laws at every corner" : [lindex $tried end]}]]
        if {$passed} {
            return [list $fingers $shapes]
        }
    }
    error [format "no leakage dummy of up to %d fingers a group leaves one turn under both laws at every corner, %.1f uV/K clear of it at 125 C (last: %s)" \
        $most [expr {1e6 * $margin}] [lindex $tried end]]
}

# Junction leakage of both nodes at a temperature and its share of
# Delta V_GS: {dk_amps dn_amps volts}
#
# DK carries MTK's drain halves, one a finger, and the dummy's halves, DN
# MTN's drain halves. The share is the change of Delta V_GS when each
# device's current falls by its node's leakage.
proc lasvo::solve::leak_balance {fits pair widths current celsius} {
    lassign $widths mtk mtn halves
    foreach key {leak_mtk leak_mtn} {
        if {![dict exists $fits $key]} {
            error "the fits hold no $key; run lasvo characterise and lasvo fit again"
        }
    }
    set gate_k [lasvo::fit::vgs [dict get $fits mtk] [expr {$current / $mtk}] $celsius]
    set gate_n [lasvo::fit::vgs [dict get $fits mtn] [expr {$current / $mtn}] $celsius]
    set dk [expr {[dict get $pair mtk nf] * [lasvo::fit::leakage [dict get $fits leak_mtk] $gate_k $celsius] \
        + $halves * [lasvo::fit::leakage [dict get $fits leak_mtn] $gate_k $celsius]}]
    set dn [expr {[dict get $pair mtn nf] * [lasvo::fit::leakage [dict get $fits leak_mtn] $gate_n $celsius]}]
    set shift_k [expr {[lasvo::fit::vgs [dict get $fits mtk] [expr {($current - $dk) / $mtk}] $celsius] - $gate_k}]
    set shift_n [expr {[lasvo::fit::vgs [dict get $fits mtn] [expr {($current - $dn) / $mtn}] $celsius] - $gate_n}]
    return [list $dk $dn [expr {$shift_k - $shift_n}]]
}

# Slope of Delta V_GS in V/K at a temperature, from the pair currents at
# the temperature less and plus delta
proc lasvo::solve::slope {fits widths currents celsius} {
    variable delta
    lassign $currents low_current high_current
    set high [expr {$celsius + $delta}]
    set low [expr {$celsius - $delta}]
    return [expr {([dvgs $fits $widths $high_current $high] \
        - [dvgs $fits $widths $low_current $low]) / (2.0 * $delta)}]
}

# Temperatures of the pair current's table, in C: every 5 C of the range,
# and 27 C, the reference of the box TC
proc lasvo::solve::range_steps {} {
    variable range
    lassign $range low high
    set steps {27}
    for {set celsius $low} {$celsius <= $high} {incr celsius 5} {
        lappend steps $celsius
    }
    return [lsort -real -unique $steps]
}

# Pair current at every temperature of the range: {celsius amps ...}
proc lasvo::solve::pair_table {fits bias} {
    return [concat {*}[lmap step [range_steps] {
        list $step [pair_current $fits $bias $step]
    }]]
}

# Total widths of MTK and MTN for a ratio S_TN/S_TK, and the dummy's
# junction halves
proc lasvo::solve::widths {pair ratio} {
    set mtk_width [expr {[dict get $pair mtk w] * [dict get $pair mtk nf]}]
    set mtn_width [expr {$ratio * $mtk_width / [dict get $pair mtk l] * [dict get $pair mtn l]}]
    return [list $mtk_width $mtn_width [dummy_halves $pair]]
}

# Ratio S_TN/S_TK that puts the zero slope at a temperature
#
# The slope rises with the ratio, because a lower current density in MTN
# makes its V_GS fall faster with temperature. Bisection in ln ratio.
proc lasvo::solve::zero_tc_ratio {fits pair bias celsius} {
    variable ratio_range
    variable delta
    lassign $ratio_range low high
    set currents [lmap step [list [expr {$celsius - $delta}] [expr {$celsius + $delta}]] {
        pair_current $fits $bias $step
    }]
    set slope_low [slope $fits [widths $pair $low] $currents $celsius]
    set slope_high [slope $fits [widths $pair $high] $currents $celsius]
    if {$slope_low * $slope_high > 0} {
        error [format "no ratio from %g to %g gives a zero slope at %g C (slopes %.3g and %.3g uV/K)" \
            $low $high $celsius [expr {1e6 * $slope_low}] [expr {1e6 * $slope_high}]]
    }
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        set value [slope $fits [widths $pair $middle] $currents $celsius]
        if {($value > 0) == ($slope_high > 0)} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Box TC of Delta V_GS in ppm/C over a pair current table
#
# (max - min) / (Delta V_GS at 27 C x the span of the table), as the tc row
# of the specification takes it for the output.
proc lasvo::solve::box_tc {fits widths table} {
    set values {}
    set reference {}
    foreach {celsius amps} $table {
        set value [dvgs $fits $widths $amps $celsius]
        lappend values $value
        if {$celsius == 27} {
            set reference $value
        }
    }
    if {$reference eq ""} {
        error "the pair current table holds no 27 C"
    }
    set span [expr {[lindex $table end-1] - [lindex $table 0]}]
    return [expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) \
        / ($reference * $span)}]
}

# Worst box TC over a list of {fits table} cases at a ratio
proc lasvo::solve::worst_tc {cases pair ratio} {
    set widths [widths $pair $ratio]
    return [tcl::mathfunc::max {*}[lmap case $cases {
        box_tc [lindex $case 0] $widths [lindex $case 1]
    }]]
}

# Ratio that minimises the worst box TC of the cases
#
# A scan in ln ratio over low to high brackets the least worst, and a golden
# section refines it. Returns {ratio worst}.
proc lasvo::solve::minimax_ratio {cases pair low high {points 41}} {
    set step [expr {log($high / $low) / ($points - 1)}]
    set best {}
    for {set index 0} {$index < $points} {incr index} {
        set ratio [expr {$low * exp($index * $step)}]
        set worst [worst_tc $cases $pair $ratio]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $index $worst]
        }
    }
    set a [expr {log($low) + max(0, [lindex $best 0] - 1) * $step}]
    set b [expr {log($low) + min($points - 1, [lindex $best 0] + 1) * $step}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [worst_tc $cases $pair [expr {exp($c)}]]
    set fd [worst_tc $cases $pair [expr {exp($d)}]]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [worst_tc $cases $pair [expr {exp($c)}]]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [worst_tc $cases $pair [expr {exp($d)}]]
        }
    }
    set ratio [expr {exp(($a + $b) / 2.0)}]
    return [list $ratio [worst_tc $cases $pair $ratio]]
}

# Inversion coefficient of a device at a current and temperature
#
# I_D / I_spec with the EKV specific current 2 n mu C_ox U_T^2 W/L. The
# fit's strong-inversion branch, 2 n_s U_T sqrt(I / I_s), gives it as
# I_s (n_w / n_s)^2 with n the weak-inversion slope factor n_w.
proc lasvo::solve::inversion {fitted width amps celsius} {
    set parameters [lasvo::fit::at $fitted $celsius]
    dict with parameters {
        return [expr {$amps / ($ispec * ($nw / $ns) ** 2 * $width)}]
    }
}

# MTK finger width that holds the highest inversion coefficient of every
# case at the target, rounded up to the grid: {width worst}
#
# cases is a list of {fits table}, each table {celsius amps ...}.
proc lasvo::solve::mtk_finger {cases pair target} {
    variable grid
    set fingers [dict get $pair mtk nf]
    set needed 0.0
    foreach case $cases {
        lassign $case fits table
        foreach {celsius amps} $table {
            set level [inversion [dict get $fits mtk] $fingers $amps $celsius]
            set needed [expr {max($needed, $level / $target)}]
        }
    }
    return [expr {$grid * ceil($needed / $grid - 1e-9)}]
}

# Sensitivity of Delta V_GS to ln I_pair at a temperature, in V, from the
# pair current a factor sqrt(e) below and above
proc lasvo::solve::sensitivity {fits widths amps celsius} {
    return [expr {[dvgs $fits $widths [expr {$amps * exp(0.5)}] $celsius] \
        - [dvgs $fits $widths [expr {$amps * exp(-0.5)}] $celsius]}]
}

# Refuse a trim code beyond the range, within half a step of its ends
proc lasvo::solve::reach {needed codes output name} {
    if {$needed < -0.5 || $needed > $codes + 0.5} {
        error [format "the trim cannot reach %.3f V at %s: it needs code %.2f, outside 0 to %d" \
            $output $name $needed $codes]
    }
}

# Refuse a C1 that the pair current cannot recharge within the phase
#
# The charge is (C1 + C_p) Delta V_GS and the allowance I_pair T_phase /
# factor, both in coulombs.
proc lasvo::solve::recharge {charge allowed factor name} {
    if {$charge > $allowed} {
        error [format "C1 cannot recharge at %s: (C1 + C_p) Delta V_GS = %.4g pC exceeds I_pair T_phase / %s = %.4g pC" \
            $name [expr {$charge * 1e12}] $factor [expr {$allowed * 1e12}]]
    }
}

# Refuse a finger width outside the range that the pair's generator draws
proc lasvo::solve::drawable {device width} {
    lassign [dict get $lasvo::sizes::limits $device w] low high
    if {$width < $low || $width > $high} {
        error [format "%s fingers of %.3f um are outside the drawn range of %s to %s um" \
            [string toupper $device] $width $low $high]
    }
}

# Refuse a current density outside the range that a device's fit covers
proc lasvo::solve::fitted_range {device density low top where} {
    if {$density < $low || $density > $top} {
        error [format "%s carries %.4g nA/um at %s, outside its fit from %s to %s nA/um" \
            $device $density $where $low $top]
    }
}

# M1 fingers, segments and core current for one K: {fingers segments amps}
#
# M1 gets the fewest fingers that hold it at or below the target inversion
# level at the typical corner's temperature and supply, and the segments the
# whole count whose current lies nearest the target.
proc lasvo::solve::core {fits k target inversion celsius} {
    set device [dict get $fits bias_n]
    set ispec [dict get [lasvo::fit::at $device $celsius] ispec]
    set fingers [expr {int(ceil($target / ($inversion * $ispec * [dict get $device w])))}]
    set best {}
    for {set segments 1} {$segments <= 40} {incr segments} {
        set bias [dict create k $k m1 $fingers segments $segments mirror 1]
        set amps [core_current $fits $bias $celsius]
        set miss [expr {abs($amps / $target - 1.0)}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $segments $amps]
        }
    }
    return [list $fingers [lindex $best 1] [lindex $best 2]]
}

# Solve the sizing from the fits of every corner
#
# fits is a dict of corner name and fit, corners the corner dicts of the
# specification with tt first, and laws a dict of limit, the tc row's bound
# in ppm/C, and drift, the model card's {tc1 tc2} of the bias resistor.
# Returns the solved dict, or an error that names the rule that the sizing
# breaks.
proc lasvo::solve::solve {targets fits corners laws} {
    variable grid
    variable tolerance
    set pair [dict get $targets pair]
    set typical [dict get $fits tt]
    set zero_tc [dict get $targets zero_tc]
    set tt [lindex $corners 0]
    set room [dict get $tt temp]
    set nominal [dict get $tt vdd]
    set limit [dict get $laws limit]
    if {![string is double -strict $limit] || $limit <= 0} {
        error "the tc bound '$limit' is not a positive number"
    }
    set drift [dict get $laws drift]
    if {[llength $drift] != 2 || ![string is double -strict [lindex $drift 0]] \
            || ![string is double -strict [lindex $drift 1]]} {
        error "the drifting law '$drift' is not two coefficients tc1 and tc2"
    }

    # Finger counts must be drawable
    finger_counts $pair

    # Lengths must be those characterised
    foreach device {mtk mtn} {
        set drawn [dict get $pair $device l]
        set characterised [dict get $typical $device l]
        if {abs($drawn - $characterised) > 1e-9} {
            error "$device is drawn at L = $drawn um but characterised at $characterised um"
        }
    }

    # Bias core: the K whose whole segments come closest to the target, and
    # the fewer segments where two come within 1 % of each other
    progress "sizing the bias core"
    set target [dict get $targets bias core]
    set options {}
    foreach k [dict get $targets bias k] {
        lassign [core $typical $k $target [dict get $targets bias inversion] $room] \
            fingers segments amps
        lappend options [list [expr {abs($amps / $target - 1.0)}] $k $segments $amps $fingers]
    }
    set options [lsort -real -index 0 $options]
    set best [lindex $options 0]
    foreach option $options {
        if {[lindex $option 0] <= [lindex $best 0] + 0.01 && [lindex $option 2] < [lindex $best 2]} {
            set best $option
        }
    }
    lassign $best miss k segments core_amps m1
    set mirror [expr {max(1, round([dict get $pair current] / $core_amps))}]
    set bias [dict create k $k m1 $m1 segments $segments mirror $mirror]

    # Cascode gate resistors: the whole segments whose drop I R reaches each
    # target in U_T at the typical corner, where I R over all the core's
    # segments is m U_T ln K
    set cascode_targets [dict get $targets bias cascode]
    set per_segment [expr {[slope_factor $typical $bias $room] * log($k) / $segments}]
    set cascode {}
    foreach side {n p} {
        dict set cascode $side [segments_for [dict get $cascode_targets $side drop] $per_segment]
    }
    dict set bias cascode $cascode
    set drifting [dict merge $bias [dict create drift $drift]]
    set segment_ohms [dict get $typical resistor r0]

    # Pair current of every corner under both resistor laws
    set tables {}
    foreach corner $corners {
        set name [dict get $corner name]
        progress "pair current at $name under both resistor laws"
        set corner_fits [dict get $fits $name]
        dict set tables $name flat [pair_table $corner_fits $bias]
        dict set tables $name drift [pair_table $corner_fits $drifting]
    }
    set cases {}
    set flat_cases {}
    dict for {name both} $tables {
        foreach law {flat drift} {
            lappend cases [list [dict get $fits $name] [dict get $both $law]]
        }
        lappend flat_cases [list [dict get $fits $name] [dict get $both flat]]
    }

    # MTK in weak inversion at the highest current of every case
    set inversion_target [dict get $pair mtk inversion]
    set finger [mtk_finger $cases $pair $inversion_target]
    set characterised [dict get $typical mtk w]
    if {$characterised >= $finger && $characterised <= $finger * (1.0 + $tolerance)} {
        set finger $characterised
    }
    drawable mtk $finger
    if {$finger != $characterised} {
        return -code error -errorcode [list LASVO WIDTH mtk $finger] [format \
            "MTK fingers of %.3f um were characterised at %.3f um; characterise them at the drawn width" \
            $finger $characterised]
    }
    dict set pair mtk w $finger

    # Leakage dummy on MTK's node, the least that leaves one turn
    variable leak_most
    set names [lmap corner $corners {dict get $corner name}]
    lassign [leak_count $fits $names $pair [dict create flat $bias drift $drifting] $tables $zero_tc \
        [expr {1e-6 * [dict get $pair leak slope]}] $leak_most] leak_fingers shapes
    dict set pair leak nf $leak_fingers

    # Optimum of each corner under each law, and the one ratio for all
    set optima {}
    foreach corner $corners {
        set name [dict get $corner name]
        progress "zero-TC ratio at $name"
        set corner_fits [dict get $fits $name]
        dict set optima $name flat [zero_tc_ratio $corner_fits $pair $bias $zero_tc]
        dict set optima $name drift [zero_tc_ratio $corner_fits $pair $drifting $zero_tc]
    }
    set all [concat {*}[lmap {name both} $optima {dict values $both}]]
    progress "ratio that minimises the worst box TC of [llength $cases] cases"
    lassign [minimax_ratio $cases $pair [expr {0.8 * [tcl::mathfunc::min {*}$all]}] \
        [expr {1.25 * [tcl::mathfunc::max {*}$all]}]] ratio

    # MTN drawn on the width grid
    lassign [widths $pair $ratio] mtk_width mtn_width halves
    set mtn_finger [expr {$grid * round($mtn_width / [dict get $pair mtn nf] / $grid)}]
    drawable mtn $mtn_finger
    set characterised [dict get $typical mtn w]
    if {abs($mtn_finger / $characterised - 1.0) <= $tolerance} {
        # Keep the characterised width, so that a fresh run draws the same
        set mtn_finger $characterised
    }
    if {abs($mtn_finger / $characterised - 1.0) > $tolerance} {
        return -code error -errorcode [list LASVO WIDTH mtn $mtn_finger] [format \
            "MTN fingers of %.3f um were characterised at %.3f um; characterise them at the drawn width" \
            $mtn_finger $characterised]
    }
    set mtn_width [expr {$mtn_finger * [dict get $pair mtn nf]}]
    set drawn [expr {$mtn_width / [dict get $pair mtn l] / ($mtk_width / [dict get $pair mtk l])}]
    set widths [list $mtk_width $mtn_width $halves]

    # Box TC of every case at the drawn ratio, and the flat law's bound
    set worst_flat [worst_tc $flat_cases $pair $drawn]
    if {$worst_flat > $limit} {
        error [format "the best single ratio, %.2f, leaves a predicted box TC of %.1f ppm/C under the flat resistor, beyond the tc row's %s ppm/C" \
            $drawn $worst_flat $limit]
    }

    # Capacitors for the output at the typical corner with the trim at code 8
    set caps [dict get $targets capacitors]
    set unit [dict get $typical capacitors [dict get $caps unit]]
    set trim [dict get $typical capacitors [dict get $caps trim]]
    set code [dict get $caps code]
    set output [dict get $targets output]
    set dvgs_typical [dvgs $typical $widths [pair_current $typical $bias $room] $room]
    lassign [dict get $caps step] step_low step_high
    set first [expr {int(ceil($trim / ($step_high / 100.0) / $unit))}]
    set last [expr {int(floor($trim / ($step_low / 100.0) / $unit))}]
    if {$first > $last} {
        error [format "no whole C1 puts the trim step of %.3g fF within %s to %s %% of C1" \
            [expr {$trim * 1e15}] $step_low $step_high]
    }
    set best {}
    for {set c1 $first} {$c1 <= $last} {incr c1} {
        set ideal [expr {($c1 * $unit + $code * $trim) * $dvgs_typical / $output}]
        for {set extra 0} {$extra <= [dict get $caps c2_trim]} {incr extra} {
            set c2 [expr {max(1, round(($ideal - $extra * $trim) / $unit))}]
            set farads [expr {$c2 * $unit + $extra * $trim}]
            set volts [expr {($c1 * $unit + $code * $trim) / $farads * $dvgs_typical}]
            set miss [expr {abs($volts - $output)}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss $c1 $c2 $extra $farads $volts]
            }
        }
    }
    lassign $best miss c1 c2 c2_trim c2_farads volts_typical
    set codes [expr {(1 << [dict get $caps bits]) - 1}]

    # Every corner: pair current, trim reach, recharge, model range and
    # cascode headroom. The cascodes keep the supply out of the modelled
    # current, so its supply table is flat from 2.0 to 5.0 V.
    set period [expr {1.0 / [dict get $targets clock]}]
    variable supplies
    set predictions {}
    foreach corner $corners {
        set name [dict get $corner name]
        progress "checking $name"
        set corner_fits [dict get $fits $name]
        set celsius [dict get $corner temp]
        set vdd [dict get $corner vdd]
        set current [pair_current $corner_fits $bias $celsius]
        set delta [dvgs $corner_fits $widths $current $celsius]

        # Cascode headroom at every supply of the range, the MTK output
        # into MTK's gate
        set gate [lasvo::fit::vgs [dict get $corner_fits mtk] [expr {$current / $mtk_width}] $celsius]
        set headrooms {}
        foreach supply $supplies {
            lassign [headroom $corner_fits $bias [expr {$current / $mirror}] $celsius $supply $gate] \
                volts device
            if {$volts < [dict get $cascode_targets headroom]} {
                error [format "%s has %.3f V at %s and %s V, less than the cascodes' headroom of %s V" \
                    $device $volts $name $supply [dict get $cascode_targets headroom]]
            }
            lappend headrooms $supply [format %.4f $volts]
        }

        # Trim code that lands nearest the output
        set needed [expr {($output * $c2_farads / $delta - $c1 * $unit) / $trim}]
        reach $needed $codes $output $name

        # Recharge of C1 with every trim unit on
        set charge [expr {($c1 * $unit + $codes * $trim + [dict get $caps parasitic]) * $delta}]
        set allowed [expr {$current * $period / [dict get $caps recharge]}]
        recharge $charge $allowed [dict get $caps recharge] $name

        # Current densities inside each fit's range under both laws
        set level 0.0
        foreach law {flat drift} {
            foreach {step amps} [dict get $tables $name $law] {
                foreach {device width} [list mtk $mtk_width mtn $mtn_width] {
                    set density [expr {$amps / $width * 1e9}]
                    set low [lindex [dict get $corner_fits $device window] 0]
                    if {[dict exists $corner_fits $device floor]} {
                        set low [dict get $corner_fits $device floor]
                    }
                    fitted_range $device $density $low [dict get $corner_fits $device top] \
                        "$name and $step C"
                }
                set level [expr {max($level, [inversion [dict get $corner_fits mtk] $mtk_width $amps $step])}]
            }
        }

        # Leakage of both nodes at 125 C at the drawn ratio, flat law
        set hot [lindex [dict get $tables $name flat] end-1]
        lassign [leak_balance $corner_fits $pair $widths \
            [lindex [dict get $tables $name flat] end] $hot] leak_dk leak_dn leak_shift
        lassign [dict get $shapes $name flat] - own_turns own_slope
        lassign [dict get $shapes $name drift] - drift_turns drift_slope

        dict set predictions $name [dict create \
            temp $celsius vdd $vdd \
            ratio [dict get $optima $name flat] \
            ratio_drift [dict get $optima $name drift] \
            tc [box_tc $corner_fits $widths [dict get $tables $name flat]] \
            tc_drift [box_tc $corner_fits $widths [dict get $tables $name drift]] \
            pair $current ib [expr {$current / $mirror}] dvgs $delta \
            sensitivity [sensitivity $corner_fits $widths $current $celsius] \
            inversion $level \
            recharge [expr {$allowed / $charge}] \
            code [format %.2f $needed] \
            m [slope_factor $corner_fits $bias $celsius] \
            turns $own_turns hot_slope $own_slope turns_drift $drift_turns hot_slope_drift $drift_slope \
            leak_dk $leak_dk leak_dn $leak_dn leak_shift $leak_shift \
            pair_law [dict get $tables $name flat] \
            pair_law_drift [dict get $tables $name drift] \
            supply [concat {*}[lmap supply $supplies {list $supply $current}]] \
            headroom $headrooms]
    }

    # Beta multiplier sizes
    set bias_targets [dict get $targets bias]
    set cell [dict create \
        n [dict create w [dict get $typical bias_n w] l [dict get $typical bias_n l]] \
        p [dict create w [dict get $typical bias_p w] l [dict get $typical bias_p l]] \
        m1 $m1 m2 [expr {$k * $m1}] \
        outputs [dict create ik $mirror in $mirror \
            ia [expr {max(1, round([dict get $bias_targets amplifier] / $core_amps))}]] \
        resistor [dict merge [dict get $bias_targets resistor] [dict create segments $segments]] \
        cascode [dict create \
            n [dict create w [dict get $cascode_targets n w] l [dict get $cascode_targets n l] \
                m1 [dict get $cascode_targets n m1] m2 [expr {$k * [dict get $cascode_targets n m1]}] \
                segments [dict get $cascode n]] \
            p [dict create w [dict get $cascode_targets p w] l [dict get $cascode_targets p l] \
                segments [dict get $cascode p]]] \
        startup [dict get $bias_targets startup] \
        dummies [dict get $bias_targets dummies]]

    set tc_values [lmap {name prediction} $predictions {dict get $prediction tc}]
    set drift_values [lmap {name prediction} $predictions {dict get $prediction tc_drift}]
    return [dict create \
        vgs_pair [dict create \
            mtk [dict create w $finger l [dict get $pair mtk l] nf [dict get $pair mtk nf]] \
            mtn [dict create w $mtn_finger l [dict get $pair mtn l] nf [dict get $pair mtn nf]] \
            groups [dict get $pair groups] dummies [dict get $pair dummies] \
            leak [dict create nf $leak_fingers]] \
        ratio $drawn ratio_exact $ratio \
        laws [dict create limit $limit drift $drift \
            worst [tcl::mathfunc::max {*}$tc_values] worst_drift [tcl::mathfunc::max {*}$drift_values]] \
        capacitors [dict create unit_f $unit trim_f $trim c1 $c1 c2 $c2 c2_trim $c2_trim \
            trim [lmap bit [lrange {1 2 4 8 16 32} 0 [expr {[dict get $caps bits] - 1}]] {set bit}] \
            code $code step_pct [expr {100.0 * $trim / ($c1 * $unit)}] output $volts_typical] \
        bias [dict merge $bias [dict create core $core_amps ohms [expr {$segments * $segment_ohms}] \
            pair [expr {$mirror * $core_amps}]]] \
        beta_bias $cell \
        corners $predictions]
}

# Print a step of the solver
proc lasvo::solve::progress {text} {
    variable quiet
    if {!$quiet} {
        puts "solve: $text"
        flush stdout
    }
}

# Write the solved sizing as a generated Tcl file
proc lasvo::solve::write {path solved} {
    set lines [list "# Solved sizing" "#" \
        "# Generated by `lasvo solve` from design/targets.tcl and the fits in" \
        "# build/fit; do not edit. Currents in A, resistance in ohm, capacitance in F." ""]
    lappend lines "set vgs_pair \{"
    dict for {key value} [dict get $solved vgs_pair] {
        lappend lines "    $key [list $value]"
    }
    lappend lines "\}" "" "set ratio [format %.4g [dict get $solved ratio]]" ""
    lappend lines "# Resistor laws: the tc row's bound in ppm/C, the model card's tc1 and tc2" \
        "# of the bias resistor about 27 C, and the worst predicted box TC of" \
        "# Delta V_GS over the corners at the drawn ratio under each law" "set laws \{"
    dict for {key value} [dict get $solved laws] {
        lappend lines "    $key [number $value]"
    }
    lappend lines "\}" ""
    foreach name {capacitors bias} {
        lappend lines "set $name \{"
        dict for {key value} [dict get $solved $name] {
            lappend lines "    $key [number $value]"
        }
        lappend lines "\}" ""
    }
    lappend lines "# Beta multiplier: unit fingers, M1 and M2 fingers, PMOS fingers of each" \
        "# output, the resistor's segments, the cascodes with the segments of" \
        "# their gate resistors, and the start-up devices" "set beta_bias \{"
    dict for {key value} [dict get $solved beta_bias] {
        lappend lines "    $key [list $value]"
    }
    lappend lines "\}" ""
    lappend lines "# Predictions at each corner: the ratio for zero TC at the target under" \
        "# the flat and the drifting resistor, the box TC of Delta V_GS in ppm/C at" \
        "# the drawn ratio under each, the pair current and I_B at the corner's" \
        "# temperature and supply, Delta V_GS there and its change for a factor e" \
        "# of pair current, MTK's highest inversion coefficient, the recharge" \
        "# margin of C1, the trim code that it needs, m of the bias law there, the" \
        "# turns of each law's curve at its own ratio and how steeply it leaves the" \
        "# turn at 125 C in V/K, the junction leakage of DK and DN at 125 C in A and its shift of" \
        "# Delta V_GS in V at the drawn ratio, the" \
        "# pair current from -40 to 125 C under each law, and at the corner's" \
        "# temperature from 2.0 to 5.0 V the pair current and the least voltage" \
        "# across a cascode" "set corners \{"
    dict for {name prediction} [dict get $solved corners] {
        lappend lines "    $name \{"
        dict for {key value} $prediction {
            if {$key in {pair_law pair_law_drift supply headroom}} {
                lappend lines "        $key \{"
                foreach {celsius amps} $value {
                    lappend lines "            $celsius [format %.6g $amps]"
                }
                lappend lines "        \}"
            } else {
                lappend lines "        $key [number $value]"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    lasvo::files::write_text $path [join $lines \n]\n
}

# Format a number to six figures, and leave anything else
proc lasvo::solve::number {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return [list $value]
}

# Read a solved file in a safe interpreter
proc lasvo::solve::load {path} {
    return [lasvo::files::read_vars $path {vgs_pair ratio laws capacitors bias beta_bias corners} solved]
}

# Solve from the fit files and write the solved file
#
# When a drawn MTK or MTN finger differs from the characterised one, the
# devices are characterised and fitted again at the drawn width, up to
# rounds times. laws is passed to solve.
proc lasvo::solve::run {targets_path corners laws settings char_folder fit_folder output jobs {rounds 6}} {
    set targets [targets $targets_path]
    agree $targets $targets_path $settings
    if {[dict get [lindex $corners 0] name] ne "tt"} {
        error "the first corner must be tt"
    }
    for {set round 1} {1} {incr round} {
        set fits {}
        foreach corner $corners {
            set name [dict get $corner name]
            set path [file join $fit_folder $name.tcl]
            if {![file exists $path]} {
                error "$path is missing; run lasvo fit first"
            }
            dict set fits $name [lasvo::fit::load $path]
        }
        if {![catch {solve $targets $fits $corners $laws} solved options]} {
            break
        }
        lassign [dict get $options -errorcode] group kind device width
        if {$group ne "LASVO" || $kind ne "WIDTH"} {
            return -options $options $solved
        }
        if {$round >= $rounds} {
            error "the finger widths did not settle in $rounds rounds: $solved"
        }
        puts "solve: $solved, round [expr {$round + 1}]"
        dict set settings devices $device w $width
        lasvo::characterise::run $corners $settings $char_folder $jobs
        lasvo::fit::run $corners $settings $char_folder $fit_folder $jobs
    }
    write $output $solved

    # Summary
    set caps [dict get $solved capacitors]
    set bias [dict get $solved bias]
    puts [format "solve: MTK %d fingers of %s/%s um, MTN %d fingers of %s/%s um" \
        [dict get $solved vgs_pair mtk nf] [dict get $solved vgs_pair mtk w] [dict get $solved vgs_pair mtk l] \
        [dict get $solved vgs_pair mtn nf] [dict get $solved vgs_pair mtn w] [dict get $solved vgs_pair mtn l]]
    set fingers [dict get $solved vgs_pair leak nf]
    puts [format "solve: leakage dummy of 2 x %d fingers of MTN's size on DK, %d junction halves" \
        $fingers [dummy_halves [dict get $solved vgs_pair]]]
    puts [format "solve: S_TN/S_TK %.2f drawn (%.2f exact), worst box TC %.1f ppm/C flat, %.1f ppm/C drifting" \
        [dict get $solved ratio] [dict get $solved ratio_exact] \
        [dict get $solved laws worst] [dict get $solved laws worst_drift]]
    puts [format "solve: C1 %d units, C2 %d units and %d trim units, trim step %.3f %% of C1, %.4f V at code %d" \
        [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim] [dict get $caps step_pct] \
        [dict get $caps output] [dict get $caps code]]
    puts [format "solve: K %d, R %.3f MOhm in %d segments, core %.2f nA, mirror %d, pair %.1f nA" \
        [dict get $bias k] [expr {[dict get $bias ohms] / 1e6}] [dict get $bias segments] \
        [expr {[dict get $bias core] * 1e9}] [dict get $bias mirror] [expr {[dict get $bias pair] * 1e9}]]
    puts [format "solve: cascode gate resistors of %d and %d segments, least headroom %.3f V" \
        [dict get $bias cascode n] [dict get $bias cascode p] [tcl::mathfunc::min {*}[concat {*}[lmap \
            {name prediction} [dict get $solved corners] {dict values [dict get $prediction headroom]}]]]]
    dict for {name prediction} [dict get $solved corners] {
        puts [format "solve: %-8s leakage at 125 C %.3f nA on DK, %.3f nA on DN, %+.3f mV of Delta V_GS" \
            $name [expr {1e9 * [dict get $prediction leak_dk]}] [expr {1e9 * [dict get $prediction leak_dn]}] \
            [expr {1e3 * [dict get $prediction leak_shift]}]]
    }
    dict for {name prediction} [dict get $solved corners] {
        puts [format "solve: %-8s zero TC at %.2f (%.2f drifting), box TC %.1f (%.1f) ppm/C, I_pair %.1f nA at %s C, Delta V_GS %.1f mV, code %s" \
            $name [dict get $prediction ratio] [dict get $prediction ratio_drift] \
            [dict get $prediction tc] [dict get $prediction tc_drift] [expr {[dict get $prediction pair] * 1e9}] \
            [dict get $prediction temp] [expr {[dict get $prediction dvgs] * 1e3}] [dict get $prediction code]]
    }
    puts "solve: wrote $output"
    return $solved
}

# Value of a {celsius value ...} table at a temperature, linearly between
# its rows
proc lasvo::solve::table_at {table celsius} {
    set previous {}
    foreach {t value} $table {
        if {$celsius == $t} {
            return $value
        }
        if {$previous ne ""} {
            lassign $previous t1 v1
            if {$celsius > $t1 && $celsius < $t} {
                return [expr {$v1 + ($value - $v1) * ($celsius - $t1) / double($t - $t1)}]
            }
        }
        set previous [list $t $value]
    }
    error "$celsius C lies outside the table from [lindex $table 0] to [lindex $table end-1] C"
}
