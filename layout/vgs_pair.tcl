# Sensing pair layout
package require lasvo::draw

namespace eval vgs_pair {
    namespace import ::lasvo::draw::rect ::lasvo::draw::ptap_ring \
        ::lasvo::draw::pin ::lasvo::draw::um ::lasvo::draw::nm

    # Source and drain columns, in nm
    variable column 290
    variable contact_inset 60

    # Clearance from a device to the ring bar around it
    variable ring_gap 500

    # Inset of an MTK group's thick-oxide region from the inner edge of its
    # ring, which keeps the kit's 0.18 um from HVI to the thin-oxide tap
    variable hvi_inset 250

    # Port order of the schematic
    variable ports {DK GK SK DN GN SN VSS}

    # Buses below the row and above it, innermost first
    variable low_buses {SN DN SK DK}
    variable high_buses {GN GK}
    variable bus_width 400
    variable bus_gap 300
}

# List the groups of the row, left to right
#
# MTN groups sit at both ends and between the MTK groups, with half as many
# fingers at the ends, so that both devices share one centroid. Groups right
# of the centre are mirrored, which puts a source column at both outer ends.
# Leakage groups, when the sizes ask for them, close the row at both ends.
proc vgs_pair::groups {sizes} {
    set count [dict get $sizes groups]
    set mtk_fingers [expr {[dict get $sizes mtk nf] / $count}]
    set mtn_half [expr {[dict get $sizes mtn nf] / (2 * $count)}]
    set total [expr {2 * $count + 1}]
    set centre [expr {($total - 1) / 2}]

    set result {}
    for {set i 0} {$i < $total} {incr i} {
        if {$i % 2 == 1} {
            set device mtk
            set fingers $mtk_fingers
        } elseif {$i == 0 || $i == $total - 1} {
            set device mtn
            set fingers $mtn_half
        } else {
            set device mtn
            set fingers [expr {2 * $mtn_half}]
        }
        lappend result [dict create device $device fingers $fingers \
            mirror [expr {$i > $centre}] \
            dummy_left [expr {$i == 0}] \
            dummy_right [expr {$i == $total - 1}]]
    }

    # Add a leakage group at each end
    set leak [lasvo::sizes::leak_fingers $sizes]
    if {$leak > 0} {
        set result [concat \
            [list [dict create device leak fingers $leak mirror 0 \
                dummy_left 0 dummy_right 0]] \
            $result \
            [list [dict create device leak fingers $leak mirror 1 \
                dummy_left 0 dummy_right 0]]]
    }
    return $result
}

# Device whose finger a group draws: a leakage finger is an MTN finger
proc vgs_pair::finger {group} {
    set device [dict get $group device]
    return [expr {$device eq "leak" ? "mtn" : $device}]
}

# Width of one group's diffusion with its dummies, in nm
proc vgs_pair::group_width {group sizes} {
    variable column
    set device [finger $group]
    set length [nm [dict get $sizes $device l] "vgs_pair: $device L"]
    set fingers [expr {[dict get $group fingers] \
        + [dict get $sizes dummies] * ([dict get $group dummy_left] \
        + [dict get $group dummy_right])}]
    return [expr {($fingers + 1) * $column + $fingers * $length}]
}

