# Solver, sized netlist and zero-slope finder

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
package require lasvo::netlist
package require lasvo::zerotc
package require lasvo::corners
package require math::interpolate
source tests/helpers.tcl

set scratch [scratch_folder solve]
set lasvo::solve::quiet 1
set corners [lasvo::corners::read signoff/sc_vref.limits.toml]
set targets [lasvo::solve::targets design/targets.tcl]

# Resistor laws: the tc row's bound, and tc1 and tc2 of the xhigh_po card
# as the kit gives them, written here so that the test runs without the kit
set laws [dict create limit [lasvo::corners::limit signoff/sc_vref.limits.toml tc max] \
    drift {-1.47e-3 2.7e-6}]

# Fits of the run behind design/solved.tcl, committed in tests/cases/solve
set fits {}
foreach corner $corners {
    set name [dict get $corner name]
    dict set fits $name [lasvo::fit::load [file join tests cases solve $name.tcl]]
}

# Solve once for the tests that only read the result
puts "solve.test: solving the committed fits"
flush stdout
set solved [lasvo::solve::solve $targets $fits $corners $laws]

# The model V_GS, written out apart from the fitter
proc model {vth nw ns ispec width amps celsius} {
    set thermal [expr {8.617333262e-5 * ($celsius + 273.15)}]
    set i [expr {$amps / ($width * $ispec)}]
    set f [expr {2.0 * log(exp(sqrt($i)) - 1.0)}]
    set g [expr {log($i / (1.0 + $i))}]
    return [expr {$vth + $thermal * ($ns * $f + ($nw - $ns) * $g)}]
}

# V_GS of a fit, written out apart from the fitter
#
# Each fitted temperature gives the model at its own parameters plus its
# residual row, taken linearly in ln density and held at the row's ends.
# tcllib's natural cubic spline then runs through the temperatures. The
# solver's spline takes one cubic over each pair of end intervals instead,
# which moves the slope near 42.5 C by far less than the cases allow.
proc row_value {row density} {
    if {$density <= [lindex $row 0]} {
        return [lindex $row 1]
    }
    foreach {d1 v1} [lrange $row 0 end-2] {d2 v2} [lrange $row 2 end] {
        if {$density <= $d2} {
            return [expr {$v1 + ($v2 - $v1) * log($density / $d1) / log($d2 / $d1)}]
        }
    }
    return [lindex $row end]
}
proc hand_vgs {fitted amps width celsius} {
    set nodes {}
    set values {}
    foreach node [lsort -real [dict keys [dict get $fitted table]]] {
        set parameters [dict get $fitted table $node]
        lappend nodes $node
        lappend values [expr {[model [dict get $parameters vth] [dict get $parameters nw] \
            [dict get $parameters ns] [dict get $parameters ispec] $width $amps $node] \
            + [row_value [dict get $fitted residuals $node] [expr {$amps / $width}]]}]
    }
    set spline [::math::interpolate::prepare-cubic-splines $nodes $values]
    return [::math::interpolate::interp-cubic-splines $spline $celsius]
}

