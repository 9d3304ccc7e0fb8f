# Beta-multiplier bias layout
package require lasvo::draw

namespace eval beta_bias {
    namespace import ::lasvo::draw::rect ::lasvo::draw::pin ::lasvo::draw::um \
        ::lasvo::draw::nm ::lasvo::draw::floor5 ::lasvo::draw::tap_bar \
        ::lasvo::draw::net_label

    variable ports {VDD VSS IK IN IA}

    # Fingers, in nm
    variable column 290
    variable contact_inset 60
    variable island_gap 400
    variable overhang 130

    # Poly gate bar above a row, and gate contacts below it, from the
    # diffusion edge
    variable bar_low 170
    variable bar_high 500
    variable foot 500
    variable foot_contact 250

    # Metal 1 wire of X below the start-up row, from the diffusion edge
    variable x_low 600
    variable x_high 200

    # Rings and wells. A ring keeps ring_low below a row, or ring_feet where
    # gates are contacted below it, and ring_high above its bar.
    variable bar $::lasvo::draw::ring_bar
    variable ring_gap 800
    variable ring_low 500
    variable ring_feet 1000
    variable ring_high 300
    variable ring_space 1000
    variable outer_gap 600
    variable well_gap 1000
    variable well_edge 330

    # Routing. The channel above the NMOS rows holds the buses reached from
    # below first, then those reached from both sides, then the outputs.
    variable line 320
    variable bus_width 400
    variable bus_gap 300
    variable low_buses {VR}
    variable high_buses {B2 B1 VN VP VPC VNC IA IN IK}
    variable shared_buses {VP VPC VNC}
    variable riser 400
    variable strap 340
    variable strap_gap 1000
    variable spacing {m1 140 m2 140 m3 300 m4 300}

    # Resistor: the kit draws the body 0.16 um shorter than its L, and the
    # contact head must run 2.16 um past the body. Ends that share a head
    # column take their via stacks inward over the body, stack_step apart.
    variable segment_gap 600
    variable column_gap 1200
    variable head 2200
    variable body_trim 160
    variable resistor_gap 1200
    variable stack_inset 700
    variable stack_step 1000

    # Capacitor plates beyond the MIM, the MIM contact inset, and the gap
    # from the resistor ring to the bottom plate
    variable plate_margin 500
    variable top_inset 300
    variable contact_margin 500
    variable cap_gap 1500

    # Magic widens the rings' HVI past the cell edge, which this covers
    variable hvi_margin 300

    # Metal drawn so far, for the short check
    variable wires {}
}

# Paint metal on a net and keep it for the short check
proc beta_bias::wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    record $layer $net $x1 $y1 $x2 $y2
}

# Keep metal of a net for the short check
proc beta_bias::record {layer net x1 y1 x2 y2} {
    variable wires
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

# Place a via centred on a point
proc beta_bias::via {layer x y} {
    set half [dict get {via1 130 via2 140 via3 160} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Order the NMOS fingers, left to right
#
# M1's fingers spread evenly over the row, mirrored about its centre. When
# M1 and M2 both have an odd count, one finger of each sits at the centre,
# which moves their centroids apart by less than one finger.
proc beta_bias::nmos_order {m1 m2 dummies} {
    set count [expr {$m1 + $m2}]
    set middle {}
    if {$m1 % 2} {lappend middle M1}
    if {$m2 % 2} {lappend middle M2}
    set left [lrepeat [expr {($count - [llength $middle]) / 2}] M2]
    for {set i 0} {$i < $m1 / 2} {incr i} {
        lset left [expr {int(($i + 0.5) * $count / $m1)}] M1
    }
    set ends [lrepeat $dummies D]
    return [concat $ends $left $middle [lreverse $left] $ends]
}

# Order the NMOS cascodes: M1C at the centre, M2C split about it
proc beta_bias::cascode_order {m1 m2} {
    set left [expr {$m2 / 2}]
    return [concat [lrepeat $left M2C] [lrepeat $m1 M1C] [lrepeat [expr {$m2 - $left}] M2C]]
}

# Order the PMOS fingers, left to right
#
# M3 and M4 sit at the centre. Pairs of IK and IN fingers take turns outward
# from them, and IA takes the outer ends, each half mirroring the other. An
# output with an odd count puts its spare finger between M3 and M4.
proc beta_bias::pmos_order {outputs} {
    set remaining [dict create IK [expr {[dict get $outputs ik] / 2}] \
        IN [expr {[dict get $outputs in] / 2}]]
    set side {}
    set turn IK
    while {[dict get $remaining IK] + [dict get $remaining IN] > 0} {
        set other [expr {$turn eq "IK" ? "IN" : "IK"}]
        if {[dict get $remaining $turn] == 0} {
            set turn $other
            continue
        }
        set take [expr {min(2, [dict get $remaining $turn])}]
        lappend side {*}[lrepeat $take $turn]
        dict incr remaining $turn -$take
        set turn $other
    }
    lappend side {*}[lrepeat [expr {[dict get $outputs ia] / 2}] IA]

    set middle M3
    foreach key {ik in ia} {
        if {[dict get $outputs $key] % 2} {
            lappend middle [string toupper $key]
        }
    }
    lappend middle M4
    return [concat [lreverse $side] $middle $side]
}

# Name the PMOS cascode under each finger of a mirror order
proc beta_bias::cascodes {order} {
    return [lmap name $order {string cat $name C}]
}

# Split an ordered row into diffusion islands
#
# Each run of one device puts a source column at its end away from the row's
# centre. Neighbouring runs share a column, and so an island, where their
# nets meet and their widths agree, unless separate is set. An island is
# {nets devices}: the net of each column and the device of each gate, left
# to right.
proc beta_bias::islands {order devices {centre ""} {separate 0}} {
    set count [llength $order]
    if {$centre eq ""} {
        set centre [expr {($count - 1) / 2.0}]
    }

    # Find the runs
    set runs {}
    set first 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $order $i] ne [lindex $order $first]} {
            lappend runs [list [lindex $order $first] $first [expr {$i - 1}]]
            set first $i
        }
    }

    # Orient each run and join it to the island before where it can
    set result {}
    set nets {}
    set names {}
    set width ""
    foreach run $runs {
        lassign $run device first last
        set fingers [expr {$last - $first + 1}]
        set drain [dict get $devices $device drain]
        set source [dict get $devices $device source]
        if {($first + $last) / 2.0 <= $centre || $fingers % 2 == 0} {
            set even $source
            set odd $drain
        } else {
            set even $drain
            set odd $source
        }
        set columns {}
        for {set c 0} {$c <= $fingers} {incr c} {
            lappend columns [expr {$c % 2 ? $odd : $even}]
        }
        set w [dict get $devices $device w]
        if {!$separate && [llength $nets] && [lindex $nets end] eq $even && $w == $width} {
            lappend nets {*}[lrange $columns 1 end]
        } else {
            if {[llength $nets]} {
                lappend result [list $nets $names]
            }
            set nets $columns
            set names {}
            set width $w
        }
        lappend names {*}[lrepeat $fingers $device]
    }
    lappend result [list $nets $names]
    return $result
}

