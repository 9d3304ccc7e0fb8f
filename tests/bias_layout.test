# Beta-multiplier bias layout

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::sizes
package require lasvo::draw
package require lasvo::layout
package require lasvo::gdscheck
source layout/beta_bias.tcl
source tests/helpers.tcl
set scratch [scratch_folder bias]

set sizes [lasvo::sizes::load_bias design/solved.tcl]
set devices [beta_bias::devices $sizes]

# Mean position of a device's fingers in a row order
proc centroid {order device} {
    set sum 0
    set count 0
    set index 0
    foreach name $order {
        if {$name eq $device} {
            incr sum $index
            incr count
        }
        incr index
    }
    return [expr {double($sum) / $count}]
}

# Count a device's fingers in a row order
proc fingers {order device} {
    llength [lsearch -all -exact $order $device]
}

# Check each gate of a row against the nets of the columns beside it
proc gate_faults {islands devices} {
    set faults {}
    foreach island $islands {
        lassign $island nets names
        if {[llength $nets] != [llength $names] + 1} {
            lappend faults "island $names has [llength $nets] columns"
            continue
        }
        set index 0
        foreach name $names {
            set pair [lsort [lrange $nets $index [expr {$index + 1}]]]
            set wanted [lsort [list [dict get $devices $name source] [dict get $devices $name drain]]]
            if {$pair ne $wanted} {
                lappend faults "$name between $pair"
            }
            incr index
        }
    }
    return $faults
}

# Stand in for Magic's drawing commands, so that the plan runs without Magic
proc stand_in {} {
    foreach command {box paint label port property} {
        proc ::$command {args} {}
    }
}

proc take_back {} {
    foreach command {box paint label port property} {
        rename ::$command {}
    }
}

# Row order
test bias-1.1 {M1 spreads among M2 with a dummy at each end} -body {
    beta_bias::nmos_order 5 20 1
} -result {D M2 M2 M1 M2 M2 M2 M2 M1 M2 M2 M2 M2 M1 M2 M2 M2 M2 M1 M2 M2 M2 M2 M1 M2 M2 D}
test bias-1.2 {M1 and M2 of the solved sizes share the row's centre} -body {
    set order [beta_bias::nmos_order [dict get $sizes m1] [dict get $sizes m2] \
        [dict get $sizes dummies]]
    set centre [expr {([llength $order] - 1) / 2.0}]
    set count [dict get $sizes dummies]
    set dummies [lsearch -all -exact $order D]
    set ends [concat [lrange $order 0 $count-1] [lrange $order end-[expr {$count - 1}] end]]
    list [expr {[centroid $order M1] == $centre}] [expr {[centroid $order M2] == $centre}] \
        [expr {[fingers $order M1] == [dict get $sizes m1]}] \
        [expr {[fingers $order M2] == [dict get $sizes m2]}] \
        [expr {[llength $dummies] == 2 * [dict get $sizes dummies]}] [lsort -unique $ends]
} -result {1 1 1 1 1 D}
test bias-1.3 {odd counts of both devices keep every finger} -body {
    set order [beta_bias::nmos_order 3 13 1]
    list [fingers $order M1] [fingers $order M2] [llength $order]
} -result {3 13 18}
test bias-1.4 {M3 and M4 sit at the centre, IK and IN share it} -body {
    set order [beta_bias::pmos_order [dict get $sizes outputs]]
    set centre [expr {([llength $order] - 1) / 2.0}]
    set counts {}
    foreach {key device} {ik IK in IN ia IA} {
        lappend counts [expr {[fingers $order $device] == [dict get $sizes outputs $key]}]
    }
    list [expr {([lsearch $order M3] + [lsearch $order M4]) / 2.0 == $centre}] \
        [expr {[centroid $order IK] == $centre}] [expr {[centroid $order IN] == $centre}] \
        $counts
} -result {1 1 1 {1 1 1}}
test bias-1.5 {IK and IN pairs take turns outward from M3 and M4} -body {
    beta_bias::pmos_order {ik 4 in 4 ia 6}
} -result {IA IA IA IN IN IK IK M3 M4 IK IK IN IN IA IA IA}

