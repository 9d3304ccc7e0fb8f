# Beta-multiplier bias layout

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::sizes
package require lasvo::draw
package require lasvo::layout
source layout/beta_bias.tcl
source tests/helpers.tcl
source tests/gdscheck.tcl
set scratch [scratch_folder bias]

# Every drawing goes into one copy of the repository
set copy [file join $scratch repository]
copy_repository $copy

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

# Check each string of a resistor plan for segments that do not meet
proc string_faults {plan} {
    lassign $plan rows segments
    set faults {}
    set slots {}
    foreach segment $segments {
        lassign $segment name index column row
        if {[dict exists $slots $column.$row]} {
            lappend faults "$name $index on [dict get $slots $column.$row]"
        }
        dict set slots $column.$row "$name $index"
        if {$row < 0 || $row >= $rows} {
            lappend faults "$name $index in row $row of $rows"
        }
    }
    foreach one $segments two [lrange $segments 1 end] {
        lassign $one name index column row entry
        lassign $two next_name next_index next_column next_row next_entry
        if {$next_name ne $name} continue
        set exit [expr {$entry eq "left" ? "right" : "left"}]
        if {$next_column == $column} {
            set meets [expr {abs($next_row - $row) == 1 && $next_entry eq $exit}]
        } else {
            set meets [expr {$next_column == $column + 1 && $next_row == $row
                && $row == $rows - 1 && $exit eq "right" && $next_entry eq "left"}]
        }
        if {!$meets} {
            lappend faults "$name $index and $next_index do not meet"
        }
    }
    return $faults
}