# Width of a row of islands
proc beta_bias::row_width {islands devices} {
    variable column
    variable island_gap
    set width [expr {([llength $islands] - 1) * $island_gap}]
    foreach island $islands {
        lassign $island nets names
        incr width [expr {[llength $nets] * $column}]
        foreach name $names {
            incr width [dict get $devices $name slot]
        }
    }
    return $width
}

# Place the islands of a row from x, without drawing them
#
# Each gate sits at the centre of its device's slot, so that rows whose
# devices share a slot keep their columns at one x. Returns each island as
# {x1 x2 columns gates}, with its columns as {x net} by their left edges and
# its gates as {x l device}.
proc beta_bias::row_places {islands devices x} {
    variable column
    variable island_gap
    set result {}
    foreach island $islands {
        lassign $island nets names
        set columns {}
        set gates {}
        set cx $x
        for {set c 0} {$c < [llength $nets]} {incr c} {
            lappend columns [list $cx [lindex $nets $c]]
            if {$c < [llength $names]} {
                set name [lindex $names $c]
                set l [dict get $devices $name l]
                set slot [dict get $devices $name slot]
                set inset [floor5 [expr {($slot - $l) / 2}]]
                lappend gates [list [expr {$cx + $column + $inset}] $l $name]
                incr cx [expr {$column + $slot}]
            }
        }
        set right [expr {$cx + $column}]
        lappend result [list $x $right $columns $gates]
        set x [expr {$right + $island_gap}]
    }
    return $result
}

# Draw a row of islands with its diffusion at y
#
# Gates contacted on top join one poly bar, which is contacted only where a net reaches it, so
# that the bar carries no metal along its length. Returns the columns as
# {x net w}, the gates as {x l device w}, the gates contacted below the row
# as {x net x1 x2}, and the bar as {x1 x2 net y1 y2}.
proc beta_bias::draw_row {islands devices kind x y} {
    variable column
    variable contact_inset
    variable overhang
    variable bar_low
    variable bar_high
    variable foot
    variable foot_contact
    if {$kind eq "n"} {
        lassign {mvndiff mvndc} diffusion contact
    } else {
        lassign {mvpdiff mvpdc} diffusion contact
    }

    # Diffusions and their contacts
    set columns {}
    set gates {}
    foreach place [row_places $islands $devices $x] {
        lassign $place x1 x2 places gate_places
        set w [dict get $devices [lindex $gate_places 0 2] w]
        foreach entry $places {
            lassign $entry cx net
            rect $contact [expr {$cx + $contact_inset}] [expr {$y + $contact_inset}] \
                [expr {$cx + $column - $contact_inset}] [expr {$y + $w - $contact_inset}]
            rect li [expr {$cx + $contact_inset}] [expr {$y - 20}] \
                [expr {$cx + $column - $contact_inset}] [expr {$y + $w + 20}]
            lappend columns [list [expr {$cx + $column / 2}] $net $w]
        }
        foreach gate $gate_places {
            lappend gates [list {*}$gate $w]
        }
        rect $diffusion $x1 $y $x2 [expr {$y + $w}]
    }

    # Height of the bar over the widest gate contacted on top
    set top 0
    set bar_nets {}
    foreach gate $gates {
        lassign $gate gx l name w
        if {[dict get $devices $name side] eq "top"} {
            set top [expr {max($top, $w)}]
            lappend bar_nets [dict get $devices $name gate]
        }
    }
    set bar_nets [lsort -unique $bar_nets]
    if {[llength $bar_nets] > 1} {
        error "beta_bias: gates on [join $bar_nets {, }] cannot share one bar"
    }

    # Gates, contacted on the bar or below the row
    set bar_left ""
    set bar_right ""
    set feet {}
    foreach gate $gates {
        lassign $gate gx l name w
        set right [expr {$gx + $l}]
        if {[dict get $devices $name side] eq "top"} {
            rect poly $gx [expr {$y - $overhang}] $right [expr {$y + $top + $bar_low}]
            if {$bar_left eq ""} {set bar_left $gx}
            set bar_right $right
        } else {
            set centre [floor5 [expr {$gx + $l / 2}]]
            rect poly $gx [expr {$y - $foot}] $right [expr {$y + $w + $overhang}]
            set y1 [expr {$y - $foot_contact - 170}]
            rect pc [expr {$centre - 85}] $y1 [expr {$centre + 85}] [expr {$y1 + 170}]
            rect li [expr {$centre - 85}] [expr {$y1 - 80}] [expr {$centre + 85}] \
                [expr {$y1 + 250}]
            lappend feet [list $centre [dict get $devices $name gate] $gx $right]
        }
    }

    # Poly bar
    set bar {}
    if {$bar_left ne ""} {
        foreach foot_gate $feet {
            lassign $foot_gate centre net gx right
            if {$right > $bar_left && $gx < $bar_right} {
                error "beta_bias: a gate contacted below the row lies under the bar"
            }
        }
        set low [expr {$y + $top + $bar_low}]
        set high [expr {$y + $top + $bar_high}]
        rect poly $bar_left $low $bar_right $high
        set bar [list $bar_left $bar_right [lindex $bar_nets 0] $low $high]
    }
    return [dict create columns $columns gates $gates bar $bar feet $feet]
}

