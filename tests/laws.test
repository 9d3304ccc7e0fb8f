# Resistor laws, weak inversion of MTK and the residual tables

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::modelcard
package require lasvo::corners
package require lasvo::solve
package require lasvo::fit
package require lasvo::characterise
source tests/helpers.tcl

set scratch [scratch_folder laws]
set lasvo::solve::quiet 1

# Write a text file into the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Point PDK_ROOT elsewhere, or unset it, for one test
proc kit_at {folder} {
    if {[info exists ::env(PDK_ROOT)]} {
        set ::saved_kit $::env(PDK_ROOT)
    }
    if {$folder eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $folder
    }
}

# Put PDK_ROOT back
proc kit_back {} {
    if {[info exists ::saved_kit]} {
        set ::env(PDK_ROOT) $::saved_kit
        unset ::saved_kit
    } else {
        unset -nocomplain ::env(PDK_ROOT)
    }
}

# Replace a solver proc for one test
proc stub {name arguments body} {
    rename ::lasvo::solve::$name ::lasvo::solve::${name}_real
    proc ::lasvo::solve::$name $arguments $body
}

# Put the solver proc back
proc unstub {name} {
    rename ::lasvo::solve::$name {}
    rename ::lasvo::solve::${name}_real ::lasvo::solve::$name
}

# Model cards of the kit
#
# The 0.35 um card calls sky130_fd_pr__res_xhigh_po__base, whose rbody
# carries tc1 = -1.47e-3 and tc2 = 2.7e-6 on continuation lines. The card of
# any width holds its own rbody with the same two.
test laws-1.1 {the 0.35 um xhigh_po card gives the base body's tc1 and tc2} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_xhigh_po_0p35
} -result {-1.47e-3 2.7e-6}
test laws-1.2 {the xhigh_po card of any width gives tc1 and tc2 of its own body} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_xhigh_po
} -result {-1.47e-3 2.7e-6}
test laws-1.3 {a model the kit does not hold is refused by name} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_nosuch_po
} -returnCodes error -match glob -result {the kit's library */sky130_fd_pr__model__linear.model.spice holds no subcircuit sky130_fd_pr__res_nosuch_po}
test laws-1.4 {a PDK_ROOT without sky130A is refused} -setup {
    kit_at [file join $scratch nokit]
    file mkdir $env(PDK_ROOT)
} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_xhigh_po_0p35
} -cleanup {
    kit_back
} -returnCodes error -match glob -result {PDK_ROOT (*/nokit) holds no sky130A}
test laws-1.5 {an unset PDK_ROOT is refused} -setup {
    kit_at ""
} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_xhigh_po_0p35
} -cleanup {
    kit_back
} -returnCodes error -result {PDK_ROOT is not set: set it to the folder that holds sky130A}

