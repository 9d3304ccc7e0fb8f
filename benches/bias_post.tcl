#!/usr/bin/env tclsh
# Bias current against the prediction

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::solve
package require lasvo::ngspice

proc fail {message} {
    puts stderr "bias_post: $message"
    exit 1
}

# Read the run's log
foreach name {SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this script through signoff"
    }
}
if {[catch {lasvo::ngspice::signoff_log} text]} {
    fail $text
}
if {[catch {lasvo::ngspice::values $text run.log} values]} {
    fail $values
}
set names {ik_a vdd_v ik_v in_v ia_v vp_v vpc_v vn_v vnc_v vr_v b1_v b2_v a3_v a4_v ak_v an_v aa_v}
foreach name $names {
    if {![dict exists $values $name]} {
        fail "run.log holds no $name"
    }
    set value [dict get $values $name]
    if {$value != $value} {
        fail "run.log gives $name as $value"
    }
    set $name $value
}
set amps $ik_a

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

# Voltage across each device, cascodes after the device that each holds
set across [dict create \
    m1 $b1_v m1c [expr {$vn_v - $b1_v}] m2 [expr {$b2_v - $vr_v}] m2c [expr {$vpc_v - $b2_v}] \
    m3 [expr {$vdd_v - $a3_v}] m3c [expr {$a3_v - $vp_v}] m4 [expr {$vdd_v - $a4_v}] m4c [expr {$a4_v - $vnc_v}] \
    k [expr {$vdd_v - $ak_v}] kc [expr {$ak_v - $ik_v}] n [expr {$vdd_v - $an_v}] nc [expr {$an_v - $in_v}] \
    a [expr {$vdd_v - $aa_v}] ac [expr {$aa_v - $ia_v}]]
dict for {device volts} $across {
    puts [format "vds_%s_v = %.4f" $device $volts]
}