# Hand calculation of the zero-TC ratio at tt
#
# The solver takes the slope of Delta V_GS between 42 and 43 C, about the
# target of 42.5 C, with the pair current of each temperature. MTK is
# 24.16 um wide (4 x 6.04 um), and MTN 1.208 um per unit of the ratio
# (S_TK = 24.16/20, L_N = 1 um). The flat law's optimum is the ratio where
# Delta V_GS is equal at 42 and 43 C, found by bisection. The solved tt
# ratio is this optimum, while the drawn ratio is the minimax one of
# solve-3.11. The solved pair has no leakage dummy, so none enters here.
set tt_fits [dict get $fits tt]
set bias_sizes [dict get $solved bias]
set amps42 [lasvo::solve::pair_current $tt_fits $bias_sizes 42]
set amps43 [lasvo::solve::pair_current $tt_fits $bias_sizes 43]
proc slope {ratio} {
    global tt_fits amps42 amps43
    set width [expr {1.208 * $ratio}]
    set k42 [hand_vgs [dict get $tt_fits mtk] $amps42 24.16 42]
    set k43 [hand_vgs [dict get $tt_fits mtk] $amps43 24.16 43]
    set n42 [hand_vgs [dict get $tt_fits mtn] $amps42 $width 42]
    set n43 [hand_vgs [dict get $tt_fits mtn] $amps43 $width 43]
    return [expr {($k43 - $n43) - ($k42 - $n42)}]
}
test solve-1.1 {the zero-TC ratio at tt against the hand calculation} -body {
    set low 100.0
    set high 600.0
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[slope $middle] < 0} {set low $middle} else {set high $middle}
    }
    set ratio [dict get $solved corners tt ratio]
    puts "solve.test: zero-TC ratio at tt [format %.2f $low] by hand, [format %.2f $ratio] solved"
    expr {abs($ratio / $low - 1.0) < 0.01}
} -result 1

# Hand calculation of C1/C2 at tt and 27 C
#
# Delta V_GS at the pair current of 27 C comes from the spline above, with
# MTN drawn as 48 fingers of the solved width. With C_u = 34.445 fF
# (2 fF/um2 x 4.15 um x 4.15 um) and C_t = 9.245 fF (2.15 um x 2.15 um),
# C1 of 26 to 31 units keeps the trim step within 0.85 to 1.05 % of C1.
# For each C1, C2 takes 0 to 3 trim units and the nearest whole count of
# units, and the output at code 8 is
#   V = (C1 + 8 C_t) / C2 x Delta V_GS
# and the pick nearest 1.0 V is taken.
test solve-1.2 {C1/C2 and the output at code 8 against the hand calculation} -body {
    set amps [lasvo::solve::pair_current $tt_fits $bias_sizes 27]
    set mtn_width [expr {48 * [dict get $solved vgs_pair mtn w]}]
    set delta [expr {[hand_vgs [dict get $tt_fits mtk] $amps 24.16 27] \
        - [hand_vgs [dict get $tt_fits mtn] $amps $mtn_width 27]}]
    set best {}
    for {set c1 26} {$c1 <= 31} {incr c1} {
        for {set extra 0} {$extra <= 3} {incr extra} {
            set ideal [expr {($c1 * 34.445 + 8 * 9.245) * $delta}]
            set c2 [expr {round(($ideal - $extra * 9.245) / 34.445)}]
            set volts [expr {($c1 * 34.445 + 8 * 9.245) / ($c2 * 34.445 + $extra * 9.245) * $delta}]
            if {$best eq "" || abs($volts - 1.0) < abs([lindex $best end] - 1.0)} {
                set best [list $c1 $c2 $extra $volts]
            }
        }
    }
    set caps [dict get $solved capacitors]
    puts "solve.test: Delta V_GS at tt and 27 C [format %.5f $delta] V by hand"
    list [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim] \
        [format %.4f [lindex $best end]] \
        [expr {[lrange $best 0 2] eq [list [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim]]
            && abs([dict get $caps output] - [lindex $best end]) < 0.001}]
} -result {26 12 1 1.0017 1}
test solve-1.3 {the trim step lies in 0.85 to 1.05 % of C1} -body {
    # One trim unit against 26 units: 9.245 fF / 895.57 fF
    set step [expr {100 * 9.245 / (26 * 34.445)}]
    list [format %.3f $step] [expr {$step >= 0.85 && $step <= 1.05}] \
        [expr {abs([dict get $solved capacitors step_pct] - $step) < 1e-4}]
} -result {1.032 1 1}

