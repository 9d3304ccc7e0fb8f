# Zero-slope temperature against the ratio, simulated and predicted

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::ngspice
package require lasvo::solve
package require lasvo::zerotc
source tests/helpers.tcl

set scratch [scratch_folder ratio]
set review [file join $root tests cases review]

# Model figures under the names that the deck prints
#
# Delta V_GS comes from the solver's dvgs on the committed fits of tt, fed
# with its pair_table under each law, every 5 C as the deck samples it,
# and lasvo::zerotc::find takes the zero slope.
proc model_figures {} {
    set solved [lasvo::solve::load [file join $::root design solved.tcl]]
    set fits [lasvo::fit::load [file join $::root tests cases solve tt.tcl]]
    set pair [dict get $solved vgs_pair]
    set bias [dict get $solved bias]
    set laws [dict create flat $bias drift [dict merge $bias [dict create drift [dict get $solved laws drift]]]]
    set prediction [dict get $solved corners tt]
    lassign [lasvo::solve::widths $pair 1.0] mtk_width
    set mtn_width [expr {[dict get $pair mtn w] * [dict get $pair mtn nf]}]
    set drawn [expr {$mtn_width / [dict get $pair mtn l] / ($mtk_width / [dict get $pair mtk l])}]
    set figures [dict create "sensitivity_mv at 27 C" [expr {1e3 * [lasvo::solve::sensitivity $fits \
        [lasvo::solve::widths $pair $drawn] [dict get $prediction pair] 27]}]]
    dict for {law bias} $laws {
        set table [lasvo::solve::pair_table $fits $bias]
        set predicted [dict get $prediction [expr {$law eq "flat" ? "ratio" : "ratio_drift"}]]
        dict set figures "box_ppm $law drawn" [lasvo::solve::box_tc $fits [lasvo::solve::widths $pair $drawn] $table]
        foreach {center ratio} [list drawn $drawn predicted $predicted] {
            set zeros {}
            foreach factor {0.99 1.00 1.01} {
                set widths [lasvo::solve::widths $pair [expr {$ratio * $factor}]]
                set curve {}
                foreach {celsius amps} $table {
                    if {$celsius % 5 == 0} {
                        lappend curve $celsius [lasvo::solve::dvgs $fits $widths $amps $celsius]
                    }
                }
                set zero [lasvo::zerotc::find $curve]
                dict set figures "zero_c $law $center x$factor" $zero
                lappend zeros $zero
            }
            lassign $zeros low middle high
            if {999 in $zeros} {
                foreach name {"shift_c $law $center x0.99" "shift_c $law $center x1.01" "c_per_pct $law $center"} {
                    dict set figures [subst $name] 999
                }
            } else {
                dict set figures "shift_c $law $center x0.99" [expr {$low - $middle}]
                dict set figures "shift_c $law $center x1.01" [expr {$high - $middle}]
                dict set figures "c_per_pct $law $center" [expr {($high - $low) / 2.0}]
            }
        }
    }
    return $figures
}

# Read a figure of the deck, refusing a missing one and 999
proc figure {values name} {
    if {![dict exists $values $name]} {
        error "the deck printed no '$name'"
    }
    set value [dict get $values $name]
    if {![lasvo::ngspice::finite $value]} {
        error "the deck printed '$value' for '$name', not a number"
    }
    if {$value == 999} {
        error "the deck found no single zero slope for '$name' (999)"
    }
    return $value
}

# Whether a simulated figure lies within a share of the model's
proc agrees {simulated model share} {
    expr {$model != 0 && abs($simulated / double($model) - 1.0) <= $share}
}

# Whether two zero-slope temperatures lie within a bound, or both are 999
proc same_zero {simulated model bound} {
    if {$simulated == 999 || $model == 999} {
        return [expr {$simulated == $model}]
    }
    expr {abs($simulated - $model) <= $bound}
}

# Compare one figure of the deck with the model's, with a progress line
proc compare {values model name share} {
    set simulated [figure $values $name]
    set predicted [figure $model $name]
    puts [format "ratio: %s simulated %.3f, model %.3f" $name $simulated $predicted]
    agrees $simulated $predicted $share
}

# Write a small deck that prints the given lines and run it
proc printing_deck {name lines} {
    set deck [file join $::scratch $name.sp]
    set channel [open $deck w]
    puts $channel [join [list "* Printed values only" "V1 a 0 1" "R1 a 0 1k" ".control" "op" \
        {*}[lmap line $lines {string cat "echo \"" $line "\""}] ".endc" ".end"] \n]
    close $channel
    return [lasvo::ngspice::run_deck $deck [file join $::scratch $name]]
}

