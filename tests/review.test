# Deck runner and the review decks

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::ngspice
package require lasvo::kit
source tests/helpers.tcl

set scratch [scratch_folder review]
set cases [file join $root tests cases spice]

# Run a deck of tests/cases/spice in its own run folder
proc run_case {name} {
    lasvo::ngspice::run_deck [file join $::cases $name.sp] [file join $::scratch $name]
}

# Run with a changed PDK_ROOT, or none, and restore it after
proc with_kit {value script} {
    set saved $::env(PDK_ROOT)
    if {$value eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        uplevel 1 $script
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Paths of a deck
test review-1.1 {the kit comes from PDK_ROOT and a relative include from the deck's folder} -body {
    set text [lasvo::ngspice::localise [file join $cases divider.sp]]
    list [expr {[string first ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" $text] >= 0}] \
        [expr {[string first ".include [file join $cases divider_cell.spice]" $text] >= 0}]
} -result {1 1}
test review-1.2 {a deck that names the kit by an absolute path is refused} -body {
    lasvo::ngspice::localise [file join $cases absolute_kit.sp]
} -returnCodes error -result {absolute_kit.sp:5: /nokit/libs.tech/combined/sky130.lib.spice is an absolute path; name the kit as $PDK_ROOT}
test review-1.3 {PDK_ROOT unset} -body {
    with_kit "" {lasvo::ngspice::localise [file join $cases divider.sp]}
} -returnCodes error -result {PDK_ROOT is not set: set it to the folder that holds sky130A}
test review-1.4 {PDK_ROOT without the kit} -body {
    with_kit [file join $scratch nokit] {lasvo::ngspice::localise [file join $cases divider.sp]}
} -returnCodes error -match glob -result {PDK_ROOT (*nokit) holds no sky130A}
test review-1.5 {missing deck} -body {
    lasvo::ngspice::localise [file join $cases absent.sp]
} -returnCodes error -match glob -result {deck *absent.sp is missing}

test review-1.6 {a kit file that is missing is named with what it is} -body {
    lasvo::kit::file_of "Magic start-up file" libs.tech magic absent.magicrc
} -returnCodes error -match glob -result {the kit's Magic start-up file */sky130A/libs.tech/magic/absent.magicrc is missing}
test review-1.7 {a kit file that is there is found below PDK_ROOT} -body {
    expr {[lasvo::kit::file_of "combined library" libs.tech combined sky130.lib.spice] eq \
        [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]}
} -result 1

# Runs
test review-2.1 {a divider by four gives the hand value of 0.25 V} -body {
    run_case divider
} -result {tap_v 0.25}
test review-2.2 {a failed measure is an error} -body {
    run_case failed_measure
} -returnCodes error -match glob -result {failed_measure.sp (log *): Error: measure  rise_time *out of interval}
test review-2.3 {an unknown device is an error} -body {
    run_case unknown_model
} -returnCodes error -match glob -result {unknown_model.sp: ngspice failed (log *): Error: unknown subckt: xbody *}
test review-2.4 {a run with no value is an error} -body {
    run_case no_value
} -returnCodes error -match glob -result {no_value.sp (log *): the run printed no value}
test review-2.5 {a value that is not a number is an error} -body {
    run_case garbled_value
} -returnCodes error -match glob -result {garbled_value.sp (log *): cannot read the value of 'current' in: current = high}
test review-2.6 {a value of nan is an error} -body {
    run_case nan_value
} -returnCodes error -match glob -result {nan_value.sp (log *): cannot read the value of 'current' in: current = nan}
test review-2.7 {finite numbers pass and nan and inf fail, in either case} -body {
    lmap value {1.5e-9 -0.25 nan NaN inf -Inf} {lasvo::ngspice::finite $value}
} -result {1 1 0 0 0 0}

# The review decks from a clone in another folder
set copy [file join $scratch clone]
copy_repository $copy
test review-3.1 {lasvo review runs a deck from a clone in another folder} -body {
    puts "review: running pair_corners in $copy"
    lassign [lasvo_in $copy review pair_corners] status output
    list $status [regexp {review pair_corners: dvgs_mv = 45[0-9]\.[0-9]+} $output] \
        [file exists [file join $copy build review pair_corners ngspice.log]]
} -result {0 1 1}
test review-3.2 {lasvo review without PDK_ROOT fails with a clear message} -body {
    with_kit "" {lasvo_in $copy review}
} -result {1 {lasvo: PDK_ROOT is not set: set it to the folder that holds sky130A}}
test review-3.3 {lasvo review of an unknown deck} -body {
    lasvo_in $copy review nodeck
} -match glob -result {1 {lasvo: no review deck 'nodeck' in tests/cases/review (decks: pair_corners, *)}}

file delete -force $scratch
cleanupTests
