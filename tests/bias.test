# Bias tables and the bias bench's post script

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
package require lasvo::ngspice
source tests/helpers.tcl

set scratch [scratch_folder bias]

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

# A log of the bias bench: the IK current and the node voltages of a run at
# ss_cold and 2.0 V
proc log {amps args} {
    set lines [list "ik_a                =  $amps from=  9.000000e-04 to=  1.000000e-03"]
    foreach {name volts} {vdd_v 2.0 ik_v 0.859 in_v 0.413 ia_v 1.2 vp_v 0.794 vpc_v 0.535 vn_v 0.811
            vnc_v 0.926 vr_v 0.043 b1_v 0.075 b2_v 0.117 a3_v 1.802 a4_v 1.803 ak_v 1.801
            an_v 1.800 aa_v 1.804} {
        lappend lines "$name                =  $volts from=  9.000000e-04 to=  1.000000e-03"
    }
    foreach {from to} $args {
        set lines [lmap line $lines {string map [list $from $to] $line}]
    }
    return [join $lines \n]
}
test bias-4.1 {an IK current 10 % above the prediction reads 10 %} -body {
    lassign [post [log [expr {1.1 * $predicted * $fingers}]]] status output
    list $status [regexp {ib_error_pct = 10.000} $output]
} -result {0 1}
test bias-4.2 {an IK current 10 % below the prediction reads 10 % too} -body {
    lassign [post [log [expr {0.9 * $predicted * $fingers}]]] status output
    list $status [regexp {ib_error_pct = 10.000} $output]
} -result {0 1}
test bias-4.3 {a missing log fails} -body {
    post ""
} -match glob -result {1 {bias_post: */run.log is missing}}
test bias-4.4 {a log with a garbled current fails} -body {
    post [log nan]
} -match glob -result {1 {bias_post: run.log: cannot read the value of 'ik_a' in: ik_a*=  nan *}}
test bias-4.5 {a log without a node voltage fails} -body {
    post [log 1e-7 vpc_v xx_v]
} -result {1 {bias_post: run.log holds no vpc_v}}

# Voltages across the devices, taken by hand from the log: M2C from VPC to
# B2 (0.535 - 0.117), M4 from VDD to A4 (2.0 - 1.803), the IK cascode from
# AK to the MTK gate (1.801 - 0.859) and the IA cascode from AA to 1.2 V
test bias-4.6 {the voltage across each device follows its nodes} -body {
    lassign [post [log 1e-7]] status output
    lmap name {m2c m4 kc ac} {
        regexp -line "^vds_${name}_v = (\\S+)" $output -> volts
        set volts
    }
} -result {0.4180 0.1970 0.9420 0.6040}

# Start-up time of bias_start's control block on a made-up IK current: a
# spike of 100 nA at 1 us, back to 0 by 2 us, and a rise from 10 to 20 us
# to 100 nA, where it stays. The last crossing of 90 nA is at 19 us.
proc start_time {final} {
    set channel [open benches/bias_start.sp]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*\.endc)\n} $text -> control]} {
        error "benches/bias_start.sp has no control block"
    }
    set folder [file join $::scratch start]
    file mkdir $folder
    set deck [file join $folder start.sp]
    set channel [open $deck w]
    puts $channel [join [list "* Start-up time of a made-up current" \
        "I1 0 ik PWL(0 0 1u 100n 2u 0 10u 0 20u $final 3m $final)" "VK ik 0 0" \
        $control ".end"] \n]
    close $channel
    dict get [lasvo::ngspice::run_deck $deck [file join $folder run]] t90_us
}
test bias-5.1 {a spike before the loop runs does not count} -body {
    format %.1f [start_time 100n]
} -result 19.0
test bias-5.2 {a bias that ends below 1 nA reads 999} -body {
    format %.0f [start_time 0.5n]
} -result 999

file delete -force $scratch
cleanupTests
