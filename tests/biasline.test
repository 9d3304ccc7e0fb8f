# Supply dependence of the bias outputs

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::biasline
package require lasvo::ngspice
package require lasvo::corners
package require lasvo::solve
source tests/helpers.tcl

set scratch [scratch_folder biasline]

# Currents of every output at the three supplies, in nA, with one changed
proc currents {args} {
    set result {}
    foreach supply {2.0 3.3 5.0} {
        foreach output {ik in ia} {
            dict set result $supply $output 100e-9
        }
    }
    foreach {supply output nano} $args {
        dict set result $supply $output [expr {$nano * 1e-9}]
    }
    return $result
}

proc figure {name args} {
    format %.4f [dict get [lasvo::biasline::figures [currents {*}$args]] $name]
}

# Supply dependence
test biasline-1.1 {6 % over 3 V about the middle reads 2 %/V} -body {
    figure line_ik_pct_per_v 2.0 ik 98.0 5.0 ik 104.0
} -result 2.0000
test biasline-1.2 {a rise just past 2 %/V reads past it} -body {
    figure line_pct_per_v 2.0 ik 98.0 5.0 ik 104.03
} -result 2.0100
test biasline-1.3 {a falling current counts by its size} -body {
    list [figure line_ia_pct_per_v 2.0 ia 104.03 5.0 ia 98.0] \
        [figure line_pct_per_v 2.0 ia 104.03 5.0 ia 98.0]
} -result {-2.0100 2.0100}
test biasline-1.4 {the worst output is picked in either order} -body {
    list [figure line_pct_per_v 2.0 ik 98.0 5.0 ik 104.03 5.0 ia 101.0] \
        [figure line_pct_per_v 2.0 ia 98.0 5.0 ia 104.03 5.0 ik 101.0]
} -result {2.0100 2.0100}

# Match of IN to IK
test biasline-2.1 {IN 0.201 % above IK reads just past 0.2 %} -body {
    figure match_pct 3.3 in 100.201
} -result 0.2010
test biasline-2.2 {the worst supply is picked in either order} -body {
    list [figure match_pct 2.0 in 100.21 5.0 in 99.95] [figure match_pct 2.0 in 99.95 5.0 in 100.21]
} -result {0.2100 0.2100}
test biasline-2.3 {IN below IK counts by its size} -body {
    figure match_pct 5.0 in 99.79
} -result 0.2100

# Reading the log
proc log {args} {
    set lines {}
    dict for {supply entry} [currents] {
        dict for {output amps} $entry {
            lappend lines [format "%-20s=  %.6e from=  9.000000e-04 to=  1.000000e-03" \
                [lasvo::biasline::name $output $supply] $amps]
        }
    }
    foreach {from to} $args {
        set lines [lmap line $lines {string map [list $from $to] $line}]
    }
    return [join $lines \n]
}
test biasline-3.1 {a whole log gives every current} -body {
    expr {[dict get [lasvo::biasline::currents [log] run.log] 3.3 ia] * 1e9}
} -result 100.0
test biasline-3.2 {a log without one current fails} -body {
    lasvo::biasline::currents [log {ia_5v0 } {xx_5v0 }] run.log
} -returnCodes error -result {run.log holds no ia_5v0}
test biasline-3.3 {currents that flow the wrong way fail} -body {
    lasvo::biasline::currents [log {=  1.000000e-07} {=  -1.000000e-07}] run.log
} -returnCodes error -result {run.log: ik_2v0 is -1.000000e-07 A, not a current into the load}
test biasline-3.4 {garbled values fail} -body {
    lasvo::biasline::currents [log {=  1.000000e-07} {=  nan}] run.log
} -returnCodes error -match glob -result {run.log: cannot read the value of 'ik_2v0' in: ik_2v0*=  nan *}
test biasline-3.5 {a failed measure fails} -body {
    lasvo::biasline::currents "[log]\nError: measure ik_5v0 failed" run.log
} -returnCodes error -match glob -result {run.log: *failed*}