# Draw one group of fingers with its gate bar
#
# Returns the columns that need a bus, each as {x net top}, and the gate
# riser as {x net bottom}.
proc vgs_pair::draw_group {group sizes x} {
    variable column
    variable contact_inset
    variable ring_gap

    set device [dict get $group device]
    set width [nm [dict get $sizes $device w] "vgs_pair: $device W"]
    set length [nm [dict get $sizes $device l] "vgs_pair: $device L"]
    if {$device eq "mtk"} {
        lassign {mvndiff mvndc K} diffusion contact suffix
    } else {
        lassign {ndiff ndc N} diffusion contact suffix
    }

    # Lay out columns and gates from left to right
    set dummies [dict get $sizes dummies]
    set left_dummies [expr {$dummies * [dict get $group dummy_left]}]
    set right_dummies [expr {$dummies * [dict get $group dummy_right]}]
    set active_count [dict get $group fingers]
    set kinds [concat [lrepeat $left_dummies dummy] \
        [lrepeat $active_count active] [lrepeat $right_dummies dummy]]
    set first_active $left_dummies

    # Name each column: sources and drains alternate from the outer source
    set nets {}
    set pitch [expr {$column + $length}]
    for {set c 0} {$c <= [llength $kinds]} {incr c} {
        set left [expr {$c == 0 ? "dummy" : [lindex $kinds [expr {$c - 1}]]}]
        set right [expr {$c == [llength $kinds] ? "dummy" : [lindex $kinds $c]}]
        if {$left eq "dummy" && $right eq "dummy"} {
            lappend nets VSS
            continue
        }
        set index [expr {$c - $first_active}]
        if {[dict get $group mirror]} {
            set index [expr {$active_count - $index}]
        }
        lappend nets [expr {$index % 2 == 0 ? "S$suffix" : "D$suffix"}]
    }

    # Diffusion
    set right_edge [expr {$x + [group_width $group $sizes]}]
    rect $diffusion $x 0 $right_edge $width

    # Gates and their contacts
    set bar_left {}
    set bar_right {}
    for {set g 0} {$g < [llength $kinds]} {incr g} {
        set gx [expr {$x + $column + $g * $pitch}]
        if {[lindex $kinds $g] eq "active"} {
            rect poly $gx -130 [expr {$gx + $length}] [expr {$width + 170}]
            rect pc [expr {$gx + 80}] [expr {$width + 250}] \
                [expr {$gx + $length - 80}] [expr {$width + 420}]
            if {$bar_left eq ""} {set bar_left $gx}
            set bar_right [expr {$gx + $length}]
        } else {
            # Contact the dummy gate below the row, on its outer side
            rect poly $gx -530 [expr {$gx + $length}] [expr {$width + 130}]
            if {$g < $first_active} {
                rect pc [expr {$gx + 80}] -450 [expr {$gx + 250}] -280
            } else {
                rect pc [expr {$gx + $length - 250}] -450 \
                    [expr {$gx + $length - 80}] -280
            }
        }
    }

    # Gate bar in poly, local interconnect and metal 1
    rect poly $bar_left [expr {$width + 170}] $bar_right [expr {$width + 500}]
    rect li $bar_left [expr {$width + 250}] $bar_right [expr {$width + 420}]
    for {set g 0} {$g < [llength $kinds]} {incr g} {
        if {[lindex $kinds $g] ne "active"} continue
        set gx [expr {$x + $column + $g * $pitch}]
        rect mcon [expr {$gx + 80}] [expr {$width + 250}] \
            [expr {$gx + $length - 80}] [expr {$width + 420}]
    }
    rect m1 $bar_left [expr {$width + 190}] $bar_right [expr {$width + 480}]

    # Source and drain contacts
    set taps {}
    for {set c 0} {$c < [llength $nets]} {incr c} {
        set cx [expr {$x + $c * $pitch}]
        set a [expr {$cx + $contact_inset}]
        set b [expr {$cx + $column - $contact_inset}]
        rect $contact $a $contact_inset $b [expr {$width - $contact_inset}]
        set net [lindex $nets $c]
        if {$net eq "VSS"} {
            rect li $a -450 $b [expr {$width + 20}]
        } else {
            rect li $a -20 $b [expr {$width + 20}]
            rect mcon $a $contact_inset $b [expr {$width - $contact_inset}]
            lappend taps [list [expr {$cx + $column / 2}] $net $width]
        }
    }

    # Tie dummy gates and outer columns to the ring
    if {$left_dummies > 0} {
        set gx [expr {$x + $column + ($left_dummies - 1) * $pitch}]
        rect li [expr {$x - $ring_gap - 40}] -450 \
            [expr {$gx + 330}] -280
    }
    if {$right_dummies > 0} {
        set gx [expr {$x + $column + ([llength $kinds] - $right_dummies) * $pitch}]
        rect li [expr {$gx + $length - 330}] -450 \
            [expr {$right_edge + $ring_gap + 40}] -280
    }

    set riser [expr {($bar_left + $bar_right) / 2 / 5 * 5}]
    return [dict create taps $taps \
        riser [list $riser "G$suffix" [expr {$width + 190}]] right $right_edge]
}

