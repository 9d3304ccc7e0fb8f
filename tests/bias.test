# Bias law, output conductance and the bias bench's post script

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
source tests/helpers.tcl

set scratch [scratch_folder bias]

# Output conductance from a diode sweep and a sweep with the drain held
#
# The held sweep is the diode sweep times exp(0.02 (2.5 V - V_GS)), so the
# table must read g = 0.02 /V at every density.
proc sweeps {} {
    set base {}
    set held {}
    for {set v 0.300} {$v <= 1.2} {set v [expr {$v + 0.005}]} {
        set amps [expr {1e-12 * exp(($v - 0.3) / 0.05)}]
        lappend base $v $amps
        lappend held $v [expr {$amps * exp(0.02 * (2.5 - $v))}]
    }
    return [list [dict create 27 $base] [dict create 27 $held]]
}
test bias-1.1 {the drain table gives back the conductance of the sweeps} -body {
    lassign [sweeps] base held
    set table [lasvo::fit::drain_table $base $held 2.0 2.5]
    lsort -unique [lmap {density g} [dict get $table 27] {format %.5f $g}]
} -result 0.02000
test bias-1.2 {a drain sweep without the base's temperature} -body {
    lassign [sweeps] base held
    lasvo::fit::drain_table [dict create 27 [dict get $base 27] 85 [dict get $base 27]] $held 2.0 2.5
} -returnCodes error -result {the drain sweep has no 85 C}

# Conductance between the table's rows
set fits [dict create drains [dict create bias_n [dict create vds 2.5 table {
    20 {1 0.010 10 0.020}
    35 {1 0.030 10 0.040}
}]]]
test bias-2.1 {halfway in ln density and in temperature} -body {
    # sqrt(10) nA/um is halfway in ln between 1 and 10, and 27.5 C halfway
    # between 20 and 35 C: (0.015 + 0.035) / 2
    format %.4f [lasvo::solve::conductance $fits bias_n [expr {sqrt(10) * 1e-9}] 27.5]
} -result 0.0250
test bias-2.2 {held at the table's ends} -body {
    list [format %.3f [lasvo::solve::conductance $fits bias_n 100e-9 -40]] \
        [format %.3f [lasvo::solve::conductance $fits bias_n 0.1e-9 125]]
} -result {0.020 0.030}

# Pair current table
test bias-3.1 {linear between two rows} -body {
    format %.4g [lasvo::solve::table_at {20 1e-7 25 2e-7} 22]
} -result 1.4e-07
test bias-3.2 {a temperature beyond the table} -body {
    lasvo::solve::table_at {20 1e-7 25 2e-7} 30
} -returnCodes error -result {30 C lies outside the table from 20 to 25 C}

# Post script of the bias bench
proc post {log} {
    set folder [file join $::scratch run]
    file mkdir $folder
    file delete -force [file join $folder run.log]
    if {$log ne ""} {
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel
    }
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 \
        [info nameofexecutable] benches/bias_post.tcl 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}
set solved [lasvo::solve::load design/solved.tcl]
set predicted [expr {[lasvo::solve::table_at [dict get $solved corners tt pair_law] 27] \
    / [dict get $solved bias mirror]}]
set fingers [dict get $solved beta_bias outputs ik]
test bias-4.1 {an IK current 10 % above the prediction reads 10 %} -body {
    lassign [post "ik_a = [expr {1.1 * $predicted * $fingers}]"] status output
    list $status [regexp {ib_error_pct = 10.000} $output]
} -result {0 1}
test bias-4.2 {an IK current 10 % below the prediction reads 10 % too} -body {
    lassign [post "ik_a = [expr {0.9 * $predicted * $fingers}]"] status output
    list $status [regexp {ib_error_pct = 10.000} $output]
} -result {0 1}
test bias-4.3 {a missing log fails} -body {
    post ""
} -match glob -result {1 {bias_post: */run.log is missing}}
test bias-4.4 {a log without the current fails} -body {
    post "ik_a = nan"
} -result {1 {bias_post: run.log holds no ik_a}}

file delete -force $scratch
cleanupTests