# Hand calculation of I_B at tt and 27 C
#
# In weak inversion M2's source sits at V_R = I R, and with its body on VSS
# that raises its V_GS by b V_R, so I = m U_T ln K / R with m = n_w / (1 + b).
# M2 is 20 fingers of 2 um, which puts the solver's core current of 24.650 nA
# at 0.616 nA/um. From the fits at 27 C, the cubic through 5, 20, 35 and
# 50 C, with the source on the body: V_TH 0.77166372, n_w 2.1287740, n_s
# 1.0640337, I_spec 15.207649 nA/um, which gives V_GS 0.599684 V; with the
# source 0.1 V above: V_TH 0.81437946, n_w 2.0952479, n_s 1.0427193, I_spec
# 14.897989 nA/um, which gives 0.646230 V. The residual tables shift these
# by less than 0.2 mV and m by less than 0.05 %, and are left out. So
# b = 0.465 and m = 1.453. With U_T = 25.865 mV, K = 4 and three segments of
# 737381 ohm, I = 1.453 x 25.865 mV x 1.3863 / 2.2121 MOhm = 23.55 nA. The
# solver adds moderate inversion, while the cascodes hold the drains and add
# no term, and lies within 15 % of this.
test solve-1.5 {I_B at tt against the hand calculation of m k T ln K / (q R)} -body {
    set plain [model 0.77166372 2.1287740 1.0640337 1.5207649e-8 40.0 24.650e-9 27]
    set raised [model 0.81437946 2.0952479 1.0427193 1.4897989e-8 40.0 24.650e-9 27]
    set b [expr {($raised - $plain) / 0.1}]
    set m [expr {2.1287740 / (1.0 + $b)}]
    set hand [expr {$m * 8.617333262e-5 * 300.15 * log(4) / (3 * 737381)}]
    set core [lasvo::solve::core_current [dict get $fits tt] [dict get $solved bias] 27]
    list [format %.2f [expr {$hand * 1e9}]] [expr {abs($core / $hand - 1.0) < 0.15}]
} -result {23.55 1}

# The committed solved file is what the solver writes from the committed fits
test solve-1.4 {design/solved.tcl follows from tests/cases/solve} -body {
    set path [file join $scratch solved.tcl]
    lasvo::solve::write $path $solved
    set channel [open $path]
    set written [read $channel]
    close $channel
    set channel [open design/solved.tcl]
    set committed [read $channel]
    close $channel
    expr {$written eq $committed}
} -result 1

# Refusals, just past each limit
test solve-2.1 {a code half a step below 0 is refused} -body {
    lasvo::solve::reach -0.51 15 1.0 sf_cold
} -returnCodes error -result {the trim cannot reach 1.000 V at sf_cold: it needs code -0.51, outside 0 to 15}
test solve-2.2 {a code just inside half a step below 0 passes} -body {
    lasvo::solve::reach -0.49 15 1.0 sf_cold
} -result {}
test solve-2.3 {a code half a step above 15 is refused} -body {
    lasvo::solve::reach 15.51 15 1.0 sf_cold
} -returnCodes error -result {the trim cannot reach 1.000 V at sf_cold: it needs code 15.51, outside 0 to 15}
test solve-2.4 {a code just inside half a step above 15 passes} -body {
    lasvo::solve::reach 15.49 15 1.0 sf_cold
} -result {}
test solve-2.5 {a charge 0.1 % above the allowance is refused} -body {
    lasvo::solve::recharge 1.001e-12 1e-12 5 ss_cold
} -returnCodes error -result {C1 cannot recharge at ss_cold: (C1 + C_p) Delta V_GS = 1.001 pC exceeds I_pair T_phase / 5 = 1 pC}
test solve-2.6 {a charge 0.1 % below the allowance passes} -body {
    lasvo::solve::recharge 0.999e-12 1e-12 5 ss_cold
} -result {}

