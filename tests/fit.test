# Device and resistor fits

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::fit
package require lasvo::characterise
source tests/helpers.tcl

set scratch [scratch_folder fit]
set cases [file join $root tests cases char tt]
set mtn [lasvo::fit::read_sweep [file join $cases mtn.csv]]

# Write a text file into the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hand calculations from the raw sweep of MTN (fingers of 2.145/4 um) at tt
# and 20 C
#
# Two points in the subthreshold window (0.34 and 1.65 nA/um):
#   V1 = 0.35 V, I1 = 0.736734 nA;  V2 = 0.41 V, I2 = 3.52834 nA
#   U_T = 8.617333e-5 x 293.15 = 25.2619 mV
#   n = (V2 - V1) / (U_T ln(I2 / I1)) = 60 mV / (25.2619 mV x 1.56637) = 1.516
# The model's weak-inversion line gives V_TH from one point and the fitted
# specific current I_spec (A per um) at 20 C:
#   V_TH = V1 - n U_T ln(I1 / (2.145 um x I_spec))
# which reads about 7 mV high, because the two-point n lies 2 % above the
# model's weak-inversion n_w and the model's moderate-inversion term is left
# out. Both checks catch a factor of 2.
set at20 [lasvo::fit::temperature [dict get $mtn 20] 2.145 20 {0.3 3.0} 500]
test fit-1.1 {n at 20 C against two points of the raw sweep} -body {
    set hand [expr {0.06 / (8.617333e-5 * 293.15 * log(3.52833893e-9 / 7.36734474e-10))}]
    list [format %.3f $hand] [expr {abs([dict get $at20 nw] / $hand - 1.0) < 0.03}]
} -result {1.516 1}
test fit-1.2 {V_TH at 20 C against the weak-inversion line} -body {
    set thermal [expr {8.617333e-5 * 293.15}]
    set hand [expr {0.35 - 1.516 * $thermal * log(7.36734474e-10 / (2.145 * [dict get $at20 ispec]))}]
    expr {abs([dict get $at20 vth] - $hand) < 0.010}
} -result 1

