# Clock generator layout
package require lasvo::draw

namespace eval clock_gen {
    namespace import ::lasvo::draw::rect ::lasvo::draw::pin ::lasvo::draw::um \
        ::lasvo::draw::nm ::lasvo::draw::floor5 ::lasvo::draw::tap_bar \
        ::lasvo::draw::net_label ::lasvo::draw::progress

    # Kit devices that are drawn, and the kind of each
    variable kinds {
        sky130_fd_pr__nfet_g5v0d10v5 n
        sky130_fd_pr__pfet_g5v0d10v5 p
    }

    # Transistors, in nm. A diffusion contact lies 85 from its gate, and the
    # diffusion runs 60 past it.
    variable contact_gap 85
    variable contact 170
    variable contact_end 60
    variable series_gap 300
    variable diffusion_gap 300
    variable poly_gap 75
    variable overhang 130
    variable gate_contact 250
    variable smallest_w 420
    variable smallest_l 500

    # Taps, wells and the row
    variable bar $::lasvo::draw::ring_bar
    variable tap_gap 400
    variable well_tap_gap 760
    variable well_edge 330
    variable well_space 2000
    variable least_mid 670

    # Routing: a metal 1 column for each pin, metal 2 tracks over the row
    variable column 420
    variable line 140
    variable track 140
    variable track_pitch 420
    variable track_margin 200
    variable landing 320
    variable via2_landing 370
    variable vertical 340
    variable vertical_gap 300
    variable vertical_clearance 2000
    variable hvi_margin 300

    # Chains of long devices, folded into strips above the row
    variable long_l 5000
    variable strip_gap 300
    variable joint_gap 150
    variable joint 290
    variable chain_gap 600

    # Placement costs, in nm of metal 2 track
    variable row_counts {1 2 3 4}
    variable crossing 6000
    variable pin_length 2400
    variable net_budget 20000
    variable over_budget 1
    variable merge_bonus 1500
    variable window 8

    # Annealing of the placement, and the steps between its progress lines
    variable anneal_steps 40000
    variable anneal_report 5000
    variable anneal_hot 4000
    variable anneal_cold 50
    variable anneal_seed 4

    # Nets that switch at the clock rate, and their weight
    variable fast_nets {CLK CLKA CLKU CLKB}
    variable fast_weight 2
}

# Distance from a gate edge to the centre of its diffusion contact
proc clock_gen::reach {} {
    variable contact_gap
    variable contact
    return [expr {$contact_gap + $contact / 2}]
}

# Distance from a contact centre to the end of its diffusion
proc clock_gen::tail {} {
    variable contact
    variable contact_end
    return [expr {$contact / 2 + $contact_end}]
}

# List the devices to draw, one for each finger and copy
proc clock_gen::devices {flat} {
    variable kinds
    variable smallest_w
    variable smallest_l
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
        set w [nm [dict get $params w] "$name: W"]
        set l [nm [dict get $params l] "$name: L"]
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
        if {$l % 10 != 0} {
            error "$name: L=[dict get $params l] cannot be centred on the 5 nm grid"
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

# Count the terminals on each net, bodies aside
proc clock_gen::uses {devices} {
    set uses {}
    foreach device $devices {
        foreach net [lrange [dict get $device nets] 0 2] {
            dict incr uses $net
        }
    }
    return $uses
}

# Tell whether a net is a series node inside a subcircuit
proc clock_gen::inner {net uses} {
    return [expr {[dict get $uses $net] == 2 && [string first / $net] >= 0}]
}

# Name the subcircuit instance that holds a device
proc clock_gen::instance {name} {
    set cut [string last / $name]
    return [expr {$cut < 0 ? $name : [string range $name 0 [expr {$cut - 1}]]}]
}

# Find the chains of long PMOS in series, each to be folded into strips
#
# A chain is a dict of its devices in order (names), the nets along it from
# the far end to the near end (nets), w, l and the instance that holds it
# (group). The near end is the end net with more terminals, which sits right
# over the row. Gates must be on the substrate net, and both ends on signal
# nets.
proc clock_gen::chains {devices supplies uses} {
    variable long_l
    set long {}
    foreach device $devices {
        lassign [dict get $device nets] drain gate source
        if {[dict get $device kind] eq "p" && [dict get $device l] >= $long_l
                && $gate eq [dict get $supplies n]} {
            dict set long [dict get $device name] $device
        }
    }

    # Link two long devices through a node that belongs to them alone
    set ends {}
    dict for {name device} $long {
        lassign [dict get $device nets] drain gate source
        dict lappend ends $drain $name
        dict lappend ends $source $name
    }
    set links {}
    dict for {net names} $ends {
        if {[llength $names] != 2 || ![inner $net $uses]} continue
        lassign $names a b
        set first [dict get $long $a]
        set second [dict get $long $b]
        if {[dict get $first w] != [dict get $second w]
                || [dict get $first l] != [dict get $second l]} continue
        dict lappend links $a [list $b $net]
        dict lappend links $b [list $a $net]
    }

    # Walk each chain from one of its ends
    set seen {}
    set result {}
    dict for {name device} $long {
        if {[dict exists $seen $name]} continue
        set own [expr {[dict exists $links $name] ? [dict get $links $name] : {}}]
        if {[llength $own] > 1} continue
        lassign [dict get $device nets] drain gate source
        set net [expr {[llength $own] && [lindex $own 0 1] eq $source ? $drain : $source}]
        set names {}
        set nets [list $net]
        set current $name
        while {$current ne ""} {
            dict set seen $current 1
            lappend names $current
            lassign [dict get $long $current nets] drain gate source
            set net [expr {$net eq $source ? $drain : $source}]
            lappend nets $net
            set next ""
            if {[dict exists $links $current]} {
                foreach link [dict get $links $current] {
                    lassign $link other via
                    if {$via eq $net && ![dict exists $seen $other]} {set next $other}
                }
            }
            set current $next
        }

        # Keep the chain only if both ends reach signal nets
        set far [lindex $nets 0]
        set near [lindex $nets end]
        if {$far in [dict values $supplies] || $near in [dict values $supplies]} continue
        if {[dict get $uses $far] > [dict get $uses $near]} {
            set names [lreverse $names]
            set nets [lreverse $nets]
        }
        lappend result [dict create names $names nets $nets \
            w [dict get $device w] l [dict get $device l] group [instance [lindex $names 0]]]
    }
    return $result
}

# Group the row devices by the subcircuit instance that holds them
proc clock_gen::groups {devices folded} {
    set groups {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict exists $folded $name]} continue
        dict lappend groups [instance $name] $device
    }
    return $groups
}

# Pair each device with one of the other kind on the same gate net
#
# Returns the items of a group, each {n DEVICE p DEVICE}, where a device is
# {name w l gate drain source} or empty. A pair shares one poly column.
proc clock_gen::items {members supplies} {
    set used {}
    set result {}
    foreach device $members {
        set name [dict get $device name]
        if {[dict exists $used $name]} continue
        lassign [dict get $device nets] drain gate source
        if {$gate in [dict values $supplies]} {
            error "$name: gate on $gate, which the row cannot tie"
        }
        set kind [dict get $device kind]
        set item [dict create n {} p {}]
        dict set item $kind [list $name [dict get $device w] [dict get $device l] $gate $drain $source]
        dict set used $name 1
        foreach other $members {
            set other_name [dict get $other name]
            if {[dict exists $used $other_name] || [dict get $other kind] eq $kind} continue
            lassign [dict get $other nets] other_drain other_gate other_source
            if {$other_gate eq $gate && [dict get $other l] == [dict get $device l]} {
                dict set item [dict get $other kind] [list $other_name [dict get $other w] \
                    [dict get $other l] $other_gate $other_drain $other_source]
                dict set used $other_name 1
                break
            }
        }
        lappend result $item
    }
    return $result
}

# Turn the items of an arrangement into oriented devices
#
# An arrangement is a list of {index flip_n flip_p}. An oriented device is
# {name w l gate left right}.
proc clock_gen::orient {items arrangement} {
    set result {}
    foreach entry $arrangement {
        lassign $entry index flip_n flip_p
        set item [lindex $items $index]
        set placed {}
        foreach side {n p} flip [list $flip_n $flip_p] {
            set device [dict get $item $side]
            if {$device ne ""} {
                lassign $device name w l gate drain source
                set device [expr {$flip ? [list $name $w $l $gate $drain $source] \
                    : [list $name $w $l $gate $source $drain]}]
            }
            dict set placed $side $device
        }
        lappend result $placed
    }
    return $result
}

proc clock_gen::permutations {values} {
    if {[llength $values] <= 1} {
        return [list $values]
    }
    set result {}
    for {set i 0} {$i < [llength $values]} {incr i} {
        foreach rest [permutations [lreplace $values $i $i]] {
            lappend result [linsert $rest 0 [lindex $values $i]]
        }
    }
    return $result
}

