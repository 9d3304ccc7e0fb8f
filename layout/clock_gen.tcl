# Clock generator layout
package require lasvo::draw

namespace eval clock_gen {
    namespace import ::lasvo::draw::rect ::lasvo::draw::pin ::lasvo::draw::um

    # Kit devices that are drawn, and the kind of each
    variable kinds {
        sky130_fd_pr__nfet_g5v0d10v5 n
        sky130_fd_pr__pfet_g5v0d10v5 p
        sky130_fd_pr__cap_mim_m3_1 cap
    }

    # Transistors, in nm. The diffusion reaches 315 beyond the gate: 85 to
    # the contact, the contact and 60 past it. The gate contact lies 250
    # above the widest diffusion of its row, and its metal 1 ends 520 above.
    variable end 315
    variable overhang 130
    variable device_gap 300
    variable series_gap 300
    variable gate_contact 250
    variable reach 520
    variable smallest_w 420
    variable smallest_l 500

    # Taps and wells
    variable bar 410
    variable tap_gap 400
    variable well_gap 760
    variable well_edge 330
    variable face_gap 300
    variable channel_gap 830
    variable hvi_margin 300

    # Routing: stub columns, stubs in metal 2, tracks in metal 3
    variable column 420
    variable stub 140
    variable landing 280
    variable track 340
    variable track_pitch 660
    variable track_end 250
    variable track_least 1000

    # MIM capacitors
    variable cap_least 1000
    variable plate_edge 200
    variable cap_clear 1400
    variable cap_gap 1800

    # Weight of a row's lead when a stack picks its row
    variable balance 1.0

    # Row counts that are tried
    variable nmos_rows {1 2 3 4}
    variable pmos_rows {1 2 3 4 5 6 7 8}
}

proc clock_gen::nm {um where} {
    set value [expr {round($um * 1000.0)}]
    if {abs($um * 1000.0 - $value) > 1e-6 || $value % 5 != 0} {
        error "$where is off the 5 nm grid"
    }
    return $value
}

proc clock_gen::floor5 {value} {
    return [expr {$value / 5 * 5}]
}

# List the devices to draw, one for each finger and copy
proc clock_gen::devices {flat} {
    variable kinds
    variable smallest_w
    variable smallest_l
    variable cap_least
    set result {}
    foreach device [dict get $flat devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        if {![dict exists $kinds $model]} {
            error "$name: no drawing for $model (drawn: [join [dict keys $kinds] {, }])"
        }
        set kind [dict get $kinds $model]
        set params [dict get $device params]
        foreach key [dict keys $params] {
            if {$key ni {w l m nf}} {
                error "$name: parameter $key is not read (w, l, m and nf are)"
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$name: [string toupper $key] is missing"
            }
        }
        set w [nm [dict get $params w] "$name: W=[dict get $params w]"]
        set l [nm [dict get $params l] "$name: L=[dict get $params l]"]
        set counts [dict create m 1 nf 1]
        foreach key {m nf} {
            if {[dict exists $params $key]} {
                set value [dict get $params $key]
                if {$value != round($value) || $value < 1} {
                    error "$name: $key=$value is not a whole count"
                }
                dict set counts $key [expr {round($value)}]
            }
        }
        set fingers [dict get $counts nf]
        set nets [dict get $device nets]

        # Check the sizes that the drawing relies on
        if {$kind eq "cap"} {
            if {[llength $nets] != 2} {
                error "$name: a MIM capacitor has two nodes"
            }
            if {$fingers != 1} {
                error "$name: nf is not read on a capacitor"
            }
            if {$w < $cap_least || $l < $cap_least} {
                error "$name: W and L must be at least [expr {$cap_least / 1000.0}] um"
            }
        } else {
            if {[llength $nets] != 4} {
                error "$name: a MOSFET has four nodes"
            }
            if {$w % ($fingers * 5) != 0} {
                error "$name: W=[dict get $params w] does not split into $fingers\
                    fingers on the 5 nm grid"
            }
            set w [expr {$w / $fingers}]
            if {$w < $smallest_w} {
                error "$name: finger width $w nm is below $smallest_w nm"
            }
            if {$l < $smallest_l} {
                error "$name: L $l nm is below the $smallest_l nm of a g5v0d10v5 device"
            }
        }
        for {set copy 0} {$copy < [dict get $counts m] * $fingers} {incr copy} {
            lappend result [dict create name $name[expr {$copy ? "#$copy" : ""}] \
                kind $kind w $w l $l nets $nets]
        }
    }
    return $result
}