# Refusals of whole sizings
set margin [dict get $solved corners ss_cold recharge]
test solve-3.1 {a recharge factor 1 % past the margin at ss_cold is refused} -body {
    puts "solve.test: solving with a recharge factor 1 % past the margin"
    set tight $targets
    dict set tight capacitors recharge [expr {5 * $margin * 1.01}]
    lasvo::solve::solve $tight $fits $corners $laws
} -returnCodes error -match glob -result {C1 cannot recharge at ss_cold: *}
test solve-3.2 {a recharge factor 1 % short of the margin passes} -body {
    puts "solve.test: solving with a recharge factor 1 % short of the margin"
    set loose $targets
    dict set loose capacitors recharge [expr {5 * $margin * 0.99}]
    dict exists [lasvo::solve::solve $loose $fits $corners $laws] vgs_pair
} -result 1
test solve-3.3 {a three-bit trim cannot hold code 8} -body {
    puts "solve.test: solving with a three-bit trim"
    set short $targets
    dict set short capacitors bits 3
    lasvo::solve::solve $short $fits $corners $laws
} -returnCodes error -result {the trim cannot reach 1.000 V at tt: it needs code 7.82, outside 0 to 7}
test solve-3.4 {MTN with one finger more than the generator draws is refused} -body {
    set many $targets
    dict set many pair mtn nf 65
    lasvo::solve::solve $many $fits $corners $laws
} -returnCodes error -result {MTN has 65 fingers, outside the drawn range of 2 to 64}
test solve-3.4.0 {a tc bound that is not a number is refused} -body {
    lasvo::solve::solve $targets $fits $corners [dict replace $laws limit abc]
} -returnCodes error -result {the tc bound 'abc' is not a positive number}
test solve-3.4.0.1 {a drifting law of one coefficient is refused} -body {
    lasvo::solve::solve $targets $fits $corners [dict replace $laws drift -1.47e-3]
} -returnCodes error -result {the drifting law '-1.47e-3' is not two coefficients tc1 and tc2}
test solve-3.4.1 {an MTN finger one grid step below the drawn range is refused} -body {
    lasvo::solve::drawable mtn 0.415
} -returnCodes error -result {MTN fingers of 0.415 um are outside the drawn range of 0.42 to 20.0 um}
test solve-3.4.2 {an MTN finger at the bottom of the drawn range passes} -body {
    lasvo::solve::drawable mtn 0.42
} -result {}
test solve-3.4.3 {an MTN finger at the top of the drawn range passes} -body {
    lasvo::solve::drawable mtn 20.0
} -result {}
test solve-3.4.4 {an MTN finger one grid step above the drawn range is refused} -body {
    lasvo::solve::drawable mtn 20.005
} -returnCodes error -result {MTN fingers of 20.005 um are outside the drawn range of 0.42 to 20.0 um}
test solve-3.5 {a current density just above the fitted range is refused} -body {
    lasvo::solve::fitted_range mtk 500.1 0.3 500 "ff_hot and 125 C"
} -returnCodes error -result {mtk carries 500.1 nA/um at ff_hot and 125 C, outside its fit from 0.3 to 500 nA/um}
test solve-3.5.1 {a current density just below the fitted range is refused} -body {
    lasvo::solve::fitted_range mtn 0.299 0.3 500 "ss_cold and -40 C"
} -returnCodes error -result {mtn carries 0.299 nA/um at ss_cold and -40 C, outside its fit from 0.3 to 500 nA/um}
test solve-3.5.2 {a current density inside the fitted range passes} -body {
    lasvo::solve::fitted_range mtn 499.9 0.3 500 "tt and 27 C"
} -result {}