# Diffusion islands
test bias-2.1 {every NMOS gate lies between its own source and drain} -body {
    set order [beta_bias::nmos_order [dict get $sizes m1] [dict get $sizes m2] \
        [dict get $sizes dummies]]
    set islands [beta_bias::islands $order $devices]
    set mixed {}
    foreach island $islands {
        set kinds [lsort -unique [lindex $island 1]]
        if {[llength $kinds] > 1} {lappend mixed $kinds}
    }
    list [gate_faults $islands $devices] $mixed
} -result {{} {}}
test bias-2.2 {PMOS runs share their VDD columns} -body {
    set order [beta_bias::pmos_order {ik 4 in 4 ia 6}]
    set islands [beta_bias::islands $order $devices]
    list [gate_faults $islands $devices] [lmap island $islands {lindex $island 0}]
} -result {{} {{VDD IA VDD IA} {VDD IN VDD IK VDD VP} {VN VDD IK VDD IN VDD} {IA VDD IA VDD}}}
test bias-2.3 {the start-up devices keep apart where their widths differ} -body {
    set order [concat [lrepeat [dict get $sizes startup sense nf] SD] SI]
    set islands [beta_bias::islands $order $devices [llength $order]]
    list [gate_faults $islands $devices] [llength $islands]
} -result {{} 2}

# Whole plan without Magic, whose short check runs inside draw
test bias-3.1 {other sizes are drawn without two nets' metal meeting} -setup {
    stand_in
} -body {
    puts "bias_layout: planning beta_bias at other sizes"
    set drawn {}
    foreach change {
        {m1 3 m2 13 dummies 2}
        {outputs {ik 3 in 5 ia 4}}
        {resistor {w 0.35 l 60.0 segments 4}}
        {n {w 1.5 l 6} p {w 3 l 15} startup {cap {w 8.0 l 12.0} sense {nf 3} inject {w 0.42 l 0.5}}}
    } {
        set other [lasvo::sizes::check_bias [dict merge $sizes $change] test]
        lappend drawn [expr {[catch {beta_bias::draw $other} message] ? $message : 0}]
    }
    set drawn
} -cleanup {
    take_back
} -result {0 0 0 0}
test bias-3.2 {the short check names the nets that meet} -body {
    set beta_bias::wires {{m1 VP 0 0 400 400} {m1 VN 500 0 900 400}}
    beta_bias::check_shorts
} -returnCodes error -result {beta_bias: m1 of VP and VN come too close near (0.0, 0.0) um}

# Command line
test bias-4.1 {a sizes file without beta_bias is refused before Magic starts} -body {
    set path [file join $scratch bare.tcl]
    set channel [open $path w]
    puts $channel "set bias {k 4}"
    close $channel
    lasvo_in $root layout beta_bias --sizes $path
} -match glob -result {1 {lasvo: sizes file */bare.tcl sets no 'beta_bias'}}

# Written GDS
test bias-5.1 {lasvo layout beta_bias draws the cell with Magic} -body {
    puts "bias_layout: drawing beta_bias with Magic"
    lassign [lasvo_in $root layout beta_bias] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {0 {layout beta_bias: wrote */build/gds/beta_bias.gds}}
test bias-5.2 {HVI covers every poly, diffusion, tap and contact shape whole} -body {
    puts "bias_layout: reading build/gds/beta_bias.gds with KLayout"
    set report [lasvo::gdscheck::thick_oxide [file join $root build gds beta_bias.gds]]
    set counts [dict get $report counts]
    set inside [dict get $report inside]
    list [expr {[dict get $counts poly] > 0}] \
        [expr {[dict get $inside poly] == [dict get $counts poly]}] \
        [expr {[dict get $counts licon] > 0}] \
        [dict get $report straddle] [dict get $report outside]
} -result {1 1 1 {} {}}
test bias-5.3 {every port and the nets VN, VP, VR and X are labelled on metal} -body {
    set missing {}
    foreach name [concat $beta_bias::ports VN VP VR X] {
        set found 0
        foreach label [dict get $report labels] {
            lassign $label text layer
            if {$text eq $name && $layer >= 68 && $layer <= 72} {set found 1}
        }
        if {!$found} {lappend missing $name}
    }
    set missing
} -result {}

file delete -force $scratch
cleanupTests
