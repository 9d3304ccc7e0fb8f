# Simulator mode of the tool's runs against signoff

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::corners
package require lasvo::characterise
package require lasvo::ngspice
source tests/helpers.tcl

set scratch [scratch_folder mode]
set settings [lasvo::characterise::settings design/char.tcl]
set corner [lindex [lasvo::corners::pick [lasvo::corners::read signoff/sc_vref.limits.toml] ss_cold] 0]
set finger [dict get $settings devices mtn]

# MTN's current density in the reference, in A/um
set density 0.2e-9

# Characterise the corner into a folder and return its MTN sweep
proc characterise {folder} {
    lasvo::characterise::run [list $::corner] $::settings $folder 1
    return [file join $folder [dict get $::corner name] mtn.csv]
}

# Return the sweep point at the corner's temperature nearest to the current
proc sweep_point {path amps} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "temp_c,vgs_v,id_a"} {
        error "$path begins '[lindex $lines 0]', not temp_c,vgs_v,id_a"
    }
    set best {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] celsius volts current
        if {$celsius != [dict get $::corner temp] || $current <= 0} continue
        set distance [expr {abs(log($current / $amps))}]
        if {![llength $best] || $distance < [lindex $best 0]} {
            set best [list $distance $volts $current]
        }
    }
    if {![llength $best]} {
        error "$path holds no sweep at [dict get $::corner temp] C"
    }
    return [lrange $best 1 2]
}

# Write the finger's netlist as the characterisation instantiates it
proc finger_netlist {path} {
    dict with ::finger {
        set text "* MTN finger at its characterised size\n.subckt mtn_finger D G S B\n"
        append text "XM1 D G S B $model w=$w l=$l[lasvo::characterise::junctions $::finger]\n"
        append text ".ends\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Force the current into the finger through signoff and return its V_GS
proc signoff_vgs {name amps {defines {}}} {
    set out [file join $::scratch signoff_$name]
    set command [list signoff sim tests/cases/mode/mode.toml finger -j 1]
    set defines [dict merge [list finger [file join $::scratch mtn_finger.spice]] $defines]
    dict for {key value} $defines {
        lappend command -D $key=$value
    }
    lappend command --corner [dict get $::corner name] --schematic --out $out \
        --at temp=[dict get $::corner temp] --at current=$amps
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim failed: $output"
    }
    set logs [glob -nocomplain -directory [file join $out spec finger] */run.log]
    if {[llength $logs] != 1} {
        error "signoff sim left [llength $logs] run logs under $out, not one: $output"
    }
    set channel [open [lindex $logs 0]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vgs = (\S+)$} $text -> volts] || ![string is double -strict $volts]} {
        error "signoff sim printed no vgs (log [lindex $logs 0]): $output"
    }
    return $volts
}

# Compare the tool's sweep point with signoff's V_GS at its current
proc compare {label csv} {
    set target [expr {$::density * [dict get $::finger w]}]
    lassign [sweep_point $csv $target] volts amps
    progress "mode: $label sweep point [format {%.3f V at %.4g A} $volts $amps], running signoff sim"
    set simulated [signoff_vgs $label $amps]
    set difference [expr {($simulated - $volts) * 1e6}]
    progress [format "mode: %s V_GS %.7f V, signoff %.7f V, difference %.2f uV" \
        $label $volts $simulated $difference]
    return $difference
}

finger_netlist [file join $scratch mtn_finger.spice]

# Tool and signoff in the kit's mode
test mode-1.1 {the tool's V_GS of MTN at ss_cold lies within 3 uV of signoff's} -body {
    progress "mode: characterising ss_cold in the kit's mode"
    set difference [compare kit [characterise [file join $scratch kit]]]
    expr {abs($difference) <= 3.0}
} -result 1

# Tool without the mode, which the check must catch
test mode-1.2 {without the kit's mode the tool's V_GS differs from signoff's by over 10 uV} -body {
    progress "mode: characterising ss_cold with the mode line left out"
    set saved [lasvo::ngspice::behaviour]
    set lasvo::ngspice::behaviour "* compatibility mode left out"
    try {
        set csv [characterise [file join $scratch plain]]
    } finally {
        set lasvo::ngspice::behaviour $saved
    }
    set channel [open [file join $scratch plain ss_cold run .spiceinit]]
    set text [read $channel]
    close $channel
    if {[string match *ngbehavior* $text]} {
        error "the run's .spiceinit still sets a mode: $text"
    }
    expr {abs([compare plain $csv]) > 10.0}
} -result 1

# A check that cannot run fails
test mode-2.1 {a signoff run that fails is an error} -body {
    signoff_vgs missing 2e-9 [list finger [file join $scratch missing.spice]]
} -returnCodes error -match glob -result {signoff sim failed: *missing.spice*}
test mode-2.2 {a bench that prints no vgs is an error} -body {
    set channel [open tests/cases/mode/finger.sp]
    set text [read $channel]
    close $channel
    set path [file join $scratch silent.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map {"print vgs" "print v(g)"} $text]
    close $channel
    signoff_vgs silent 2e-9 [list deck $path]
} -returnCodes error -match glob -result {signoff sim printed no vgs *}

file delete -force $scratch
cleanupTests
