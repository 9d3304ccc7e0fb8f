# Corners, settings and the characterisation runs

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::corners
package require lasvo::characterise
source tests/helpers.tcl

set scratch [scratch_folder char]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Corners of the limits file
test char-1.1 {the five corners of the specification, in order} -body {
    lmap corner [lasvo::corners::read signoff/sc_vref.limits.toml] {
        list [dict get $corner name] [dict get $corner process] \
            [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    }
} -result {{tt tt nom} {ss_cold ss high} {ff_hot ff low} {sf_cold sf low} {fs_hot fs high}}
test char-1.2 {an unknown corner key} -body {
    lasvo::corners::read [scratch_file unknown.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\nvoltage = 3\n"]
} -returnCodes error -match glob -result {*unknown.toml:6: unknown corner key 'voltage' *}
test char-1.3 {a corner without a process} -body {
    lasvo::corners::read [scratch_file noprocess.toml "\[\[corner\]\]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n"]
} -returnCodes error -match glob -result {limits file *noprocess.toml: a corner has no process}
test char-1.4 {a process the kit's library does not name} -body {
    lasvo::corners::read [scratch_file nokit.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 3.3\ntemp = 27\n"]
} -returnCodes error -match glob -result {*corner x has process 'nokit' (expected tt, ss, ff, sf, fs)}
test char-1.5 {a file with no corner} -body {
    lasvo::corners::read [scratch_file none.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {limits file *none.toml has no \[\[corner\]\]}
test char-1.6 {a garbled corner line} -body {
    lasvo::corners::read [scratch_file garbled.toml "\[\[corner\]\]\nname \"tt\"\n"]
} -returnCodes error -match glob -result {*garbled.toml:2: cannot read 'name "tt"'}
test char-1.7 {an unknown corner name} -body {
    lasvo::corners::pick [lasvo::corners::read signoff/sc_vref.limits.toml] {tt nocorner}
} -returnCodes error -result {no corner 'nocorner' (corners: tt, ss_cold, ff_hot, sf_cold, fs_hot)}

# Model sections
test char-2.1 {ss_cold loads the ss section with the high resistor and capacitor} -body {
    set lines [lasvo::corners::models {name ss_cold process ss res high cap high}]
    lmap line $lines {
        if {[string match .include* $line]} {file tail [lindex $line 1]} else continue
    }
} -result {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice ss.spice specialized_cells.spice res_high__cap_high.spice res_high__cap_high__lin.spice}
test char-2.2 {a corner with an unknown resistor level} -body {
    lasvo::corners::models {name x process tt res medium}
} -returnCodes error -result {corner x: res is 'medium' (expected high, low or nom)}

# Settings
set settings [lasvo::characterise::settings design/char.tcl]
test char-3.1 {twelve temperatures from -40 to 125 C} -body {
    dict get $settings temperatures
} -result {-40 -25 -10 5 20 35 50 65 80 95 110 125}
test char-3.2 {a window that does not rise} -body {
    set channel [open design/char.tcl]
    set text [read $channel]
    close $channel
    file copy -force design/solved.tcl [file join $scratch solved.tcl]
    lasvo::characterise::settings [scratch_file window.tcl \
        [string map {{window {0.3 3.0}} {window {3.0 0.3}}} $text]]
} -returnCodes error -match glob -result {*device mtk has window '3.0 0.3', which does not rise}
test char-3.3 {garbled settings} -body {
    lasvo::characterise::settings [scratch_file garbled.tcl "set devices \{\n"]
} -returnCodes error -match glob -result {settings file *garbled.tcl is garbled: *}

# Sweep files from ngspice
test char-4.1 {a short sweep} -body {
    lasvo::characterise::read_sweep [scratch_file short " 0.0 1e-15\n 0.005 2e-15\n"] 3
} -returnCodes error -match glob -result {*short holds 2 points, not 3}
test char-4.2 {a garbled sweep line} -body {
    lasvo::characterise::read_sweep [scratch_file garbled " 0.0 1e-15\n 0.005 nan x\n"] 2
} -returnCodes error -match glob -result {*garbled:2: cannot read ' 0.005 nan x'}
test char-4.3 {a missing sweep} -body {
    lasvo::characterise::read_sweep [file join $scratch absent] 2
} -returnCodes error -match glob -result {sweep *absent is missing}

# A run at one corner
test char-5.1 {characterise at tt writes each device and the resistor} -body {
    puts "char: characterising tt in $scratch"
    set tt [lasvo::corners::pick [lasvo::corners::read signoff/sc_vref.limits.toml] tt]
    lasvo::characterise::run $tt $settings [file join $scratch out] 1
    set counts {}
    foreach device {mtk mtn bias_n bias_p resistor} {
        set channel [open [file join $scratch out tt $device.csv]]
        lappend counts $device [llength [split [string trim [read $channel]] \n]]
        close $channel
    }
    set counts
} -result {mtk 7213 mtn 4333 bias_n 7213 bias_p 7213 resistor 13}
test char-5.2 {a run whose deck fails leaves no CSV} -body {
    set broken $settings
    dict set broken devices mtk model nokit_device
    set tt [lasvo::corners::pick [lasvo::corners::read signoff/sc_vref.limits.toml] tt]
    list [catch {lasvo::characterise::run $tt $broken [file join $scratch broken] 1} message] \
        [string match "*ngspice failed*" $message] [file exists [file join $scratch broken tt mtk.csv]]
} -result {1 1 0}

# Command line
test char-6.1 {jobs must be a whole number} -body {
    lasvo_in $root characterise --jobs 0
} -result {1 {lasvo: --jobs must be a whole number of at least 1, not '0'}}
test char-6.2 {an unknown corner on the command line} -body {
    lasvo_in $root characterise --corners tt,nocorner
} -result {1 {lasvo: no corner 'nocorner' (corners: tt, ss_cold, ff_hot, sf_cold, fs_hot)}}

test char-6.3 {fit before characterise names the missing step} -body {
    set copy [file join $scratch clone]
    copy_repository $copy
    lasvo_in $copy fit --corners tt
} -match glob -result {1 {lasvo: fit tt: */build/char/tt is missing; run lasvo characterise first}}

file delete -force $scratch
cleanupTests