# Coefficients of one element line
test laws-1.6 {tc1 and tc2 are read plain, in braces and in capitals} -body {
    list [lasvo::modelcard::coefficients {rbody a b r = 1e6 tc1 = -1.0e-3 tc2 = 2.0e-6} card] \
        [lasvo::modelcard::coefficients {rbody a b r = {rb} tc1={-1.0e-3} tc2={2.0e-6}} card] \
        [lasvo::modelcard::coefficients {RBODY a b r = 1e6 TC1 = -1e-3 TC2 = 2e-6} card]
} -result {{-1.0e-3 2.0e-6} {-1.0e-3 2.0e-6} {-1e-3 2e-6}}
test laws-1.7 {a line without tc2 is refused} -body {
    lasvo::modelcard::coefficients {rbody a b r = 1e6 tc1 = -1.47e-3} sky130_test__card
} -returnCodes error -result {the body of sky130_test__card in the kit's library gives no numeric tc2}
test laws-1.8 {a tc1 given as an expression is refused} -body {
    lasvo::modelcard::coefficients {rbody a b r = 1e6 tc1 = {-1.47e-3-5e-7*var_mult} tc2 = 2.7e-6} \
        sky130_test__card
} -returnCodes error -result {the body of sky130_test__card in the kit's library gives no numeric tc1}
test laws-1.9 {a tc1 given as a name is refused} -body {
    lasvo::modelcard::coefficients {rbody a b r = 1e6 tc1 = tc1_body tc2 = 2.7e-6} sky130_test__card
} -returnCodes error -result {the body of sky130_test__card in the kit's library gives no numeric tc1}

# Hand-written cards in tests/cases/modelcard, laid out as a kit
set cards [file join $root tests cases modelcard kit]
set library [file join $cards sky130A libs.tech ngspice sky130_fd_pr__model__linear.model.spice]
set files [linsert [lasvo::modelcard::includes $library] 0 $library]
test laws-1.10 {includes, quoted or not, resolve beside the library} -body {
    set folder [file dirname $library]
    lmap path [lasvo::modelcard::includes $library] {
        list [file pathtype $path] [string range $path [string length $folder]+1 end]
    }
} -result {{absolute cards/called.spice} {absolute cards/chain.spice}}
test laws-1.11 {a subcircuit's continuation lines are joined, and its comments dropped} -body {
    lmap line [lasvo::modelcard::subcircuit $files sky130_test__continued] {
        regsub -all {\s+} $line { }
    }
} -result {{.param rsheet = 2000.0 rbody = {l*rsheet/w}} {rbody r0 r1 r = {rbody} tc1 = -2.5e-3 tc2 = 4.0e-6}}
test laws-1.12 {a subcircuit is found in an included file} -body {
    lmap line [lasvo::modelcard::subcircuit $files sky130_test__called__base] {
        lindex [regexp -all -inline {\S+} $line] 0
    }
} -result {.param rend rbody}
test laws-1.13 {an unknown subcircuit gives no lines} -body {
    lasvo::modelcard::subcircuit $files sky130_test__nosuch
} -result {}
test laws-1.14 {a missing model file is refused} -body {
    lasvo::modelcard::subcircuit [list [file join $scratch absent.spice]] sky130_test__called
} -returnCodes error -match glob -result {model file */absent.spice is missing}

# Cards followed through their calls, with PDK_ROOT on the test kit
#
# sky130_test__called calls its base, whose rbody has tc1 -1.0e-3 and tc2
# 2.0e-6, past a call of parasitic_po, which is no kit name. The chain
# sky130_test__chain4 reaches its body in the fourth card, and chain5 in the
# fifth, one past the limit.
foreach {number model result} {
    15 sky130_test__called {-1.0e-3 2.0e-6}
    16 sky130_test__continued {-2.5e-3 4.0e-6}
    17 sky130_test__chain4 {1.5e-4 -3.0e-7}
} {
    test laws-1.$number "the card $model gives tc1 and tc2 of its body" -setup {
        kit_at $cards
    } -body {
        lasvo::modelcard::resistor_law $model
    } -cleanup {
        kit_back
    } -result $result
}
test laws-1.18 {a card with no body and no call is refused} -setup {
    kit_at $cards
} -body {
    lasvo::modelcard::resistor_law sky130_test__empty
} -cleanup {
    kit_back
} -returnCodes error -result {the card of sky130_test__empty in the kit's library holds no rbody element and calls no subcircuit}
test laws-1.19 {a body in the fifth card of a chain is refused} -setup {
    kit_at $cards
} -body {
    lasvo::modelcard::resistor_law sky130_test__chain5
} -cleanup {
    kit_back
} -returnCodes error -result {the body of sky130_test__chain5 lies more than 4 cards down its calls}
test laws-1.20 {a library whose include is missing is refused} -setup {
    kit_at [file join $root tests cases modelcard broken]
} -body {
    lasvo::modelcard::resistor_law sky130_fd_pr__res_xhigh_po
} -cleanup {
    kit_back
} -returnCodes error -match glob -result {model file */absent.spice is missing}

# Bounds of the specification's rows
set limits signoff/sc_vref.limits.toml
test laws-2.1 {the tc row's max is 100 ppm/C} -body {
    lasvo::corners::limit $limits tc max
} -result 100
test laws-2.2 {the zero_tc_placement row's max is 15 C} -body {
    lasvo::corners::limit $limits zero_tc_placement max
} -result 15
test laws-2.3 {a missing row is refused} -body {
    lasvo::corners::limit $limits nosuch max
} -returnCodes error -result {limits file signoff/sc_vref.limits.toml has no [[spec]] row nosuch}
test laws-2.4 {a corner's name is no spec row} -body {
    lasvo::corners::limit $limits tt vdd
} -returnCodes error -result {limits file signoff/sc_vref.limits.toml has no [[spec]] row tt}
test laws-2.5 {a missing key is refused} -body {
    lasvo::corners::limit $limits tc min
} -returnCodes error -result {limits file signoff/sc_vref.limits.toml: row tc gives no numeric min}
test laws-2.6 {a key that is not a number is refused} -body {
    lasvo::corners::limit $limits tc unit
} -returnCodes error -result {limits file signoff/sc_vref.limits.toml: row tc gives no numeric unit}
test laws-2.7 {a missing limits file is refused} -body {
    lasvo::corners::limit [file join $scratch absent.toml] tc max
} -returnCodes error -match glob -result {limits file */absent.toml is missing}
set rows [scratch_file rows.toml [join {
    {[[spec]]} {name = "first"} {max = 1} {} {[[spec]]} {name = "garbled"} {max = 1O0} {}
    {[[spec]]} {name = "last"} {max = 7 # at the end of the file}
} \n]\n]
test laws-2.8 {the first and the last row of a file are read, an inline comment dropped} -body {
    list [lasvo::corners::limit $rows first max] [lasvo::corners::limit $rows last max]
} -result {1 7}
test laws-2.9 {a garbled number is refused} -body {
    lasvo::corners::limit $rows garbled max
} -returnCodes error -match glob -result {limits file *rows.toml: row garbled gives no numeric max}

# Inversion coefficient
#
# At 42 C, 100 nA in 2.0 um with n_w 2.0, n_s 1.1 and I_s 7 nA/um:
#   I_spec = 7e-9 x (2.0 / 1.1)^2 = 7e-9 x 3.305785 = 23.1405 nA/um
#   IC = 100e-9 / (23.1405e-9 x 2.0) = 2.160714 (= 121/56)
# With I_s doubling every 50 C from 7 nA/um at 27 C, I_s at 52 C is
# 7 sqrt(2) = 9.89949 nA/um and IC = 121 / (56 sqrt(2)) = 121 / 79.1960 =
# 1.527856. ln I_s is linear in temperature, so the cubic through the table
# gives it exactly.
set flat {nw 2.0 ns 1.1 vth 0.7 ispec 7e-9}
set even [dict create table [dict create -40 $flat 27 $flat 60 $flat 125 $flat]]
test laws-3.1 {the inversion coefficient at 42 C against the hand calculation} -body {
    format %.6f [lasvo::solve::inversion $even 2.0 100e-9 42]
} -result 2.160714
set rising {}
foreach {celsius ispec} {-23 3.5e-9 27 7e-9 77 14e-9 127 28e-9} {
    dict set rising table $celsius [dict replace $flat ispec $ispec]
}
test laws-3.2 {the inversion coefficient takes I_s at its own temperature} -body {
    format %.6f [lasvo::solve::inversion $rising 2.0 100e-9 52]
} -result 1.527856

# MTK finger for weak inversion
#
# With n_w 2.0, n_s 1.0 and I_s 5 nA/um, I_spec = 5e-9 x 2^2 = 20 nA/um. With
# 4 fingers and a target IC of 0.5 the finger is I_max / (20e-9 x 4 x 0.5)
# = I_max / 40 nA:
#   case A, I_max 80 nA at 27 C:   2.000 um
#   case B, I_max 100 nA at 125 C: 2.500 um
# and at a target of 0.4999, case B needs 2.5 x 0.5 / 0.4999 = 2.50050 um,
# which rounds up to 2.505 um, while 0.5001 gives 2.49950 um and 2.500 um.
set weak {nw 2.0 ns 1.0 vth 0.7 ispec 5e-9}
set weak_fit [dict create mtk [dict create table [dict create -40 $weak 27 $weak 60 $weak 125 $weak]]]
set case_a [list $weak_fit {-40 60e-9 27 80e-9 125 70e-9}]
set case_b [list $weak_fit {-40 90e-9 27 95e-9 125 100e-9}]
set pair {mtk {w 2.0 l 20.0 nf 4} mtn {w 1.0 l 4.0 nf 4}}
test laws-4.1 {the wider finger wins, given second} -body {
    format %.3f [lasvo::solve::mtk_finger [list $case_a $case_b] $pair 0.5]
} -result 2.500
test laws-4.2 {the wider finger wins, given first} -body {
    format %.3f [lasvo::solve::mtk_finger [list $case_b $case_a] $pair 0.5]
} -result 2.500
test laws-4.3 {a target just below the needed level rounds up to the next grid step} -body {
    format %.3f [lasvo::solve::mtk_finger [list $case_a $case_b] $pair 0.4999]
} -result 2.505
test laws-4.4 {a target just above the needed level rounds up to the grid step} -body {
    format %.3f [lasvo::solve::mtk_finger [list $case_a $case_b] $pair 0.5001]
} -result 2.500
test laws-4.5 {every finger lies on the 5 nm grid} -body {
    lmap target {0.5 0.4999 0.5001 0.37} {
        set width [lasvo::solve::mtk_finger [list $case_a $case_b] $pair $target]
        expr {abs($width / 0.005 - round($width / 0.005)) < 1e-9}
    }
} -result {1 1 1 1}

# Worst box TC and the minimax ratio, with a stand-in box TC
#
# The stand-in is slope |ln(W_N / W_K) - a| for each case's slope and a. With
# MTK 4 x 2.0/20 um and MTN 4 fingers of L 4 um, W_N / W_K = ratio / 5.
# Worst at ratio 5 (ln 1 = 0) of a = 0 and a = ln 4: max(0, 1.386294) =
# 1.386294.
# Minimax of case P (slope 1, a = ln 2) and case Q (slope 3, a = ln 8): the
# two cross where x - ln 2 = 3 (3 ln 2 - x), so x = 10 ln 2 / 4 = 2.5 ln 2,
# W_N / W_K = 2^2.5 = 5.656854, ratio = 5 x 5.656854 = 28.284271, and the
# worst is 1.5 ln 2 = 1.039721.
set stand_in {
    lassign $widths mtk mtn
    expr {[dict get $fits slope] * abs(log($mtn / $mtk) - [dict get $fits a])}
}
set level [list [dict create slope 1.0 a 0.0] {}]
set high [list [dict create slope 1.0 a [expr {log(4.0)}]] {}]
set case_p [list [dict create slope 1.0 a [expr {log(2.0)}]] {}]
set case_q [list [dict create slope 3.0 a [expr {log(8.0)}]] {}]
test laws-5.1 {the worst of two cases is picked, given second} -setup {
    stub box_tc {fits widths table} $stand_in
} -body {
    format %.6f [lasvo::solve::worst_tc [list $level $high] $pair 5.0]
} -cleanup {
    unstub box_tc
} -result 1.386294
test laws-5.2 {the worst of two cases is picked, given first} -setup {
    stub box_tc {fits widths table} $stand_in
} -body {
    format %.6f [lasvo::solve::worst_tc [list $high $level] $pair 5.0]
} -cleanup {
    unstub box_tc
} -result 1.386294
test laws-5.3 {the minimax ratio lies where two V-shaped cases cross} -setup {
    stub box_tc {fits widths table} $stand_in
} -body {
    lmap value [lasvo::solve::minimax_ratio [list $case_p $case_q] $pair 5.0 500.0] {
        format %.6f $value
    }
} -cleanup {
    unstub box_tc
} -result {28.284271 1.039721}
test laws-5.4 {the minimax ratio is the same with the cases swapped} -setup {
    stub box_tc {fits widths table} $stand_in
} -body {
    lmap value [lasvo::solve::minimax_ratio [list $case_q $case_p] $pair 5.0 500.0] {
        format %.6f $value
    }
} -cleanup {
    unstub box_tc
} -result {28.284271 1.039721}
test laws-5.5 {the real box TC is back after the stand-in} -body {
    string match {*holds no 27 C*} [info body lasvo::solve::box_tc]
} -result 1

# Box TC of a three-row table, with a stand-in Delta V_GS
#
# Delta V_GS is 99.90 mV at -40 C, 100.00 mV at 27 C and 100.23 mV at 125 C:
#   (100.23 - 99.90) mV / (100.00 mV x 165 C) x 1e6 = 0.33 / 16500 x 1e6
#   = 20.0 ppm/C
# The stand-in looks each value up by temperature and current, so a
# current paired with the wrong row fails.
set lookup {
    dict get $fits dvgs [list $celsius $current]
}
set rows_up [dict create dvgs [dict create {-40 1.1e-7} 0.0999 {27 1.2e-7} 0.1 {125 1.3e-7} 0.10023]]
set rows_down [dict create dvgs [dict create {-40 1.1e-7} 0.10023 {27 1.2e-7} 0.1 {125 1.3e-7} 0.0999]]
set three {-40 1.1e-7 27 1.2e-7 125 1.3e-7}
test laws-6.1 {box TC with the greatest value hot, against the hand calculation} -setup {
    stub dvgs {fits widths current celsius} $lookup
} -body {
    format %.4f [lasvo::solve::box_tc $rows_up {8.0 16.0} $three]
} -cleanup {
    unstub dvgs
} -result 20.0000
test laws-6.2 {box TC with the greatest value cold, against the hand calculation} -setup {
    stub dvgs {fits widths current celsius} $lookup
} -body {
    format %.4f [lasvo::solve::box_tc $rows_down {8.0 16.0} $three]
} -cleanup {
    unstub dvgs
} -result 20.0000
test laws-6.3 {a table without 27 C is refused} -setup {
    stub dvgs {fits widths current celsius} $lookup
} -body {
    lasvo::solve::box_tc $rows_up {8.0 16.0} {-40 1.1e-7 125 1.3e-7}
} -cleanup {
    unstub dvgs
} -returnCodes error -result {the pair current table holds no 27 C}
test laws-6.4 {the range steps run every 5 C from -40 to 125 C with 27 C added} -body {
    set steps [lasvo::solve::range_steps]
    list [llength $steps] [lindex $steps 0] [lindex $steps end] [lsearch -all $steps 27] \
        [lrange $steps 12 15]
} -result {35 -40 125 14 {20 25 27 30}}

# Slope, sensitivity and zero-TC ratio, with a stand-in Delta V_GS
#
# With Delta V_GS = 0.1 mV/C x T + 1e3 x I, the currents 100 nA at 41.5 C
# and 200 nA at 42.5 C give (4.25 + 0.20 - 4.15 - 0.10) mV / 1 C = 0.2 mV/C.
# Swapped, they give (4.25 + 0.10 - 4.15 - 0.20) mV / 1 C = 0.
test laws-7.1 {the slope takes the low current at the low temperature} -setup {
    stub dvgs {fits widths current celsius} {expr {1e-4 * $celsius + 1e3 * $current}}
} -body {
    list [format %.6f [expr {1e3 * [lasvo::solve::slope {} {8.0 16.0} {100e-9 200e-9} 42]}]] \
        [format %.6f [expr {1e3 * [lasvo::solve::slope {} {8.0 16.0} {200e-9 100e-9} 42]}]]
} -cleanup {
    unstub dvgs
} -result {0.200000 0.000000}

# With Delta V_GS = 50 mV x ln(I / 100 nA), a factor sqrt(e) either side
# gives 50 mV x (0.5 + 0.5) = 50 mV.
test laws-7.2 {the sensitivity spans a factor e of pair current} -setup {
    stub dvgs {fits widths current celsius} {expr {0.05 * log($current / 100e-9)}}
} -body {
    format %.6f [lasvo::solve::sensitivity {} {8.0 16.0} 100e-9 42]
} -cleanup {
    unstub dvgs
} -result 0.050000

# With Delta V_GS = 10 uV/C x T x ln(W_N / (W_K z)), the slope is zero at
# W_N / W_K = z, so at ratio 5 z: 10.0 for z = 2, 900 for z = 180. For z = 220
# the zero lies at 1100, past the search's 1000.
set tilted {
    lassign $widths mtk mtn
    expr {1e-5 * $celsius * log($mtn / ($mtk * [dict get $fits z]))}
}
foreach {number z result} {3 2.0 10.0000 4 180.0 900.0000} {
    test laws-7.$number "the zero-TC ratio is 5 z for z = $z" -setup {
        stub dvgs {fits widths current celsius} $tilted
        stub pair_current {fits bias celsius} {expr {100e-9}}
    } -body {
        format %.4f [lasvo::solve::zero_tc_ratio [dict create z $z] $pair {} 42]
    } -cleanup {
        unstub dvgs
        unstub pair_current
    } -result $result
}
test laws-7.5 {a zero slope past the ratio range is refused} -setup {
    stub dvgs {fits widths current celsius} $tilted
    stub pair_current {fits bias celsius} {expr {100e-9}}
} -body {
    lasvo::solve::zero_tc_ratio [dict create z 220.0] $pair {} 42
} -cleanup {
    unstub dvgs
    unstub pair_current
} -returnCodes error -match glob -result {no ratio from 1 to 1000 gives a zero slope at 42 C (slopes * and * uV/K)}

# Bias resistor under both laws
#
# Four segments of 1 MOhm with the fit's tc1 -1.0e-3 and tc2 2.0e-6, at
# 127 C (x = 100):
#   4e6 x (1 - 0.100 + 0.020) = 4e6 x 0.920 = 3.68 MOhm
# and with the card's tc1 -1.47e-3 and tc2 2.7e-6:
#   4e6 x (1 - 0.147 + 0.027) = 4e6 x 0.880 = 3.52 MOhm
# At -40 C (x = -67) with the card's: 1 + 0.09849 + 0.0121203 = 1.1106103,
# so 4.44244 MOhm. At 27 C both laws give 4 MOhm.
set resistor_fit {resistor {r0 1.0e6 tc1 -1.0e-3 tc2 2.0e-6}}
test laws-8.1 {without drift the fit's tc1 and tc2 set R} -body {
    lmap celsius {127 27} {
        format %.6g [lasvo::solve::resistance $resistor_fit {segments 4} $celsius]
    }
} -result {3.68e+06 4e+06}
test laws-8.2 {with drift the card's tc1 and tc2 replace the fit's} -body {
    lmap celsius {127 27 -40} {
        format %.6g [lasvo::solve::resistance $resistor_fit \
            {segments 4 drift {-1.47e-3 2.7e-6}} $celsius]
    }
} -result {3.52e+06 4e+06 4.44244e+06}

# Residual tables
#
# The row is 1 mV at 1 nA/um, 3 mV at 10 nA/um and 2 mV at 100 nA/um.
# Halfway in ln density, at sqrt(1 x 10) = 3.16228 nA/um, it is
# 1 + 0.5 x 2 = 2 mV; a quarter of the way above 10 nA/um, at 10^1.25 =
# 17.7828 nA/um, 3 - 0.25 x 1 = 2.75 mV. Below 1 nA/um it holds 1 mV and
# above 100 nA/um 2 mV.
set row {1e-9 0.001 1e-8 0.003 1e-7 0.002}
test laws-9.1 {a row is linear in ln density between its points} -body {
    lmap density [list [expr {sqrt(1e-9 * 1e-8)}] [expr {1e-8 * 10 ** 0.25}] 1e-8] {
        format %.6f [lasvo::fit::row_at $row $density]
    }
} -result {0.002000 0.002750 0.003000}
test laws-9.2 {a row holds its end values outside} -body {
    lmap density {1e-10 1e-9 1e-7 1e-6} {
        format %.6f [lasvo::fit::row_at $row $density]
    }
} -result {0.001000 0.001000 0.002000 0.002000}

# p(T) = 1e-4 + 2e-6 T - 3e-8 T^2 + 1e-10 T^3, in V:
#   p(-40) = 1e-4 - 8e-5 - 4.8e-5 - 6.4e-6        = -3.44e-5
#   p(0)   = 1e-4
#   p(50)  = 1e-4 + 1e-4 - 7.5e-5 + 1.25e-5       = 1.375e-4
#   p(125) = 1e-4 + 2.5e-4 - 4.6875e-4 + 1.953125e-4 = 7.65625e-5
#   p(27)  = 1e-4 + 5.4e-5 - 2.187e-5 + 1.9683e-6 = 1.340983e-4
#   p(-10) = 1e-4 - 2e-5 - 3e-6 - 1e-7           = 7.69e-5
# Each row is p(T) at 1 nA/um and 2 p(T) at 100 nA/um, so at 10 nA/um it
# is 1.5 p(T): 2.0114745e-4 at 27 C.
set cubic {}
foreach {celsius volts} {-40 -3.44e-5 0 1e-4 50 1.375e-4 125 7.65625e-5} {
    dict set cubic $celsius [list 1e-9 $volts 1e-7 [expr {2 * $volts}]]
}
test laws-9.3 {four temperatures reproduce a cubic in temperature exactly} -body {
    lmap celsius {27 -10} {
        format %.7e [lasvo::fit::residual_at $cubic 1e-9 $celsius]
    }
} -result {1.3409830e-04 7.6900000e-05}
test laws-9.4 {the residual is interpolated in density and temperature together} -body {
    format %.7e [lasvo::fit::residual_at $cubic 1e-8 27]
} -result 2.0114745e-04

# Four temperatures give the one cubic through them. With all zero but
# 1 mV at 80 C, and nodes -10, 20, 50 and 80 C, the weight of 80 C at
# 70 C is
#   (70 + 10)(70 - 20)(70 - 50) / ((80 + 10)(80 - 20)(80 - 50))
#   = 80000 / 162000 = 0.4938272
# and at 20.5 C (30.5)(0.5)(-29.5) / 162000 = -0.0027770.
set peak {}
foreach celsius {-10 20 50 80} {
    dict set peak $celsius [list 1e-9 [expr {$celsius == 80 ? 1e-3 : 0.0}]]
}
test laws-9.5 {four temperatures give the cubic through them} -body {
    lmap celsius {20 20.5 70} {
        format %.7f [expr {1e3 * [lasvo::fit::residual_at $peak 1e-9 $celsius]}]
    }
} -result {0.0000000 -0.0027770 0.4938272}

# Twelve temperatures every 15 C: the spline holds a cubic exactly, and its
# slope has no step where the interval changes, unlike a cubic through the
# four nearest temperatures
set nodes {-40 -25 -10 5 20 35 50 65 80 95 110 125}
proc spline_value {values celsius} {
    set sum 0.0
    foreach {node weight} [lasvo::fit::spline_weights $::nodes $celsius test] {
        set sum [expr {$sum + $weight * [dict get $values $node]}]
    }
    return $sum
}
proc cubic_at {celsius} {
    expr {1e-4 + 2e-6 * $celsius - 3e-8 * $celsius ** 2 + 1e-10 * $celsius ** 3}
}
set cubic12 {}
set bump {}
foreach node $nodes {
    dict set cubic12 $node [cubic_at $node]
    dict set bump $node [expr {$node == 65 ? 1e-3 : 0.0}]
}
test laws-9.5.1 {twelve temperatures reproduce a cubic between and beyond them} -body {
    lmap celsius {-45 -33 12.5 42.5 117 130} {
        expr {abs([spline_value $cubic12 $celsius] - [cubic_at $celsius]) < 1e-15}
    }
} -result {1 1 1 1 1 1}
test laws-9.5.2 {the slope is continuous across a node} -body {
    # Slopes just below and just above 50 C of a lone 1 mV at 65 C
    set below [expr {([spline_value $bump 50.0] - [spline_value $bump 49.9999]) / 1e-4}]
    set above [expr {([spline_value $bump 50.0001] - [spline_value $bump 50.0]) / 1e-4}]
    expr {abs($above - $below) < 1e-3 * abs($above)}
} -result 1
test laws-9.5.3 {the weights sum to one} -body {
    lmap celsius {-40 0 42.5 124} {
        set sum 0.0
        foreach {node weight} [lasvo::fit::spline_weights $nodes $celsius test] {
            set sum [expr {$sum + $weight}]
        }
        expr {abs($sum - 1.0) < 1e-12}
    }
} -result {1 1 1 1}

test laws-9.6 {fewer than four temperatures are refused} -body {
    lasvo::fit::residual_at [dict remove $cubic 50] 1e-9 27
} -returnCodes error -result {the residual table holds 3 temperatures, and interpolation needs 4}

# V_GS with and without a flat residual table of 0.5 mV
test laws-9.7 {the residual table adds to the model's V_GS} -body {
    set table [dict get $weak_fit mtk table]
    set residuals [dict map {celsius parameters} $table {list 1e-9 0.0005 1e-6 0.0005}]
    set with [dict create table $table residuals $residuals]
    set without [dict create table $table]
    format %.6f [expr {[lasvo::fit::vgs $with 50e-9 42] - [lasvo::fit::vgs $without 50e-9 42]}]
} -result 0.000500

# A sweep 1 mV above the model, with points on the table's grid of ten a
# decade from 0.1 to 10 nA/um in 2 um, gives a row of 21 points of 1 mV
test laws-9.8 {the residual of a sweep 1 mV above the model is 1 mV on the grid} -body {
    set points {}
    for {set index -1} {$index <= 21} {incr index} {
        set density [expr {1e-10 * 10.0 ** ($index / double(10))}]
        lappend points [expr {[lasvo::fit::model_vgs $weak $density 27] + 0.001}] \
            [expr {$density * 2.0}]
    }
    set table [lasvo::fit::residuals [dict create each [dict create 27 $weak]] \
        [dict create 27 $points] 2.0 1e-10 1e-8]
    set row [dict get $table 27]
    list [dict keys $table] [expr {[llength $row] / 2}] [format %.3g [lindex $row 0]] \
        [format %.3g [lindex $row end-1]] \
        [lsort -unique [lmap {density volts} $row {format %.6f $volts}]]
} -result {27 21 1e-10 1e-08 0.001000}

# Junction leakage of a finger
#
# A finger's sweep holds its drain and source, two halves, each leaking
# I_half = 1 pA x V/V x 2^((T - 25)/10) here, so at 20 C and 0.05 V the
# half leaks 1e-12 x 0.05 x 2^-0.5 = 3.536e-14 A. ln I is straight in
# temperature, which the spline holds exactly, and I is straight in
# voltage, so at 42.5 C and 0.725 V, between sweep points, the half leaks
#   1e-12 x 0.725 x 2^1.75 = 1e-12 x 0.725 x 3.363586 = 2.438600 pA
proc leak_sweep {} {
    set sweep {}
    foreach celsius {-40 -25 -10 5 20 35 50 65 80 95 110 125} {
        foreach volts {0 0.05 0.1 0.7 0.75 1.5} {
            dict lappend sweep $celsius $volts \
                [expr {2e-12 * $volts * 2.0 ** (($celsius - 25) / 10.0)}]
        }
    }
    return $sweep
}
set leak [dict create table [lasvo::fit::leakage_table [leak_sweep]]]
test laws-11.1 {a finger's sweep gives the leakage of a half, without 0 V} -body {
    set row [dict get $leak table 20]
    list [lindex $row 0] [format %.4g [lindex $row 1]] [expr {[llength $row] / 2}]
} -result {0.05 3.536e-14 5}
test laws-11.2 {the leakage between sweep points and temperatures} -body {
    format %.6f [expr {1e12 * [lasvo::fit::leakage $leak 0.725 42.5]}]
} -result 2.438600
test laws-11.3 {below the first point the leakage falls straight to zero} -body {
    format %.6f [expr {1e12 * [lasvo::fit::leakage $leak 0.025 25]}]
} -result 0.025000
test laws-11.4 {a node above the sweep is refused} -body {
    lasvo::fit::leakage $leak 1.51 25
} -returnCodes error -result {1.510 V lies above the leakage sweep's 1.5 V}

# Leakage files: garbled, not a number, negative, zero and missing
proc leak_file {name lines} {
    set path [file join $::scratch $name.csv]
    set channel [open $path w]
    puts $channel [join [concat {temp_c,v_v,i_a} $lines] \n]
    close $channel
    return $path
}
test laws-11.5 {a garbled leakage line is refused with its file and line} -body {
    lasvo::fit::read_leakage [leak_file garbled {25,0.05,1e-13 25,0.1}]
} -returnCodes error -match glob -result {*garbled.csv:3: cannot read '25,0.1'}
test laws-11.6 {NaN in a leakage sweep is refused} -body {
    lasvo::fit::read_leakage [leak_file nan {25,0.05,nan}]
} -returnCodes error -match glob -result {*nan.csv:2: cannot read '25,0.05,nan'}
test laws-11.7 {a negative leakage is refused} -body {
    lasvo::fit::read_leakage [leak_file negative {25,0.05,-1e-13}]
} -returnCodes error -match glob -result {*negative.csv:2: a leakage of -1e-13 A at 0.05 V}
test laws-11.8 {no leakage above 0 V is refused} -body {
    lasvo::fit::read_leakage [leak_file zero {25,0,0 25,0.05,0}]
} -returnCodes error -match glob -result {*zero.csv:3: a leakage of 0 A at 0.05 V}
test laws-11.9 {a missing leakage file is refused} -body {
    lasvo::fit::read_leakage [file join $scratch absent.csv]
} -returnCodes error -match glob -result {leakage sweep */absent.csv is missing}

# Widths of the sweeps against the settings
#
# The settings are those of tests/fit.test: MTN alone, at 2.145 um, with no
# drain sweeps.
set settings [lasvo::characterise::settings design/char.tcl]
dict set settings devices [dict create mtn [dict get $settings devices mtn]]
dict set settings devices mtn w 2.145
# The case holds no leakage sweeps; tests/laws.test covers those
dict set settings leakage devices {}

# Copy the tt sweeps with another widths file, or none
proc sweeps_with {name widths} {
    set folder [file join $::scratch $name tt]
    file delete -force [file dirname $folder]
    file mkdir [file dirname $folder]
    file copy [file join $::root tests cases char tt] $folder
    set path [file join $folder widths.tcl]
    file delete $path
    if {$widths ne ""} {
        set channel [open $path w]
        puts $channel $widths
        close $channel
    }
    return $folder
}
test laws-10.1 {sweeps made 5 nm wider than the settings are refused} -body {
    lasvo::fit::corner [sweeps_with wider {set widths {mtk 2.0 mtn 2.15}}] $settings
} -returnCodes error -match glob -result {fit tt mtn: the sweeps in */wider/tt were made at 2.15 um, not the settings' 2.145 um; run lasvo characterise again}
test laws-10.2 {sweeps made 5 nm narrower than the settings are refused} -body {
    lasvo::fit::corner [sweeps_with narrower {set widths {mtk 2.0 mtn 2.14}}] $settings
} -returnCodes error -match glob -result {fit tt mtn: * not the settings' 2.145 um; run lasvo characterise again}
test laws-10.3 {a widths file without the device is refused} -body {
    lasvo::fit::corner [sweeps_with absent {set widths {mtk 2.0}}] $settings
} -returnCodes error -match glob -result {fit tt mtn: * not the settings' 2.145 um; run lasvo characterise again}
test laws-10.4 {a missing widths file is refused} -body {
    lasvo::fit::corner [sweeps_with missing ""] $settings
} -returnCodes error -match glob -result {sweep widths file */missing/tt/widths.tcl is missing}
test laws-10.5 {a garbled widths file is refused} -body {
    lasvo::fit::corner [sweeps_with garbled "set widths \{mtn"] $settings
} -returnCodes error -match glob -result {sweep widths file */garbled/tt/widths.tcl is garbled: *}
test laws-10.6 {sweeps at the settings' width are fitted} -body {
    puts "laws: fitting the tt sweeps of MTN at 2.145 um"
    dict exists [lasvo::fit::corner [sweeps_with equal {set widths {mtk 2.0 mtn 2.145}}] $settings] \
        mtn residuals
} -result 1

# Floor of a device in the settings
#
# MTN's window starts at 0.3 nA/um, so a floor of 0.3 passes and 0.30001 is
# just past it.
set channel [open design/char.tcl]
set char_text [read $channel]
close $channel
file copy -force design/solved.tcl [file join $scratch solved.tcl]
proc floored {floor} {
    if {![regsub {(window \{0\.3 3\.0\}) floor \S+} $::char_text "\\1 floor $floor" text]} {
        error "design/char.tcl gives MTN no floor after its window"
    }
    set path [scratch_file floor.tcl $text]
    return [lasvo::characterise::settings $path]
}
test laws-11.1 {a floor just above the window's bottom is refused} -body {
    floored 0.30001
} -returnCodes error -match glob -result {*device mtn has floor 0.30001 above its window's bottom 0.3}
test laws-11.2 {a floor at the window's bottom passes} -body {
    dict get [floored 0.3] devices mtn floor
} -result 0.3
test laws-11.3 {a floor of zero is refused} -body {
    floored 0
} -returnCodes error -match glob -result {*device mtn has floor '0', not a positive number}
test laws-11.4 {a negative floor is refused} -body {
    floored -0.1
} -returnCodes error -match glob -result {*device mtn has floor '-0.1', not a positive number}
test laws-11.5 {a floor that is not a number is refused} -body {
    floored low
} -returnCodes error -match glob -result {*device mtn has floor 'low', not a positive number}

# Progress lines of the solver
test laws-12.1 {a quiet solver prints nothing} -body {
    lasvo::solve::progress "sizing the bias core"
} -output {}
test laws-12.2 {a solver that is not quiet prints the step} -setup {
    set lasvo::solve::quiet 0
} -body {
    lasvo::solve::progress "sizing the bias core"
} -cleanup {
    set lasvo::solve::quiet 1
} -output "solve: sizing the bias core\n"

file delete -force $scratch
cleanupTests