# Draw one leakage group: MTN fingers with every column on DK and every
# gate on VSS
#
# Returns the columns like draw_group, and no gate riser. The gates are
# contacted below the row like the dummy gates, on one local interconnect
# strip that runs between the ring bars on both sides.
proc vgs_pair::draw_leak {group sizes x} {
    variable column
    variable contact_inset
    variable ring_gap

    set width [nm [dict get $sizes mtn w] "vgs_pair: mtn W"]
    set length [nm [dict get $sizes mtn l] "vgs_pair: mtn L"]
    set fingers [dict get $group fingers]
    set pitch [expr {$column + $length}]
    set right_edge [expr {$x + [group_width $group $sizes]}]

    # Diffusion
    rect ndiff $x 0 $right_edge $width

    # Gates, each contacted below the row
    for {set g 0} {$g < $fingers} {incr g} {
        set gx [expr {$x + $column + $g * $pitch}]
        rect poly $gx -530 [expr {$gx + $length}] [expr {$width + 130}]
        rect pc [expr {$gx + 80}] -450 [expr {$gx + 250}] -280
    }

    # Tie the gates to the ring on both sides
    rect li [expr {$x - $ring_gap - 40}] -450 \
        [expr {$right_edge + $ring_gap + 40}] -280

    # Drain contacts, every column on DK
    set taps {}
    for {set c 0} {$c <= $fingers} {incr c} {
        set cx [expr {$x + $c * $pitch}]
        set a [expr {$cx + $contact_inset}]
        set b [expr {$cx + $column - $contact_inset}]
        rect ndc $a $contact_inset $b [expr {$width - $contact_inset}]
        rect li $a -20 $b [expr {$width + 20}]
        rect mcon $a $contact_inset $b [expr {$width - $contact_inset}]
        lappend taps [list [expr {$cx + $column / 2}] DK $width]
    }

    return [dict create taps $taps riser {} right $right_edge]
}