# Post script
proc post {text} {
    set folder [file join $::scratch post]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} {
        set channel [open [file join $folder run.log] w]
        puts $channel $text
        close $channel
    }
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
        benches/bias_line_post.tcl 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}
test biasline-4.1 {the post script prints every figure} -body {
    lassign [post [log]] status output
    list $status [regexp -all {= 0.0000} $output] [regexp {line_pct_per_v = 0.0000} $output]
} -result {0 5 1}
test biasline-4.2 {a missing log fails} -body {
    post ""
} -match glob -result {1 {bias_line_post: */run.log is missing}}
test biasline-4.3 {a log with a missing current fails} -body {
    post [log {ik_2v0 } {xx_2v0 }]
} -result {1 {bias_line_post: run.log holds no ik_2v0}}

# Second simulation: the bench's one run at tt against three operating
# points of the same schematic, with the figures taken here by hand
proc operating_point {supply} {
    set tt [lindex [lasvo::corners::read signoff/sc_vref.limits.toml] 0]
    set lines [list "* Bias at $supply V" {*}[lasvo::corners::models $tt] \
        ".include beta_bias.spice" ".include vgs_pair.spice" \
        "VDD vdd 0 $supply" "XB vdd 0 ik in ia beta_bias" "XP dk dk 0 dn dn 0 0 vgs_pair" \
        "VK ik dk 0" "VN in dn 0" "VA ia la 0" "VLA la 0 1.2" \
        ".control" "set num_threads=1" "option temp=27" "op" \
        {echo "ik = $&i(VK)"} {echo "in = $&i(VN)"} {echo "ia = $&i(VA)"} ".endc" ".end"]
    set folder [file join $::scratch op]
    file mkdir $folder
    foreach cell {beta_bias vgs_pair} {
        file copy -force [file join netlist $cell.spice] [file join $folder $cell.spice]
    }
    set deck [file join $folder op[string map {. v} $supply].sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return [lasvo::ngspice::run_deck $deck [file join $folder run[string map {. v} $supply]]]
}
test biasline-5.1 {the bench at tt against three operating points, within 0.02 %/V and 0.01 %} -body {
    puts "biasline: running the bias_line bench at tt on the schematic through signoff"
    if {[catch {exec signoff sim signoff/sc_vref.toml bias_line --corner tt --schematic \
            --out [file join $scratch signoff] 2>@1} output]} {
        error "signoff sim failed: $output"
    }
    if {![regexp {line_pct_per_v=([0-9.eE+-]+), match_pct=([0-9.eE+-]+)} $output -> bench match]} {
        error "signoff sim printed no line_pct_per_v and match_pct: $output"
    }
    puts "biasline: three operating points at 2.0, 3.3 and 5.0 V"
    foreach supply {2.0 3.3 5.0} {
        set point($supply) [operating_point $supply]
    }
    set pair [dict get [lasvo::solve::load design/solved.tcl] corners tt pair]
    if {[dict get $point(2.0) ik] < 0.5 * $pair} {
        error "the operating point at 2.0 V lies off: IK [dict get $point(2.0) ik] A"
    }
    set hand 0.0
    foreach output {ik in ia} {
        set slope [expr {100.0 * ([dict get $point(5.0) $output] - [dict get $point(2.0) $output]) \
            / ([dict get $point(3.3) $output] * 3.0)}]
        set hand [expr {max($hand, abs($slope))}]
    }
    set hand_match [expr {100.0 * max(abs([dict get $point(2.0) in] / [dict get $point(2.0) ik] - 1.0), \
        abs([dict get $point(3.3) in] / [dict get $point(3.3) ik] - 1.0), \
        abs([dict get $point(5.0) in] / [dict get $point(5.0) ik] - 1.0))}]
    puts [format "biasline: bench %.4f %%/V and %.4f %%, operating points %.4f %%/V and %.4f %%" \
        $bench $match $hand $hand_match]
    list [expr {abs($bench - $hand) <= 0.02}] [expr {abs($match - $hand_match) <= 0.01}]
} -result {1 1}

file delete -force $scratch
cleanupTests
