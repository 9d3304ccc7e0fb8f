# Beta-multiplier bias layout
package require lasvo::draw

namespace eval beta_bias {
    namespace import ::lasvo::draw::rect ::lasvo::draw::pin ::lasvo::draw::um \
        ::lasvo::draw::floor5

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
    variable bar 410
    variable ring_gap 800
    variable ring_low 500
    variable ring_feet 1000
    variable ring_high 300
    variable outer_gap 600
    variable well_gap 1000
    variable well_edge 330
    variable tier_gap 1000

    # Routing
    variable line 320
    variable bus_width 400
    variable bus_gap 300
    variable low_buses {VR VP.low}
    variable high_buses {VN VP IK IN IA}
    variable join_gap 1000
    variable strap 340
    variable strap_gap 1000
    variable spacing {m1 140 m2 140 m3 300 m4 300}

    # Resistor: the kit draws the body 0.16 um shorter than its L, and the
    # contact head must run 2.16 um past the body
    variable segment_gap 600
    variable head 2200
    variable body_trim 160
    variable resistor_gap 1200

    # Capacitor plates beyond the MIM, the MIM contact inset, and the gap
    # from the start-up ring to the bottom plate
    variable plate_margin 500
    variable top_inset 300
    variable contact_margin 500
    variable cap_gap 1500

    # Magic widens the rings' HVI past the cell edge, which this covers
    variable hvi_margin 300

    # Metal drawn so far, for the short check
    variable wires {}
}

# Convert a size in um to nm, naming the cell and the size if it is off the grid
proc beta_bias::nm {um where} {
    return [::lasvo::draw::nm $um "beta_bias: $where $um um"]
}

# Paint metal on a net and keep it for the short check
proc beta_bias::wire {layer net x1 y1 x2 y2} {
    variable wires
    rect $layer $x1 $y1 $x2 $y2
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

# Split an ordered row into diffusion islands
#
# Each run of one device puts a source column at its end away from the row's
# centre. Neighbouring runs share a column, and so an island, where their
# nets meet and their widths agree. An island is {nets devices}: the net of
# each column and the device of each gate, left to right.
proc beta_bias::islands {order devices {centre ""}} {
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
        if {[llength $nets] && [lindex $nets end] eq $even && $w == $width} {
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
            incr width [dict get $devices $name l]
        }
    }
    return $width
}