# Find the substrate net and the n-well net from the bodies
proc clock_gen::supplies {devices} {
    set found {}
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind eq "cap"} continue
        set body [lindex [dict get $device nets] 3]
        if {[dict exists $found $kind] && [dict get $found $kind] ne $body} {
            error "[dict get $device name]: body on $body, and every\
                [string toupper $kind]MOS must share one body net ([dict get $found $kind])"
        }
        dict set found $kind $body
    }
    foreach kind {n p} {
        if {![dict exists $found $kind]} {
            error "the netlist has no [string toupper $kind]MOS, and the layout needs both kinds"
        }
    }
    if {[dict get $found n] eq [dict get $found p]} {
        error "NMOS and PMOS bodies are both on [dict get $found n]"
    }
    return $found
}

# Group transistors in series into stacks that share their diffusion
#
# A stack is {kind w parts}, each part {name l left gate right} from left to
# right. Two neighbours in the netlist join where a source or drain net
# belongs to them alone and lies inside a subcircuit, so that the node needs
# neither contact nor wire. A capacitor stands alone as {kind cap device}.
proc clock_gen::stacks {devices} {
    # Count the terminals on each net, bodies aside
    set uses {}
    foreach device $devices {
        set nets [dict get $device nets]
        if {[dict get $device kind] ne "cap"} {
            set nets [lrange $nets 0 2]
        }
        foreach net $nets {dict incr uses $net}
    }
    set result {}
    set open {}
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind eq "cap"} {
            lappend result [dict create kind cap device $device]
            continue
        }
        lassign [dict get $device nets] drain gate source
        set part [list [dict get $device name] [dict get $device l] $source $gate $drain]

        # Join the open stack at its right end, or at its left end by turning it
        if {[llength $open] && [dict get $open kind] eq $kind \
                && [dict get $open w] == [dict get $device w]} {
            set parts [dict get $open parts]
            set right [lindex $parts end 4]
            set left [lindex $parts 0 2]
            if {$left ni [list $source $drain] || ![inner $left $uses]} {
                set left ""
            }
            if {$right in [list $source $drain] && [inner $right $uses]} {
                dict lappend open parts [facing $part $right]
                continue
            }
            if {$left ne ""} {
                dict set open parts [concat [turn $parts] [list [facing $part $left]]]
                continue
            }
        }
        if {[llength $open]} {lappend result $open}
        set open [dict create kind $kind w [dict get $device w] parts [list $part]]
    }
    if {[llength $open]} {lappend result $open}
    return $result
}

# Tell whether a net is a series node inside a subcircuit
proc clock_gen::inner {net uses} {
    return [expr {[dict get $uses $net] == 2 && [string first / $net] >= 0}]
}

# Reverse a list of parts, turning each
proc clock_gen::turn {parts} {
    return [lmap part [lreverse $parts] {
        lassign $part name l left gate right
        list $name $l $right $gate $left
    }]
}

# Turn a part so that the given net is on its left
proc clock_gen::facing {part net} {
    lassign $part name l left gate right
    if {$left eq $net} {return $part}
    return [list $name $l $right $gate $left]
}

# List the terminals of a stack as {role offset net tied}
#
# Offsets are from the stack's left edge. A source or drain on its row's tap
# net is tied straight to the tap in local interconnect, with no stub.
proc clock_gen::terminals {stack supplies} {
    variable end
    variable series_gap
    if {[dict get $stack kind] eq "cap"} {
        set device [dict get $stack device]
        lassign [dict get $device nets] top bottom
        return [list [list bottom 100 $bottom 0] \
            [list top [expr {[dict get $device w] - 200}] $top 0]]
    }
    set tap [dict get $supplies [dict get $stack kind]]
    set parts [dict get $stack parts]
    set left [lindex $parts 0 2]
    set right [lindex $parts end 4]
    set result [list [list left 145 $left [expr {$left eq $tap}]]]
    set x $end
    foreach part $parts {
        lassign $part name l a gate
        lappend result [list gate [floor5 [expr {$x + $l / 2}]] $gate 0]
        set x [expr {$x + $l + $series_gap}]
    }
    lappend result [list right [expr {[span $stack] - 145}] $right [expr {$right eq $tap}]]
    return $result
}

