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

# The fit's residual, written out apart from the fitter
#
# rows holds four temperatures, each with the two points of its residual
# row around the density {density volts density volts}. Each row is taken
# linearly in ln density, and the four values by the cubic through their
# temperatures.
proc residual {rows amps width celsius} {
    set density [expr {$amps / $width}]
    set points {}
    foreach {node row} $rows {
        lassign $row low low_volts high high_volts
        lappend points $node [expr {$low_volts \
            + ($high_volts - $low_volts) * log($density / $low) / log($high / $low)}]
    }
    return [::math::interpolate::interp-lagrange $points $celsius]
}

# Hand calculation of the zero-TC ratio at tt
#
# The solver takes the slope of Delta V_GS between 42 and 43 C, about the
# target of 42.5 C. The fitted parameters there, the cubic through the rows
# at 20, 35, 50 and 65 C of the table in tests/cases/solve/tt.tcl:
#   MTK  42 C: V_TH 0.74594060, n_w 2.0143516, n_s 1.0865971, I_spec 6.8961964 nA/um
#        43 C: V_TH 0.74449015, n_w 2.0133282, n_s 1.0864950, I_spec 6.9009668 nA/um
#   MTN  42 C: V_TH 0.53812032, n_w 1.4615441, n_s 1.0332101, I_spec 104.61333 nA/um
#        43 C: V_TH 0.53744766, n_w 1.4614816, n_s 1.0320724, I_spec 104.62739 nA/um
# and the solver's pair current, 113.72095 nA at 42 C and 114.00033 nA at
# 43 C. MTK is 29.3 um wide (4 x 7.325 um), and MTN 5.86 um per unit of the
# ratio (S_TK = 29.3/20, L_N = 4 um).
#
# V_GS also carries the residual table of each fit, which moves the ratio
# by about 4 %, so it is taken in here. MTK runs at 3.88 nA/um and MTN near
# 0.152 nA/um, and the rows of tt.tcl around those densities are, in mV:
#            MTK at 3.7768 and 4.7547 nA/um    MTN at 0.12559 and 0.15811 nA/um
#   20 C         -0.02705  -0.1854                 1.084   0.8967
#   35 C         -0.07841  -0.2196                 1.109   0.9183
#   50 C         -0.1351   -0.2517                 1.149   0.951
#   65 C         -0.2124   -0.2957                 1.206   0.9989
# This gives MTK -0.1188 mV at 42 C and -0.1237 mV at 43 C, a drift of
# -4.9 uV/K, and MTN 0.966 mV at both. The MTN rows hold for ratios of 123
# to 154, and outside them the bisection only needs the sign of the slope.
#
# The flat law's optimum is the ratio where Delta V_GS is equal at 42 and
# 43 C, found by bisection. The solved tt ratio is this optimum, while the
# drawn ratio is the minimax one of solve-3.11.
set mtk_rows_hot {
    20 {3.7768e-09 -2.705e-05 4.7547e-09 -0.0001854}
    35 {3.7768e-09 -7.841e-05 4.7547e-09 -0.0002196}
    50 {3.7768e-09 -0.0001351 4.7547e-09 -0.0002517}
    65 {3.7768e-09 -0.0002124 4.7547e-09 -0.0002957}
}
set mtn_rows_hot {
    20 {1.2559e-10 0.001084 1.5811e-10 0.0008967}
    35 {1.2559e-10 0.001109 1.5811e-10 0.0009183}
    50 {1.2559e-10 0.001149 1.5811e-10 0.000951}
    65 {1.2559e-10 0.001206 1.5811e-10 0.0009989}
}
proc side {fitted rows width amps celsius} {
    return [expr {[model {*}$fitted $width $amps $celsius] + [residual $rows $amps $width $celsius]}]
}
proc slope {ratio} {
    global mtk_rows_hot mtn_rows_hot
    set width [expr {5.86 * $ratio}]
    set k42 [side {0.74594060 2.0143516 1.0865971 6.8961964e-9} $mtk_rows_hot 29.3 113.72095e-9 42]
    set k43 [side {0.74449015 2.0133282 1.0864950 6.9009668e-9} $mtk_rows_hot 29.3 114.00033e-9 43]
    set n42 [side {0.53812032 1.4615441 1.0332101 1.0461333e-7} $mtn_rows_hot $width 113.72095e-9 42]
    set n43 [side {0.53744766 1.4614816 1.0320724 1.0462739e-7} $mtn_rows_hot $width 114.00033e-9 43]
    return [expr {($k43 - $n43) - ($k42 - $n42)}]
}
test solve-1.1 {the zero-TC ratio at tt against the hand calculation} -body {
    set low 50.0
    set high 300.0
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[slope $middle] < 0} {set low $middle} else {set high $middle}
    }
    set ratio [dict get $solved corners tt ratio]
    list [format %.1f $low] [expr {abs($ratio / $low - 1.0) < 0.01}]
} -result {127.6 1}

