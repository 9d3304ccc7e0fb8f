# Solver, sized netlist and zero-slope finder

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
package require lasvo::netlist
package require lasvo::zerotc
package require lasvo::corners
source tests/helpers.tcl

set scratch [scratch_folder solve]
set corners [lasvo::corners::read signoff/sc_vref.limits.toml]
set targets [lasvo::solve::targets design/targets.tcl]

# Fits of the run behind design/solved.tcl, committed in tests/cases/solve
set fits {}
foreach corner $corners {
    set name [dict get $corner name]
    dict set fits $name [lasvo::fit::load [file join tests cases solve $name.tcl]]
}
set solved [lasvo::solve::solve $targets $fits $corners]

# The model V_GS, written out apart from the fitter
proc model {vth nw ns ispec width amps celsius} {
    set thermal [expr {8.617333262e-5 * ($celsius + 273.15)}]
    set i [expr {$amps / ($width * $ispec)}]
    set f [expr {2.0 * log(exp(sqrt($i)) - 1.0)}]
    set g [expr {log($i / (1.0 + $i))}]
    return [expr {$vth + $thermal * ($ns * $f + ($nw - $ns) * $g)}]
}

# Hand calculation of the ratio at tt
#
# The fitted parameters at 42 and 43 C, from tests/cases/solve/tt.tcl:
#   MTK  42 C: V_TH 0.753703, n_w 2.016250, n_s 1.133011, I_spec 7.05960 nA/um
#        43 C: V_TH 0.752295, n_w 2.014696, n_s 1.133416, I_spec 7.07257 nA/um
#   MTN  42 C: V_TH 0.545031, n_w 1.481834, n_s 1.044682, I_spec 98.3191 nA/um
#        43 C: V_TH 0.544351, n_w 1.481762, n_s 1.043440, I_spec 98.3325 nA/um
# and the solver's pair current, 112.829 nA at 42 C and 113.110 nA at 43 C.
# MTK is 4 um wide and MTN 0.8 um per unit of the ratio (S_TK = 4/20, L_N
# = 4 um). The ratio is where Delta V_GS is equal at 42 and 43 C, found by
# bisection.
proc slope {ratio} {
    set k42 [model 0.7537029 2.0162501 1.1330108 7.0595997e-9 4.0 112.8290e-9 42]
    set k43 [model 0.7522952 2.0146964 1.1334156 7.0725725e-9 4.0 113.1098e-9 43]
    set n42 [model 0.5450306 1.4818338 1.0446823 9.8319144e-8 [expr {0.8 * $ratio}] 112.8290e-9 42]
    set n43 [model 0.5443510 1.4817623 1.0434401 9.8332516e-8 [expr {0.8 * $ratio}] 113.1098e-9 43]
    return [expr {($k43 - $n43) - ($k42 - $n42)}]
}
test solve-1.1 {the ratio at tt against the hand calculation} -body {
    set low 10.0
    set high 100.0
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[slope $middle] < 0} {set low $middle} else {set high $middle}
    }
    list [format %.1f $low] [expr {abs([dict get $solved ratio_exact] / $low - 1.0) < 0.01}]
} -result {32.1 1}

# Hand calculation of C1/C2 at tt and 27 C
#
# At 27 C: MTK V_TH 0.774830, n_w 2.036076, n_s 1.128385, I_spec 6.88205 nA/um;
# MTN V_TH 0.555334, n_w 1.483207, n_s 1.065418, I_spec 98.2950 nA/um; pair
# current 108.526 nA. MTN is drawn as 12 fingers of 2.145 um. With
# C_u = 34.445 fF (2 fF/um2 x 4.15 um x 4.15 um) and C_t = 9.245 fF
# (2.15 um x 2.15 um), 26 units for C1, 12 units and one trim unit for C2
# and code 8:
#   V = (26 C_u + 8 C_t) / (12 C_u + C_t) x Delta V_GS = 2.2943 x Delta V_GS
test solve-1.2 {C1/C2 and the output at code 8 against the hand calculation} -body {
    set amps 108.5265e-9
    set delta [expr {[model 0.7748300 2.0360758 1.1283848 6.8820518e-9 4.0 $amps 27] \
        - [model 0.5553340 1.4832069 1.0654179 9.8295021e-8 25.74 $amps 27]}]
    set volts [expr {(26 * 34.445 + 8 * 9.245) / (12 * 34.445 + 9.245) * $delta}]
    set caps [dict get $solved capacitors]
    list [dict get $caps c1] [dict get $caps c2] [dict get $caps c2_trim] [format %.4f $volts] \
        [expr {abs([dict get $caps output] - $volts) < 0.001}]
} -result {26 12 1 1.0024 1}
test solve-1.3 {the trim step lies in 0.85 to 1.05 % of C1} -body {
    format %.3f [expr {100 * 9.245 / (26 * 34.445)}]
} -result 1.032