proc clock_gen::span {stack} {
    variable end
    variable series_gap
    if {[dict get $stack kind] eq "cap"} {
        return [dict get $stack device w]
    }
    set parts [dict get $stack parts]
    set total [expr {2 * $end + ([llength $parts] - 1) * $series_gap}]
    foreach part $parts {
        incr total [lindex $part 1]
    }
    return $total
}

proc clock_gen::n_start {} {
    variable bar
    variable tap_gap
    return [expr {$bar + $tap_gap}]
}

proc clock_gen::p_start {} {
    variable bar
    variable tap_gap
    variable well_gap
    return [expr {2 * $bar + $well_gap + $tap_gap}]
}

# Return a column closer than the pitch to x, if there is one
#
# The columns are kept sorted and a pitch apart, so only the two neighbours
# of x can be that close.
proc clock_gen::clash {x columns} {
    variable column
    set index [lsearch -bisect -integer $columns $x]
    foreach taken [lrange $columns $index [expr {$index + 1}]] {
        if {abs($taken - $x) < $column} {return $taken}
    }
    return ""
}

proc clock_gen::take {x columns} {
    return [linsert $columns [expr {[lsearch -bisect -integer $columns $x] + 1}] $x]
}

# Find the first place at or right of x where no column comes too close
proc clock_gen::slide {x offsets columns} {
    variable column
    set index 0
    while {$index < [llength $offsets]} {
        set at [expr {$x + [lindex $offsets $index]}]
        set taken [clash $at $columns]
        if {$taken eq ""} {
            incr index
        } else {
            set x [expr {$x + $taken + $column - $at}]
            set index 0
        }
    }
    return $x
}

# Pick a free column at or right of least, as near to x as possible
proc clock_gen::free_column {x least columns} {
    variable column
    set x [expr {max($x, $least)}]
    set candidates [list [list 0 $x]]
    foreach taken $columns {
        foreach side {-1 1} {
            set candidate [expr {$taken + $side * $column}]
            if {$candidate >= $least} {
                lappend candidates [list [expr {abs($candidate - $x)}] $candidate]
            }
        }
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        if {[clash [lindex $candidate 1] $columns] eq ""} {
            return [lindex $candidate 1]
        }
    }
}

