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
set drawn [dict get $solved ratio]

# Both resistor laws: the predicted ratio and the pair current table of each
set laws {flat {ratio pair_law} drift {ratio_drift pair_law_drift}}
set lines [list "* Zero-TC placement at $corner" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""]
set cases {}
set index 0
dict for {law keys} $laws {
    lassign $keys ratio_key table_key
    foreach key $keys {
        if {![dict exists $prediction $key]} {
            fail "design/solved.tcl holds no $key for corner $corner"
        }
    }
    set predicted [dict get $prediction $ratio_key]
    set table [dict get $prediction $table_key]
    if {[llength $table] < 4 || [llength $table] % 2} {
        fail "design/solved.tcl holds no pair current table $table_key for corner $corner"
    }
    set current "pwl(temper, [join $table {, }])"

    # One pair for each ratio, MTN's current scaled by drawn / ratio, and
    # one at the drawn ratio for the box TC
    incr index
    lappend cases [list box_$law $drawn $drawn]
    lappend lines "XPAIR$index dk$index dk$index 0 dn$index dn$index 0 0 vgs_pair" \
        "BK$index 0 dk$index I = $current" "BN$index 0 dn$index I = $current"
    foreach factor $factors {
        incr index
        set ratio [expr {$predicted * $factor}]
        lappend cases [list $law $predicted $ratio]
        lappend lines "XPAIR$index dk$index dk$index 0 dn$index dn$index 0 0 vgs_pair" \
            "BK$index 0 dk$index I = $current" \
            "BN$index 0 dn$index I = $current * [format %.6g [expr {$drawn / $ratio}]]"
    }
}

# A fresh operating point at each temperature, because a DC sweep of temp
# moved Delta V_GS by up to 0.3 mV after its first point
lassign $sweep start stop step
set count [expr {int(round(($stop - $start) / double($step))) + 1}]
# Print with twelve digits, since echo gives six, a microvolt, which
# is 0.2 uV/K over a 5 C step
set values {}
set names {}
for {set i 1} {$i <= $index} {incr i} {
    lappend values "let d$i = v(dk$i) - v(dn$i)"
    lappend names d$i
}
lappend lines "" ".control" "set num_threads=1" "set numdgt=12" \
    "let index = 0" "while index < $count" \
    "  let celsius = $start + index * $step" "  option temp=\$&celsius" "  op" \
    {*}[lmap value $values {string cat "  " $value}] \
    "  echo \"zerotc_row \$&celsius\"" "  print [join $names { }]" \
    "  let index = index + 1" "end" "echo \"zerotc_done = 1\"" ".endc" ".end"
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

# Curves of Delta V_GS against temperature: a row line, then one
# "dN = value" line for each pair
set curves [lrepeat $index {}]
set rows 0
set celsius {}
set number 0
foreach line [split $log \n] {
    incr number
    if {[regexp {^zerotc_row (\S+)$} $line -> word]} {
        if {$celsius ne "" && $seen != $index} {
            fail "zerotc.log:$number: $seen of $index values at $celsius C"
        }
        if {![string is double -strict $word]} {
            fail "zerotc.log:$number: cannot read '$line'"
        }
        set celsius $word
        set seen 0
        incr rows
        continue
    }
    if {$celsius eq "" || ![regexp {^d(\d+) = (\S+)$} $line -> pair value]} continue
    if {$pair != $seen + 1 || ![string is double -strict $value]} {
        fail "zerotc.log:$number: cannot read '$line'"
    }
    set seen $pair
    lset curves [expr {$pair - 1}] [concat [lindex $curves [expr {$pair - 1}]] [list $celsius $value]]
}
if {$celsius ne "" && $seen != $index} {
    fail "zerotc.log: $seen of $index values at $celsius C"
}
if {$rows != $count} {
    fail "zerotc.log holds $rows temperatures, not $count"
}

# Zero-slope temperature of each ratio, and the predicted ratio placed
set target [dict get [lasvo::solve::targets [file join $root design targets.tcl]] zero_tc]
set placed {}
foreach law [dict keys $laws] {
    set curve {}
    foreach case $cases sweep_points $curves {
        lassign $case case_law case_predicted ratio
        if {$case_law ne $law} continue
        set predicted $case_predicted
        if {[catch {lasvo::zerotc::find $sweep_points} celsius]} {
            fail "$law resistor, ratio [format %.2f $ratio]: $celsius"
        }
        puts [format "zerotc: %s resistor, ratio %.2f, zero slope at %s" $law $ratio \
            [expr {$celsius == 999 ? "none" : [format "%.1f C" $celsius]}]]
        lappend curve $ratio $celsius
    }
    dict set placed $law [lasvo::zerotc::place $curve $predicted]
}
foreach case $cases sweep_points $curves {
    lassign $case case_law
    if {![string match box_* $case_law]} continue
    set values [lmap {celsius volts} $sweep_points {set volts}]
    set reference [lasvo::solve::table_at $sweep_points 27]
    set box [expr {1e6 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) \
        / ($reference * ([lindex $sweep_points end-1] - [lindex $sweep_points 0]))}]
    puts [format "%s_ppm = %.3f" [string map {box_flat tc box_drift tc_drift} $case_law] $box]
}
foreach {law suffix} {flat "" drift _drift} {
    set celsius [dict get $placed $law]
    puts [format "zerotc%s_c = %.3f" $suffix $celsius]
    puts [format "error%s_c = %.3f" $suffix [expr {$celsius == 999 ? 999 : abs($celsius - $target)}]]
}