# Count the segments of each string in a resistor plan
proc string_counts {plan} {
    set counts {}
    foreach segment [lindex $plan 1] {
        dict incr counts [lindex $segment 0]
    }
    return $counts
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
test bias-1.6 {every PMOS finger has its cascode under it, at solved and odd counts} -body {
    set result {}
    foreach outputs [list [dict get $sizes outputs] {ik 3 in 5 ia 4} {ik 5 in 3 ia 1}] {
        set order [beta_bias::pmos_order $outputs]
        set under [beta_bias::cascodes $order]
        set strays {}
        foreach name $order cascode $under {
            if {$cascode ne "${name}C" || ![dict exists $devices $cascode]} {
                lappend strays $name/$cascode
            }
        }
        lappend result [llength $under] $strays
    }
    set result
} -result {16 {} 14 {} 11 {}}
test bias-1.7 {M1C sits between the halves of M2C, the odd M2C finger on the right} -body {
    list [beta_bias::cascode_order 1 4] [beta_bias::cascode_order 2 3] \
        [beta_bias::cascode_order 3 2]
} -result {{M2C M2C M1C M2C M2C} {M2C M1C M1C M2C M2C} {M2C M1C M1C M1C M2C}}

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
test bias-2.2 {PMOS runs share their VDD columns unless kept apart} -body {
    set order [beta_bias::pmos_order {ik 4 in 4 ia 6}]
    set islands [beta_bias::islands $order $devices]
    set apart [beta_bias::islands $order $devices "" 1]
    list [gate_faults $islands $devices] [lmap island $islands {lindex $island 0}] \
        [gate_faults $apart $devices] [llength $apart]
} -result {{} {{VDD AA VDD AA} {VDD AN VDD AK VDD A3} {A4 VDD AK VDD AN VDD} {AA VDD AA VDD}} {} 8}
test bias-2.3 {the start-up devices keep apart where their widths differ} -body {
    set other [beta_bias::devices [dict merge $sizes \
        {startup {cap {w 10.0 l 10.0} sense {nf 2} inject {w 0.42 l 0.5}}}]]
    set order [concat [lrepeat [dict get $sizes startup sense nf] SD] SI]
    set islands [beta_bias::islands $order $other [llength $order]]
    set shared [beta_bias::islands $order $devices [llength $order]]
    list [gate_faults $islands $other] [llength $islands] \
        [gate_faults $shared $devices] [lmap island $shared {lindex $island 0}]
} -result {{} 2 {} {{VSS X VSS VP}}}
test bias-2.4 {each mirror column stands above its cascode's A-net or output} -body {
    set result {}
    foreach outputs [list [dict get $sizes outputs] {ik 3 in 5 ia 4}] {
        set order [beta_bias::pmos_order $outputs]
        set mirror [beta_bias::islands $order $devices "" 1]
        set cascode [beta_bias::islands [beta_bias::cascodes $order] $devices "" 1]
        set faults [concat [gate_faults $mirror $devices] [gate_faults $cascode $devices]]
        foreach upper $mirror lower $cascode {
            foreach net [lindex $upper 0] below [lindex $lower 0] \
                    name [lindex $upper 1] under [lindex $lower 1] {
                if {$name ne "" && $under ne "${name}C"} {
                    lappend faults "$under under $name"
                }
                if {$net eq "VDD"} {
                    set wanted [list IK IN IA VP VNC]
                    if {$below ni $wanted} {lappend faults "$below under VDD"}
                } elseif {$below ne $net} {
                    lappend faults "$below under $net"
                }
            }
        }
        lappend result $faults
    }
    set result
} -result {{} {}}
test bias-2.5 {the NMOS cascodes keep their sources B1 and B2 apart} -body {
    set islands [beta_bias::islands [beta_bias::cascode_order 1 4] $devices]
    list [gate_faults $islands $devices] [lmap island $islands {lindex $island 0}]
} -result {{} {{B2 VPC B2} {B1 VN} {B2 VPC B2}}}

# Whole plan without Magic, whose short check runs inside draw
test bias-3.1 {other sizes are drawn without two nets' metal meeting} -setup {
    stand_in
} -body {
    progress "bias_layout: planning beta_bias at other sizes"
    set drawn {}
    foreach change {
        {m1 3 m2 13 dummies 2}
        {outputs {ik 3 in 5 ia 4}}
        {resistor {w 0.35 l 60.0 segments 4}}
        {n {w 1.5 l 6} p {w 3 l 15} startup {cap {w 8.0 l 12.0} sense {nf 3} inject {w 0.42 l 0.5}}}
        {cascode {n {w 1.0 l 1.0 m1 2 m2 7 segments 5} p {w 1.5 l 12.0 segments 17}}}
        {cascode {n {w 2.0 l 2.0 m1 1 m2 4 segments 2} p {w 2.0 l 25.0 segments 2}} resistor {w 0.35 l 100.0 segments 2}}
        {cascode {n {w 2.0 l 2.0 m1 1 m2 4 segments 11} p {w 2.0 l 20.0 segments 30}}}
    } {
        set other [lasvo::sizes::check_bias [dict merge $sizes $change] test]
        lappend drawn [expr {[catch {beta_bias::draw $other} message] ? $message : 0}]
    }
    set drawn
} -cleanup {
    take_back
} -result {0 0 0 0 0 0 0}
test bias-3.2 {the short check names the nets that meet} -body {
    set beta_bias::wires {{m1 VP 0 0 400 400} {m1 VN 500 0 900 400}}
    beta_bias::check_shorts
} -returnCodes error -result {beta_bias: m1 of VP and VN come too close near (0.0, 0.0) um}
test bias-3.3 {each resistor string gets its segments, joined end to end} -body {
    set result {}
    foreach change {
        {}
        {cascode {n {w 2.0 l 2.0 m1 1 m2 4 segments 3} p {w 2.0 l 20.0 segments 17}} resistor {w 0.35 l 100.0 segments 5}}
        {cascode {n {w 2.0 l 2.0 m1 1 m2 4 segments 2} p {w 2.0 l 20.0 segments 2}} resistor {w 0.35 l 100.0 segments 2}}
    } {
        set plan [beta_bias::resistor_plan [dict merge $sizes $change]]
        lappend result [lindex $plan 0] [dict get [string_counts $plan] RP] \
            [dict get [string_counts $plan] RB] [dict get [string_counts $plan] R] \
            [string_faults $plan]
    }
    set result
} -result {11 18 8 3 {} 10 17 3 5 {} 4 2 2 2 {}}
test bias-3.4 {RP ends at the top of its columns, and every end but VSS gets a via stack} -setup {
    stand_in
} -body {
    lassign [beta_bias::resistor_plan $sizes] rows segments
    set tops {}
    foreach index {0 17} {
        set segment [lsearch -inline -index 1 [lsearch -all -inline -index 0 $segments RP] $index]
        lassign $segment name index column row
        set above [lsearch -all -inline -index 2 $segments $column]
        lappend tops [expr {[llength [lsearch -all -inline -index 3 $above [expr {$row - 1}]]] == 0}]
    }
    set beta_bias::wires {}
    set stacks [beta_bias::draw_resistors $sizes 0 0 -1000]
    list $tops [lsort [lmap stack $stacks {lindex $stack 0}]]
} -cleanup {
    take_back
} -result {{1 1} {VN VNC VP VPC VR}}
test bias-3.5 {a resistor string of one segment, just under the least, is refused} -body {
    lasvo::sizes::check_bias [dict merge $sizes \
        {cascode {n {w 2.0 l 2.0 m1 1 m2 4 segments 8} p {w 2.0 l 20.0 segments 1}}}] test
} -returnCodes error -result {test: cascode.p.segments is 1; a resistor needs at least 2 segments}
test bias-3.6 {sizes without the cascodes are refused while planning} -setup {
    stand_in
} -body {
    beta_bias::draw [dict remove $sizes cascode]
} -cleanup {
    take_back
} -returnCodes error -match glob -result {key "cascode" not known in dictionary}

test bias-3.7 {every drain wire of X meets the X wire, wherever its via stack stands} -setup {
    stand_in
} -body {
    set result {}
    foreach change {{} {m1 3 m2 13 dummies 2} {startup {cap {w 10.0 l 10.0} sense {nf 3} inject {w 2.0 l 8.0}}}} {
        beta_bias::draw [lasvo::sizes::check_bias [dict merge $sizes $change] test]
        set pieces [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $beta_bias::wires m1] X]
        set along [lindex [lsort -integer -decreasing -command {apply {{a b} {
            expr {([lindex $a 4] - [lindex $a 2]) - ([lindex $b 4] - [lindex $b 2])}}}} $pieces] 0]
        lassign $along - - ax1 ay1 ax2 ay2
        set columns 0
        set strays 0
        foreach piece $pieces {
            lassign $piece - - x1 y1 x2 y2
            if {$y2 - $y1 <= $x2 - $x1} continue
            incr columns
            if {!($x1 < $ax2 && $ax1 < $x2 && $y1 < $ay2 && $ay1 < $y2)} {incr strays}
        }
        lappend result $columns $strays
    }
    set result
} -cleanup {
    take_back
} -result {1 0 1 0 2 0}