# Centre of the first or last gate of a device in a drawn row
proc beta_bias::gate_centre {row device {which first}} {
    set found {}
    foreach gate [dict get $row gates] {
        lassign $gate x l name
        if {$name eq $device} {
            lappend found [floor5 [expr {$x + $l / 2}]]
        }
    }
    if {![llength $found]} {
        error "beta_bias: no $device gate in the row"
    }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

# Contact the poly bar at x, and return the bottom and top of its metal 1 pad
proc beta_bias::bar_contact {x bar} {
    lassign $bar x1 x2 net y1 y2
    if {$x - 85 < $x1 || $x + 85 > $x2} {
        error "beta_bias: a contact to $net at [expr {$x / 1000.0}] um misses its bar"
    }
    rect pc [expr {$x - 85}] [expr {$y1 + 80}] [expr {$x + 85}] [expr {$y1 + 250}]
    rect mcon [expr {$x - 85}] [expr {$y1 + 80}] [expr {$x + 85}] [expr {$y1 + 250}]
    rect li [expr {$x - 150}] $y1 [expr {$x + 150}] $y2
    wire m1 $net [expr {$x - 160}] [expr {$y1 + 20}] [expr {$x + 160}] [expr {$y2 - 20}]
    return [list [expr {$y1 + 20}] [expr {$y2 - 20}]]
}

# Paint a closed tap ring, with metal 1 on the sides named in metal
proc beta_bias::ring {tap x1 y1 x2 y2 {net ""} {metal {}}} {
    variable bar
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $bar}]] \
        top [list $x1 [expr {$y2 - $bar}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $bar}] $y2] \
        right [list [expr {$x2 - $bar}] $y1 $x2 $y2]]
    dict for {side box} $sides {
        set covered [tap_bar mv${tap}sd {*}$box [expr {$side in $metal}]]
        if {[llength $covered]} {
            record m1 $net {*}$covered
        }
    }
}

# Tie li at x from a point of a row to the middle of a ring bar
proc beta_bias::tie {x y ring_middle} {
    rect li [expr {$x - 85}] [expr {min($y, $ring_middle)}] [expr {$x + 85}] \
        [expr {max($y, $ring_middle)}]
}

# Place the segments of the three resistor strings in the band's columns
#
# RP runs down column 0 and back up column 1, column 0 taking an even count
# so that both its ends come out at the top near the middle of the pair. RB
# hangs from the top of column 2 and R stands on its bottom, where R's VSS
# end meets the ring. Returns the rows of the band and each segment as
# {string index column row entry}, where row 0 is the top and entry is the
# head (left or right) on the side of the string's first net.
proc beta_bias::resistor_plan {sizes} {
    set rp [dict get $sizes cascode p segments]
    set rb [dict get $sizes cascode n segments]
    set r [dict get $sizes resistor segments]
    set down [expr {min($rp, 2 * (($rp + 3) / 4))}]
    set up [expr {$rp - $down}]
    set rows [expr {max($down, $rb + $r)}]
    set flip {left right right left}

    # Column 0 is entered so that its bottom segment leaves on the right
    set first [expr {$down % 2 ? "left" : "right"}]
    set segments {}
    for {set k 0} {$k < $down} {incr k} {
        set entry [expr {$k % 2 ? [dict get $flip $first] : $first}]
        lappend segments [list RP $k 0 [expr {$rows - $down + $k}] $entry]
    }
    for {set k 0} {$k < $up} {incr k} {
        lappend segments [list RP [expr {$down + $k}] 1 [expr {$rows - 1 - $k}] \
            [expr {$k % 2 ? "right" : "left"}]]
    }
    for {set k 0} {$k < $rb} {incr k} {
        lappend segments [list RB $k 2 $k [expr {$k % 2 ? "right" : "left"}]]
    }
    for {set k 0} {$k < $r} {incr k} {
        lappend segments [list R $k 2 [expr {$rows - $r + $k}] [expr {$k % 2 ? "right" : "left"}]]
    }
    return [list $rows $segments]
}

# Width and drawn length of one resistor segment, heads included
proc beta_bias::segment_size {sizes} {
    variable head
    variable body_trim
    set width [nm [dict get $sizes resistor w] "beta_bias: resistor W"]
    set length [expr {2 * $head + [nm [dict get $sizes resistor l] "beta_bias: resistor L"] - $body_trim}]
    return [list $width $length]
}

# Size of the resistor band's segments, without its ring
proc beta_bias::resistor_size {sizes} {
    variable segment_gap
    variable column_gap
    lassign [segment_size $sizes] width length
    set rows [lindex [resistor_plan $sizes] 0]
    return [list [expr {3 * $length + 2 * $column_gap}] \
        [expr {$rows * $width + ($rows - 1) * $segment_gap}]]
}