# MTN comes to 6.065 um on the grid, and the fit at 6.075 um lies within
# 0.5 % of that and is drawn as is. 6.096 um, 0.51 % wide of 6.065 um,
# lies just past the tolerance.
test solve-3.6 {MTN characterised at another width is refused} -body {
    puts "solve.test: solving with MTN characterised at 6.096 um"
    set other $fits
    dict set other tt mtn w 6.096
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtn 6.065} {MTN fingers of 6.065 um were characterised at 6.096 um; characterise them at the drawn width}}
test solve-3.7 {garbled targets} -body {
    set path [file join $scratch targets.tcl]
    set channel [open $path w]
    puts $channel "set pair \{"
    close $channel
    lasvo::solve::targets $path
} -returnCodes error -match glob -result {targets file *targets.tcl is garbled: *}
# Limit of the predicted box TC, 1 % either side of the flat law's worst
set worst [dict get $solved laws worst]
test solve-3.8 {a flat-law worst box TC 1 % below the limit passes} -body {
    puts "solve.test: solving with the tc limit 1 % above the worst box TC"
    set wide $laws
    dict set wide limit [expr {1.01 * $worst}]
    dict get [lasvo::solve::solve $targets $fits $corners $wide] vgs_pair mtn w
} -result 6.075
test solve-3.8.1 {a flat-law worst box TC 1 % above the limit is refused} -body {
    puts "solve.test: solving with the tc limit 1 % below the worst box TC"
    set narrow $laws
    dict set narrow limit [expr {0.99 * $worst}]
    lasvo::solve::solve $targets $fits $corners $narrow
} -returnCodes error -match glob -result {the best single ratio, 241.39, leaves a predicted box TC of 46.9 ppm/C under the flat resistor, beyond the tc row's 46.44* ppm/C}

# MTK needs 6.0332 um at sf_cold and 125 C under the drifting law, 6.035 um
# on the grid, and takes a characterised width from 6.035 to 6.065 um, so
# 6.030 um lies one step below and 6.070 um one step above.
test solve-3.9 {MTK characterised one grid step narrower is refused} -body {
    puts "solve.test: solving with MTK characterised at 6.030 um"
    set other $fits
    dict set other tt mtk w 6.030
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtk 6.035} {MTK fingers of 6.035 um were characterised at 6.030 um; characterise them at the drawn width}}
test solve-3.9.1 {MTK characterised just past 0.5 % wider is refused} -body {
    puts "solve.test: solving with MTK characterised at 6.07 um"
    set other $fits
    dict set other tt mtk w 6.07
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtk 6.035} {MTK fingers of 6.035 um were characterised at 6.070 um; characterise them at the drawn width}}