# Place the diffusion contacts between two gates
#
# Each request is {side end|start|shared net}. A contact that ends a
# diffusion sits right of the last gate, one that starts a diffusion left of
# the next gate. Contacts of two signal nets keep a column apart, or share one
# column if their nets are equal, and a tied contact goes anywhere. A gate's
# poly covers only the sides it has devices on, given as before and after,
# and a diffusion keeps the poly spacing only from those. Returns the left
# edge of the next gate and the requests with their x.
proc clock_gen::slot {left requests free least supplies before after} {
    variable column
    variable diffusion_gap
    variable poly_gap
    set reach [reach]
    set tail [tail]
    set best ""
    foreach order [permutations $requests] {
        set placed {}
        set valid 1
        foreach request $order {
            lassign $request side kind net
            if {$kind eq "start"} {
                set x [expr {[dict get $free $side] + $tail}]
                if {$left ne ""} {
                    set x [expr {max($x, $left + ($side in $before ? $tail + $poly_gap : $reach))}]
                }
            } else {
                set x [expr {$left + $reach}]
            }
            set tied [expr {$net eq [dict get $supplies $side]}]
            set moved 1
            while {$moved} {
                set moved 0
                foreach earlier $placed {
                    lassign $earlier other_side other_kind other_net other_x
                    if {$other_side eq $side} {
                        if {$kind ne "start" || $other_kind ne "end"} {
                            set valid 0
                            break
                        }
                        set least_x [expr {$other_x + 2 * $tail + $diffusion_gap}]
                    } elseif {$tied || $other_net eq [dict get $supplies $other_side]} {
                        continue
                    } elseif {$other_net eq $net} {
                        if {$x == $other_x || $x >= $other_x + $column} continue
                        set least_x [expr {$other_x + $column}]
                    } else {
                        set least_x [expr {$other_x + $column}]
                    }
                    if {$x < $least_x} {
                        set x $least_x
                        set moved 1
                    }
                }
                if {!$valid} break
            }
            if {!$valid} break
            lappend placed [list $side $kind $net $x]
        }
        if {!$valid} continue

        # Find the next gate, then pull each starting contact up to it
        set next $least
        foreach request $placed {
            lassign $request side kind net x
            set edge [expr {$kind eq "end" && $side in $after ? $x + $tail + $poly_gap : $x + $reach}]
            set next [expr {max($next, $edge)}]
        }
        for {set i 0} {$i < [llength $placed]} {incr i} {
            lassign [lindex $placed $i] side kind net x
            if {$kind ne "start"} continue
            set target [expr {$next - $reach}]
            if {[fits $placed $i $target $supplies]} {
                lset placed $i 3 $target
            }
        }
        set columns {}
        set total 0
        foreach request $placed {
            lassign $request side kind net x
            incr total $x
            if {$net ne [dict get $supplies $side]} {
                dict set columns "$x $net" 1
            }
        }
        set score [list $next [dict size $columns] $total]
        if {$best eq "" || [ranks_before $score [lindex $best 0]]} {
            set best [list $score $next $placed]
        }
    }
    if {$best eq ""} {
        error "no contact placement for [join $requests {, }]"
    }
    return [lrange $best 1 2]
}

# Tell whether a contact may move to a new x among the others of its slot
proc clock_gen::fits {placed index x supplies} {
    variable column
    variable diffusion_gap
    set tail [tail]
    lassign [lindex $placed $index] side kind net
    set tied [expr {$net eq [dict get $supplies $side]}]
    for {set j 0} {$j < [llength $placed]} {incr j} {
        if {$j == $index} continue
        lassign [lindex $placed $j] other_side other_kind other_net other_x
        if {$other_side eq $side} {
            if {abs($x - $other_x) < 2 * $tail + $diffusion_gap} {return 0}
        } elseif {$tied || $other_net eq [dict get $supplies $other_side]} {
            continue
        } elseif {$other_net eq $net} {
            if {$x != $other_x && abs($x - $other_x) < $column} {return 0}
        } elseif {abs($x - $other_x) < $column} {
            return 0
        }
    }
    return 1
}

proc clock_gen::ranks_before {score other} {
    foreach a $score b $other {
        if {$a < $b} {return 1}
        if {$a > $b} {return 0}
    }
    return 0
}

# Lay out a row of oriented items from left to right
#
# Neighbours on one side share their diffusion where the facing nets and
# widths agree. Returns the gates as {x l}, the contacts as {x side net
# tied w}, the diffusions as {side x1 x2 w} and the pins of the row.
proc clock_gen::row {placed supplies uses {start 0}} {
    variable series_gap
    variable diffusion_gap
    set tail [tail]
    set free [dict create n $start p $start]
    set open [dict create n {} p {}]
    set left ""
    set before {}
    set gates {}
    set contacts {}
    set diffusions {}
    set count [llength $placed]
    for {set index 0} {$index <= $count} {incr index} {
        set item [expr {$index < $count ? [lindex $placed $index] : {n {} p {}}}]

        # Ask for the contacts that this gate and the last one need
        set requests {}
        set least [expr {$left eq "" ? $start : $left + $series_gap}]
        foreach side {n p} {
            set device [dict get $item $side]
            set current [dict get $open $side]
            if {$current ne "" && $device ne "" && [lindex $current 0] eq [lindex $device 4]
                    && [lindex $current 1] == [lindex $device 1]} {
                if {![inner [lindex $device 4] $uses]} {
                    lappend requests [list $side shared [lindex $device 4]]
                }
                continue
            }
            if {$current ne ""} {
                lappend requests [list $side end [lindex $current 0]]
            }
            if {$device ne ""} {
                lappend requests [list $side start [lindex $device 4]]
            }
        }
        set after [lmap side {n p} {if {[dict get $item $side] ne ""} {set side} else continue}]
        lassign [slot $left $requests $free $least $supplies $before $after] next requests
        set before $after

        # Record the contacts, and close or open diffusions
        foreach request $requests {
            lassign $request side kind net x
            set w [lindex [expr {$kind eq "end" ? [dict get $open $side] : [dict get $item $side]}] 1]
            lappend contacts [list $x $side $net [expr {$net eq [dict get $supplies $side]}] $w]
            if {$kind eq "end"} {
                lassign [dict get $open $side] last w begin
                lappend diffusions [list $side $begin [expr {$x + $tail}] $w]
                dict set free $side [expr {$x + $tail + $diffusion_gap}]
                dict set open $side {}
            } elseif {$kind eq "start"} {
                dict set open $side [list {} [lindex [dict get $item $side] 1] [expr {$x - $tail}]]
            }
        }
        if {$index == $count} break

        set l 0
        foreach side {n p} {
            set device [dict get $item $side]
            if {$device eq ""} continue
            set l [lindex $device 2]
            dict set open $side [lreplace [dict get $open $side] 0 0 [lindex $device 5]]
        }
        lappend gates [list $next $l]
        set left [expr {$next + $l}]
    }
    return [dict create gates $gates contacts $contacts diffusions $diffusions \
        pins [pins $placed $gates $contacts]]
}

# Collect the pins of a row: one for each signal contact column and gate
#
# A pin is {x net kind widths items}: kind contact or gate, and widths a
# dict of the diffusion width on each side that the pin touches. Neighbouring
# gates on one net share one gate pin, joined by poly, and items lists those
# gates, the first carrying the contact.
proc clock_gen::pins {placed gates contacts} {
    set columns {}
    foreach contact $contacts {
        lassign $contact x side net tied w
        if {$tied} continue
        dict set columns [list $x $net] $side $w
    }
    set result {}
    dict for {key widths} $columns {
        lassign $key x net
        lappend result [list $x $net contact $widths ""]
    }
    set last ""
    for {set index 0} {$index < [llength $gates]} {incr index} {
        lassign [lindex $gates $index] x l
        set item [lindex $placed $index]
        set widths {}
        set net ""
        foreach side {n p} {
            set device [dict get $item $side]
            if {$device ne ""} {
                dict set widths $side [lindex $device 1]
                set net [lindex $device 3]
            }
        }
        if {$last ne "" && [lindex $last 1] eq $net} {
            set last [join_gates $last $widths [list $index]]
            continue
        }
        if {$last ne ""} {
            lappend result $last
        }
        set last [list [expr {$x + $l / 2}] $net gate $widths [list $index]]
    }
    if {$last ne ""} {
        lappend result $last
    }
    return [lsort -integer -index 0 $result]
}

# Join a gate pin with the next gates on its net
#
# The shared contact must clear the widest diffusion on each side.
proc clock_gen::join_gates {pin widths items} {
    set own [lindex $pin 3]
    dict for {side w} $widths {
        if {![dict exists $own $side] || [dict get $own $side] < $w} {
            dict set own $side $w
        }
    }
    lset pin 3 $own
    lset pin 4 [concat [lindex $pin 4] $items]
    return $pin
}