# Draw the resistor band from its plan, its lowest segments at y
#
# Neighbours in a string join through li at their shared head, and RP
# crosses from column 0 to column 1 through li along the bottom row. R's
# VSS end is tied to the ring bar whose middle is at ring_middle. Every
# other end gets a via stack up to metal 3. Returns them as {net x y}.
proc beta_bias::draw_resistors {sizes x y ring_middle} {
    variable head
    variable segment_gap
    variable column_gap
    variable stack_inset
    variable stack_step
    lassign [segment_size $sizes] width length
    set pitch [expr {$width + $segment_gap}]
    lassign [resistor_plan $sizes] rows segments

    # Heads and bodies
    set place {}
    foreach segment $segments {
        lassign $segment name index column row entry
        set x1 [expr {$x + $column * ($length + $column_gap)}]
        set x2 [expr {$x1 + $length}]
        set y1 [expr {$y + ($rows - 1 - $row) * $pitch}]
        set y2 [expr {$y1 + $width}]
        rect xpc $x1 $y1 [expr {$x1 + $head}] $y2
        rect xpres [expr {$x1 + $head}] $y1 [expr {$x2 - $head}] $y2
        rect xpc [expr {$x2 - $head}] $y1 $x2 $y2
        dict set place $name $index [list $x1 $y1 $entry $column $row]
    }

    # Join neighbours of each string
    set ends {}
    foreach {name first last} {RP VP VPC RB VNC VN R VR VSS} {
        set count [dict size [dict get $place $name]]
        for {set k 0} {$k < $count - 1} {incr k} {
            lassign [dict get $place $name $k] ax ay entry
            lassign [dict get $place $name [expr {$k + 1}]] bx by
            if {$ax == $bx} {
                set hx [expr {$entry eq "left" ? $ax + $length - $head : $ax}]
                rect li $hx [expr {min($ay, $by)}] [expr {$hx + $head}] \
                    [expr {max($ay, $by) + $width}]
            } else {
                rect li [expr {$ax + $length - $head}] $ay [expr {$bx + $head}] [expr {$ay + $width}]
            }
        }

        # Note each end by its head
        lassign [dict get $place $name 0] hx hy entry column row
        lappend ends [list $first $column $entry $row $hx $hy]
        lassign [dict get $place $name [expr {$count - 1}]] hx hy entry column row
        set exit [expr {$entry eq "left" ? "right" : "left"}]
        lappend ends [list $last $column $exit $row $hx $hy]
    }

    # Tie R's VSS end down, and stack up every other end. Ends that share a
    # head column step inward over their bodies, the highest at the head.
    set stacks {}
    set taken {}
    foreach end [lsort -integer -index 3 $ends] {
        lassign $end net column side row x1 y1
        set middle [expr {$y1 + $width / 2}]
        set centre [expr {$side eq "left" ? $x1 + $head / 2 : $x1 + $length - $head / 2}]
        if {$net eq "VSS"} {
            rect li [expr {$centre - $head / 2}] $ring_middle [expr {$centre + $head / 2}] \
                [expr {$y1 + $width}]
            continue
        }
        set key $column.$side
        set step [expr {[dict exists $taken $key] ? [dict get $taken $key] : 0}]
        dict set taken $key [expr {$step + 1}]
        set offset [expr {$step ? $head / 2 + $stack_inset + ($step - 1) * $stack_step : 0}]
        set stack [expr {$side eq "left" ? $centre + $offset : $centre - $offset}]
        rect mcon [expr {$centre - 500}] [expr {$middle - 85}] [expr {$centre + 500}] [expr {$middle + 85}]
        wire m1 $net [expr {min($centre - 560, $stack - 200)}] [expr {$middle - 145}] \
            [expr {max($centre + 560, $stack + 200)}] [expr {$middle + 145}]
        wire m1 $net [expr {$stack - 200}] [expr {$middle - 200}] [expr {$stack + 200}] \
            [expr {$middle + 200}]
        via via1 $stack $middle
        wire m2 $net [expr {$stack - 200}] [expr {$middle - 200}] [expr {$stack + 200}] \
            [expr {$middle + 200}]
        via via2 $stack $middle
        wire m3 $net [expr {$stack - 300}] [expr {$middle - 300}] [expr {$stack + 300}] \
            [expr {$middle + 300}]
        lappend stacks [list $net $stack $middle]
    }
    return $stacks
}

# Draw the MIM capacitor with its lower left corner at x y
#
# The metal 3 plate reaches right to plate_right, where the supply strap
# rises. Returns the top plate's metal 4 box.
proc beta_bias::draw_capacitor {sizes x y plate_right} {
    variable plate_margin
    variable top_inset
    variable contact_margin
    set w [nm [dict get $sizes startup cap w] "beta_bias: capacitor W"]
    set l [nm [dict get $sizes startup cap l] "beta_bias: capacitor L"]
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    wire m3 VDD [expr {$x - $plate_margin}] [expr {$y - $plate_margin}] \
        $plate_right [expr {$y2 + $plate_margin}]
    rect mimcap $x $y $x2 $y2
    rect mimcc [expr {$x + $contact_margin}] [expr {$y + $contact_margin}] \
        [expr {$x2 - $contact_margin}] [expr {$y2 - $contact_margin}]
    set plate [list [expr {$x + $top_inset}] [expr {$y + $top_inset}] \
        [expr {$x2 - $top_inset}] [expr {$y2 - $top_inset}]]
    wire m4 X {*}$plate
    return $plate
}

# Height of a ringed row whose widest device is w, and the gap below it
proc beta_bias::ring_height {w feet} {
    variable bar
    variable bar_high
    variable ring_low
    variable ring_feet
    variable ring_high
    set low [expr {$feet ? $ring_feet : $ring_low}]
    return [list [expr {2 * $bar + $low + $w + $bar_high + $ring_high}] $low]
}

