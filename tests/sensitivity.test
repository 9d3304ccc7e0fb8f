# Pair current sensitivity of the extracted pair

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
package require lasvo::ngspice
package require lasvo::corners
source tests/helpers.tcl

set scratch [scratch_folder sensitivity]

# Draw and extract the pair at the solved sizes
#
# The solver predicts the change of Delta V_GS for a factor e of pair
# current at tt and 27 C, with both devices at the pair current times
# exp(-1/2) and exp(1/2). The extracted pair is simulated at the same two
# currents, each a fresh operating point at 27 C.
proc extracted_pair {} {
    set copy [file join $::scratch repository]
    copy_repository $copy
    progress "sensitivity: drawing vgs_pair in $copy and extracting it with signoff"
    lassign [lasvo_in $copy layout vgs_pair] status output
    if {$status} {
        error "layout failed: $output"
    }
    set here [pwd]
    cd $copy
    try {
        if {[catch {exec signoff extract signoff/sc_vref.toml vgs_pair \
                --out [file join $::scratch signoff] --to [file join $::scratch extracted] 2>@1} output]} {
            error "signoff extract failed: $output"
        }
    } finally {
        cd $here
        file delete -force $copy
    }
    set path [file join $::scratch extracted vgs_pair.spice]
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

proc simulated_sensitivity {netlist amps} {
    set tt [lindex [lasvo::corners::read [file join $::root signoff sc_vref.limits.toml]] 0]
    # The deck runner takes paths relative to the deck's folder
    set relative [file join {*}[lrange [file split $netlist] [llength [file split $::scratch]] end]]
    set lines [list "* Pair current sensitivity at tt" {*}[lasvo::corners::models $tt] \
        ".include $relative" ""]
    foreach {name factor} {low -0.5 high 0.5} {
        set current [format %.6g [expr {$amps * exp($factor)}]]
        lappend lines "X$name k$name k$name 0 n$name n$name 0 0 vgs_pair" \
            "IK$name 0 k$name $current" "IN$name 0 n$name $current"
    }
    lappend lines "" ".control" "set num_threads=1" "option temp=27" "op" \
        "let delta_low = v(klow) - v(nlow)" "let delta_high = v(khigh) - v(nhigh)" \
        {echo "delta_low = $&delta_low"} {echo "delta_high = $&delta_high"} ".endc" ".end"
    set deck [file join $::scratch sensitivity.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    progress "sensitivity: simulating the extracted pair at two currents"
    set values [lasvo::ngspice::run_deck $deck [file join $::scratch run]]
    return [expr {[dict get $values delta_high] - [dict get $values delta_low]}]
}

set solved [lasvo::solve::load [file join $root design solved.tcl]]
set predicted [dict get $solved corners tt sensitivity]
set amps [dict get $solved corners tt pair]

test sensitivity-1.1 {the solver's sensitivity at tt and 27 C against the extracted pair, within 3 %} -body {
    set simulated [simulated_sensitivity [extracted_pair] $amps]
    puts [format "sensitivity: predicted %.3f mV, simulated %.3f mV for a factor e at %.1f nA" \
        [expr {1e3 * $predicted}] [expr {1e3 * $simulated}] [expr {1e9 * $amps}]]
    expr {abs($predicted / $simulated - 1.0) <= 0.03}
} -result 1

cleanupTests