# Reach of a row's features, as {left right}
proc clock_gen::extent {layout} {
    set xs {}
    foreach diffusion [dict get $layout diffusions] {
        lappend xs [lindex $diffusion 1] [lindex $diffusion 2]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Estimate the metal 1 from a chain's far end back to its far pin
#
# The block stands on the near pin and runs one way or the other. With an
# odd count of strips the far end of the chain lies a block length away, and
# its wire runs back along the top strip.
proc clock_gen::far_wire {chain near far direction} {
    return [expr {abs($near + $direction * [block_span $chain] - $far)}]
}

# Distance from the near contact of a chain to its far contact
proc clock_gen::block_span {chain} {
    set count [llength [dict get $chain names]]
    if {$count % 2 == 0} {return 0}
    return [expr {[dict get $chain l] + 2 * [reach]}]
}

# Pick the pins that a chain stands on: the near pin farthest from the far pin
proc clock_gen::chain_pins {chain pins} {
    set far_net [lindex [dict get $chain nets] 0]
    set near_net [lindex [dict get $chain nets] end]
    set far [lsearch -inline -index 1 $pins $far_net]
    if {$far eq ""} {
        return ""
    }
    set far_x [lindex $far 0]
    set best ""
    foreach pin $pins {
        if {[lindex $pin 1] ne $near_net} continue
        if {$best eq "" || abs([lindex $pin 0] - $far_x) > abs($best - $far_x)} {
            set best [lindex $pin 0]
        }
    }
    if {$best eq ""} {
        return ""
    }
    return [list $best $far_x]
}

# Total reach of every net over a set of pins
proc clock_gen::spans {pins} {
    set low {}
    set high {}
    foreach pin $pins {
        lassign $pin x net
        if {![dict exists $low $net] || $x < [dict get $low $net]} {dict set low $net $x}
        if {![dict exists $high $net] || $x > [dict get $high $net]} {dict set high $net $x}
    }
    set total 0
    dict for {net x} $low {
        incr total [expr {[dict get $high $net] - $x}]
    }
    return $total
}

# Score one arrangement of a group: width, wiring and pin count
proc clock_gen::group_cost {items supplies uses chains arrangement} {
    variable column
    set layout [row [orient $items $arrangement] $supplies $uses]
    lassign [extent $layout] left right
    set pins [dict get $layout pins]
    set cost [expr {$right - $left + [spans $pins] + $column * [llength $pins]}]
    foreach chain $chains {
        set ends [chain_pins $chain $pins]
        if {$ends ne ""} {
            lassign $ends near far
            incr cost [far_wire $chain $near $far [expr {$far >= $near ? 1 : -1}]]
        }
    }
    return $cost
}

# Improve an arrangement by single moves until none helps
#
# Each pass flips, swaps and moves entries in a fixed order and keeps every
# move that lowers the cost, so the result never depends on chance. A flip
# turns one position of an entry, or all of them at once. Swaps and moves
# reach at most window places.
proc clock_gen::improve {arrangement flips cost_command {window 1000000}} {
    set cost [{*}$cost_command $arrangement]
    set count [llength $arrangement]
    set better 1
    while {$better} {
        set better 0
        for {set i 0} {$i < $count} {incr i} {
            set moves [lmap position $flips {list $position}]
            if {[llength $flips] > 1} {
                lappend moves $flips
            }
            foreach positions $moves {
                set candidate $arrangement
                foreach position $positions {
                    lset candidate $i $position [expr {1 - [lindex $arrangement $i $position]}]
                }
                consider $candidate $cost_command arrangement cost better
            }
        }
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {max(0, $i - $window)}]} {$j < min($count, $i + $window + 1)} {incr j} {
                if {$j > $i} {
                    set candidate $arrangement
                    lset candidate $i [lindex $arrangement $j]
                    lset candidate $j [lindex $arrangement $i]
                    consider $candidate $cost_command arrangement cost better
                }
                if {abs($j - $i) > 1} {
                    set entry [lindex $arrangement $i]
                    set candidate [linsert [lreplace $arrangement $i $i] $j $entry]
                    consider $candidate $cost_command arrangement cost better
                }
            }
        }
    }
    return [list $arrangement $cost]
}

proc clock_gen::consider {candidate cost_command arrangement_name cost_name better_name} {
    upvar $arrangement_name arrangement $cost_name cost $better_name better
    set value [{*}$cost_command $candidate]
    if {$value < $cost} {
        set arrangement $candidate
        set cost $value
        set better 1
    }
}

# Describe a group with its nets renamed in order of appearance
#
# Groups with equal descriptions are instances of one subcircuit, and share
# one arrangement.
proc clock_gen::signature {items supplies uses chains} {
    set names {}
    set result {}
    foreach item $items {
        foreach side {n p} {
            set device [dict get $item $side]
            if {$device eq ""} {
                lappend result -
                continue
            }
            lassign $device name w l gate drain source
            set mapped [list $w $l]
            foreach net [list $gate $drain $source] {
                lappend mapped [rename $net names $supplies $uses]
            }
            lappend result $mapped
        }
    }
    foreach chain $chains {
        lappend result [list [llength [dict get $chain names]] [dict get $chain l] \
            [rename [lindex [dict get $chain nets] 0] names $supplies $uses] \
            [rename [lindex [dict get $chain nets] end] names $supplies $uses]]
    }
    return $result
}

proc clock_gen::rename {net names_name supplies uses} {
    upvar $names_name names
    if {$net in [dict values $supplies]} {
        return $net
    }
    if {![dict exists $names $net]} {
        dict set names $net [list [dict size $names] [inner $net $uses]]
    }
    return [dict get $names $net]
}

# Choose the flips of every item for a given order
#
# Each pair of neighbours is scored alone, by its width and its pin count,
# and the flips that give the least total are found by dynamic programming.
# The scores are kept in pair_cache, which holds one group's items at a time.
proc clock_gen::best_flips {items order supplies uses} {
    variable column
    variable pair_cache
    set states {}
    foreach index $order {
        set item [lindex $items $index]
        set own {}
        foreach flip_n [expr {[dict get $item n] eq "" ? {0} : {0 1}}] {
            foreach flip_p [expr {[dict get $item p] eq "" ? {0} : {0 1}}] {
                lappend own [list $index $flip_n $flip_p]
            }
        }
        lappend states $own
    }
    set totals [lmap state [lindex $states 0] {list 0 [list $state]}]
    foreach own [lrange $states 1 end] {
        set next {}
        foreach state $own {
            set best ""
            foreach entry $totals {
                lassign $entry total path
                set pair [list [lindex $path end] $state]
                if {![dict exists $pair_cache $pair]} {
                    set layout [row [orient $items $pair] $supplies $uses]
                    lassign [extent $layout] left right
                    dict set pair_cache $pair \
                        [expr {$right - $left + $column * [llength [dict get $layout pins]]}]
                }
                set value [expr {$total + [dict get $pair_cache $pair]}]
                if {$best eq "" || $value < [lindex $best 0]} {
                    set best [list $value [concat $path [list $state]]]
                }
            }
            lappend next $best
        }
        set totals $next
    }
    return [lindex [lsort -integer -index 0 $totals] 0 1]
}

# Score an order of a group's items with its best flips
proc clock_gen::order_cost {items supplies uses chains order} {
    set arrangement [best_flips $items [lmap entry $order {lindex $entry 0}] $supplies $uses]
    return [group_cost $items $supplies $uses $chains $arrangement]
}

# Anneal an arrangement with random moves from a fixed seed
#
# A move swaps two entries, moves one, or turns one position of an entry.
# Worse moves are taken with a chance that falls as the temperature cools
# from hot to cold, and the best arrangement seen is kept.
proc clock_gen::anneal {arrangement flips cost_command steps hot cold seed} {
    variable anneal_report
    expr {srand($seed)}
    set cost [{*}$cost_command $arrangement]
    set best $arrangement
    set best_cost $cost
    set count [llength $arrangement]
    set factor [expr {pow(double($cold) / $hot, 1.0 / max(1, $steps))}]
    set temperature [expr {double($hot)}]
    for {set step 0} {$step < $steps} {incr step} {
        set i [expr {int(rand() * $count)}]
        set j [expr {int(rand() * $count)}]
        set kind [expr {int(rand() * 3)}]
        set candidate $arrangement
        if {$kind == 0 && [llength $flips]} {
            set position [lindex $flips [expr {int(rand() * [llength $flips])}]]
            lset candidate $i $position [expr {1 - [lindex $arrangement $i $position]}]
        } elseif {$kind == 1} {
            lset candidate $i [lindex $arrangement $j]
            lset candidate $j [lindex $arrangement $i]
        } else {
            set candidate [linsert [lreplace $arrangement $i $i] $j [lindex $arrangement $i]]
        }
        set value [{*}$cost_command $candidate]
        if {$value <= $cost || rand() < exp(($cost - $value) / $temperature)} {
            set arrangement $candidate
            set cost $value
            if {$cost < $best_cost} {
                set best $arrangement
                set best_cost $cost
            }
        }
        set temperature [expr {$temperature * $factor}]
        if {($step + 1) % $anneal_report == 0} {
            progress "annealing, step [expr {$step + 1}] of $steps, best cost $best_cost"
        }
    }
    return [list $best $best_cost]
}