# Check that no two nets' metal comes closer than its spacing
proc beta_bias::check_shorts {} {
    variable wires
    variable spacing
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] layer net ax1 ay1 ax2 ay2
        set space [dict get $spacing $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other other_net bx1 by1 bx2 by2
            if {$other ne $layer || $other_net eq $net} continue
            if {$bx1 < $ax2 + $space && $ax1 < $bx2 + $space
                    && $by1 < $ay2 + $space && $ay1 < $by2 + $space} {
                error "beta_bias: $layer of $net and $other_net come too close\
                    near ([expr {$ax1 / 1000.0}], [expr {$ay1 / 1000.0}]) um"
            }
        }
    }
}

# Describe every device of the cell from the sizes
#
# A PMOS cascode names its A-net as drain and its output as source. That
# puts its output where its mirror finger has VDD, so that the A-nets of
# the two rows line up column by column.
proc beta_bias::devices {sizes} {
    foreach {kind path} {n n p p nc {cascode n} pc {cascode p} si {startup inject}} {
        set w($kind) [nm [dict get $sizes {*}$path w] "beta_bias: [join $path .] W"]
        set l($kind) [nm [dict get $sizes {*}$path l] "beta_bias: [join $path .] L"]
        set slot($kind) $l($kind)
    }
    set slot(p) [expr {max($l(p), $l(pc))}]
    set slot(pc) $slot(p)
    set result {}
    foreach {name drain gate source kind side} {
        M1 B1 VN VSS n top
        M2 B2 VN VR n top
        D VSS VSS VSS n bottom
        M1C VN VNC B1 nc top
        M2C VPC VNC B2 nc top
        M3 A3 VP VDD p top
        M4 A4 VP VDD p top
        IK AK VP VDD p top
        IN AN VP VDD p top
        IA AA VP VDD p top
        M3C A3 VPC VP pc top
        M4C A4 VPC VNC pc top
        IKC AK VPC IK pc top
        INC AN VPC IN pc top
        IAC AA VPC IA pc top
        SD X VN VSS n top
        SI VP X VSS si bottom
    } {
        dict set result $name [dict create drain $drain gate $gate source $source \
            w $w($kind) l $l($kind) slot $slot($kind) side $side]
    }
    return $result
}

# Span of the PMOS wires that come down to the buses reached from both
# sides, widened by one line on each side
proc beta_bias::shared_window {mirror cascodes devices x} {
    variable column
    variable line
    variable shared_buses
    set xs {}
    foreach islands [list $mirror $cascodes] {
        foreach place [row_places $islands $devices $x] {
            lassign $place x1 x2 columns gates
            foreach entry $columns {
                lassign $entry cx net
                if {$net in $shared_buses} {lappend xs [expr {$cx + $column / 2}]}
            }
            foreach gate $gates {
                lassign $gate gx l name
                if {$name in {M3 M4C}} {lappend xs [floor5 [expr {$gx + $l / 2}]]}
            }
        }
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $line}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $line}]]
}

# Move a block of width w at x right of a window that it would overlap
proc beta_bias::clear_of {window x w} {
    variable ring_space
    lassign $window low high
    if {$x < $high && $x + $w > $low} {
        return [expr {$high + $ring_space}]
    }
    return $x
}

# Raise a metal 3 riser from a via stack at x y to a bus, and land on it
proc beta_bias::rise {net x y bus} {
    variable riser
    lassign $bus low high
    set middle [expr {($low + $high) / 2}]
    wire m3 $net [expr {$x - $riser / 2}] [expr {min($y, $middle) - 300}] \
        [expr {$x + $riser / 2}] [expr {max($y, $middle) + 300}]
    via via2 $x $middle
}