# Place the stacks in rows, and every stub in a column of its own
proc clock_gen::place {stacks supplies counts} {
    variable balance
    variable device_gap
    variable cap_gap
    variable plate_edge
    set start [dict create n [n_start] p [p_start]]

    # Empty rows, NMOS first
    set rows {}
    foreach kind {n p} count $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend rows [dict create kind $kind cursor [dict get $start $kind] \
                end [dict get $start $kind] wmax 0]
        }
    }

    set columns {}
    set reached {}
    set placed {}
    set caps {}
    foreach stack $stacks {
        set kind [dict get $stack kind]
        if {$kind eq "cap"} {
            lappend caps $stack
            continue
        }

        # Turn a stack with one end on the tap so that its other end leads,
        # which keeps that end near the devices that follow it in the netlist
        set terminals [terminals $stack $supplies]
        if {[lindex $terminals 0 3] && ![lindex $terminals end 3]} {
            dict set stack parts [turn [dict get $stack parts]]
            set terminals [terminals $stack $supplies]
        }

        # Take the row that brings the stack nearest to what it connects to,
        # weighing the lead that row has over the shortest one
        set offsets {}
        set reach {}
        foreach terminal $terminals {
            lassign $terminal role offset net tied
            if {$tied} continue
            lappend offsets $offset
            if {$net ni [dict values $supplies] && [dict exists $reached $net]} {
                lappend reach {*}[dict get $reached $net]
            }
        }
        set shortest ""
        foreach row $rows {
            if {[dict get $row kind] ne $kind} continue
            set cursor [dict get $row cursor]
            if {$shortest eq "" || $cursor < $shortest} {set shortest $cursor}
        }
        set best -1
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            if {[dict get $row kind] ne $kind} continue
            set at [slide [dict get $row cursor] $offsets $columns]
            set cost [expr {$balance * ($at - $shortest)}]
            if {[llength $reach]} {
                set target [expr {[tcl::mathop::+ {*}$reach] / [llength $reach]}]
                set cost [expr {$cost + abs($at + [span $stack] / 2 - $target)}]
            }
            if {$best < 0 || $cost < $best_cost} {
                set best $r
                set best_cost $cost
                set x $at
            }
        }
        set row [lindex $rows $best]
        foreach offset $offsets {
            set columns [take [expr {$x + $offset}] $columns]
        }
        foreach terminal $terminals {
            lassign $terminal role offset net tied
            if {!$tied} {dict lappend reached $net [expr {$x + $offset}]}
        }
        set right [expr {$x + [span $stack]}]
        dict set row cursor [expr {$right + $device_gap}]
        dict set row end $right
        dict set row wmax [expr {max([dict get $row wmax], [dict get $stack w])}]
        lset rows $best $row
        lappend placed [dict merge $stack [dict create row $best x $x terminals $terminals]]
    }

    # Line up the capacitors over the PMOS side
    set x [expr {[dict get $start p] + $plate_edge}]
    foreach stack $caps {
        set terminals [terminals $stack $supplies]
        set x [slide $x [lmap terminal $terminals {lindex $terminal 1}] $columns]
        foreach terminal $terminals {
            set columns [take [expr {$x + [lindex $terminal 1]}] $columns]
        }
        lappend placed [dict merge $stack [dict create row cap x $x terminals $terminals]]
        set x [expr {$x + [span $stack] + $cap_gap}]
    }
    return [dict create rows $rows stacks $placed columns $columns]
}

# Pack the nets onto tracks, left edge first
#
# Returns {net {track left right}} for each net with a stub or a label.
proc clock_gen::tracks {spans} {
    variable track_end
    variable track_least
    variable track_pitch
    variable track
    set gap [expr {$track_pitch - $track}]

    # Reach of each net, long enough for the metal 3 area rule
    set intervals {}
    dict for {net xs} $spans {
        set left [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
        if {$right - $left < $track_least} {
            set middle [floor5 [expr {($left + $right) / 2}]]
            set left [expr {$middle - $track_least / 2}]
            set right [expr {$left + $track_least}]
        }
        lappend intervals [list $net $left $right]
    }

    # Put each net on the first track that is free from its left end
    set ends {}
    set result {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net left right
        set chosen [llength $ends]
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $gap <= $left} {
                set chosen $t
                break
            }
        }
        if {$chosen == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set result $net [list $chosen $left $right]
    }
    return $result
}