# Arrange the items of each group, and describe each as a rigid block
#
# Returns for each group {items arrangement width pins layout ends}, with
# the layout moved to start at 0, the pins as {offset net}, and ends the nets
# of its first and last gates.
proc clock_gen::arrange_groups {groups supplies uses chains} {
    set known {}
    set result {}
    dict for {group members} $groups {
        set items [items $members $supplies]
        set own {}
        foreach chain $chains {
            if {[dict get $chain group] eq $group} {
                lappend own $chain
            }
        }
        set key [signature $items $supplies $uses $own]
        if {[dict exists $known $key]} {
            set arrangement [dict get $known $key]
        } else {
            set start {}
            for {set i 0} {$i < [llength $items]} {incr i} {
                lappend start [list $i]
            }
            variable pair_cache {}
            lassign [improve $start {} \
                [list clock_gen::order_cost $items $supplies $uses $own]] order
            set arrangement [best_flips $items [lmap entry $order {lindex $entry 0}] \
                $supplies $uses]
            lassign [improve $arrangement {1 2} \
                [list clock_gen::group_cost $items $supplies $uses $own]] arrangement
            dict set known $key $arrangement
        }
        set layout [row [orient $items $arrangement] $supplies $uses]
        lassign [extent $layout] left right
        set layout [move $layout [expr {-$left}] 0]
        set pins [lmap pin [dict get $layout pins] {lrange $pin 0 1}]
        set ends {}
        foreach index [list 0 [expr {[llength $items] - 1}]] {
            set pin [lsearch -inline -regexp -index 4 [dict get $layout pins] "(^| )${index}( |\$)"]
            lappend ends [expr {[lindex $pin 2] eq "gate" ? [lindex $pin 1] : ""}]
        }
        dict set result $group [list $items $arrangement [expr {$right - $left}] $pins $layout $ends]
    }
    return $result
}

# Reach of a folded chain standing on its near pin, as {left right}
#
# The reach takes in the far wire back to the far pin, which runs along the
# top strip.
proc clock_gen::block_extent {chain near far direction} {
    variable joint_gap
    variable joint
    variable column
    set reach [reach]
    set outer [expr {$joint_gap + $joint}]
    set a [expr {$near - $direction * ($outer - $reach)}]
    set b [expr {$near + $direction * ($reach + [dict get $chain l] + $outer)}]
    return [list [expr {min($a, $b, $far - $column / 2)}] [expr {max($a, $b, $far + $column / 2)}]]
}

# Pick the way a chain runs from its near pin
#
# By default it runs towards its far pin, which shortens the far wire. A
# turned group sends it the other way, to clear a neighbouring chain, unless
# the chain has one strip, whose far wire would then cross its near contact.
proc clock_gen::direction {chain near far turned} {
    set direction [expr {$far >= $near ? 1 : -1}]
    if {$turned && [llength [dict get $chain names]] > 1} {
        return [expr {-$direction}]
    }
    return $direction
}