# R of res_xhigh_po, 0.35 by 100 um, at 27 C from the model card
#
# The combined library's card gives, with w = 0.35 and l = 100:
#   leff = l - 0.0592 = 99.9408 um, weff = w - 0.056 = 0.294 um
#   narrow-width term 0.0672 (0.69 - w) = 0.022848 um
#   body = 2000 ohm x 99.9408 / (0.294 - 0.022848) = 737157.2 ohm
#   each head = 188.2 / (0.271152 + 1.41) = 111.953 ohm, times
#   1 - 4.3e-4 x 2 - 1.3e-5 x 4 = 0.999088 at 27 C (tnom 25 C)
#   R = 737157.2 + 2 x 111.851 = 737380.9 ohm
# The body's tc1 is not applied by ngspice to the card's behavioural body.
test fit-1.3 {R at 27 C against the model card} -body {
    set hand [expr {2000.0 * 99.9408 / (0.294 - 0.022848) \
        + 2 * 188.2 / (0.271152 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
    set fitted [lasvo::fit::resistor [lasvo::fit::read_resistor [file join $cases resistor.csv]]]
    list [format %.0f $hand] [expr {abs([dict get $fitted r0] / $hand - 1.0) < 5e-4}]
} -result {737381 1}

# MIM units from the model card: C = 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um)
test fit-1.4 {MIM units at tt against the model card} -body {
    set farads [lasvo::fit::read_capacitors [file join $cases capacitors.csv] {unit trim}]
    list [format %.3f [expr {2.0 * 4.15 * 4.15}]] [format %.3f [expr {1e15 * [dict get $farads unit]}]] \
        [format %.3f [expr {2.0 * 2.15 * 2.15}]] [format %.3f [expr {1e15 * [dict get $farads trim]}]]
} -result {34.445 34.445 9.245 9.245}

# Recovery of a known model
proc synthetic {parameters celsius} {
    set points {}
    for {set v 0.200} {$v < 1.6} {set v [expr {$v + 0.005}]} {
        lappend points $v
    }
    # Invert the model by bisection in ln I at each voltage
    set result {}
    foreach volts $points {
        set low -40.0
        set high -5.0
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($low + $high) / 2.0}]
            if {[lasvo::fit::model_vgs $parameters [expr {exp($middle)}] $celsius] > $volts} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lappend result $volts [expr {exp($low)}]
    }
    return $result
}
test fit-2.1 {a sweep made from the model gives its parameters back} -body {
    set known {nw 1.8 ns 1.1 vth 0.6 ispec 2e-8}
    set found [lasvo::fit::temperature [synthetic $known 27] 1.0 27 {0.3 3.0} 500]
    list [format %.3f [dict get $found nw]] [format %.3f [dict get $found ns]] \
        [format %.4f [dict get $found vth]] [format %.3g [dict get $found ispec]] \
        [expr {[dict get $found rms] < 1e-4}]
} -result {1.800 1.100 0.6000 2e-08 1}

# Each bound, just past and just short of the figure reached
set settings [lasvo::characterise::settings design/char.tcl]
dict set settings devices [dict create mtn [dict get $settings devices mtn]]
dict set settings devices mtn w 2.145
# The case holds no leakage sweeps; tests/laws.test covers those
dict set settings leakage devices {}
puts "fit.test: fitting the tt sweeps of MTN"
set reached [lasvo::fit::corner $cases $settings]
set figures [list \
    {devices mtn residual} [expr {1000 * [dict get $reached mtn errors residual]}] \
    {fit law vth} [expr {1000 * [dict get $reached mtn errors vth]}] \
    {fit law n} [dict get $reached mtn errors n] \
    {fit law ispec} [dict get $reached mtn errors ispec] \
    {devices mtn reproduce} [expr {abs([lindex [dict get $reached mtn worst] 0])}] \
    {fit law r} [dict get $reached resistor errors r]]
set number 0
foreach {path figure} $figures {
    incr number
    puts "fit.test: fitting MTN with the bound [join $path .] 1 % either side of the figure reached"
    test fit-3.$number "bound [lindex $path end] 1 % below the figure reached is refused" -body {
        set tight $settings
        dict set tight {*}$path [expr {0.99 * $figure}]
        lasvo::fit::corner $cases $tight
    } -returnCodes error -match glob -result "fit tt *beyond the bound of *"
    test fit-3.$number.1 "bound [lindex $path end] 1 % above the figure reached passes" -body {
        set loose $settings
        dict set loose {*}$path [expr {1.01 * $figure}]
        dict exists [lasvo::fit::corner $cases $loose] mtn
    } -result 1
}

# The worst error, in both orders
test fit-4.1 {the larger magnitude wins, given second} -body {
    lasvo::fit::larger {1.0 -40 10} {-2.0 125 1000}
} -result {-2.0 125 1000}
test fit-4.2 {the larger magnitude wins, given first} -body {
    lasvo::fit::larger {-2.0 125 1000} {1.0 -40 10}
} -result {-2.0 125 1000}
# Shift one temperature's sweep up by 3 mV, so that its error is the worst
proc shifted_worst {celsius} {
    set shifted [dict map {t points} $::mtn {
        if {$t == $celsius} {
            set points [concat {*}[lmap {v i} $points {list [expr {$v + 0.003}] $i}]]
        }
        set points
    }]
    set fitted [lasvo::fit::device $::mtn 2.145 {0.3 3.0} 500]
    lindex [lasvo::fit::reproduce $fitted $shifted 2.145 {10 100}] 1
}
test fit-4.3 {the worst V_GS error is found at the hot end} -body {
    shifted_worst 125
} -result 125
test fit-4.4 {the worst V_GS error is found at the cold end} -body {
    shifted_worst -40
} -result -40

# Bad input
test fit-5.1 {missing sweep} -body {
    lasvo::fit::read_sweep [file join $scratch absent.csv]
} -returnCodes error -match glob -result {sweep *absent.csv is missing}
test fit-5.2 {a sweep with a garbled line} -body {
    lasvo::fit::read_sweep [scratch_file garbled.csv "temp_c,vgs_v,id_a\n27,0.1,1e-9\n27,0.2,abc\n"]
} -returnCodes error -match glob -result {*garbled.csv:3: cannot read '27,0.2,abc'}
test fit-5.3 {a sweep with the wrong header} -body {
    lasvo::fit::read_sweep [scratch_file header.csv "temp,v,i\n27,0.1,1e-9\n"]
} -returnCodes error -match glob -result {*header.csv:1: expected the header temp_c,vgs_v,id_a}
test fit-5.4 {a sweep that never reaches the window} -body {
    set flat [dict create 27 {0.1 1e-12 0.2 1e-12 0.3 1e-12}]
    lasvo::fit::temperature [dict get $flat 27] 1.0 27 {0.3 3.0} 500
} -returnCodes error -result {only 0 points lie in the window at 27 C}
test fit-5.5 {a level beyond the sweep} -body {
    lasvo::fit::sweep_vgs {0.1 1e-12 0.2 1e-11} 1e-9
} -returnCodes error -result {the sweep does not reach 1e-09 A}
test fit-5.6 {a resistor sweep with two temperatures} -body {
    lasvo::fit::read_resistor [scratch_file short.csv "temp_c,r_ohm\n-40,737375\n27,737381\n"]
} -returnCodes error -match glob -result {*short.csv holds 2 temperatures, and the fit needs 3}
test fit-5.6.1 {a capacitor file without the trim unit} -body {
    lasvo::fit::read_capacitors [scratch_file caps.csv "name,w_um,l_um,c_f\nunit,4.0,4.0,3.4445E-14\n"] {unit trim}
} -returnCodes error -match glob -result {*caps.csv holds no capacitor 'trim'}
test fit-5.7 {a garbled fit file} -body {
    lasvo::fit::load [scratch_file bad.tcl "set fit \{\n"]
} -returnCodes error -match glob -result {fit file *bad.tcl is garbled: *}

# Least-squares laws on known parabolas
#
# The temperature law runs on x = T/T0 - 1 at the twelve characterised
# temperatures, y = 1.5 - 0.3 x + 0.05 x^2. The resistor holds
# R = 100 kOhm (1 + 1e-3 (T - 27) + 2e-6 (T - 27)^2).
set temperatures {-40 -25 -10 5 20 35 50 65 80 95 110 125}
set law_xs [lmap celsius $temperatures {expr {($celsius + 273.15) / 300.15 - 1.0}}]
test fit-6.1 {a temperature law gives back a known parabola} -body {
    lassign [lasvo::fit::quadratic $law_xs [lmap x $law_xs {expr {1.5 - 0.3 * $x + 0.05 * $x * $x}}] n_w] \
        a b c rms
    list [expr {abs($a - 1.5) < 1e-9}] [expr {abs($b + 0.3) < 1e-9}] \
        [expr {abs($c - 0.05) < 1e-9}] [expr {$rms < 1e-9}]
} -result {1 1 1 1}
test fit-6.2 {the resistor law gives back a known parabola} -body {
    set ohms {}
    foreach celsius $temperatures {
        set x [expr {$celsius - 27.0}]
        dict set ohms $celsius [expr {1e5 * (1.0 + 1e-3 * $x + 2e-6 * $x * $x)}]
    }
    set fitted [lasvo::fit::resistor $ohms]
    list [expr {abs([dict get $fitted r0] / 1e5 - 1.0) < 1e-9}] \
        [expr {abs([dict get $fitted tc1] / 1e-3 - 1.0) < 1e-9}] \
        [expr {abs([dict get $fitted tc2] / 2e-6 - 1.0) < 1e-9}] \
        [expr {[dict get $fitted errors r] < 1e-9}]
} -result {1 1 1 1}
test fit-6.3 {a temperature law with every x equal is refused, naming the law} -body {
    catch {lasvo::fit::quadratic {0.1 0.1 0.1 0.1} {1.0 2.0 3.0 4.0} V_TH} message
    list $message [string match *resistor* $message]
} -result {{the V_TH law's parabola is singular} 0}
test fit-6.4 {a resistor law through two temperatures is refused} -body {
    lasvo::fit::resistor {-40 737375.0 27 737381.0}
} -returnCodes error -result {the resistor law's parabola is singular}
test fit-6.5 {a temperature law through three temperatures is refused} -body {
    lasvo::fit::quadratic {-0.2 0.0 0.3} {1.0 2.0 3.0} n_s
} -returnCodes error -result {the n_s law needs at least four temperatures}
test fit-6.6 {a temperature law through four temperatures passes} -body {
    lassign [lasvo::fit::quadratic {-0.2 0.0 0.1 0.3} {1.04 1.0 1.01 1.09} I_spec] a b c
    list [format %.4f $a] [expr {abs($b) < 1e-9}] [format %.4f $c]
} -result {1.0000 1 1.0000}

# V_TH, n_w and n_s at a fixed specific current
#
# Points of the model at 27 C with n_w 1.8, n_s 1.1, V_TH 0.6 V and
# I_spec 20 nA/um, from 0.3 to 500 nA/um, fit back exactly. With +-1 mV
# added to alternate points, the cost is the sum of squared residuals of
# V_GS at the returned parameters.
set known {nw 1.8 ns 1.1 vth 0.6 ispec 2e-8}
set model_points {}
foreach level {0.3 0.6 1 2 5 10 20 50 100 200 500} {
    set density [expr {$level * 1e-9}]
    lappend model_points [lasvo::fit::model_vgs $known $density 27] $density
}
test fit-6.7 {the model's own points give back V_TH, n_w and n_s} -body {
    lassign [lasvo::fit::solve $model_points [lasvo::fit::thermal 27] [expr {log(2e-8)}]] \
        cost nw ns vth
    list [expr {$cost < 1e-20}] [expr {abs($nw - 1.8) < 1e-9}] [expr {abs($ns - 1.1) < 1e-9}] \
        [expr {abs($vth - 0.6) < 1e-9}]
} -result {1 1 1 1}
test fit-6.8 {the cost is the sum of squared residuals of V_GS} -body {
    set sign 1
    set shifted [concat {*}[lmap {volts density} $model_points {
        set sign [expr {-$sign}]
        list [expr {$volts + $sign * 1e-3}] $density
    }]]
    lassign [lasvo::fit::solve $shifted [lasvo::fit::thermal 27] [expr {log(2e-8)}]] cost nw ns vth
    set parameters [dict create nw $nw ns $ns vth $vth ispec 2e-8]
    set sum 0.0
    foreach {volts density} $shifted {
        set sum [expr {$sum + ($volts - [lasvo::fit::model_vgs $parameters $density 27]) ** 2}]
    }
    list [expr {$cost > 1e-6}] [expr {abs($cost / $sum - 1.0) < 1e-9}]
} -result {1 1}
test fit-6.9 {points all at one density are refused} -body {
    lasvo::fit::solve {0.4 1e-9 0.4 1e-9 0.4 1e-9 0.4 1e-9 0.4 1e-9} \
        [lasvo::fit::thermal 27] [expr {log(2e-8)}]
} -returnCodes error -result {the fit of V_TH, n_w and n_s at I_spec 2e-08 A/um is singular}

file delete -force $scratch
cleanupTests