# The ten predicted box TCs, recomputed from the written pair current tables
set written_path [file join $scratch predicted.tcl]
lasvo::solve::write $written_path $solved
set written [lasvo::solve::load $written_path]
test solve-3.10 {each written tc and tc_drift is the box TC of its written pair current table} -body {
    set pair [dict get $written vgs_pair]
    set widths [list [expr {[dict get $pair mtk w] * [dict get $pair mtk nf]}] \
        [expr {[dict get $pair mtn w] * [dict get $pair mtn nf]}]]
    set result {}
    dict for {name prediction} [dict get $written corners] {
        foreach {key table} {tc pair_law tc_drift pair_law_drift} {
            set tc [lasvo::solve::box_tc [dict get $fits $name] $widths [dict get $prediction $table]]
            lappend result $name $key [expr {abs($tc / [dict get $prediction $key] - 1.0) < 1e-3}]
        }
    }
    set result
} -result {tt tc 1 tt tc_drift 1 ss_cold tc 1 ss_cold tc_drift 1 ff_hot tc 1 ff_hot tc_drift 1 sf_cold tc 1 sf_cold tc_drift 1 fs_hot tc 1 fs_hot tc_drift 1}
test solve-3.10.1 {the written worst of each law is the largest of its five box TCs} -body {
    # Flat law: 31.8, 42.3, 18.0, 22.5 and 38.1 ppm/C, largest at ss_cold.
    # Drifting law: 27.2, 17.3, 42.1, 38.7 and 20.4 ppm/C, largest at ff_hot.
    set result {}
    foreach {key worst} {tc worst tc_drift worst_drift} {
        set values [lmap {name prediction} [dict get $written corners] {dict get $prediction $key}]
        set largest [tcl::mathfunc::max {*}$values]
        set smallest [tcl::mathfunc::min {*}$values]
        set stated [dict get $written laws $worst]
        lappend result $worst [expr {$stated == $largest}] [expr {$stated != $smallest}]
    }
    set result
} -result {worst 1 1 worst_drift 1 1}
test solve-3.10.2 {the worst box TC of the cases is the largest in either order} -body {
    set cases [lmap {name prediction} [dict get $solved corners] {
        list [dict get $fits $name] [dict get $prediction pair_law]
    }]
    set pair [dict get $solved vgs_pair]
    set ratio [dict get $solved ratio]
    set forward [lasvo::solve::worst_tc $cases $pair $ratio]
    set backward [lasvo::solve::worst_tc [lreverse $cases] $pair $ratio]
    set stated [dict get $solved laws worst]
    list [expr {abs($forward / $stated - 1.0) < 1e-9}] [expr {abs($backward / $stated - 1.0) < 1e-9}]
} -result {1 1}
test solve-3.11 {the drawn ratio lies between the least and greatest of the ten optima} -body {
    set optima {}
    dict for {name prediction} [dict get $solved corners] {
        lappend optima [dict get $prediction ratio] [dict get $prediction ratio_drift]
    }
    set least [tcl::mathfunc::min {*}$optima]
    set greatest [tcl::mathfunc::max {*}$optima]
    set drawn [dict get $solved ratio]
    list [format %.2f $least] [format %.2f $drawn] [format %.2f $greatest] \
        [expr {$least < $drawn && $drawn < $greatest}]
} -result {204.72 241.39 292.79 1}
test solve-3.12 {laws without a limit are refused} -body {
    lasvo::solve::solve $targets $fits $corners [dict remove $laws limit]
} -returnCodes error -result {key "limit" not known in dictionary}

# Turns of a curve and the leakage dummy
proc ramp {slopes} {
    set volts 0.0
    set points [list 0 $volts]
    set celsius 0
    foreach slope $slopes {
        incr celsius 5
        set volts [expr {$volts + 5 * $slope * 1e-6}]
        lappend points $celsius $volts
    }
    return $points
}
test solve-6.1 {a maximum is one turn} -body {
    lasvo::solve::turns [ramp {3 2 1 -1 -2 -3}]
} -result 1
test solve-6.2 {a wiggle within 0.2 uV/K of zero keeps the sign before it} -body {
    lasvo::solve::turns [ramp {3 1 0.1 -0.1 0.1 -0.1 -1 -3}]
} -result 1
test solve-6.3 {a slope just past 0.2 uV/K each way counts} -body {
    lasvo::solve::turns [ramp {3 0.21 -0.21 0.21 -3}]
} -result 3
test solve-6.4 {a maximum and a minimum are two turns, in either order} -body {
    list [lasvo::solve::turns [ramp {2 -1 -2 1 3}]] [lasvo::solve::turns [ramp {-2 1 2 -1 -3}]]
} -result {2 2}
test solve-6.5 {a curve that never turns} -body {
    lasvo::solve::turns [ramp {3 2 1 0.5}]
} -result 0
test solve-6.6 {the dummy's halves: two groups of nf fingers with nf + 1 columns} -body {
    lmap fingers {0 1 9} {lasvo::solve::dummy_halves [dict create leak [dict create nf $fingers]]}
} -result {0 8 40}
test solve-6.7 {no leak key is no dummy} -body {
    lasvo::solve::dummy_halves {mtk {w 1 l 1 nf 1}}
} -result 0
test solve-6.8 {the solved pair needs no dummy and leaves each turn by at least 3 uV/K} -body {
    set least {}
    dict for {name prediction} [dict get $solved corners] {
        foreach key {hot_slope hot_slope_drift} turns {turns turns_drift} {
            lappend least [dict get $prediction $turns]
            set least [lreplace $least end end [expr {[lindex $least end] == 1 && [dict get $prediction $key] >= 3e-6}]]
        }
    }
    list [dict get $solved vgs_pair leak nf] [lsort -unique $least]
} -result {0 1}

