#!/usr/bin/env tclsh
# Bias current against the prediction

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::solve

proc fail {message} {
    puts stderr "bias_post: $message"
    exit 1
}

# Read the run's log
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this script through signoff"
    }
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    fail "$log is missing"
}
set channel [open $log r]
set text [read $channel]
close $channel
if {![regexp -line {^\s*ik_a\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)} $text -> amps]} {
    fail "run.log holds no ik_a"
}

# Predicted I_B at the run's temperature and the corner's supply
if {[catch {lasvo::solve::load [file join $root design solved.tcl]} solved]} {
    fail $solved
}
set corner $env(SIGNOFF_CORNER)
if {![dict exists $solved corners $corner]} {
    fail "design/solved.tcl holds no prediction for corner $corner"
}
set fingers [dict get $solved beta_bias outputs ik]
set mirror [dict get $solved bias mirror]
if {[catch {lasvo::solve::table_at [dict get $solved corners $corner pair_law] $env(SIGNOFF_TEMP)} pair]} {
    fail $pair
}
set predicted [expr {$pair / $mirror}]

# Move the prediction to the run's supply, where it differs from the corner's
if {[info exists env(SIGNOFF_VDD)]} {
    set supply [dict get $solved corners $corner supply]
    if {[catch {
        set scale [expr {[lasvo::solve::table_at $supply $env(SIGNOFF_VDD)] \
            / [lasvo::solve::table_at $supply [dict get $solved corners $corner vdd]]}]
    } message]} {
        fail $message
    }
    set predicted [expr {$predicted * $scale}]
}

# Compare
set simulated [expr {$amps / $fingers}]
puts [format "ib_na = %.4f" [expr {$simulated * 1e9}]]
puts [format "ib_predicted_na = %.4f" [expr {$predicted * 1e9}]]
puts [format "ib_error_pct = %.3f" [expr {100.0 * abs($simulated / $predicted - 1.0)}]]