# Hand calculation of I_B at tt and 27 C
#
# In weak inversion M2's source sits at V_R = I R, and with its body on VSS
# that raises its V_GS by b V_R, so I = m U_T ln K / R with m = n_w / (1 + b).
# From the fits at 27 C and M2's density of 0.647 nA/um: n_w 2.12877, and
# V_GS 0.602417 V with the source on the body and 0.648919 V with it 0.1 V
# above, so b = 0.465 and m = 1.453. With U_T = 25.865 mV, K = 4 and three
# segments of 737381 ohm, I = 1.453 x 25.865 mV x 1.3863 / 2.2121 MOhm
# = 23.55 nA. The solver adds moderate inversion and the drain voltages,
# and lies within 15 % of this.
test solve-1.5 {I_B at tt against the hand calculation of m k T ln K / (q R)} -body {
    set b [expr {(0.648919 - 0.602417) / 0.1}]
    set m [expr {2.12877 / (1.0 + $b)}]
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
    set tight $targets
    dict set tight capacitors recharge [expr {5 * $margin * 1.01}]
    lasvo::solve::solve $tight $fits $corners
} -returnCodes error -match glob -result {C1 cannot recharge at ss_cold: *}
test solve-3.2 {a recharge factor 1 % short of the margin passes} -body {
    set loose $targets
    dict set loose capacitors recharge [expr {5 * $margin * 0.99}]
    dict exists [lasvo::solve::solve $loose $fits $corners] vgs_pair
} -result 1
test solve-3.3 {a three-bit trim cannot hold code 8} -body {
    set short $targets
    dict set short capacitors bits 3
    lasvo::solve::solve $short $fits $corners
} -returnCodes error -match glob -result {the trim cannot reach 1.000 V at tt: it needs code 7.75, outside 0 to 7}
test solve-3.4 {MTN fingers below the model's width are refused} -body {
    set narrow $targets
    dict set narrow pair mtn nf 64
    lasvo::solve::solve $narrow $fits $corners
} -returnCodes error -match glob -result {MTN fingers of 0.4* um are outside the model's 0.42 to 10 um}
test solve-3.5 {a current density just above the fitted range is refused} -body {
    lasvo::solve::fitted_range mtk 500.1 0.3 500 "ff_hot and 125 C"
} -returnCodes error -result {mtk carries 500.1 nA/um at ff_hot and 125 C, outside its fit from 0.3 to 500 nA/um}
test solve-3.5.1 {a current density just below the fitted range is refused} -body {
    lasvo::solve::fitted_range mtn 0.299 0.3 500 "ss_cold and -40 C"
} -returnCodes error -result {mtn carries 0.299 nA/um at ss_cold and -40 C, outside its fit from 0.3 to 500 nA/um}
test solve-3.5.2 {a current density inside the fitted range passes} -body {
    lasvo::solve::fitted_range mtn 499.9 0.3 500 "tt and 27 C"
} -result {}
test solve-3.6 {MTN characterised at another width is refused} -body {
    set other $fits
    dict set other tt mtn w 2.0
    catch {lasvo::solve::solve $targets $other $corners} message options
    list [lrange [dict get $options -errorcode] 0 1] $message
} -result {{LASVO WIDTH} {MTN fingers of 2.140 um were characterised at 2.000 um; characterise them at the drawn width}}
test solve-3.7 {garbled targets} -body {
    set path [file join $scratch targets.tcl]
    set channel [open $path w]
    puts $channel "set pair \{"
    close $channel
    lasvo::solve::targets $path
} -returnCodes error -match glob -result {targets file *targets.tcl is garbled: *}

# Sized netlist
set values [lasvo::netlist::values [lasvo::sizes::load design/solved.tcl vgs_pair]]
test solve-4.1 {a repeated line counts from 1} -body {
    lasvo::netlist::fill "@repeat mtk.nf X@i@ D G S B m W=@mtk.w@" $values test
} -result "X1 D G S B m W=2.0\nX2 D G S B m W=2.0"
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