# A margin just past the least that the solved pair leaves its turn by
set margins {}
dict for {name prediction} [dict get $solved corners] {
    lappend margins [dict get $prediction hot_slope] [dict get $prediction hot_slope_drift]
}
set least_margin [tcl::mathfunc::min {*}$margins]
proc count_with {margin most} {
    set saved $lasvo::solve::leak_most
    set lasvo::solve::leak_most $most
    set names [lmap corner $::corners {dict get $corner name}]
    set tables {}
    set bias [dict get $::solved bias]
    set drifting [dict merge $bias [dict create drift {-1.47e-3 2.7e-6}]]
    dict for {name prediction} [dict get $::solved corners] {
        dict set tables $name flat [dict get $prediction pair_law]
        dict set tables $name drift [dict get $prediction pair_law_drift]
    }
    try {
        return [lindex [lasvo::solve::leak_count $::fits $names [dict get $::solved vgs_pair] \
            [dict create flat $bias drift $drifting] $tables 42.5 $margin $most] 0]
    } finally {
        set lasvo::solve::leak_most $saved
    }
}
test solve-6.9 {a margin just below the least slope takes no dummy} -body {
    count_with [expr {0.999 * $least_margin}] 0
} -result 0
test solve-6.10 {a margin just past it finds no count within the most fingers} -body {
    count_with [expr {1.001 * $least_margin}] 0
} -returnCodes error -match glob -result {no leakage dummy of up to 0 fingers a group leaves one turn under both laws at every corner, * uV/K clear of it at 125 C (last: 0 halves: *)}

# Sized netlist
set values [lasvo::netlist::values [lasvo::sizes::load design/solved.tcl vgs_pair]]
test solve-4.1 {a repeated line counts from 1} -body {
    lasvo::netlist::fill "@repeat mtk.nf X@i@ D G S B m W=@mtk.w@" $values test
} -result "X1 D G S B m W=6.04\nX2 D G S B m W=6.04\nX3 D G S B m W=6.04\nX4 D G S B m W=6.04"
test solve-4.2 {an unknown size} -body {
    lasvo::netlist::fill "X1 D G S B m W=@mtk.width@" $values test
} -returnCodes error -result {test:1: unknown value @mtk.width@}
test solve-4.3 {an unknown count} -body {
    lasvo::netlist::fill "@repeat fingers X@i@ D G S B m" $values test
} -returnCodes error -result {test:1: unknown count 'fingers'}
test solve-4.4 {netlist/vgs_pair.spice follows from the template and design/solved.tcl} -body {
    set channel [open cells/vgs_pair.spice.in]
    set template [read $channel]
    close $channel
    set channel [open netlist/vgs_pair.spice]
    set committed [read $channel]
    close $channel
    set lines [split [lasvo::netlist::fill $template $values cells/vgs_pair.spice.in] "\n"]
    set mark [lindex [split $committed "\n"] 1]
    set expected [join [concat [lrange $lines 0 0] [list $mark] [lrange $lines 1 end]] "\n"]
    string equal "$expected\n" $committed
} -result 1