# Stack the tap bars, rows, channel and capacitors from the bottom up
#
# Rows of one kind alternate in direction: the first has its tap below and
# its gate contacts above, the second faces it and shares a tap bar with the
# third. Each bar is {ptap|ntap y1 y2}.
proc clock_gen::stack {rows track_count cap_heights} {
    variable bar
    variable tap_gap
    variable reach
    variable face_gap
    variable channel_gap
    variable well_gap
    variable well_edge
    variable track_pitch
    variable track
    variable cap_clear

    set bars [list [list ptap 0 $bar]]
    set places {}
    set tap_top $bar
    foreach kind {n p} tap {ptap ntap} {
        if {$kind eq "p"} {
            # Open the channel above the NMOS side, then the n-well
            set channel [expr {$top + 300}]
            set tracks_top [expr {$channel + $track_count * $track_pitch - ($track_pitch - $track)}]
            set least [expr {$top + ($stripped ? $well_gap : $channel_gap)}]
            set well_bottom [expr {max($tracks_top + 300, $least)}]
            set tap_top [expr {$well_bottom + $bar}]
            lappend bars [list ntap $well_bottom $tap_top]
        }
        set count 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            if {[dict get $row kind] ne $kind} continue
            set wmax [dict get $row wmax]
            if {$count % 2 == 0} {
                set base [expr {$tap_top + $tap_gap}]
                dict set places $r [list $base 1]
                set top [expr {$base + $wmax + $reach}]
                set stripped 0
            } else {
                set base [expr {$top + $face_gap + $wmax + $reach}]
                dict set places $r [list $base -1]
                set tap_top [expr {$base + $tap_gap + $bar}]
                lappend bars [list $tap [expr {$base + $tap_gap}] $tap_top]
                set top $tap_top
                set stripped 1
            }
            incr count
        }
    }

    # Close the n-well tap ring
    if {!$stripped} {
        set top [expr {$top + 300 + $bar}]
        lappend bars [list ntap [expr {$top - $bar}] $top]
    }
    set well_top $top

    # Keep the capacitors' pads clear of the tracks, and the capacitors
    # clear of their pads
    set pad [expr {$tracks_top + 500}]
    set cap_bottom [expr {$pad + 700 + $cap_clear}]
    set ring_top [expr {$well_top + $well_gap}]
    if {[llength $cap_heights]} {
        set ring_top [expr {max($ring_top,
            $cap_bottom + [tcl::mathfunc::max {*}$cap_heights] + 500)}]
    }
    lappend bars [list ptap $ring_top [expr {$ring_top + $bar}]]
    return [dict create places $places bars $bars channel $channel \
        well [list [expr {$well_bottom - $well_edge}] [expr {$well_top + $well_edge}]] \
        pad $pad cap_bottom $cap_bottom height [expr {$ring_top + $bar}]]
}

# Work out every position for one choice of row counts
proc clock_gen::plan_for {stacks supplies counts ports} {
    variable bar
    variable well_gap
    variable tap_gap
    variable plate_edge

    set placement [place $stacks $supplies $counts]
    set rows [dict get $placement rows]
    set columns [dict get $placement columns]

    # Collect the columns of each net
    set spans {}
    foreach stack [dict get $placement stacks] {
        foreach terminal [dict get $stack terminals] {
            lassign $terminal role offset net tied
            if {!$tied} {
                dict lappend spans $net [expr {[dict get $stack x] + $offset}]
            }
        }
    }

    # Join each supply track to a tap bar through a column of its own
    set supply_columns {}
    dict for {kind net} $supplies {
        if {![dict exists $spans $net]} continue
        set xs [dict get $spans $net]
        set middle [floor5 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
        set x [free_column $middle [expr {$kind eq "n" ? [n_start] : [p_start]}] $columns]
        set columns [take $x $columns]
        dict lappend spans $net $x
        dict set supply_columns $kind $x
    }

    # Give a port with no stub a track for its label
    foreach port $ports {
        if {$port ni [dict values $supplies] && ![dict exists $spans $port]} {
            dict set spans $port [list [n_start]]
        }
    }
    set assigned [tracks $spans]
    set track_count 0
    dict for {net entry} $assigned {
        set track_count [expr {max($track_count, [lindex $entry 0] + 1)}]
    }

    # Find the inner edge of the ring's right bar
    set right 0
    foreach row $rows {
        set edge [expr {[dict get $row end] + $tap_gap}]
        if {[dict get $row kind] eq "p"} {
            set edge [expr {$edge + $bar + $well_gap}]
        }
        set right [expr {max($right, $edge)}]
    }
    dict for {net entry} $assigned {
        set right [expr {max($right, [lindex $entry 2] + 300)}]
    }
    if {[dict exists $supply_columns p]} {
        set right [expr {max($right, [dict get $supply_columns p] + $well_gap + 300)}]
    }
    set cap_heights {}
    foreach stack [dict get $placement stacks] {
        if {[dict get $stack kind] ne "cap"} continue
        lappend cap_heights [dict get $stack device l]
        set right [expr {max($right,
            [dict get $stack x] + [span $stack] + $plate_edge + 500)}]
    }

    set stacked [stack $rows $track_count $cap_heights]
    set width [expr {$right + $bar}]
    return [dict merge $placement $stacked [dict create counts $counts \
        supplies $supplies assigned $assigned track_count $track_count \
        supply_columns $supply_columns right $right width $width \
        area [expr {wide($width) * [dict get $stacked height]}]]]
}

# Choose the row counts that give the smallest cell
proc clock_gen::plan {flat} {
    variable nmos_rows
    variable pmos_rows
    set devices [devices $flat]
    set supplies [supplies $devices]
    set stacks [stacks $devices]
    set ports [dict get $flat ports]
    set best ""
    foreach nmos $nmos_rows {
        foreach pmos $pmos_rows {
            set candidate [plan_for $stacks $supplies [list $nmos $pmos] $ports]
            if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
                set best $candidate
            }
        }
    }
    return [dict merge $best [dict create ports $ports devices $devices]]
}