# Draw the bias from a checked beta_bias dict
proc beta_bias::draw {sizes} {
    variable wires {}
    variable ports
    variable bar
    variable bar_high
    variable overhang
    variable ring_gap
    variable ring_low
    variable ring_high
    variable ring_space
    variable outer_gap
    variable well_gap
    variable well_edge
    variable line
    variable bus_width
    variable bus_gap
    variable low_buses
    variable high_buses
    variable strap
    variable strap_gap
    variable resistor_gap
    variable plate_margin
    variable cap_gap
    variable foot_contact
    variable x_low
    variable x_high
    variable hvi_margin

    # Order and split the rows. Both PMOS rows keep every run apart, so
    # that their columns stay at one x.
    set devices [devices $sizes]
    set nmos [islands [nmos_order [dict get $sizes m1] [dict get $sizes m2] \
        [dict get $sizes dummies]] $devices]
    set ncas [islands [cascode_order [dict get $sizes cascode n m1] \
        [dict get $sizes cascode n m2]] $devices]
    set order [pmos_order [dict get $sizes outputs]]
    set mirror [islands $order $devices "" 1]
    set pcas [islands [cascodes $order] $devices "" 1]
    set startup_order [concat [lrepeat [dict get $sizes startup sense nf] SD] SI]
    set startup [islands $startup_order $devices [llength $startup_order]]

    # A-nets with more than one column meet on buses between the PMOS rows
    set counts {}
    foreach island $mirror {
        foreach net [lindex $island 0] {
            if {$net ne "VDD"} {dict incr counts $net}
        }
    }
    set a_buses [lsort [dict keys [dict filter $counts script {net count} {
        expr {$count > 1}
    }]]]

    # Block sizes
    set n_w [dict get $devices M1 w]
    set nc_w [dict get $devices M1C w]
    set p_w [dict get $devices M3 w]
    set pc_w [dict get $devices M3C w]
    set s_w [expr {max($n_w, [dict get $devices SI w])}]
    set main_ring_w [expr {[row_width $nmos $devices] + 2 * ($bar + $ring_gap)}]
    set ncas_ring_w [expr {[row_width $ncas $devices] + 2 * ($bar + $ring_gap)}]
    set startup_ring_w [expr {[row_width $startup $devices] + 2 * ($bar + $ring_gap)}]
    set pmos_ring_w [expr {[row_width $mirror $devices] + 2 * ($bar + $ring_gap)}]
    lassign [ring_height $n_w 1] main_ring_h main_low
    lassign [ring_height $nc_w 0] ncas_ring_h ncas_low
    lassign [ring_height $s_w 1] startup_ring_h startup_low
    lassign [resistor_size $sizes] resistor_w resistor_h
    set resistor_ring_w [expr {$resistor_w + 2 * ($bar + $resistor_gap)}]
    set resistor_ring_h [expr {$resistor_h + 2 * ($bar + $resistor_gap)}]
    set cap_w [nm [dict get $sizes startup cap w] "beta_bias: capacitor W"]
    set cap_l [nm [dict get $sizes startup cap l] "beta_bias: capacitor L"]
    set plate_w [expr {$cap_w + 2 * $plate_margin}]
    set plate_h [expr {$cap_l + 2 * $plate_margin}]
    set band_low [expr {[llength $low_buses] * ($bus_width + $bus_gap) + $bus_gap}]
    set band_high [expr {[llength $high_buses] * ($bus_width + $bus_gap) + $bus_gap}]
    set band_a [expr {[llength $a_buses] * ($bus_width + $bus_gap) + $bus_gap}]

    # Cell width: the PMOS ring, the NMOS rings side by side, or the
    # resistor band with the capacitor, each left of the supply strap. Wires
    # come down from the PMOS rows to the buses that the NMOS cascodes and
    # the start-up devices reach from below, so those two rings keep clear
    # of the PMOS wires' span.
    set inner_left [expr {$bar + $outer_gap}]
    set well_left [expr {$bar + $well_gap}]
    set strap_room [expr {$strap_gap + $strap + ($bar - $strap) / 2 + $well_gap + $bar}]
    set pmos_x [expr {$well_left + $bar + $ring_gap}]
    set window [shared_window $mirror $pcas $devices $pmos_x]
    set main_right [expr {$inner_left + $main_ring_w}]
    set ncas_x [clear_of $window [expr {$main_right + $ring_space}] $ncas_ring_w]
    set startup_x [clear_of $window [expr {$ncas_x + $ncas_ring_w + $ring_space}] $startup_ring_w]
    set band_need [expr {$startup_x + $startup_ring_w + $strap_room}]
    set lower_need [expr {$inner_left + $resistor_ring_w + $cap_gap + $plate_w + $strap_room}]
    set upper_need [expr {2 * $well_left + $pmos_ring_w}]
    set width [expr {max($band_need, $lower_need, $upper_need)}]
    set well_right [expr {$width - $bar - $well_gap}]
    set strap_right [expr {$well_right - ($bar - $strap) / 2}]
    set strap_left [expr {$strap_right - $strap}]
    set right_edge [expr {$strap_left - $strap_gap}]

    # Heights: the resistor band and capacitor, the VR bus, the NMOS rings,
    # the channel, then the PMOS rows in their well
    set base [expr {$bar + $outer_gap}]
    set lower_top [expr {$base + max($resistor_ring_h, $plate_h)}]
    set band_bottom [expr {$lower_top + $band_low}]
    set band_top [expr {$band_bottom + max($main_ring_h, $ncas_ring_h, $startup_ring_h)}]
    set buses {}
    set y [expr {$lower_top + $bus_gap}]
    foreach name $low_buses {
        dict set buses $name [list $y [expr {$y + $bus_width}]]
        incr y [expr {$bus_width + $bus_gap}]
    }
    set y [expr {$band_top + $bus_gap}]
    foreach name $high_buses {
        dict set buses $name [list $y [expr {$y + $bus_width}]]
        incr y [expr {$bus_width + $bus_gap}]
    }
    set well_low [expr {$band_top + $band_high}]
    set tap_low [expr {$well_low + $well_edge}]
    set pcas_y [expr {$tap_low + $bar + $ring_low}]
    set y [expr {$pcas_y + $pc_w + $bar_high + $bus_gap}]
    foreach name $a_buses {
        dict set buses $name [list $y [expr {$y + $bus_width}]]
        incr y [expr {$bus_width + $bus_gap}]
    }
    set mirror_y [expr {$pcas_y + $pc_w + $bar_high + $band_a + $overhang}]
    set tap_high [expr {$mirror_y + $p_w + $bar_high + $ring_high + $bar}]
    set well_high [expr {$tap_high + $well_edge}]
    set height [expr {$tap_high + $well_gap + $bar}]

    # Outer substrate ring, its left side carrying VSS
    ring p 0 0 $width $height VSS left

    # PMOS rows in their well and n-tap ring, each cascode under its finger
    rect nwell [expr {$well_left - $well_edge}] $well_low [expr {$well_right + $well_edge}] $well_high
    ring n $well_left $tap_low $well_right $tap_high VDD {left top right}
    set rows [dict create \
        pcas [draw_row $pcas $devices p $pmos_x $pcas_y] \
        mirror [draw_row $mirror $devices p $pmos_x $mirror_y]]

    # NMOS rows in their rings, level at the top, left to right: the pair,
    # the cascodes and the start-up devices
    set main_ring [list $inner_left [expr {$band_top - $main_ring_h}] \
        [expr {$inner_left + $main_ring_w}] $band_top]
    set ncas_ring [list $ncas_x [expr {$band_top - $ncas_ring_h}] \
        [expr {$ncas_x + $ncas_ring_w}] $band_top]
    set startup_ring [list $startup_x [expr {$band_top - $startup_ring_h}] \
        [expr {$startup_x + $startup_ring_w}] $band_top]
    foreach {name box islands low} [list main $main_ring $nmos $main_low \
            ncas $ncas_ring $ncas $ncas_low startup $startup_ring $startup $startup_low] {
        ring p {*}$box
        set y [expr {[lindex $box 1] + $bar + $low}]
        set row [draw_row $islands $devices n [expr {[lindex $box 0] + $bar + $ring_gap}] $y]
        dict set row y $y
        dict set row ring_middle [expr {[lindex $box 1] + $bar / 2}]
        dict set rows $name $row
    }

    # Resistor band in its ring, and the capacitor right of it
    set resistor_ring [list $inner_left $base [expr {$inner_left + $resistor_ring_w}] \
        [expr {$base + $resistor_ring_h}]]
    ring p {*}$resistor_ring
    set inset [expr {$bar + $resistor_gap}]
    set stacks [draw_resistors $sizes [expr {[lindex $resistor_ring 0] + $inset}] \
        [expr {[lindex $resistor_ring 1] + $inset}] [expr {[lindex $resistor_ring 1] + $bar / 2}]]
    set cap_x [expr {$right_edge - $plate_margin - $cap_w}]
    set cap_y [expr {$lower_top - $plate_margin - $cap_l}]
    set top_plate [draw_capacitor $sizes $cap_x $cap_y $strap_right]

    # Join the inner rings to the outer ring, which alone carries VSS metal:
    # the pair's and the resistor's on the left, the others through the top
    # bars of their neighbours
    foreach box [list $main_ring $resistor_ring] {
        lassign $box x1 y1 x2 y2
        set middle [floor5 [expr {($y1 + $y2) / 2}]]
        rect li 40 [expr {$middle - 165}] [expr {$x1 + $bar - 40}] [expr {$middle + 165}]
    }
    foreach {left right} [list $main_ring $ncas_ring $ncas_ring $startup_ring] {
        rect li [expr {[lindex $left 2] - $bar + 40}] [expr {$band_top - $bar + 40}] \
            [expr {[lindex $right 0] + $bar - 40}] [expr {$band_top - 40}]
    }

    # Route the NMOS columns: VSS in li to the ring below, the rest in
    # metal 1 to their buses, or X to its wire below the start-up row
    set taps {}
    foreach {name routes} {
        main {B1 B1 B2 B2 VR VR}
        ncas {VN VN VPC VPC B1 B1 B2 B2}
        startup {VP VP X {}}
    } {
        set row [dict get $rows $name]
        set y [dict get $row y]
        set ring_middle [dict get $row ring_middle]
        foreach entry [dict get $row columns] {
            lassign $entry x net w
            if {$net eq "VSS"} {
                tie $x $y $ring_middle
                continue
            }
            rect mcon [expr {$x - 85}] [expr {$y + 60}] [expr {$x + 85}] [expr {$y + $w - 60}]
            set low $y
            set high [expr {$y + $w}]
            set bus [dict get $routes $net]
            if {$bus ne ""} {
                lassign [dict get $buses $bus] bus_low bus_high
                set low [expr {min($low, $bus_low)}]
                set high [expr {max($high, $bus_high)}]
                via via1 $x [expr {($bus_low + $bus_high) / 2}]
                dict lappend taps $bus $x
            } else {
                set low [expr {$y - $x_low}]
            }
            wire m1 $net [expr {$x - $line / 2}] $low [expr {$x + $line / 2}] $high
        }

        # Tie the dummy gates down, and join the injector gate to its wire
        set contact [expr {$y - $foot_contact - 170}]
        foreach foot [dict get $row feet] {
            lassign $foot x net
            if {$net eq "VSS"} {
                tie $x $contact $ring_middle
            } else {
                rect mcon [expr {$x - 85}] $contact [expr {$x + 85}] [expr {$contact + 170}]
            }
        }
    }

    # Route the PMOS columns in pairs: the mirror's VDD in li to the ring
    # above, with the cascode's output below it going down to its bus, and
    # each A-net in one wire from the cascode to the mirror
    set ring_middle [expr {$tap_high - $bar / 2}]
    set a_wires {}
    foreach upper [dict get $rows mirror columns] lower [dict get $rows pcas columns] {
        lassign $upper x net w
        lassign $lower lower_x lower_net lower_w
        if {$x != $lower_x} {
            error "beta_bias: the PMOS rows' columns do not line up at [expr {$x / 1000.0}] um"
        }
        rect mcon [expr {$x - 85}] [expr {$pcas_y + 60}] [expr {$x + 85}] \
            [expr {$pcas_y + $lower_w - 60}]
        if {$net eq "VDD"} {
            tie $x [expr {$mirror_y + $w}] $ring_middle
            lassign [dict get $buses $lower_net] bus_low bus_high
            via via1 $x [expr {($bus_low + $bus_high) / 2}]
            dict lappend taps $lower_net $x
            wire m1 $lower_net [expr {$x - $line / 2}] $bus_low [expr {$x + $line / 2}] \
                [expr {$pcas_y + $lower_w}]
            continue
        }
        if {$lower_net ne $net} {
            error "beta_bias: $net of the mirror stands above $lower_net of the cascodes"
        }
        rect mcon [expr {$x - 85}] [expr {$mirror_y + 60}] [expr {$x + 85}] \
            [expr {$mirror_y + $w - 60}]
        if {$net in $a_buses} {
            lassign [dict get $buses $net] bus_low bus_high
            via via1 $x [expr {($bus_low + $bus_high) / 2}]
            dict lappend taps $net $x
        }
        wire m1 $net [expr {$x - $line / 2}] $pcas_y [expr {$x + $line / 2}] [expr {$mirror_y + $w}]
        dict set a_wires $net $x
    }

    # Contact the gate bars and take them to their buses: VP over M3, VPC
    # over M4C, VN over the pair's last M1 and the first sense device, and
    # VNC over M1C
    foreach {name device which} {mirror M3 first pcas M4C first main M1 last
            ncas M1C first startup SD first} {
        set row [dict get $rows $name]
        set bar_box [dict get $row bar]
        set net [lindex $bar_box 2]
        set x [gate_centre $row $device $which]
        lassign [bar_contact $x $bar_box] pad_low pad_high
        lassign [dict get $buses $net] bus_low bus_high
        wire m1 $net [expr {$x - $line / 2}] [expr {min($pad_low, $bus_low)}] \
            [expr {$x + $line / 2}] [expr {max($pad_high, $bus_high)}]
        via via1 $x [expr {($bus_low + $bus_high) / 2}]
        dict lappend taps $net $x
    }

    # Raise the resistor ends in metal 3 to their buses
    foreach stack $stacks {
        lassign $stack net x y
        rise $net $x $y [dict get $buses $net]
        dict lappend taps $net $x
    }

    # Join the start-up drains to the injector gate, and X over to the
    # capacitor through a via stack. The stack stands on the drain or gate
    # farthest from the resistor risers, which share its metal 3.
    set startup_row [dict get $rows startup]
    set startup_y [dict get $startup_row y]
    set drains [lmap entry [dict get $startup_row columns] {
        if {[lindex $entry 1] ne "X"} continue
        lindex $entry 0
    }]
    set gate_x [lindex [lindex [dict get $startup_row feet] 0] 0]
    set stack ""
    set clearance -1
    foreach x [concat $drains $gate_x] {
        set nearest [tcl::mathfunc::min {*}[lmap riser $stacks {
            expr {abs([lindex $riser 1] - $x)}}]]
        if {$nearest > $clearance} {
            set stack $x
            set clearance $nearest
        }
    }
    set wire_low [expr {$startup_y - $x_low}]
    set wire_high [expr {$startup_y - $x_high}]
    set middle [expr {($wire_low + $wire_high) / 2}]
    wire m1 X [expr {min([lindex $drains 0], $gate_x) - $line / 2}] $wire_low \
        [expr {max([lindex $drains end], $gate_x) + $line / 2}] $wire_high
    via via1 $stack $middle
    wire m2 X [expr {$stack - 200}] $wire_low [expr {$stack + 200}] $wire_high
    via via2 $stack $middle
    wire m3 X [expr {$stack - 300}] [expr {$middle - 300}] [expr {$stack + 300}] [expr {$middle + 300}]
    via via3 $stack $middle
    lassign $top_plate px1 py1 px2 py2
    set reach [expr {max($px1 + 200, min($px2 - 200, $stack))}]
    wire m4 X [expr {min($stack, $reach) - 200}] [expr {$middle - 200}] \
        [expr {max($stack, $reach) + 200}] [expr {$middle + 200}]
    wire m4 X [expr {$reach - 200}] [expr {min($middle - 200, $py2 - 400)}] \
        [expr {$reach + 200}] [expr {max($middle + 200, $py1 + 400)}]

    # Buses in metal 2
    set labels {}
    foreach name [concat $low_buses $high_buses $a_buses] {
        if {![dict exists $taps $name]} {
            error "beta_bias: nothing reaches bus $name"
        }
        set xs [lsort -integer [dict get $taps $name]]
        lassign [dict get $buses $name] y1 y2
        set x1 [expr {[lindex $xs 0] - 200}]
        set x2 [expr {[lindex $xs end] + 200}]
        wire m2 $name $x1 $y1 $x2 $y2
        dict set labels $name [list m2 $x1 $y1 [expr {$x1 + $bus_width}] $y2]
    }
    dict set labels X [list m1 [expr {$stack - 160}] $wire_low [expr {$stack + 160}] $wire_high]
    dict for {net x} $a_wires {
        if {![dict exists $labels $net]} {
            dict set labels $net [list m1 [expr {$x - 160}] [expr {$pcas_y + $pc_w}] \
                [expr {$x + 160}] [expr {$mirror_y - $overhang}]]
        }
    }

    # Supply strap from the capacitor plate to the n-tap ring
    set strap_x [expr {($strap_left + $strap_right) / 2}]
    set landing [expr {$tap_low + $bar / 2}]
    wire m3 VDD $strap_left [expr {$cap_y - $plate_margin}] $strap_right [expr {$landing + 200}]
    via via2 $strap_x $landing
    wire m2 VDD [expr {$strap_x - 200}] [expr {$landing - 200}] [expr {$strap_x + 200}] [expr {$landing + 200}]
    via via1 $strap_x $landing
    wire m1 VDD [expr {$strap_x - 200}] [expr {$landing - 200}] [expr {$strap_x + 200}] [expr {$landing + 200}]

    check_shorts

    # Label the ports and the inner nets
    dict set labels VDD [list m1 [expr {$well_left + 60}] [expr {$tap_high - $bar + 60}] \
        [expr {$well_right - 60}] [expr {$tap_high - 60}]]
    dict set labels VSS [list m1 60 60 [expr {$bar - 60}] [expr {$height - 60}]]
    dict for {net place} $labels {
        net_label $net $ports {*}$place
    }

    # Cover the whole cell with thick oxide. Magic grows HVI from MV
    # diffusion alone, which leaves gate contacts and the resistor outside.
    property MASKHINTS_HVI [join [lmap value [list -$hvi_margin -$hvi_margin \
        [expr {$width + $hvi_margin}] [expr {$height + $hvi_margin}]] {um $value}]]

    puts [format "beta_bias: %d+%d NMOS, %d+%d PMOS and %d start-up islands, %d resistor\
        rows, %.2f x %.2f um" [llength $nmos] [llength $ncas] [llength $mirror] \
        [llength $pcas] [llength $startup] [lindex [resistor_plan $sizes] 0] \
        [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
    return [list $width $height]
}