# Hand calculation of C1/C2 at tt and 27 C
#
# At 27 C, the cubic through 5, 20, 35 and 50 C: MTK V_TH 0.76766440, n_w
# 2.0271332, n_s 1.0888587, I_spec 6.8301220 nA/um; MTN V_TH 0.54851781,
# n_w 1.4628141, n_s 1.0533444, I_spec 105.11350 nA/um; pair current
# 109.41961 nA. MTN is drawn as 48 fingers of 13.68 um, 656.64 um, so MTK
# runs at 3.7345 nA/um and MTN at 0.16664 nA/um. Their residual rows there
# are, in mV:
#            MTK at 3.0 and 3.7768 nA/um    MTN at 0.15811 and 0.19905 nA/um
#    5 C         0.1883   0.01566               0.8947   0.7186
#   20 C         0.1374  -0.02705               0.8967   0.722
#   35 C         0.07016 -0.07841               0.9183   0.7389
#   50 C        -0.01093 -0.1351                0.951    0.765
# which gives MTK -0.042 mV and MTN 0.865 mV, and Delta V_GS 0.44096 V.
#
# With C_u = 34.445 fF (2 fF/um2 x 4.15 um x 4.15 um) and C_t = 9.245 fF
# (2.15 um x 2.15 um), C1 of 26 to 31 units keeps the trim step within 0.85
# to 1.05 % of C1. For each C1, C2 takes 0 to 3 trim units and the nearest
# whole count of units, and the output at code 8 is
#   V = (C1 + 8 C_t) / C2 x Delta V_GS
# The pick nearest 1.0 V is 28 units for C1, and 13 units with one trim unit
# for C2: V = (28 C_u + 8 C_t) / (13 C_u + C_t) x Delta V_GS
# = 2.2721 x 0.44096 V = 1.0019 V.
set mtk_rows_room {
    5 {3e-09 0.0001883 3.7768e-09 1.566e-05}
    20 {3e-09 0.0001374 3.7768e-09 -2.705e-05}
    35 {3e-09 7.016e-05 3.7768e-09 -7.841e-05}
    50 {3e-09 -1.093e-05 3.7768e-09 -0.0001351}
}
set mtn_rows_room {
    5 {1.5811e-10 0.0008947 1.9905e-10 0.0007186}
    20 {1.5811e-10 0.0008967 1.9905e-10 0.000722}
    35 {1.5811e-10 0.0009183 1.9905e-10 0.0007389}
    50 {1.5811e-10 0.000951 1.9905e-10 0.000765}
}
test solve-1.2 {C1/C2 and the output at code 8 against the hand calculation} -body {
    set amps 109.41961e-9
    set delta [expr {[side {0.76766440 2.0271332 1.0888587 6.8301220e-9} $mtk_rows_room 29.3 $amps 27] \
        - [side {0.54851781 1.4628141 1.0533444 1.0511350e-7} $mtn_rows_room 656.64 $amps 27]}]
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
    list [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim] \
        [format %.4f [lindex $best end]] \
        [expr {[lrange $best 0 2] eq [list [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim]]
            && abs([dict get $caps output] - [lindex $best end]) < 0.001}]
} -result {28 13 1 1.0019 1}
test solve-1.3 {the trim step lies in 0.85 to 1.05 % of C1} -body {
    # One trim unit against 28 units: 9.245 fF / 964.46 fF
    set step [expr {100 * 9.245 / (28 * 34.445)}]
    list [format %.3f $step] [expr {$step >= 0.85 && $step <= 1.05}] \
        [expr {abs([dict get $solved capacitors step_pct] - $step) < 1e-4}]
} -result {0.959 1 1}