# Draw a row of islands with its diffusion at y
#
# Gates contacted on top join one poly bar, which is contacted only where a
# net reaches it, so that the bar carries no metal along its length. Returns
# the columns as {x net w}, the gates as {x l device w}, the gates contacted
# below the row as {x net x1 x2}, and the bar as {x1 x2 net y1 y2}.
proc beta_bias::draw_row {islands devices kind x y} {
    variable column
    variable contact_inset
    variable island_gap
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
    foreach island $islands {
        lassign $island nets names
        set w [dict get $devices [lindex $names 0] w]
        set cx $x
        for {set c 0} {$c < [llength $nets]} {incr c} {
            rect $contact [expr {$cx + $contact_inset}] [expr {$y + $contact_inset}] \
                [expr {$cx + $column - $contact_inset}] [expr {$y + $w - $contact_inset}]
            rect li [expr {$cx + $contact_inset}] [expr {$y - 20}] \
                [expr {$cx + $column - $contact_inset}] [expr {$y + $w + 20}]
            lappend columns [list [expr {$cx + $column / 2}] [lindex $nets $c] $w]
            if {$c < [llength $names]} {
                set name [lindex $names $c]
                set l [dict get $devices $name l]
                lappend gates [list [expr {$cx + $column}] $l $name $w]
                incr cx [expr {$column + $l}]
            }
        }
        set right [expr {$cx + $column}]
        rect $diffusion $x $y $right [expr {$y + $w}]
        set x [expr {$right + $island_gap}]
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

# Contact the poly bar at x, and return the top of its metal 1 pad
proc beta_bias::bar_contact {x bar} {
    lassign $bar x1 x2 net y1 y2
    if {$x - 85 < $x1 || $x + 85 > $x2} {
        error "beta_bias: a contact to $net at [expr {$x / 1000.0}] um misses its bar"
    }
    rect pc [expr {$x - 85}] [expr {$y1 + 80}] [expr {$x + 85}] [expr {$y1 + 250}]
    rect mcon [expr {$x - 85}] [expr {$y1 + 80}] [expr {$x + 85}] [expr {$y1 + 250}]
    rect li [expr {$x - 150}] $y1 [expr {$x + 150}] $y2
    wire m1 $net [expr {$x - 160}] [expr {$y1 + 20}] [expr {$x + 160}] [expr {$y2 - 20}]
    return [expr {$y2 - 20}]
}

# Paint a tap bar, contacted along its length, with metal 1 if given a net
proc beta_bias::tap_bar {tap x1 y1 x2 y2 {net ""}} {
    if {$tap eq "p"} {
        lassign {mvpsd mvpsc} diffusion contact
    } else {
        lassign {mvnsd mvnsc} diffusion contact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 120}] [expr {$y1 + 120}] [expr {$x2 - 120}] [expr {$y2 - 120}]
    rect li [expr {$x1 + 40}] [expr {$y1 + 40}] [expr {$x2 - 40}] [expr {$y2 - 40}]
    if {$net ne ""} {
        rect mcon [expr {$x1 + 120}] [expr {$y1 + 120}] [expr {$x2 - 120}] [expr {$y2 - 120}]
        wire m1 $net [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]
    }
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
        tap_bar $tap {*}$box [expr {$side in $metal ? $net : ""}]
    }
}

# Tie li down from a point to the ring below
proc beta_bias::tie {x y ring_top} {
    variable bar
    rect li [expr {$x - 85}] [expr {$ring_top - $bar / 2}] [expr {$x + 85}] $y
}

# Draw the resistor as a serpentine of its segments
#
# Segment 1 is on top, its left head on VR, and each pair of neighbours joins
# through li at alternate ends. The last segment's free head is tied to the
# ring below. Returns the centre of the VR pad.
proc beta_bias::draw_resistor {sizes x y} {
    variable head
    variable body_trim
    variable segment_gap
    variable resistor_gap
    variable bar
    set width [nm [dict get $sizes resistor w] "resistor W"]
    set body [expr {[nm [dict get $sizes resistor l] "resistor L"] - $body_trim}]
    set count [dict get $sizes resistor segments]
    set pitch [expr {$width + $segment_gap}]
    set left $x
    set right [expr {$x + 2 * $head + $body}]

    # Heads and bodies, top first
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        set y1 [expr {$y + ($count - 1 - $k) * $pitch}]
        set y2 [expr {$y1 + $width}]
        lappend ys $y1
        rect xpc $left $y1 [expr {$left + $head}] $y2
        rect xpres [expr {$left + $head}] $y1 [expr {$right - $head}] $y2
        rect xpc [expr {$right - $head}] $y1 $right $y2
    }

    # Join neighbours at alternate ends
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$k % 2 ? $left : $right - $head}]
        rect li $x1 [lindex $ys [expr {$k + 1}]] [expr {$x1 + $head}] \
            [expr {[lindex $ys $k] + $width}]
    }

    # Tie the free head of the last segment to the ring
    set last [lindex $ys end]
    set x1 [expr {$count % 2 ? $right - $head : $left}]
    rect li $x1 [expr {$y - $resistor_gap - $bar / 2}] [expr {$x1 + $head}] [expr {$last + $width}]

    # Metal 1 pad on the VR head
    set top [lindex $ys 0]
    set centre [expr {$left + $head / 2}]
    rect mcon [expr {$centre - 500}] [expr {$top + ($width - 170) / 2}] \
        [expr {$centre + 500}] [expr {$top + ($width + 170) / 2}]
    wire m1 VR [expr {$centre - 560}] [expr {$top + ($width - 170) / 2 - 60}] \
        [expr {$centre + 560}] [expr {$top + ($width + 170) / 2 + 60}]
    return [list $centre [expr {$top + $width / 2}]]
}