# Comparison and reading
test ratio-1.1 {a figure just inside 30 % of the model agrees, above and below} -body {
    list [agrees 12.9 10.0 0.3] [agrees 7.1 10.0 0.3] [agrees -12.9 -10.0 0.3]
} -result {1 1 1}
test ratio-1.2 {a figure just past 30 % of the model does not, above and below} -body {
    list [agrees 13.1 10.0 0.3] [agrees 6.9 10.0 0.3] [agrees -6.9 -10.0 0.3]
} -result {0 0 0}
test ratio-1.3 {a factor 2 either way and a sign change do not agree} -body {
    list [agrees 20.0 10.0 0.3] [agrees 10.0 20.0 0.3] [agrees 10.0 -10.0 0.3] [agrees 1.0 0.0 0.3]
} -result {0 0 0 0}
test ratio-1.4 {zero slopes just inside 3 C agree, in either order} -body {
    list [same_zero 45.9 43.0 3.0] [same_zero 43.0 45.9 3.0] [same_zero 999 999 3.0]
} -result {1 1 1}
test ratio-1.5 {zero slopes just past 3 C, or a zero against none, do not agree} -body {
    list [same_zero 46.1 43.0 3.0] [same_zero 43.0 46.1 3.0] [same_zero 999 43.0 3.0] [same_zero 43.0 999 3.0]
} -result {0 0 0 0}
test ratio-1.6 {a deck that prints a garbled figure fails} -body {
    printing_deck garbled {"c_per_pct drift predicted = fast"}
} -returnCodes error -match glob -result {garbled.sp (log *): cannot read the value of 'c_per_pct drift predicted' in: c_per_pct drift predicted = fast}
test ratio-1.7 {a deck that finds no zero slope fails} -body {
    figure [printing_deck no_zero {"c_per_pct drift predicted = 999"}] "c_per_pct drift predicted"
} -returnCodes error -result {the deck found no single zero slope for 'c_per_pct drift predicted' (999)}
test ratio-1.8 {a figure that the deck did not print fails} -body {
    figure {{sensitivity_mv at 27 C} 17.6} "c_per_pct drift predicted"
} -returnCodes error -result {the deck printed no 'c_per_pct drift predicted'}

# The committed deck against the sizing
test ratio-2.1 {the committed deck follows from design/solved.tcl and the pair netlist} -body {
    puts "ratio: writing the deck again into $scratch"
    set fresh [file join $scratch ratio_sensitivity.sp]
    exec [info nameofexecutable] [file join $review ratio_sensitivity.tcl] tt $fresh
    string equal [lasvo::files::read_text $fresh deck] \
        [lasvo::files::read_text [file join $review ratio_sensitivity.sp] deck]
} -result 1

# The deck's run against the model
puts "ratio: predicting the zero slopes from the fits of tt"
set model [model_figures]
puts "ratio: running ratio_sensitivity with ngspice in $scratch"
set started [clock seconds]
if {[catch {lasvo::ngspice::run_deck [file join $review ratio_sensitivity.sp] \
        [file join $scratch run]} values]} {
    puts "ratio: the deck failed: $values"
    set values {}
}
puts "ratio: ran in [expr {[clock seconds] - $started}] s"

test ratio-3.1 {Delta V_GS for a factor e of pair current at tt and 27 C, within 1 %} -body {
    compare $values $model "sensitivity_mv at 27 C" 0.01
} -result 1
test ratio-3.2 {zero slope under the drifting law for 1 % of ratio about its prediction, within 30 %} -body {
    compare $values $model "c_per_pct drift predicted" 0.3
} -result 1
test ratio-3.3 {the same for each sign of the step} -body {
    list [compare $values $model "shift_c drift predicted x0.99" 0.3] \
        [compare $values $model "shift_c drift predicted x1.01" 0.3]
} -result {1 1}
test ratio-3.4 {zero slope under the drifting law for 1 % about the drawn ratio, within 30 %} -body {
    compare $values $model "c_per_pct drift drawn" 0.3
} -result 1
test ratio-3.5 {zero slope under the flat law for 1 % about the drawn ratio, within 30 %} -body {
    compare $values $model "c_per_pct flat drawn" 0.3
} -result 1
test ratio-3.6 {one zero slope under the flat law at its predicted ratio, in the deck and the model} -body {
    set simulated [figure $values "zero_c flat predicted x1.00"]
    set predicted [figure $model "zero_c flat predicted x1.00"]
    list [figure $values "turns flat predicted x1.00"] [same_zero $simulated $predicted 3.0]
} -result {1 1}
test ratio-3.7 {every zero-slope temperature within 3 C of the model's, or none in both} -body {
    set misses {}
    dict for {name predicted} $model {
        if {![string match zero_c* $name]} continue
        if {![dict exists $values $name] || ![lasvo::ngspice::finite [dict get $values $name]]} {
            lappend misses $name
            continue
        }
        set simulated [dict get $values $name]
        puts [format "ratio: %s simulated %s, model %.2f" $name $simulated $predicted]
        if {![same_zero $simulated $predicted 3.0]} {
            lappend misses $name
        }
    }
    set misses
} -result {}
test ratio-3.8 {zero slope under the flat law for 1 % about its prediction, within 30 %} -body {
    compare $values $model "c_per_pct flat predicted" 0.3
} -result 1
test ratio-3.9 {box TC at the drawn ratio within 0.5 ppm/C of the model's under each law} -body {
    lmap law {flat drift} {
        set name "box_ppm $law drawn"
        puts [format "ratio: %s simulated %.2f, model %.2f" $name [figure $values $name] [figure $model $name]]
        expr {abs([figure $values $name] - [figure $model $name]) <= 0.5}
    }
} -result {1 1}

file delete -force $scratch
cleanupTests