# Paint a rectangle whose heights are measured from a row's tap side
proc clock_gen::row_rect {layer x1 low x2 high place} {
    lassign $place base direction
    set a [expr {$base + $direction * $low}]
    set b [expr {$base + $direction * $high}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# Draw one stack of transistors and return its stub starts as {x y net}
proc clock_gen::draw_stack {stack place wmax} {
    variable end
    variable series_gap
    variable overhang
    variable gate_contact
    variable tap_gap
    variable bar
    lassign $place base direction
    set x [dict get $stack x]
    set w [dict get $stack w]
    if {[dict get $stack kind] eq "n"} {
        lassign {mvndiff mvndc} diffusion contact
    } else {
        lassign {mvpdiff mvpdc} diffusion contact
    }

    # Paint the diffusion and each gate up to its contact
    row_rect $diffusion $x 0 [expr {$x + [span $stack]}] $w $place
    set pad [expr {$wmax + $gate_contact}]
    set gate_x [expr {$x + $end}]
    foreach part [dict get $stack parts] {
        set l [lindex $part 1]
        row_rect poly $gate_x -$overhang [expr {$gate_x + $l}] [expr {$pad + 250}] $place
        set gate_x [expr {$gate_x + $l + $series_gap}]
    }

    set starts {}
    foreach terminal [dict get $stack terminals] {
        lassign $terminal role offset net tied
        set cx [expr {$x + $offset}]
        set a [expr {$cx - 85}]
        set b [expr {$cx + 85}]
        if {$role eq "gate"} {
            # Bring the gate contact up to metal 1
            row_rect pc $a $pad $b [expr {$pad + 170}] $place
            row_rect li $a [expr {$pad - 80}] $b [expr {$pad + 250}] $place
            row_rect mcon $a $pad $b [expr {$pad + 170}] $place
            row_rect m1 [expr {$cx - 130}] [expr {$pad - 100}] \
                [expr {$cx + 130}] [expr {$pad + 270}] $place
            set middle [expr {$pad + 85}]
        } else {
            # Contact the source or drain, and tie it to the tap or bring it up
            row_rect $contact $a 60 $b [expr {$w - 60}] $place
            if {$tied} {
                row_rect li $a [expr {-$tap_gap - $bar / 2}] $b [expr {$w + 20}] $place
                continue
            }
            row_rect li $a -20 $b [expr {$w + 20}] $place
            row_rect mcon $a 60 $b [expr {$w - 60}] $place
            row_rect m1 [expr {$cx - 130}] 0 [expr {$cx + 130}] $w $place
            set middle [floor5 [expr {$w / 2}]]
        }
        row_rect via1 [expr {$cx - 130}] [expr {$middle - 130}] \
            [expr {$cx + 130}] [expr {$middle + 130}] $place
        lappend starts [list $cx [expr {$base + $direction * $middle}] $net]
    }
    return $starts
}

# Draw one MIM capacitor and return its stub starts
#
# The top plate is reached through metal 4 and a via 3 on a metal 3 pad
# below the capacitor, 1.4 um from it, because the rules keep metal 3 of
# another net 1.34 um from a MIM capacitor.
proc clock_gen::draw_cap {stack pad bottom} {
    variable plate_edge
    set x [dict get $stack x]
    set w [dict get $stack device w]
    set top [expr {$bottom + [dict get $stack device l]}]
    set edge $plate_edge
    set starts {}
    foreach terminal [dict get $stack terminals] {
        lassign $terminal role offset net
        set cx [expr {$x + $offset}]
        if {$role eq "bottom"} {
            # Paint the bottom plate with a tongue down to its via 2
            rect m3 [expr {$x - $edge}] [expr {$bottom - $edge}] \
                [expr {$x + $w + $edge}] [expr {$top + $edge}]
            rect m3 [expr {$cx - 200}] [expr {$pad - 200}] [expr {$cx + 200}] $bottom
        } else {
            # Paint the pad with its vias, and a metal 4 strap up to the top plate
            rect m3 [expr {$cx - 200}] [expr {$pad - 200}] [expr {$cx + 200}] [expr {$pad + 700}]
            rect via3 [expr {$cx - 160}] [expr {$pad + 290}] [expr {$cx + 160}] [expr {$pad + 610}]
            rect m4 [expr {$cx - 200}] [expr {$pad + 250}] [expr {$cx + 200}] [expr {$bottom + 300}]
        }
        rect via2 [expr {$cx - 140}] [expr {$pad - 140}] [expr {$cx + 140}] [expr {$pad + 140}]
        lappend starts [list $cx $pad $net]
    }
    rect mimcap $x $bottom [expr {$x + $w}] $top
    rect mimcc [expr {$x + $edge}] [expr {$bottom + $edge}] \
        [expr {$x + $w - $edge}] [expr {$top - $edge}]
    rect m4 [expr {$x + 100}] [expr {$bottom + 100}] [expr {$x + $w - 100}] [expr {$top - 100}]
    return $starts
}

# Paint a tap bar with its contacts, local interconnect and metal 1
proc clock_gen::tap_bar {tap x1 y1 x2 y2} {
    if {$tap eq "ptap"} {
        lassign {mvpsd mvpsc} diffusion contact
    } else {
        lassign {mvnsd mvnsc} diffusion contact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 120}] [expr {$y1 + 120}] [expr {$x2 - 120}] [expr {$y2 - 120}]
    rect li [expr {$x1 + 40}] [expr {$y1 + 40}] [expr {$x2 - 40}] [expr {$y2 - 40}]
    rect mcon [expr {$x1 + 120}] [expr {$y1 + 120}] [expr {$x2 - 120}] [expr {$y2 - 120}]
    rect m1 [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]
}

# Draw the cell from a flattened netlist and return its plan
proc clock_gen::draw {flat} {
    variable bar
    variable well_gap
    variable well_edge
    variable track_pitch
    variable track
    variable stub
    variable landing
    variable hvi_margin

    set plan [plan $flat]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set supplies [dict get $plan supplies]
    set ports [dict get $plan ports]
    set channel [dict get $plan channel]

    # Paint the n-well, the tap bars and both rings
    set well_left [expr {$bar + $well_gap}]
    set well_right [expr {[dict get $plan right] - $well_gap}]
    lassign [dict get $plan well] well_low well_high
    rect nwell [expr {$well_left - $well_edge}] $well_low \
        [expr {$well_right + $well_edge}] $well_high
    set ptaps {}
    set ntaps {}
    foreach entry [dict get $plan bars] {
        lassign $entry tap y1 y2
        if {$tap eq "ptap"} {
            tap_bar ptap 0 $y1 $width $y2
            lappend ptaps [list $y1 $y2]
        } else {
            tap_bar ntap $well_left $y1 $well_right $y2
            lappend ntaps [list $y1 $y2]
        }
    }
    set ntap_low [lindex $ntaps 0 0]
    set ntap_high [lindex $ntaps end 1]
    foreach x [list $well_left [expr {$well_right - $bar}]] {
        tap_bar ntap $x $ntap_low [expr {$x + $bar}] $ntap_high
    }
    foreach x [list 0 [expr {$width - $bar}]] {
        tap_bar ptap $x 0 [expr {$x + $bar}] $height
    }

    # Draw the stacks and capacitors
    set starts {}
    set rows [dict get $plan rows]
    foreach stack [dict get $plan stacks] {
        set r [dict get $stack row]
        if {$r eq "cap"} {
            lappend starts {*}[draw_cap $stack [dict get $plan pad] [dict get $plan cap_bottom]]
        } else {
            lappend starts {*}[draw_stack $stack [dict get $plan places $r] \
                [dict get [lindex $rows $r] wmax]]
        }
    }

    # Start the supply stubs on the tap bars nearest to the channel
    dict for {kind x} [dict get $plan supply_columns] {
        if {$kind eq "n"} {
            set below [lmap entry $ptaps {
                if {[lindex $entry 1] < $channel} {set entry} else continue
            }]
            lassign [lindex [lsort -integer -index 1 $below] end] y1 y2
        } else {
            lassign [lindex $ntaps 0] y1 y2
        }
        set middle [floor5 [expr {($y1 + $y2) / 2}]]
        rect via1 [expr {$x - 130}] [expr {$middle - 130}] [expr {$x + 130}] [expr {$middle + 130}]
        lappend starts [list $x $middle [dict get $supplies $kind]]
    }

    # Run a thin metal 2 stub from each start to its track, with a landing
    # at each via
    set half [expr {$stub / 2}]
    set landing_half [expr {$landing / 2}]
    foreach start $starts {
        lassign $start x y net
        set index [lindex [dict get $plan assigned $net] 0]
        set track_y [expr {$channel + $track / 2 + $index * $track_pitch}]
        rect m2 [expr {$x - $half}] [expr {min($y, $track_y)}] \
            [expr {$x + $half}] [expr {max($y, $track_y)}]
        foreach end [list $y $track_y] {
            rect m2 [expr {$x - $landing_half}] [expr {$end - 190}] \
                [expr {$x + $landing_half}] [expr {$end + 190}]
        }
        rect via2 [expr {$x - 140}] [expr {$track_y - 140}] \
            [expr {$x + 140}] [expr {$track_y + 140}]
    }

    # Paint the tracks, labelling ports and top-level nets
    dict for {net entry} [dict get $plan assigned] {
        lassign $entry index left right
        set y1 [expr {$channel + $index * $track_pitch}]
        set y2 [expr {$y1 + $track}]
        rect m3 $left $y1 $right $y2
        if {$net in [dict values $supplies] || [string first / $net] >= 0} continue
        if {$net in $ports} {
            pin $net m3 $left $y1 [expr {$left + $track}] $y2 [expr {[lsearch $ports $net] + 1}]
        } else {
            box [um $left] [um $y1] [um [expr {$left + $track}]] [um $y2]
            label $net c m3
        }
    }

    # Label the supply ports on their rings
    set substrate [dict get $supplies n]
    set well [dict get $supplies p]
    if {$substrate in $ports} {
        pin $substrate m1 60 60 [expr {$bar - 60}] [expr {$height - 60}] \
            [expr {[lsearch $ports $substrate] + 1}]
    }
    if {$well in $ports} {
        pin $well m1 [expr {$well_left + 60}] [expr {$ntap_low + 60}] \
            [expr {$well_left + $bar - 60}] [expr {$ntap_high - 60}] \
            [expr {[lsearch $ports $well] + 1}]
    }

    # Cover the whole cell with thick oxide. Magic grows HVI from MV
    # diffusion alone, which leaves gate contacts outside, and it widens the
    # rings' HVI by 215 nm, which the margin covers to keep one rectangle.
    property MASKHINTS_HVI [join [lmap value [list -$hvi_margin -$hvi_margin \
        [expr {$width + $hvi_margin}] [expr {$height + $hvi_margin}]] {um $value}]]

    lassign [dict get $plan counts] nmos pmos
    puts [format "clock_gen: %d devices in %d stacks, %d NMOS and %d PMOS rows, %d tracks, %.2f x %.2f um" \
        [llength [dict get $plan devices]] [llength [dict get $plan stacks]] \
        $nmos $pmos [dict get $plan track_count] \
        [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
    return $plan
}