# Leakage dummies in the sized netlist
proc pair_netlist {leak} {
    set sizes {mtk {w 2.0 l 20.0 nf 2} mtn {w 3.0 l 4.0 nf 20} groups 2 dummies 1}
    if {$leak ne ""} {
        dict set sizes leak $leak
    }
    set values [lasvo::netlist::values [lasvo::sizes::check $sizes test]]
    set template [lasvo::files::read_text cells/vgs_pair.spice.in template]
    return [lasvo::netlist::fill $template $values cells/vgs_pair.spice.in]
}
test solve-4.5 {three leakage fingers a group write six devices on DK} -body {
    set lines [split [pair_netlist {nf 3}] \n]
    set devices [lsearch -all -inline -regexp $lines {^XL}]
    list [llength $devices] [lsort -unique [lmap line $devices {lrange $line 1 5}]] \
        [expr {"* Leakage dummies" in $lines}]
} -result {6 {{DK VSS DK VSS sky130_fd_pr__nfet_01v8}} 1}
test solve-4.6 {no leak key writes no leakage dummies} -body {
    set text [pair_netlist ""]
    list [regexp -line {^XL} $text] [string match {*Leakage*} $text]
} -result {0 0}
test solve-4.7 {no leakage fingers write the netlist without the key} -body {
    string equal [pair_netlist {nf 0}] [pair_netlist ""]
} -result 1
test solve-4.8 {a leakage finger has MTN's width and length} -body {
    lsearch -inline -regexp [split [pair_netlist {nf 1}] \n] {^XL2 }
} -result {XL2 DK VSS DK VSS sky130_fd_pr__nfet_01v8 W=3.0 L=4.0}
test solve-4.9 {a block without its end} -body {
    lasvo::netlist::fill "@if leak.nf\nX1 D G S B m" {leak.nf 1} test
} -returnCodes error -result {test:1: @if without @end}

# Zero-slope finder
proc curve {vertex} {
    set sweep {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend sweep $t [expr {0.44 - 2e-7 * ($t - $vertex) ** 2}]
    }
    return $sweep
}
test solve-5.1 {a parabola with its vertex at 42.5 C, by hand} -body {
    lasvo::zerotc::find [curve 42.5]
} -result 42.5
test solve-5.2 {a parabola whose vertex lies beyond the sweep, at 150 C} -body {
    format %.3f [lasvo::zerotc::find [curve 150]]
} -result 150.000
test solve-5.3 {a curve with no zero slope within -100 to 200 C} -body {
    lasvo::zerotc::find [curve 300]
} -result 999
test solve-5.4 {a straight line has no zero slope} -body {
    lasvo::zerotc::find {-40 0.43 0 0.44 40 0.45 80 0.46 125 0.47}
} -result 999
test solve-5.5 {a short sweep} -body {
    lasvo::zerotc::find {-40 0.43 0 0.44 40 0.45 80 0.46}
} -returnCodes error -result {the sweep holds 4 points, and the finder needs 5}
test solve-5.6 {a garbled sweep} -body {
    lasvo::zerotc::find {-40 0.43 0 0.44 40 nan? 80 0.46 125 0.47}
} -returnCodes error -result {the sweep holds '40 nan?', which is not a pair of numbers}
test solve-5.7 {temperatures that do not rise} -body {
    lasvo::zerotc::find {-40 0.43 0 0.44 0 0.45 80 0.46 125 0.47}
} -returnCodes error -result {the sweep's temperatures do not rise at 0 C}
test solve-5.8 {a zigzag of three slope sign changes bends less than its ripple} -body {
    lasvo::zerotc::find {-40 0.43 0 0.44 40 0.43 80 0.44 125 0.43}
} -result 999
test solve-5.9 {placing a ratio between two, in ln ratio} -body {
    # ln(30/25) / ln(36/25) = 0.5, so halfway between 10 and 50 C
    format %.3f [lasvo::zerotc::place {25 10.0 36 50.0} 30]
} -result 30.000
test solve-5.10 {placing a ratio beside a curve with no zero slope} -body {
    lasvo::zerotc::place {25 10.0 36 999} 30
} -result 999
test solve-5.11 {placing a ratio outside the sweep} -body {
    lasvo::zerotc::place {25 10.0 36 50.0} 40
} -returnCodes error -result {the ratio 40 lies outside the swept ratios}

file delete -force $scratch
cleanupTests