# Hand calculation of I_B at tt and 27 C
#
# In weak inversion M2's source sits at V_R = I R, and with its body on VSS
# that raises its V_GS by b V_R, so I = m U_T ln K / R with m = n_w / (1 + b).
# M2 is 20 fingers of 2 um, which puts the solver's core current of 26.084 nA
# at 0.652 nA/um. From the fits at 27 C, the cubic through 5, 20, 35 and
# 50 C, with the source on the body: V_TH 0.77166372, n_w 2.1287740, n_s
# 1.0640337, I_spec 15.207649 nA/um, which gives V_GS 0.602891 V; with the
# source 0.1 V above: V_TH 0.81437946, n_w 2.0952479, n_s 1.0427193, I_spec
# 14.897989 nA/um, which gives 0.649386 V. The residual tables shift these
# by 0.1 mV at most and m by 0.05 %, and are left out. So b = 0.465 and
# m = 1.453. With U_T = 25.865 mV, K = 4 and three segments of 737381 ohm,
# I = 1.453 x 25.865 mV x 1.3863 / 2.2121 MOhm = 23.55 nA. The solver adds
# moderate inversion and the drain voltages, and lies within 15 % of this.
test solve-1.5 {I_B at tt against the hand calculation of m k T ln K / (q R)} -body {
    set plain [model 0.77166372 2.1287740 1.0640337 1.5207649e-8 40.0 26.084e-9 27]
    set raised [model 0.81437946 2.0952479 1.0427193 1.4897989e-8 40.0 26.084e-9 27]
    set b [expr {($raised - $plain) / 0.1}]
    set m [expr {2.1287740 / (1.0 + $b)}]
    set hand [expr {$m * 8.617333262e-5 * 300.15 * log(4) / (3 * 737381)}]
    set core [lasvo::solve::core_current [dict get $fits tt] [dict get $solved bias] 27 3.3]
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
} -returnCodes error -result {the trim cannot reach 1.000 V at tt: it needs code 7.79, outside 0 to 7}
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

# MTN is drawn at 13.68 um. A fit within 0.5 % of that is taken as is, so
# 13.75 um, 0.51 % wide of it, lies just past the tolerance.
test solve-3.6 {MTN characterised at another width is refused} -body {
    puts "solve.test: solving with MTN characterised at 13.75 um"
    set other $fits
    dict set other tt mtn w 13.75
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtn 13.68} {MTN fingers of 13.680 um were characterised at 13.750 um; characterise them at the drawn width}}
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
} -result 13.68
test solve-3.8.1 {a flat-law worst box TC 1 % above the limit is refused} -body {
    puts "solve.test: solving with the tc limit 1 % below the worst box TC"
    set narrow $laws
    dict set narrow limit [expr {0.99 * $worst}]
    lasvo::solve::solve $targets $fits $corners $narrow
} -returnCodes error -match glob -result {the best single ratio, 112.05, leaves a predicted box TC of 40.1 ppm/C under the flat resistor, beyond the tc row's 39.7* ppm/C}

# MTK needs 7.2879 um at ff_hot and 125 C under the drifting law, 7.290 um
# on the grid, and takes a characterised width from 7.290 to 7.326 um, so
# 7.285 um lies one step below and 7.330 um just above.
test solve-3.9 {MTK characterised one grid step narrower is refused} -body {
    puts "solve.test: solving with MTK characterised at 7.285 um"
    set other $fits
    dict set other tt mtk w 7.285
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtk 7.29} {MTK fingers of 7.290 um were characterised at 7.285 um; characterise them at the drawn width}}
test solve-3.9.1 {MTK characterised just past 0.5 % wider is refused} -body {
    puts "solve.test: solving with MTK characterised at 7.33 um"
    set other $fits
    dict set other tt mtk w 7.33
    catch {lasvo::solve::solve $targets $other $corners $laws} message options
    list [dict get $options -errorcode] $message
} -result {{LASVO WIDTH mtk 7.29} {MTK fingers of 7.290 um were characterised at 7.330 um; characterise them at the drawn width}}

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
    # Flat law: 30.1, 40.1, 15.9, 22.7 and 34.8 ppm/C, largest at ss_cold.
    # Drifting law: 27.1, 21.0, 40.1, 37.8 and 20.2 ppm/C, largest at ff_hot.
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
} -result {98.63 112.05 133.32 1}
test solve-3.12 {laws without a limit are refused} -body {
    lasvo::solve::solve $targets $fits $corners [dict remove $laws limit]
} -returnCodes error -result {key "limit" not known in dictionary}

# Sized netlist
set values [lasvo::netlist::values [lasvo::sizes::load design/solved.tcl vgs_pair]]
test solve-4.1 {a repeated line counts from 1} -body {
    lasvo::netlist::fill "@repeat mtk.nf X@i@ D G S B m W=@mtk.w@" $values test
} -result "X1 D G S B m W=7.325\nX2 D G S B m W=7.325\nX3 D G S B m W=7.325\nX4 D G S B m W=7.325"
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