# Score a placement of rigid groups in rows
#
# The arrangement is a list of {index mirror turn}, with {-1 0 0} between
# rows. The cost adds the weighted length of every net, the far wires of the
# chains, and half the width of the widest row. A net whose length, with
# pin_length for each pin, exceeds net_budget pays over_budget times the
# excess again. Two chains that overlap in a row cost a thousand times the
# overlap, which the search never keeps when any way round exists. Two
# groups whose facing gates share a net save a pin, which earns merge_bonus.
proc clock_gen::rows_cost {infos chains weights arrangement} {
    variable diffusion_gap
    variable chain_gap
    variable crossing
    variable pin_length
    variable net_budget
    variable over_budget
    variable merge_bonus
    set x 0
    set row 0
    set lengths {}
    set pins {}
    set turns {}
    set rows {}
    set facing ""
    set merged 0
    foreach entry $arrangement {
        lassign $entry index mirror turn
        if {$index < 0} {
            lappend lengths $x
            incr row
            set x 0
            set facing ""
            continue
        }
        lassign [lindex $infos $index] width offsets group ends
        if {$mirror} {
            set ends [lreverse $ends]
        }
        if {$facing ne "" && $facing eq [lindex $ends 0]} {
            incr merged
        }
        set facing [lindex $ends 1]
        foreach pin $offsets {
            lassign $pin offset net
            dict lappend pins $row [list [expr {$mirror ? $x + $width - $offset : $x + $offset}] $net]
        }
        dict set turns $group $turn
        dict set rows $group $row
        set x [expr {$x + $width + $diffusion_gap}]
    }
    lappend lengths $x

    # Weigh each net by its track in each row, the way to a shared vertical,
    # and the rows it crosses
    set ranges {}
    dict for {row list} $pins {
        foreach pin $list {
            lassign $pin x net
            if {[dict exists $ranges $net $row]} {
                lassign [dict get $ranges $net $row] a b count
                dict set ranges $net $row [list [expr {min($a, $x)}] [expr {max($b, $x)}] [incr count]]
            } else {
                dict set ranges $net $row [list $x $x 1]
            }
        }
    }
    set cost 0
    dict for {net own} $ranges {
        set length 0
        set count 0
        set centres {}
        dict for {row range} $own {
            lassign $range a b count_in_row
            incr length [expr {$b - $a}]
            incr count $count_in_row
            lappend centres [expr {($a + $b) / 2}]
        }
        if {[dict size $own] > 1} {
            set middle [lindex [lsort -integer $centres] [expr {[llength $centres] / 2}]]
            dict for {row range} $own {
                lassign $range a b
                incr length [expr {max(0, $a - $middle, $middle - $b)}]
            }
            set rows_of [dict keys $own]
            incr length [expr {$crossing * ([tcl::mathfunc::max {*}$rows_of] - [tcl::mathfunc::min {*}$rows_of])}]
        }
        set weight [expr {[dict exists $weights $net] ? [dict get $weights $net] : 1}]
        set excess [expr {max(0, $length + $pin_length * $count - $net_budget)}]
        incr cost [expr {$weight * ($length + $over_budget * $excess)}]
    }

    # Add the chains, and their overlap within each row
    set blocks {}
    set reach {}
    foreach chain $chains {
        set group [dict get $chain group]
        set row [dict get $rows $group]
        set ends [chain_pins $chain [dict get $pins $row]]
        if {$ends eq ""} continue
        lassign $ends near far
        set direction [direction $chain $near $far [dict get $turns $group]]
        incr cost [far_wire $chain $near $far $direction]
        lassign [block_extent $chain $near $far $direction] a b
        dict lappend blocks $row [list $a $b]
        dict lappend reach $row $a $b
    }
    set overlap 0
    dict for {row list} $blocks {
        set list [lsort -integer -index 0 $list]
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            set overlap [expr {$overlap + max(0, [lindex $a 1] + $chain_gap - [lindex $b 0])}]
        }
    }
    set width 0
    for {set row 0} {$row < [llength $lengths]} {incr row} {
        set xs [list 0 [lindex $lengths $row]]
        if {[dict exists $reach $row]} {
            lappend xs {*}[dict get $reach $row]
        }
        set width [expr {max($width, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
    }
    return [expr {$cost + 1000 * $overlap + $width / 2 - $merge_bonus * $merged}]
}

# Describe each group for the placement: {width pins group ends}
proc clock_gen::placement_infos {arranged} {
    set infos {}
    dict for {group entry} $arranged {
        lassign $entry items arrangement width pins layout ends
        lappend infos [list $width $pins $group $ends]
    }
    return $infos
}

# Share the groups out among a number of rows, in order and mirrored
#
# The groups start in netlist order, filling the rows to an equal length,
# and single moves improve that.
proc clock_gen::place_rows {infos chains weights count} {
    variable diffusion_gap
    variable window
    set total 0
    foreach info $infos {
        incr total [expr {[lindex $info 0] + $diffusion_gap}]
    }
    set start {}
    set x 0
    set row 0
    for {set index 0} {$index < [llength $infos]} {incr index} {
        set width [lindex $infos $index 0]
        if {$row < $count - 1 && ($x + $width / 2) * $count > $total * ($row + 1)} {
            lappend start {-1 0 0}
            incr row
        }
        lappend start [list $index 0 0]
        incr x [expr {$width + $diffusion_gap}]
    }
    for {} {$row < $count - 1} {incr row} {
        lappend start {-1 0 0}
    }
    return [improve $start {1 2} [list clock_gen::rows_cost $infos $chains $weights] $window]
}

# Turn a group's arrangement round, for a mirrored group
proc clock_gen::mirror {arrangement} {
    return [lmap entry [lreverse $arrangement] {
        lassign $entry index flip_n flip_p
        list $index [expr {1 - $flip_n}] [expr {1 - $flip_p}]
    }]
}

# Move a layout right by dx, and number its items from first
proc clock_gen::move {layout dx first} {
    return [dict create \
        gates [lmap gate [dict get $layout gates] {
            lreplace $gate 0 0 [expr {[lindex $gate 0] + $dx}]
        }] \
        contacts [lmap contact [dict get $layout contacts] {
            lreplace $contact 0 0 [expr {[lindex $contact 0] + $dx}]
        }] \
        diffusions [lmap diffusion [dict get $layout diffusions] {
            lassign $diffusion side x1 x2 w
            list $side [expr {$x1 + $dx}] [expr {$x2 + $dx}] $w
        }] \
        pins [lmap pin [dict get $layout pins] {
            lassign $pin x net kind widths item
            list [expr {$x + $dx}] $net $kind $widths \
                [lmap index $item {expr {$index + $first}}]
        }]]
}

# Mirror a layout that starts at 0 and is width wide
proc clock_gen::reflect {layout width} {
    set count [llength [dict get $layout gates]]
    return [dict create \
        gates [lreverse [lmap gate [dict get $layout gates] {
            lassign $gate x l
            list [expr {$width - $x - $l}] $l
        }]] \
        contacts [lmap contact [dict get $layout contacts] {
            lreplace $contact 0 0 [expr {$width - [lindex $contact 0]}]
        }] \
        diffusions [lmap diffusion [dict get $layout diffusions] {
            lassign $diffusion side x1 x2 w
            list $side [expr {$width - $x2}] [expr {$width - $x1}] $w
        }] \
        pins [lsort -integer -index 0 [lmap pin [dict get $layout pins] {
            lassign $pin x net kind widths item
            list [expr {$width - $x}] $net $kind $widths \
                [lmap index $item {expr {$count - 1 - $index}}]
        }]]]
}

# Work out the heights of one row, its rails and its chains
#
# Heights are from the bottom of the row's lower substrate bar. The upper
# bar, at ring, is the lower bar of the next row.
proc clock_gen::geometry {placed chains mid} {
    variable bar
    variable tap_gap
    variable well_tap_gap
    variable well_edge
    variable strip_gap
    variable track_pitch
    variable track_margin
    set widths {n 0 p 0}
    foreach item $placed {
        foreach side {n p} {
            set device [dict get $item $side]
            if {$device ne ""} {
                dict set widths $side [expr {max([dict get $widths $side], [lindex $device 1])}]
            }
        }
    }
    set n_base [expr {$bar + $tap_gap}]
    set p_bottom [expr {$n_base + [dict get $widths n] + $mid}]
    set p_top [expr {$p_bottom + [dict get $widths p]}]
    set ntap [list [expr {$p_top + $tap_gap}] [expr {$p_top + $tap_gap + $bar}]]
    set strip_base [expr {[lindex $ntap 1] + $tap_gap}]
    set top [lindex $ntap 1]
    foreach chain $chains {
        set count [llength [dict get $chain names]]
        set w [dict get $chain w]
        set top [expr {max($top, $strip_base + ($count - 1) * ($w + $strip_gap) + $w)}]
    }
    set ring [expr {$top + $well_tap_gap}]
    set ys {}
    for {set y $track_margin} {$y <= [lindex $ntap 1] - $track_margin} {incr y $track_pitch} {
        lappend ys $y
    }
    return [dict create n_base $n_base p_bottom $p_bottom p_top $p_top ntap $ntap \
        strip_base $strip_base well [list [expr {$p_bottom - $well_edge}] [expr {$top + $well_edge}]] \
        ring $ring tracks $ys mid $mid]
}

# Raise every height of a row's geometry by an offset
proc clock_gen::lift {geometry offset} {
    foreach key {n_base p_bottom p_top strip_base ring} {
        dict set geometry $key [expr {[dict get $geometry $key] + $offset}]
    }
    foreach key {ntap well tracks} {
        dict set geometry $key [lmap y [dict get $geometry $key] {expr {$y + $offset}}]
    }
    dict set geometry origin $offset
    return $geometry
}

# Give the span of y where a pin would take its track for free
proc clock_gen::preference {pin geometry attached} {
    variable contact
    lassign $pin x net kind widths
    set n_base [dict get $geometry n_base]
    set p_top [dict get $geometry p_top]
    set ys {}
    if {$kind eq "contact"} {
        if {[dict exists $widths n]} {
            lappend ys [expr {$n_base + [dict get $widths n] / 2}]
        }
        if {[dict exists $widths p]} {
            lappend ys [expr {$p_top - [dict get $widths p] / 2}]
        }
    } else {
        lassign [pad_range $pin $geometry] low high
        lappend ys [expr {$low + $contact / 2}] [expr {$high + $contact / 2}]
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$attached} {
        set high 1000000000
    }
    return [list $low $high]
}

# Range of the bottom of a gate's poly contact
#
# A pair's contact may go anywhere between its two diffusions. A single
# gate keeps its contact next to its own diffusion, so that its poly stays
# short.
proc clock_gen::pad_range {pin geometry} {
    variable gate_contact
    variable contact
    lassign $pin x net kind widths
    set n_top [expr {[dict get $geometry n_base] + ([dict exists $widths n] ? [dict get $widths n] : 0)}]
    set p_bottom [expr {[dict get $geometry p_top] - ([dict exists $widths p] ? [dict get $widths p] : 0)}]
    set low [expr {$n_top + $gate_contact}]
    set high [expr {$p_bottom - $gate_contact - $contact}]
    if {![dict exists $widths p]} {
        set high $low
    } elseif {![dict exists $widths n]} {
        set low $high
    }
    return [list $low $high]
}

# Put each net of a row on a metal 2 track, left edge first
#
# A net gets a track if it has two pins in the row, or a vertical to another
# row at one of the given x. It takes the free track that needs the least
# metal 1 from its pins and runs the least length beside other nets on the
# tracks next to it. Returns {net {index y left right}}, or an empty list
# when the tracks run out.
proc clock_gen::tracks {pins preferences ys verticals} {
    variable landing
    variable track
    variable via2_landing
    set members {}
    foreach pin $pins preference $preferences {
        dict lappend members [lindex $pin 1] [list [lindex $pin 0] $preference]
    }
    set intervals {}
    dict for {net entries} $members {
        set xs {}
        foreach entry $entries {
            lappend xs [expr {[lindex $entry 0] - $landing / 2}] [expr {[lindex $entry 0] + $landing / 2}]
        }
        if {[dict exists $verticals $net]} {
            set x [dict get $verticals $net]
            lappend xs [expr {$x - $via2_landing / 2}] [expr {$x + $via2_landing / 2}]
        } elseif {[llength $entries] < 2} {
            continue
        }
        lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set count [llength $ys]
    set ends [lrepeat $count -1000000000]
    set result {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net left right
        set best ""
        for {set t 0} {$t < $count} {incr t} {
            if {[lindex $ends $t] + $track > $left} continue
            set cost [track_cost $net $t $left $right $ys $members $result]
            if {$best eq "" || $cost < $best_cost} {
                set best $t
                set best_cost $cost
            }
        }
        if {$best eq ""} {
            return {}
        }
        lset ends $best $right
        dict set result $net [list $best [lindex $ys $best] $left $right]
    }

    # Move each net to a better free track while any move helps
    set better 1
    while {$better} {
        set better 0
        foreach net [dict keys $result] {
            lassign [dict get $result $net] own y left right
            set others [dict remove $result $net]
            set cost [track_cost $net $own $left $right $ys $members $others]
            for {set t 0} {$t < $count} {incr t} {
                if {$t == $own} continue
                set free 1
                dict for {other entry} $others {
                    lassign $entry index - a b
                    if {$index == $t && $a < $right + $track && $left < $b + $track} {
                        set free 0
                        break
                    }
                }
                if {!$free} continue
                set value [track_cost $net $t $left $right $ys $members $others]
                if {$value < $cost} {
                    set own $t
                    set cost $value
                    set better 1
                }
            }
            dict set result $net [list $own [lindex $ys $own] $left $right]
        }
    }
    return $result
}

# Cost of a net on a track: the metal 1 from its pins, and its length
# beside other nets on the tracks next to it
proc clock_gen::track_cost {net t left right ys members others} {
    set y [lindex $ys $t]
    set cost 0
    foreach entry [dict get $members $net] {
        lassign [lindex $entry 1] low high
        set cost [expr {$cost + max(0, $low - $y, $y - $high)}]
    }
    dict for {other entry} $others {
        lassign $entry index - a b
        set weight [lindex {0 0.5 0.15} [expr {min(2, abs($index - $t))}]]
        if {$weight == 0 || abs($index - $t) > 2} continue
        set cost [expr {$cost + $weight * max(0, min($b, $right) - max($a, $left))}]
    }
    return $cost
}

# Choose an x for the metal 3 vertical of each net that spans rows
#
# A vertical goes where it adds the least track to the rows it joins. It
# keeps the metal 3 spacing from every vertical that shares a row with it,
# and stays clear of them where that costs little, because two verticals
# side by side couple over their whole length.
proc clock_gen::verticals {rows} {
    variable vertical
    variable vertical_gap
    variable vertical_clearance
    variable column
    set reach {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach pin [dict get [lindex $rows $r] pins] {
            lassign $pin x net
            dict lappend reach $net [list $r $x]
        }
    }
    set wanted {}
    dict for {net entries} $reach {
        set rs [lsort -unique [lmap entry $entries {lindex $entry 0}]]
        if {[llength $rs] < 2} continue
        lappend wanted [list $net [lindex $rs 0] [lindex $rs end] $entries]
    }
    set pitch [expr {$vertical + $vertical_gap}]
    set taken {}
    set result {}
    foreach entry [lsort -index 0 $wanted] {
        lassign $entry net first last entries
        set xs [lmap item $entries {lindex $item 1}]
        set best ""
        foreach spread {1 4 16 64} {
            set low [expr {[tcl::mathfunc::min {*}$xs] - $spread * $column}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + $spread * $column}]
            for {set x $low} {$x <= $high} {incr x [expr {$column / 2}]} {
                set cost 0
                for {set r $first} {$r <= $last} {incr r} {
                    set own [lmap item $entries {
                        if {[lindex $item 0] == $r} {lindex $item 1} else continue
                    }]
                    if {![llength $own]} continue
                    set cost [expr {$cost + max(0, [tcl::mathfunc::min {*}$own] - $x,
                        $x - [tcl::mathfunc::max {*}$own])}]
                }
                set clear 1
                foreach other $taken {
                    lassign $other other_x other_first other_last
                    set shared [expr {min($last, $other_last) - max($first, $other_first) + 1}]
                    if {$shared <= 0} continue
                    set distance [expr {abs($other_x - $x)}]
                    if {$distance < $pitch} {
                        set clear 0
                        break
                    }
                    set cost [expr {$cost + $shared * max(0, $vertical_clearance - $distance)}]
                }
                if {$clear && ($best eq "" || $cost < $best_cost)} {
                    set best $x
                    set best_cost $cost
                }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} {
            error "no column is free for the metal 3 vertical of $net"
        }
        lappend taken [list $best $first $last]
        dict set result $net [list $best $first $last]
    }
    return $result
}

# Lay out the groups of one row side by side from x
proc clock_gen::build_row {arranged names entries x} {
    variable diffusion_gap
    set placed {}
    set turns {}
    set sequence {}
    set boundaries {}
    set layout [dict create gates {} contacts {} diffusions {} pins {}]
    foreach entry $entries {
        lassign $entry index flipped turn
        set group [lindex $names $index]
        lassign [dict get $arranged $group] items arrangement width - own
        if {$flipped} {
            set arrangement [mirror $arrangement]
            set own [reflect $own $width]
        }
        set own [move $own $x [llength $placed]]
        foreach key {gates contacts diffusions pins} {
            dict lappend layout $key {*}[dict get $own $key]
        }
        lappend placed {*}[orient $items $arrangement]
        lappend sequence [list $group $flipped]
        lappend boundaries [llength $placed]
        dict set turns $group $turn
        set x [expr {$x + $width + $diffusion_gap}]
    }

    # Join the facing gates of two neighbouring groups where they share a net
    set pins [dict get $layout pins]
    foreach boundary [lrange $boundaries 0 end-1] {
        set a [lsearch -regexp -index 4 $pins "(^| )[expr {$boundary - 1}]( |\$)"]
        set b [lsearch -regexp -index 4 $pins "(^| )${boundary}( |\$)"]
        if {$a < 0 || $b < 0} continue
        set first [lindex $pins $a]
        set second [lindex $pins $b]
        if {[lindex $first 2] ne "gate" || [lindex $second 2] ne "gate"
                || [lindex $first 1] ne [lindex $second 1]} continue
        lset pins $a [join_gates $first [lindex $second 3] [lindex $second 4]]
        set pins [lreplace $pins $b $b]
    }
    dict set layout pins $pins
    return [dict create placed $placed layout $layout pins $pins \
        groups $sequence turns $turns]
}

# Stand each chain of a row on its pins
proc clock_gen::stand {chains row} {
    set blocks {}
    set turns [dict get $row turns]
    foreach chain $chains {
        if {![dict exists $turns [dict get $chain group]]} continue
        set ends [chain_pins $chain [dict get $row pins]]
        if {$ends eq ""} {
            error "chain [join [dict get $chain names] {, }] has no pin in its row"
        }
        lassign $ends near far
        set direction [direction $chain $near $far [dict get $turns [dict get $chain group]]]
        lassign [block_extent $chain $near $far $direction] left right
        lappend blocks [dict merge $chain [dict create near $near far $far \
            direction $direction left $left right $right]]
    }
    return $blocks
}

# Work out every position of the cell
proc clock_gen::plan {flat} {
    variable fast_nets
    variable fast_weight
    variable least_mid
    variable track_pitch
    variable bar
    variable well_tap_gap
    variable tap_gap
    variable chain_gap
    variable well_edge
    variable well_space
    variable row_counts
    variable anneal_steps
    variable anneal_hot
    variable anneal_cold
    variable anneal_seed
    variable window
    set devices [devices $flat]
    set supplies [supplies $devices]
    set uses [uses $devices]
    set chains [chains $devices $supplies $uses]
    set folded {}
    foreach chain $chains {
        foreach name [dict get $chain names] {
            dict set folded $name 1
        }
    }
    set groups [groups $devices $folded]
    progress "planning [llength $devices] devices in [dict size $groups] groups\
        and [llength $chains] folded chains"
    set weights {}
    foreach net $fast_nets {
        dict set weights $net $fast_weight
    }

    # Arrange each group, then share the groups out among the rows, trying
    # each row count
    set arranged [arrange_groups $groups $supplies $uses $chains]
    set infos [placement_infos $arranged]
    set best ""
    foreach count $row_counts {
        if {$count > [dict size $arranged]} break
        progress "placing the groups in $count rows"
        lassign [place_rows $infos $chains $weights $count] arrangement cost
        if {$best eq "" || $cost < $best_cost} {
            set best $arrangement
            set best_cost $cost
        }
    }

    # Anneal the best of them from a fixed seed, and settle it again
    set command [list clock_gen::rows_cost $infos $chains $weights]
    if {$anneal_steps > 0} {
        progress "annealing the best placement, cost $best_cost, from seed $anneal_seed"
        lassign [anneal $best {1 2} $command $anneal_steps $anneal_hot $anneal_cold $anneal_seed] best
        progress "settling the annealed placement"
        lassign [improve $best {1 2} $command $window] best
    }
    set entries {{}}
    foreach entry $best {
        if {[lindex $entry 0] < 0} {
            lappend entries {}
        } else {
            lset entries end [concat [lindex $entries end] [list $entry]]
        }
    }
    set entries [lmap list $entries {if {[llength $list]} {set list} else continue}]

    # Lay out the rows, and move them all right if a chain reaches past the
    # left end
    set names [dict keys $arranged]
    set start [expr {2 * $bar + $well_tap_gap + $tap_gap}]
    set shift 0
    while 1 {
        set rows {}
        set least ""
        foreach list $entries {
            set row [build_row $arranged $names $list [expr {$start + $shift}]]
            set blocks [stand $chains $row]
            dict set row blocks $blocks
            lappend rows $row
            foreach block $blocks {
                if {$least eq "" || [dict get $block left] < $least} {
                    set least [dict get $block left]
                }
            }
        }
        if {$least eq "" || $least >= $start} break
        set shift [expr {$shift + $start - $least}]
    }
    foreach row $rows {
        set sorted [lsort -integer -index 1 [lmap block [dict get $row blocks] {
            list $block [dict get $block left]
        }]]
        foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
            set a [lindex $first 0]
            set b [lindex $second 0]
            if {[dict get $a right] + $chain_gap > [dict get $b left]} {
                error "folded chains [lindex [dict get $a names] 0] and\
                    [lindex [dict get $b names] 0] overlap"
            }
        }
    }

    # Route each row, adding a track at a time until every net has one, and
    # stack the rows
    progress "routing [llength $rows] rows"
    set verticals [verticals $rows]
    set origin 0
    set well_top ""
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set pins [dict get $row pins]
        set attached {}
        foreach block [dict get $row blocks] {
            dict set attached "[dict get $block near] [lindex [dict get $block nets] end]" 1
            dict set attached "[dict get $block far] [lindex [dict get $block nets] 0]" 1
        }
        set crossing {}
        dict for {net entry} $verticals {
            lassign $entry x first last
            if {$first <= $r && $r <= $last && [lsearch -index 1 $pins $net] >= 0} {
                dict set crossing $net $x
            }
        }
        set mid $least_mid
        while 1 {
            set geometry [geometry [dict get $row placed] [dict get $row blocks] $mid]
            set preferences [lmap pin $pins {
                preference $pin $geometry [dict exists $attached "[lindex $pin 0] [lindex $pin 1]"]
            }]
            set assigned [tracks $pins $preferences [dict get $geometry tracks] $crossing]
            if {[llength $assigned] || ![llength $pins]} break
            incr mid $track_pitch
            if {$mid > 20 * $track_pitch} {
                error "the nets of row $r do not fit on the tracks over it"
            }
        }

        # Keep the n-wells of neighbouring rows far enough apart
        if {$well_top ne ""} {
            set gap [expr {$origin + [lindex [dict get $geometry well] 0] - $well_top}]
            if {$gap < $well_space} {
                set lifted [expr {$well_space - $gap}]
                set origin [expr {$origin + $lifted}]
                lset rows [expr {$r - 1}] [dict set previous geometry ring \
                    [expr {[dict get $previous geometry ring] + $lifted}]]
            }
        }
        set geometry [lift $geometry $origin]
        set assigned [dict map {net entry} $assigned {
            lreplace $entry 1 1 [expr {[lindex $entry 1] + $origin}]
        }]
        dict set row geometry $geometry
        dict set row assigned $assigned
        lset rows $r $row
        set previous $row
        set well_top [lindex [dict get $geometry well] 1]
        set origin [dict get $geometry ring]
    }

    # Find the right edge from every feature
    set right 0
    set rows [lmap row $rows {
        set n_right 0
        set p_right 0
        foreach diffusion [dict get $row layout diffusions] {
            lassign $diffusion side x1 x2
            if {$side eq "n"} {
                set n_right [expr {max($n_right, $x2)}]
            } else {
                set p_right [expr {max($p_right, $x2)}]
            }
        }
        foreach block [dict get $row blocks] {
            set p_right [expr {max($p_right, [dict get $block right])}]
        }
        set right [expr {max($right, $n_right + $tap_gap, $p_right + $well_tap_gap)}]
        dict for {net entry} [dict get $row assigned] {
            set right [expr {max($right, [lindex $entry 3] + $tap_gap)}]
        }
        dict set row p_right $p_right
    }]
    set width [expr {$right + $bar}]
    set height [expr {$origin + $bar}]
    return [dict create devices $devices supplies $supplies ports [dict get $flat ports] \
        rows $rows verticals $verticals \
        width $width height $height area [expr {wide($width) * $height}]]
}

# Paint a diffusion contact, and metal 1 over it unless it is tied
proc clock_gen::diffusion_contact {layer x y1 y2 tied} {
    rect $layer [expr {$x - 85}] [expr {$y1 + 60}] [expr {$x + 85}] [expr {$y2 - 60}]
    rect li [expr {$x - 85}] [expr {$y1 - 20}] [expr {$x + 85}] [expr {$y2 + 20}]
    if {!$tied} {
        rect mcon [expr {$x - 85}] [expr {$y1 + 60}] [expr {$x + 85}] [expr {$y2 - 60}]
        rect m1 [expr {$x - 115}] $y1 [expr {$x + 115}] $y2
    }
}

# Paint a poly contact with its metal 1 pad
proc clock_gen::gate_contact {x y} {
    rect pc [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
    rect li [expr {$x - 85}] [expr {$y - 80}] [expr {$x + 85}] [expr {$y + 250}]
    rect mcon [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + 170}]
    rect m1 [expr {$x - 130}] [expr {$y - 100}] [expr {$x + 130}] [expr {$y + 270}]
}

# Draw a folded chain and return the y where each end pin meets it
#
# Strips run from the near end, at the bottom, to the far end, at the top.
# Neighbouring strips join through their diffusion at alternate sides, so
# that no inner node carries a contact or metal.
proc clock_gen::draw_chain {block geometry} {
    variable strip_gap
    variable joint_gap
    variable joint
    variable overhang
    variable gate_contact
    variable line
    set reach [reach]
    set names [dict get $block names]
    set count [llength $names]
    set w [dict get $block w]
    set l [dict get $block l]
    set near [dict get $block near]
    set far [dict get $block far]
    set direction [dict get $block direction]
    set base [dict get $geometry strip_base]
    set near_edge [expr {$near + $direction * $reach}]
    set far_edge [expr {$near_edge + $direction * $l}]
    set outer [expr {$joint_gap + $joint}]
    set end [expr {$reach + [tail]}]
    set ys {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend ys [expr {$base + ($count - $k) * ($w + $strip_gap)}]
    }
    set top [expr {[lindex $ys 0] + $w}]

    # Paint the strips, each running past the poly to a contact or a joint
    set far_contact [expr {$count % 2 ? $far_edge + $direction * $reach : $near}]
    for {set k 1} {$k <= $count} {incr k} {
        set y [lindex $ys [expr {$k - 1}]]
        set near_reach [expr {$k == $count || ($k == 1 && $count % 2 == 0) ? $end : $outer}]
        set far_reach [expr {$k == 1 && $count % 2 ? $end : $outer}]
        if {$count == 1} {
            set far_reach $end
        }
        set a [expr {$near_edge - $direction * $near_reach}]
        set b [expr {$far_edge + $direction * $far_reach}]
        rect mvpdiff [expr {min($a, $b)}] $y [expr {max($a, $b)}] [expr {$y + $w}]
    }
    for {set k 1} {$k < $count} {incr k} {
        if {($count - $k) % 2} {
            set edge $far_edge
            set out $direction
        } else {
            set edge $near_edge
            set out [expr {-$direction}]
        }
        set a [expr {$edge + $out * $joint_gap}]
        set b [expr {$edge + $out * $outer}]
        rect mvpdiff [expr {min($a, $b)}] [lindex $ys $k] [expr {max($a, $b)}] \
            [expr {[lindex $ys [expr {$k - 1}]] + $w}]
    }

    # Cover every strip with one poly plate, tied to the substrate above
    set left [expr {min($near_edge, $far_edge)}]
    set right [expr {max($near_edge, $far_edge)}]
    rect poly $left [expr {[lindex $ys end] - $overhang}] $right [expr {$top + 500}]
    set tie [expr {$count % 2 ? $near_edge + $direction * 300 : $far_edge - $direction * 300}]
    rect pc [expr {$tie - 85}] [expr {$top + $gate_contact}] [expr {$tie + 85}] \
        [expr {$top + $gate_contact + 170}]
    rect li [expr {$tie - 85}] [expr {$top + $gate_contact - 80}] [expr {$tie + 85}] \
        [expr {[dict get $geometry ring] + 200}]

    # Contact both ends, and run the far end back along the top strip
    diffusion_contact mvpdc $near [lindex $ys end] [expr {[lindex $ys end] + $w}] 0
    diffusion_contact mvpdc $far_contact [lindex $ys 0] $top 0
    set wire [expr {[lindex $ys 0] + $w / 2}]
    if {$far_contact != $far} {
        rect m1 [expr {min($far_contact, $far) - $line / 2}] [expr {$wire - $line / 2}] \
            [expr {max($far_contact, $far) + $line / 2}] [expr {$wire + $line / 2}]
    }
    return [list [expr {[lindex $ys end] + $w / 2}] $wire]
}

# Draw one row: its diffusions, gates, pins and tracks
#
# Returns the places where each net of the row can carry its label.
proc clock_gen::draw_row {row supplies verticals} {
    variable via2_landing
    variable overhang
    variable contact
    variable line
    variable landing
    variable track
    set geometry [dict get $row geometry]
    set layout [dict get $row layout]
    set n_base [dict get $geometry n_base]
    set p_top [dict get $geometry p_top]
    lassign [dict get $geometry ntap] ntap_low ntap_high
    set rail [expr {[dict get $geometry origin] + 205}]

    # Paint the diffusions and their contacts, tying supply contacts to the rails
    foreach diffusion [dict get $layout diffusions] {
        lassign $diffusion side x1 x2 w
        if {$side eq "n"} {
            rect mvndiff $x1 $n_base $x2 [expr {$n_base + $w}]
        } else {
            rect mvpdiff $x1 [expr {$p_top - $w}] $x2 $p_top
        }
    }
    foreach entry [dict get $layout contacts] {
        lassign $entry x side net tied w
        if {$side eq "n"} {
            diffusion_contact mvndc $x $n_base [expr {$n_base + $w}] $tied
            if {$tied} {
                rect li [expr {$x - 85}] $rail [expr {$x + 85}] $n_base
            }
        } else {
            diffusion_contact mvpdc $x [expr {$p_top - $w}] $p_top $tied
            if {$tied} {
                rect li [expr {$x - 85}] $p_top [expr {$x + 85}] [expr {($ntap_low + $ntap_high) / 2}]
            }
        }
    }

    # Draw the folded chains
    set attached {}
    foreach block [dict get $row blocks] {
        lassign [draw_chain $block $geometry] near_y far_y
        dict set attached "[dict get $block near] [lindex [dict get $block nets] end]" $near_y
        dict set attached "[dict get $block far] [lindex [dict get $block nets] 0]" $far_y
    }

    # Draw each pin: its gate contact, its via to the track, and a metal 1
    # line joining them and any chain end above
    set assigned [dict get $row assigned]
    set labels {}
    set landings {}
    foreach pin [dict get $row pins] {
        lassign $pin x net kind widths item
        set centres {}
        set wide {}
        if {$kind eq "gate"} {
            lassign [pad_range $pin $geometry] low high
            set y $low
            if {[dict exists $assigned $net]} {
                set y [expr {max($low, min($high, [lindex [dict get $assigned $net] 1] - $contact / 2))}]
            }
            set y [floor5 $y]
            set edges {}
            foreach index $item {
                lassign [lindex [dict get $layout gates] $index] gate_x l
                set own [lindex [dict get $row placed] $index]
                set bottom [expr {[dict get $own n] ne "" ? $n_base - $overhang : $y - 80}]
                set top [expr {[dict get $own p] ne "" ? $p_top + $overhang : $y + $contact + 80}]
                rect poly $gate_x $bottom [expr {$gate_x + $l}] $top
                lappend edges $gate_x [expr {$gate_x + $l}]
            }
            if {[llength $item] > 1} {
                rect poly [tcl::mathfunc::min {*}$edges] [expr {$y - 80}] \
                    [tcl::mathfunc::max {*}$edges] [expr {$y + $contact + 80}]
            }
            gate_contact $x $y
            lappend centres [expr {$y + $contact / 2}]
            set pad [list [expr {$y - 100}] [expr {$y + 270}]]
            lappend wide $pad
        } else {
            if {[dict exists $widths n]} {
                lappend centres [expr {$n_base + [dict get $widths n] / 2}]
                set pad [list $n_base [expr {$n_base + [dict get $widths n]}]]
                lappend wide $pad
            }
            if {[dict exists $widths p]} {
                lappend centres [expr {$p_top - [dict get $widths p] / 2}]
                set pad [list [expr {$p_top - [dict get $widths p]}] $p_top]
                lappend wide $pad
            }
        }
        if {[dict exists $assigned $net]} {
            set y [lindex [dict get $assigned $net] 1]
            rect m1 [expr {$x - 130}] [expr {$y - $landing / 2}] [expr {$x + 130}] [expr {$y + $landing / 2}]
            rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
            dict lappend landings $net [list [expr {$x - $landing / 2}] [expr {$x + $landing / 2}] 130]
            lappend centres $y
            lappend wide [list [expr {$y - $landing / 2}] [expr {$y + $landing / 2}]]
        }
        if {[dict exists $attached "$x $net"]} {
            lappend centres [expr {[dict get $attached "$x $net"] + $line / 2}]
        }
        set low [tcl::mathfunc::min {*}$centres]
        set high [tcl::mathfunc::max {*}$centres]
        if {$high > $low} {
            rect m1 [expr {$x - $line / 2}] $low [expr {$x + $line / 2}] $high
        }

        # Fill a gap narrower than the spacing rule between two wide parts
        set wide [lsort -integer -index 0 $wide]
        foreach a [lrange $wide 0 end-1] b [lrange $wide 1 end] {
            set gap [expr {[lindex $b 0] - [lindex $a 1]}]
            if {$gap > 0 && $gap < $line} {
                rect m1 [expr {$x - 130}] [lindex $a 1] [expr {$x + 130}] [lindex $b 0]
            }
        }
        if {![dict exists $labels $net]} {
            dict set labels $net [list m1 [expr {$x - 130}] [lindex $pad 0] [expr {$x + 130}] [lindex $pad 1]]
        }
    }

    # Paint the tracks with their landings, and a via 2 wherever a vertical
    # leaves. Fill a gap narrower than the spacing rule between two landings.
    dict for {net entry} $assigned {
        lassign $entry index y left right
        rect m2 $left [expr {$y - $track / 2}] $right [expr {$y + $track / 2}]
        if {[dict exists $verticals $net]} {
            set x [lindex [dict get $verticals $net] 0]
            rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
            dict lappend landings $net [list [expr {$x - $via2_landing / 2}] \
                [expr {$x + $via2_landing / 2}] 140]
        }
        set parts [lsort -integer -index 0 [dict get $landings $net]]
        foreach part $parts {
            lassign $part x1 x2 half
            rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
        foreach a [lrange $parts 0 end-1] b [lrange $parts 1 end] {
            set gap [expr {[lindex $b 0] - [lindex $a 1]}]
            if {$gap > 0 && $gap < $track} {
                rect m2 [lindex $a 1] [expr {$y - 130}] [lindex $b 0] [expr {$y + 130}]
            }
        }
        dict set labels $net [list m2 $left [expr {$y - $track / 2}] \
            [expr {$left + $track}] [expr {$y + $track / 2}]]
    }
    return $labels
}

# Draw the cell from a flattened netlist and return its plan
proc clock_gen::draw {flat} {
    variable bar
    variable well_tap_gap
    variable well_edge
    variable via2_landing
    variable vertical
    variable hvi_margin

    set plan [plan $flat]
    progress "painting the cell"
    set width [dict get $plan width]
    set height [dict get $plan height]
    set supplies [dict get $plan supplies]
    set ports [dict get $plan ports]
    set rows [dict get $plan rows]

    # Paint the substrate ring, and each row's n-well with its taps
    tap_bar mvpsd 0 0 $width $bar
    tap_bar mvpsd 0 0 $bar $height 1
    tap_bar mvpsd [expr {$width - $bar}] 0 $width $height
    set well_left [expr {$bar + $well_tap_gap}]
    foreach row $rows {
        set geometry [dict get $row geometry]
        set ring [dict get $geometry ring]
        tap_bar mvpsd 0 $ring $width [expr {$ring + $bar}]
        set p_right [dict get $row p_right]
        lassign [dict get $geometry well] well_low well_high
        lassign [dict get $geometry ntap] ntap_low ntap_high
        rect nwell [expr {$well_left - $well_edge}] $well_low [expr {$p_right + $well_edge}] $well_high
        tap_bar mvnsd $well_left $ntap_low $p_right $ntap_high
        tap_bar mvnsd $well_left [expr {$well_low + $well_edge}] [expr {$well_left + $bar}] $ntap_high 1
    }

    # Join the n-well taps of all rows in metal 1
    set first [dict get [lindex $rows 0] geometry]
    set last [dict get [lindex $rows end] geometry]
    set vdd_low [expr {[lindex [dict get $first well] 0] + $well_edge + 60}]
    set vdd_high [expr {[lindex [dict get $last ntap] 1] - 60}]
    rect m1 [expr {$well_left + 60}] $vdd_low [expr {$well_left + $bar - 60}] $vdd_high

    # Draw the rows
    set labels {}
    foreach row $rows {
        set labels [dict merge [draw_row $row $supplies [dict get $plan verticals]] $labels]
    }

    # Join the rows of each net that spans them with a metal 3 vertical
    dict for {net entry} [dict get $plan verticals] {
        lassign $entry x first_row last_row
        set ys {}
        foreach row [lrange $rows $first_row $last_row] {
            if {[dict exists $row assigned $net]} {
                lappend ys [lindex [dict get $row assigned $net] 1]
            }
        }
        rect m3 [expr {$x - $vertical / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $vertical / 2}] \
            [expr {$x + $vertical / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $vertical / 2}]
    }

    # Label the ports and the top-level nets
    dict for {net place} $labels {
        if {$net in [dict values $supplies] || [string first / $net] >= 0} continue
        net_label $net $ports {*}$place
    }
    set substrate [dict get $supplies n]
    set well [dict get $supplies p]
    if {$substrate in $ports} {
        pin $substrate m1 60 60 [expr {$bar - 60}] [expr {$height - 60}] \
            [expr {[lsearch $ports $substrate] + 1}]
    }
    if {$well in $ports} {
        pin $well m1 [expr {$well_left + 60}] $vdd_low [expr {$well_left + $bar - 60}] $vdd_high \
            [expr {[lsearch $ports $well] + 1}]
    }

    # Cover the whole cell with thick oxide. Magic grows HVI from MV
    # diffusion alone, which leaves gate contacts outside, and it widens the
    # rings' HVI by 215 nm, which the margin covers to keep one rectangle.
    property MASKHINTS_HVI [join [lmap value [list -$hvi_margin -$hvi_margin \
        [expr {$width + $hvi_margin}] [expr {$height + $hvi_margin}]] {um $value}]]

    set tracks 0
    set blocks 0
    foreach row $rows {
        incr tracks [llength [dict get $row geometry tracks]]
        incr blocks [llength [dict get $row blocks]]
    }
    progress [format "%d devices in %d rows, %d chains folded, %d tracks, %d verticals, %.2f x %.2f um" \
        [llength [dict get $plan devices]] [llength $rows] $blocks $tracks \
        [dict size [dict get $plan verticals]] [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
    return $plan
}