# Command line
test bias-4.1 {a sizes file without beta_bias is refused before Magic starts} -body {
    set path [file join $scratch bare.tcl]
    set channel [open $path w]
    puts $channel "set bias {k 4}"
    close $channel
    lasvo_in $copy layout beta_bias --sizes $path
} -match glob -result {1 {lasvo: sizes file */bare.tcl sets no 'beta_bias'}}

# Written GDS
test bias-5.1 {lasvo layout beta_bias draws the cell with Magic} -body {
    progress "bias_layout: drawing beta_bias with Magic in $copy"
    lassign [lasvo_in $copy layout beta_bias] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {0 {layout beta_bias: wrote */build/gds/beta_bias.gds}}
test bias-5.2 {HVI covers every poly, diffusion, tap and contact shape whole} -body {
    progress "bias_layout: reading the drawn beta_bias.gds with KLayout"
    set report [gdscheck::thick_oxide [file join $copy build gds beta_bias.gds]]
    set counts [dict get $report counts]
    set inside [dict get $report inside]
    list [expr {[dict get $counts poly] > 0}] \
        [expr {[dict get $inside poly] == [dict get $counts poly]}] \
        [expr {[dict get $counts licon] > 0}] \
        [dict get $report straddle] [dict get $report outside]
} -result {1 1 1 {} {}}
test bias-5.3 {every port and every inner net is labelled on metal} -body {
    set missing {}
    foreach name [concat $beta_bias::ports VN VP VR X VNC VPC B1 B2 A3 A4 AK AN AA] {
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