# Draw the pair from a checked sizes dict
proc vgs_pair::draw {sizes} {
    variable ring_gap
    variable low_buses
    variable high_buses
    variable bus_width
    variable bus_gap
    variable ports
    set bar $::lasvo::draw::ring_bar

    # Row height follows the wider device
    set width [nm [dict get $sizes mtk w] "vgs_pair: mtk W"]
    set mtn_width [nm [dict get $sizes mtn w] "vgs_pair: mtn W"]
    if {$mtn_width > $width} {set width $mtn_width}
    set ring_low -1310
    set ring_high [expr {$width + 1310}]

    # Draw the groups, each in its own ring, sharing the bars between them
    set x [expr {$bar + $ring_gap}]
    set ring_left 0
    set taps {}
    set risers {}
    set thick {}
    foreach group [groups $sizes] {
        if {[dict get $group device] eq "leak"} {
            set drawn [draw_leak $group $sizes $x]
        } else {
            set drawn [draw_group $group $sizes $x]
        }
        set ring_right [expr {[dict get $drawn right] + $ring_gap + $bar}]
        ptap_ring $ring_left $ring_low $ring_right $ring_high
        if {[dict get $group device] eq "mtk"} {
            lappend thick {*}[thick_region $ring_left $ring_low $ring_right $ring_high]
        }
        lappend taps {*}[dict get $drawn taps]
        if {[dict get $drawn riser] ne ""} {
            lappend risers [dict get $drawn riser]
        }
        set ring_left [expr {$ring_right - $bar}]
        set x [expr {$ring_right + $ring_gap}]
    }
    set row_right $ring_right

    # Bus rows inside the outer ring
    set low_y {}
    set y [expr {$ring_low - $bus_gap}]
    foreach net $low_buses {
        dict set low_y $net [list [expr {$y - $bus_width}] $y]
        set y [expr {$y - $bus_width - $bus_gap}]
    }
    set outer_low [expr {$y - $bar}]
    set high_y {}
    set y [expr {$ring_high + $bus_gap}]
    foreach net $high_buses {
        dict set high_y $net [list $y [expr {$y + $bus_width}]]
        set y [expr {$y + $bus_width + $bus_gap}]
    }
    set outer_high [expr {$y + $bar}]

    # Outer substrate ring
    set outer_left [expr {-$ring_gap - $bar}]
    set outer_right [expr {$row_right + $ring_gap + $bar}]
    ptap_ring $outer_left $outer_low $outer_right $outer_high

    # Join the inner rings to the outer ring at both ends
    set middle [expr {$width / 2 / 5 * 5}]
    rect li [expr {$outer_left + 40}] [expr {$middle - 165}] \
        370 [expr {$middle + 165}]
    rect li [expr {$row_right - 370}] [expr {$middle - 165}] \
        [expr {$outer_right - 40}] [expr {$middle + 165}]

    # Buses in metal 2
    set bus_left [expr {$outer_left + $bar + $bus_gap}]
    set bus_right [expr {$outer_right - $bar - $bus_gap}]
    foreach {net span} [concat $low_y $high_y] {
        lassign $span y1 y2
        rect m2 $bus_left $y1 $bus_right $y2
        pin $net m2 $bus_left $y1 [expr {$bus_left + $bus_width}] $y2 \
            [expr {[lsearch $ports $net] + 1}]
    }

    # Drop each source and drain column to its bus
    foreach tap $taps {
        lassign $tap cx net top
        to_bus $cx $top [dict get $low_y $net]
    }

    # Raise each gate bar to its bus
    foreach riser $risers {
        lassign $riser cx net bottom
        to_bus $cx $bottom [dict get $high_y $net]
    }

    # Substrate port on the outer ring
    set x1 [expr {$outer_left + 60}]
    set x2 [expr {$outer_left + $bar - 60}]
    rect mcon [expr {$outer_left + 120}] [expr {$outer_low + 120}] \
        [expr {$outer_left + $bar - 120}] [expr {$outer_high - 120}]
    rect m1 $x1 [expr {$outer_low + 60}] $x2 [expr {$outer_high - 60}]
    pin VSS m1 $x1 [expr {$outer_low + 60}] $x2 [expr {$outer_high - 60}] \
        [expr {[lsearch $ports VSS] + 1}]

    # Cover each MTK group whole with thick oxide. Magic grows HVI from the
    # MV diffusion alone, which leaves the gate bar and its contacts outside,
    # so the region is drawn as a mask hint.
    property MASKHINTS_HVI [join [lmap value $thick {um $value}]]
}

# Run metal 1 at x from y across a bus, with a via at the bus's middle
proc vgs_pair::to_bus {x y bus} {
    lassign $bus low high
    rect m1 [expr {$x - 160}] [expr {min($y, $low)}] [expr {$x + 160}] [expr {max($y, $high)}]
    set middle [expr {($low + $high) / 2}]
    rect via1 [expr {$x - 130}] [expr {$middle - 130}] \
        [expr {$x + 130}] [expr {$middle + 130}]
}

# Thick-oxide region of one group: the inside of its ring, inset
proc vgs_pair::thick_region {x1 y1 x2 y2} {
    variable hvi_inset
    set inset [expr {$::lasvo::draw::ring_bar + $hvi_inset}]
    return [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
}
