#!/usr/bin/env tclsh
# Zero-TC placement bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::solve
package require lasvo::zerotc

proc fail {message} {
    puts stderr "zerotc: $message"
    exit 1
}

# Ratios swept around the corner's prediction, and the temperatures
set factors {0.8 0.9 1.0 1.1 1.25}
set sweep {-40 125 5}

# Read the corner and the solved sizing
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set corner $env(SIGNOFF_CORNER)
if {[catch {lasvo::solve::load [file join $root design solved.tcl]} solved]} {
    fail $solved
}
if {![dict exists $solved corners $corner]} {
    fail "design/solved.tcl holds no prediction for corner $corner"
}
set prediction [dict get $solved corners $corner]
set predicted [dict get $prediction ratio]
set drawn [dict get $solved ratio]

# Pair current of the bias law at the corner, a table in temper
set table [dict get $prediction pair_law]
if {[llength $table] < 4 || [llength $table] % 2} {
    fail "design/solved.tcl holds no pair current table for corner $corner"
}
set current "pwl(temper, [join $table {, }])"

# One pair for each ratio, MTN's current scaled by drawn / ratio
set lines [list "* Zero-TC placement at $corner" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""]
set ratios {}
set index 0
foreach factor $factors {
    incr index
    set ratio [expr {$predicted * $factor}]
    lappend ratios $ratio
    lappend lines "XPAIR$index dk$index dk$index 0 dn$index dn$index 0 0 vgs_pair" \
        "BK$index 0 dk$index I = $current" \
        "BN$index 0 dn$index I = $current * [format %.6g [expr {$drawn / $ratio}]]"
}
lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" \
    "dc temp [join $sweep { }]"
set vectors {}
for {set i 1} {$i <= [llength $factors]} {incr i} {
    lappend vectors "v(dk$i)-v(dn$i)"
}
lappend lines "wrdata zerotc_sweep.txt [join $vectors { }]" "echo \"zerotc_done = 1\"" ".endc" ".end"
set deck [file join $env(SIGNOFF_DIR) zerotc.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# Run ngspice in the run folder
cd $env(SIGNOFF_DIR)
set env(OMP_NUM_THREADS) 1
if {[catch {exec ngspice -b zerotc.sp < /dev/null > zerotc.log 2>@1} message]} {
    fail "ngspice failed on zerotc.sp (log [file join $env(SIGNOFF_DIR) zerotc.log]): $message"
}
set channel [open zerotc.log r]
set log [read $channel]
close $channel
if {[regexp -line {^.*([Ee]rror|failed).*$} $log line]} {
    fail "ngspice reported: $line"
}
if {![string match "*zerotc_done = 1*" $log]} {
    fail "ngspice did not finish zerotc.sp"
}

# Zero-slope temperature of each ratio
if {![file exists zerotc_sweep.txt]} {
    fail "ngspice wrote no zerotc_sweep.txt"
}
set channel [open zerotc_sweep.txt r]
set rows [split [string trim [read $channel]] \n]
close $channel
set curves [lrepeat [llength $factors] {}]
set number 0
foreach row $rows {
    incr number
    set words [regexp -all -inline {\S+} $row]
    if {[llength $words] != [llength $factors] + 1} {
        fail "zerotc_sweep.txt:$number: expected [expr {[llength $factors] + 1}] columns"
    }
    set celsius [lindex $words 0]
    for {set i 0} {$i < [llength $factors]} {incr i} {
        lset curves $i [concat [lindex $curves $i] [list $celsius [lindex $words [expr {$i + 1}]]]]
    }
}
set curve {}
foreach ratio $ratios sweep_points $curves {
    if {[catch {lasvo::zerotc::find $sweep_points} celsius]} {
        fail "ratio [format %.2f $ratio]: $celsius"
    }
    puts [format "zerotc: ratio %.2f, zero slope at %s" $ratio \
        [expr {$celsius == 999 ? "none" : [format "%.1f C" $celsius]}]]
    lappend curve $ratio $celsius
}

# Place the predicted ratio
set placed [lasvo::zerotc::place $curve $predicted]
set target [dict get [lasvo::solve::targets [file join $root design targets.tcl]] zero_tc]
puts [format "zerotc_c = %.3f" $placed]
puts [format "error_c = %.3f" [expr {$placed == 999 ? 999 : abs($placed - $target)}]]