# Draw the MIM capacitor with its lower left corner at x y
#
# The metal 3 plate reaches right to plate_right, where the supply strap
# rises. Returns the top plate's metal 4 box.
proc beta_bias::draw_capacitor {sizes x y plate_right} {
    variable plate_margin
    variable top_inset
    variable contact_margin
    set w [nm [dict get $sizes startup cap w] "capacitor W"]
    set l [nm [dict get $sizes startup cap l] "capacitor L"]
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
proc beta_bias::devices {sizes} {
    foreach key {n p} {
        set w($key) [nm [dict get $sizes $key w] "$key W"]
        set l($key) [nm [dict get $sizes $key l] "$key L"]
    }
    set inject_w [nm [dict get $sizes startup inject w] "injector W"]
    set inject_l [nm [dict get $sizes startup inject l] "injector L"]
    set result {}
    foreach {name drain gate source kind side} {
        M1 VN VN VSS n top
        M2 VP VN VR n top
        D VSS VSS VSS n bottom
        M3 VP VP VDD p top
        M4 VN VP VDD p top
        IK IK VP VDD p top
        IN IN VP VDD p top
        IA IA VP VDD p top
        SD X VN VSS n top
    } {
        dict set result $name [dict create drain $drain gate $gate source $source \
            w $w($kind) l $l($kind) side $side]
    }
    dict set result SI [dict create drain VP gate X source VSS \
        w $inject_w l $inject_l side bottom]
    return $result
}

# Draw the bias from a checked beta_bias dict
proc beta_bias::draw {sizes} {
    variable wires {}
    variable ports
    variable bar
    variable ring_gap
    variable outer_gap
    variable well_gap
    variable well_edge
    variable tier_gap
    variable line
    variable bus_width
    variable bus_gap
    variable low_buses
    variable high_buses
    variable join_gap
    variable strap
    variable strap_gap
    variable head
    variable body_trim
    variable segment_gap
    variable resistor_gap
    variable plate_margin
    variable cap_gap
    variable foot_contact
    variable x_low
    variable x_high
    variable hvi_margin

    # Order and split the rows
    set devices [devices $sizes]
    set nmos [islands [nmos_order [dict get $sizes m1] [dict get $sizes m2] \
        [dict get $sizes dummies]] $devices]
    set pmos [islands [pmos_order [dict get $sizes outputs]] $devices]
    set startup_order [concat [lrepeat [dict get $sizes startup sense nf] SD] SI]
    set startup [islands $startup_order $devices [llength $startup_order]]

    # Block sizes
    set n_w [dict get $devices M1 w]
    set p_w [dict get $devices M3 w]
    set s_w [expr {max($n_w, [dict get $devices SI w])}]
    set nmos_ring_w [expr {[row_width $nmos $devices] + 2 * ($bar + $ring_gap)}]
    set pmos_ring_w [expr {[row_width $pmos $devices] + 2 * ($bar + $ring_gap)}]
    set startup_ring_w [expr {[row_width $startup $devices] + 2 * ($bar + $ring_gap)}]
    lassign [ring_height $n_w 1] nmos_ring_h nmos_low
    lassign [ring_height $s_w 1] startup_ring_h startup_low
    lassign [ring_height $p_w 0] pmos_ring_h pmos_low
    set segments [dict get $sizes resistor segments]
    set resistor_w [expr {2 * $head + [nm [dict get $sizes resistor l] "resistor L"] - $body_trim}]
    set resistor_h [expr {$segments * [nm [dict get $sizes resistor w] "resistor W"] \
        + ($segments - 1) * $segment_gap}]
    set resistor_ring_w [expr {$resistor_w + 2 * ($bar + $resistor_gap)}]
    set resistor_ring_h [expr {$resistor_h + 2 * ($bar + $resistor_gap)}]
    set cap_w [nm [dict get $sizes startup cap w] "capacitor W"]
    set cap_l [nm [dict get $sizes startup cap l] "capacitor L"]
    set plate_w [expr {$cap_w + 2 * $plate_margin}]
    set plate_h [expr {$cap_l + 2 * $plate_margin}]
    set band_low [expr {[llength $low_buses] * ($bus_width + $bus_gap) + $bus_gap}]
    set band_high [expr {[llength $high_buses] * ($bus_width + $bus_gap) + $bus_gap}]

    # Cell width: the PMOS ring, or the lower blocks side by side
    set left_w [expr {max($nmos_ring_w, $resistor_ring_w)}]
    set right_w [expr {$startup_ring_w + $cap_gap + $plate_w}]
    set inner_left [expr {$bar + $outer_gap}]
    set well_left [expr {$bar + $well_gap}]
    set lower_need [expr {$inner_left + $left_w + $join_gap + $strap + $join_gap \
        + $right_w + $strap_gap + $strap + $bar + $well_gap + $bar}]
    set upper_need [expr {2 * $well_left + $pmos_ring_w}]
    set width [expr {max($lower_need, $upper_need)}]
    set well_right [expr {$width - $bar - $well_gap}]

    # Lower blocks, both stacks top-aligned under the PMOS band
    set left_h [expr {$resistor_ring_h + $tier_gap + $band_low + $nmos_ring_h}]
    set right_h [expr {max($plate_h, $startup_ring_h)}]
    set base [expr {$bar + $outer_gap}]
    set lower_top [expr {$base + max($left_h, $right_h)}]

    # Heights of the buses, the well and the cell
    set buses {}
    set y [expr {$lower_top - $nmos_ring_h - $bus_gap}]
    foreach name [lreverse $low_buses] {
        dict set buses $name [list [expr {$y - $bus_width}] $y]
        set y [expr {$y - $bus_width - $bus_gap}]
    }
    set y [expr {$lower_top + $bus_gap}]
    foreach name $high_buses {
        dict set buses $name [list $y [expr {$y + $bus_width}]]
        set y [expr {$y + $bus_width + $bus_gap}]
    }
    set well_low [expr {$lower_top + $band_high}]
    set tap_low [expr {$well_low + $well_edge}]
    set pmos_y [expr {$tap_low + $bar + $pmos_low}]
    set tap_high [expr {$tap_low + $pmos_ring_h}]
    set well_high [expr {$tap_high + $well_edge}]
    set height [expr {$tap_high + $well_gap + $bar}]

    # Outer substrate ring, its left side carrying VSS
    ring p 0 0 $width $height VSS left

    # PMOS row in its well and n-tap ring
    rect nwell [expr {$well_left - $well_edge}] $well_low [expr {$well_right + $well_edge}] $well_high
    ring n $well_left $tap_low $well_right $tap_high VDD {left top right}
    set pmos_x [expr {($width - [row_width $pmos $devices]) / 2 / 5 * 5}]
    set pmos_row [draw_row $pmos $devices p $pmos_x $pmos_y]

    # NMOS row in its ring
    set nmos_ring [list $inner_left [expr {$lower_top - $nmos_ring_h}] \
        [expr {$inner_left + $nmos_ring_w}] $lower_top]
    ring p {*}$nmos_ring
    set nmos_y [expr {[lindex $nmos_ring 1] + $bar + $nmos_low}]
    set nmos_row [draw_row $nmos $devices n [expr {$inner_left + $bar + $ring_gap}] $nmos_y]

    # Resistor in its ring, below the NMOS buses
    set resistor_ring [list $inner_left [expr {$lower_top - $left_h}] \
        [expr {$inner_left + $resistor_ring_w}] [expr {$lower_top - $left_h + $resistor_ring_h}]]
    ring p {*}$resistor_ring
    set inset [expr {$bar + $resistor_gap}]
    lassign [draw_resistor $sizes [expr {[lindex $resistor_ring 0] + $inset}] \
        [expr {[lindex $resistor_ring 1] + $inset}]] vr_x vr_y

    # Capacitor at the right, and the start-up row in its ring beside it
    set strap_right [expr {$well_right - ($bar - $strap) / 2}]
    set strap_left [expr {$strap_right - $strap}]
    set right_edge [expr {$strap_left - $strap_gap}]
    set cap_x [expr {$right_edge - $plate_margin - $cap_w}]
    set cap_y [expr {$lower_top - $plate_margin - $cap_l}]
    set top_plate [draw_capacitor $sizes $cap_x $cap_y $strap_right]
    set startup_right [expr {$right_edge - $plate_w - $cap_gap}]
    set startup_ring [list [expr {$startup_right - $startup_ring_w}] \
        [expr {$lower_top - $startup_ring_h}] $startup_right $lower_top]
    ring p {*}$startup_ring
    set startup_y [expr {[lindex $startup_ring 1] + $bar + $startup_low}]
    set startup_row [draw_row $startup $devices n \
        [expr {[lindex $startup_ring 0] + $bar + $ring_gap}] $startup_y]

    # Join the inner rings to the outer ring, which alone carries VSS metal
    foreach box [list $nmos_ring $resistor_ring] {
        lassign $box x1 y1 x2 y2
        set middle [floor5 [expr {($y1 + $y2) / 2}]]
        rect li 40 [expr {$middle - 165}] [expr {$x1 + $bar - 40}] [expr {$middle + 165}]
    }
    lassign $startup_ring x1 y1 x2 y2
    set middle [floor5 [expr {($x1 + $x2) / 2}]]
    rect li [expr {$middle - 165}] 40 [expr {$middle + 165}] [expr {$y1 + $bar - 40}]

    # Route each row's columns: tied nets in li to the ring below, the rest
    # in metal 1 to their buses, through the bar where they drive it
    set taps {}
    foreach {row y ring_bottom tied routes} [list \
            $nmos_row $nmos_y [lindex $nmos_ring 1] VSS {VP VP.low VR VR VN VN} \
            $pmos_row $pmos_y $tap_low VDD {VP VP VN VN IK IK IN IN IA IA} \
            $startup_row $startup_y [lindex $startup_ring 1] VSS {VP VP X {}}] {
        set ring_top [expr {$ring_bottom + $bar}]
        set bar_box [dict get $row bar]
        foreach entry [dict get $row columns] {
            lassign $entry x net w
            if {$net eq $tied} {
                tie $x $y $ring_top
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
            if {[llength $bar_box] && [lindex $bar_box 2] eq $net} {
                rect li [expr {$x - 85}] [expr {$y + $w}] [expr {$x + 85}] [lindex $bar_box 3]
                set high [expr {max($high, [bar_contact $x $bar_box])}]
            }
            wire m1 $net [expr {$x - $line / 2}] $low [expr {$x + $line / 2}] $high
        }

        # Tie gates contacted below the row, or join them to their wire
        set contact [expr {$y - $foot_contact - 170}]
        foreach foot [dict get $row feet] {
            lassign $foot x net
            if {$net eq $tied} {
                tie $x $contact $ring_top
            } else {
                rect mcon [expr {$x - 85}] $contact [expr {$x + 85}] [expr {$contact + 170}]
            }
        }
    }

    # Raise the start-up gate bar to VN
    set bar_box [dict get $startup_row bar]
    set first [lindex [dict get $startup_row gates] 0]
    set riser [floor5 [expr {[lindex $first 0] + [lindex $first 1] / 2}]]
    bar_contact $riser $bar_box
    lassign [dict get $buses VN] bus_low bus_high
    wire m1 VN [expr {$riser - $line / 2}] [expr {[lindex $bar_box 3] + 20}] \
        [expr {$riser + $line / 2}] $bus_high
    via via1 $riser [expr {($bus_low + $bus_high) / 2}]
    dict lappend taps VN $riser

    # Join the start-up drains to the injector gate, and X over to the
    # capacitor through a via stack
    set drains [lmap entry [dict get $startup_row columns] {
        if {[lindex $entry 1] ne "X"} continue
        lindex $entry 0
    }]
    set gate_x [lindex [lindex [dict get $startup_row feet] 0] 0]
    set stack [lindex $drains 0]
    set wire_low [expr {$startup_y - $x_low}]
    set wire_high [expr {$startup_y - $x_high}]
    set middle [expr {($wire_low + $wire_high) / 2}]
    wire m1 X [expr {min($stack, $gate_x) - $line / 2}] $wire_low \
        [expr {max([lindex $drains end], $gate_x) + $line / 2}] $wire_high
    via via1 $stack $middle
    wire m2 X [expr {$stack - 200}] $wire_low [expr {$stack + 200}] $wire_high
    via via2 $stack $middle
    wire m3 X [expr {$stack - 300}] [expr {$middle - 300}] [expr {$stack + 300}] [expr {$middle + 300}]
    via via3 $stack $middle
    lassign $top_plate px1 py1 px2 py2
    set reach [expr {max($py1 + 200, min($py2 - 200, $middle))}]
    wire m4 X [expr {$stack - 200}] [expr {$middle - 200}] [expr {$px1 + 400}] [expr {$middle + 200}]
    wire m4 X $px1 [expr {min($middle, $reach) - 200}] [expr {$px1 + 400}] \
        [expr {max($middle, $reach) + 200}]

    # Raise the resistor's VR head to its bus
    lassign [dict get $buses VR] bus_low bus_high
    wire m1 VR [expr {$vr_x - $line / 2}] $vr_y [expr {$vr_x + $line / 2}] $bus_high
    via via1 $vr_x [expr {($bus_low + $bus_high) / 2}]
    dict lappend taps VR $vr_x

    # Join the two VP buses in metal 3 right of the NMOS ring
    set join [expr {$inner_left + $left_w + $join_gap + $strap / 2}]
    lassign [dict get $buses VP.low] low_low low_high
    lassign [dict get $buses VP] high_low high_high
    wire m3 VP [expr {$join - $strap / 2}] [expr {$low_low + 30}] \
        [expr {$join + $strap / 2}] [expr {$high_high - 30}]
    via via2 $join [expr {($low_low + $low_high) / 2}]
    via via2 $join [expr {($high_low + $high_high) / 2}]
    dict lappend taps VP.low $join
    dict lappend taps VP $join

    # Buses in metal 2
    set labels {}
    foreach name [concat $low_buses $high_buses] {
        if {![dict exists $taps $name]} {
            error "beta_bias: nothing reaches bus $name"
        }
        set xs [lsort -integer [dict get $taps $name]]
        lassign [dict get $buses $name] y1 y2
        set x1 [expr {[lindex $xs 0] - 200}]
        set x2 [expr {[lindex $xs end] + 200}]
        set net [lindex [split $name .] 0]
        wire m2 $net $x1 $y1 $x2 $y2
        if {![dict exists $labels $net]} {
            dict set labels $net [list m2 $x1 $y1 [expr {$x1 + $bus_width}] $y2]
        }
    }
    dict set labels X [list m1 [expr {$stack - 160}] $wire_low [expr {$stack + 160}] $wire_high]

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
        lassign $place layer x1 y1 x2 y2
        if {$net in $ports} {
            pin $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $ports $net] + 1}]
        } else {
            box [um $x1] [um $y1] [um $x2] [um $y2]
            label $net c $layer
        }
    }

    # Cover the whole cell with thick oxide. Magic grows HVI from MV
    # diffusion alone, which leaves gate contacts and the resistor outside.
    property MASKHINTS_HVI [join [lmap value [list -$hvi_margin -$hvi_margin \
        [expr {$width + $hvi_margin}] [expr {$height + $hvi_margin}]] {um $value}]]

    puts [format "beta_bias: %d NMOS, %d PMOS and %d start-up islands, %.2f x %.2f um" \
        [llength $nmos] [llength $pmos] [llength $startup] \
        [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
}
