# Clock generator layout

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::spice
package require lasvo::draw
package require lasvo::layout
source layout/clock_gen.tcl

source tests/helpers.tcl
source tests/gdscheck.tcl
set scratch [scratch_folder clock]

# Every drawing goes into one copy of the repository
set repository [file join $scratch repository]
copy_repository $repository

# Write a netlist into the scratch folder and return its path
proc netlist {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc flatten {path top} {
    lasvo::spice::flatten [lasvo::spice::read $path] $top
}

set small {* Two gates
.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XNA Y A M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XNB M B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID IN OUT VDD VSS nand
.ends
}

# Netlist reader
test clock-1.1 {subcircuit calls flatten, inner nets named by their path} -body {
    set flat [flatten [netlist small.spice $small] top]
    list [dict get $flat ports] [lmap device [dict get $flat devices] {
        list [dict get $device name] [dict get $device nets]
    }]
} -result {{IN OUT VDD VSS} {{X1/XP {MID IN VDD VDD}} {X1/XN {MID IN VSS VSS}}\
    {X2/XPA {OUT MID VDD VDD}} {X2/XPB {OUT IN VDD VDD}}\
    {X2/XNA {OUT MID X2/M VSS}} {X2/XNB {X2/M IN VSS VSS}}}}
test clock-1.2 {continuation lines, case and copies of a call} -body {
    set flat [flatten [netlist copies.spice {.SUBCKT Inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5
+ W = 0.84 L=0.5 $ wide
.ends
.subckt top IN OUT VDD VSS
X1 in out vdd vss INV m=2
.ends
}] top]
    lmap device [dict get $flat devices] {
        list [dict get $device name] [dict get $device nets] [dict get $device params]
    }
} -result {{X1/XN {OUT IN VSS VSS} {w 0.84 l 0.5}} {X1#1/XN {OUT IN VSS VSS} {w 0.84 l 0.5}}}
test clock-1.3 {a word after the parameters is reported with its line} -body {
    set path [netlist garbled.spice {.subckt top A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 0.5
.ends
}]
    flatten $path top
} -returnCodes error -match glob -result {*/garbled.spice:2: cannot read 'XN Y A VSS VSS*': '0.5' follows the parameters}
test clock-1.4 {a size with a unit suffix is reported with its line} -body {
    set path [netlist suffix.spice {.subckt top A Y VDD VSS

XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42u L=0.5
.ends
}]
    flatten $path top
} -returnCodes error -match glob -result {*/suffix.spice:3: w=0.42u is not a plain number}
test clock-1.5 {a missing netlist} -body {
    flatten [file join $scratch absent.spice] top
} -returnCodes error -match glob -result {netlist */absent.spice is missing}
test clock-1.6 {a call to an unknown subcircuit} -body {
    flatten [netlist unknown.spice {.subckt top A Y VDD VSS
X1 A Y VDD VSS buffer
.ends
}] top
} -returnCodes error -match glob -result {*/unknown.spice:2: X1 calls buffer, which is neither*}
test clock-1.7 {a subcircuit without .ends} -body {
    flatten [netlist open.spice {.subckt top A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
}] top
} -returnCodes error -match glob -result {*/open.spice: subcircuit top has no .ends}
test clock-1.8 {a call with the wrong node count} -body {
    flatten [netlist count.spice "$small\n.subckt wrong A Y VDD VSS\nX1 A Y VDD inv\n.ends\n"] wrong
} -returnCodes error -match glob -result {*/count.spice:*: X1 has 3 nodes, and inv has 4 ports}

# Layout command, before Magic starts
test clock-2.1 {the layout command names a missing netlist} -setup {
    set saved $lasvo::layout::root
    set lasvo::layout::root [file join $scratch tree]
    file mkdir [file join $scratch tree netlist]
} -body {
    lasvo::layout::build clock_gen [file join $scratch tree design solved.tcl]
} -cleanup {
    set lasvo::layout::root $saved
} -returnCodes error -match glob -result {netlist */tree/netlist/clock_gen.spice is missing}
test clock-2.2 {the layout command names a garbled line} -setup {
    set saved $lasvo::layout::root
    set lasvo::layout::root [file join $scratch tree]
    file mkdir [file join $scratch tree netlist]
    netlist tree/netlist/clock_gen.spice ".subckt clock_gen A Y VDD VSS\nXN Y A VSS\n.ends\n"
} -body {
    lasvo::layout::build clock_gen [file join $scratch tree design solved.tcl]
} -cleanup {
    set lasvo::layout::root $saved
} -returnCodes error -match glob -result {*/tree/netlist/clock_gen.spice:2: XN calls VSS, which is neither*}
test clock-2.3 {clock_gen takes no sizes file} -body {
    lasvo_in $repository layout clock_gen --sizes tests/cases/sizes/wide_finger.tcl
} -result {1 {lasvo: clock_gen is drawn from its netlist and takes no sizes file}}

# Placement and routing plan, without Magic
progress "clock_layout: planning clock_gen"
set flat [flatten netlist/clock_gen.spice clock_gen]
set plan [clock_gen::plan $flat]
set small_flat [flatten [netlist small.spice $small] top]
set small_plan [clock_gen::plan $small_flat]

# List the devices of every item in a plan, each pair sorted
proc placed_items {plan} {
    set result {}
    foreach row [dict get $plan rows] {
        foreach item [dict get $row placed] {
            set names {}
            foreach side {n p} {
                set device [dict get $item $side]
                if {$device ne ""} {lappend names [lindex $device 0]}
            }
            lappend result [lsort $names]
        }
    }
    return [lsort $result]
}

test clock-3.1 {every finger and copy of the netlist is placed once} -body {
    set wanted {}
    foreach device [dict get $flat devices] {
        set params [dict merge {m 1 nf 1} [dict get $device params]]
        set count [expr {round([dict get $params m] * [dict get $params nf])}]
        for {set copy 0} {$copy < $count} {incr copy} {
            lappend wanted [dict get $device name][expr {$copy ? "#$copy" : ""}]
        }
    }
    set drawn [concat {*}[placed_items $plan]]
    foreach row [dict get $plan rows] {
        foreach block [dict get $row blocks] {
            lappend drawn {*}[dict get $block names]
        }
    }
    expr {[lsort $drawn] eq [lsort $wanted]}
} -result 1
test clock-3.2 {pin columns of different nets keep a column apart} -body {
    set close {}
    set count 0
    foreach row [dict get $plan rows] {
        set pins [dict get $row pins]
        incr count [llength $pins]
        foreach a [lrange $pins 0 end-1] b [lrange $pins 1 end] {
            if {[lindex $b 0] - [lindex $a 0] < $clock_gen::column} {
                lappend close [lrange $a 0 1] [lrange $b 0 1]
            }
        }
    }
    list [expr {$count > 50}] $close
} -result {1 {}}
test clock-3.3 {nets that share a track keep the metal 2 spacing} -body {
    set close {}
    foreach row [dict get $plan rows] {
        set by_track {}
        dict for {net entry} [dict get $row assigned] {
            lassign $entry index y left right
            dict lappend by_track $index [list $left $right $net]
        }
        dict for {index spans} $by_track {
            set spans [lsort -integer -index 0 $spans]
            foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
                if {[lindex $b 0] - [lindex $a 1] < $clock_gen::track} {lappend close [list $a $b]}
            }
        }
    }
    set close
} -result {}
test clock-3.4 {a thin-oxide device is refused} -body {
    clock_gen::devices [flatten [netlist thin.spice {.subckt top A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
}] top]
} -returnCodes error -match glob -result {XN: no drawing for sky130_fd_pr__nfet_01v8 *}
test clock-3.5 {a gate shorter than 0.5 um is refused} -body {
    clock_gen::devices [flatten [netlist short.spice {.subckt top A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.4
.ends
}] top]
} -returnCodes error -result {XN: L 400 nm is below the 500 nm of a g5v0d10v5 device}
test clock-3.6 {an NMOS and a PMOS on one gate net share a poly column} -body {
    placed_items $small_plan
} -result {{X1/XN X1/XP} {X2/XNA X2/XPA} {X2/XNB X2/XPB}}
test clock-3.7 {series devices share their diffusion, and the node between gets no contact} -body {
    set sides {}
    set nets {}
    foreach row [dict get $small_plan rows] {
        foreach diffusion [dict get $row layout diffusions] {
            lappend sides [lindex $diffusion 0]
        }
        foreach contact [dict get $row layout contacts] {
            lappend nets [lindex $contact 2]
        }
    }
    list [llength [lsearch -all $sides n]] [expr {"X2/M" in $nets}] [lsort -unique $nets]
} -result {2 0 {MID OUT VDD VSS}}
test clock-3.8 {a MIM capacitor is refused} -body {
    clock_gen::devices [flatten [netlist cap.spice "$small\n.subckt capped IN OUT VDD VSS
X1 IN OUT VDD VSS top\nXC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=3\n.ends\n"] capped]
} -returnCodes error -match glob -result {XC: no drawing for sky130_fd_pr__cap_mim_m3_1 *}
test clock-3.9 {each delay chain is folded, from X0 at the top strip to S at the bottom} -body {
    set devices [clock_gen::devices $flat]
    set supplies [clock_gen::supplies $devices]
    lmap chain [clock_gen::chains $devices $supplies [clock_gen::uses $devices]] {
        list [dict get $chain group] [llength [dict get $chain names]] \
            [lindex [dict get $chain nets] 0] [lindex [dict get $chain nets] end]
    }
} -result {{XDQ 5 XDQ/X0 XDQ/S} {XD1 5 XD1/X0 XD1/S} {XD2 5 XD2/X0 XD2/S}}
test clock-3.10 {a long chain with its gate on a signal net stays in the row} -body {
    set gated [flatten [netlist gated.spice {.subckt top A Y G VDD VSS
XP1 M G A VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XP2 Y G M VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends
}] top]
    set devices [clock_gen::devices $gated]
    set supplies [clock_gen::supplies $devices]
    clock_gen::chains $devices $supplies [clock_gen::uses $devices]
} -result {}
test clock-3.11 {folded chains in one row keep apart, and each stands on its near pin} -body {
    set faults {}
    foreach row [dict get $plan rows] {
        set blocks [lsort -integer -index 1 [lmap block [dict get $row blocks] {
            list [dict get $block near] [dict get $block left] [dict get $block right] \
                [lindex [dict get $block nets] end]
        }]]
        foreach a [lrange $blocks 0 end-1] b [lrange $blocks 1 end] {
            if {[lindex $b 1] - [lindex $a 2] < $clock_gen::chain_gap} {lappend faults [list $a $b]}
        }
        foreach block $blocks {
            lassign $block near left right net
            if {[lsearch -exact [lmap pin [dict get $row pins] {lrange $pin 0 1}] [list $near $net]] < 0} {
                lappend faults $block
            }
        }
    }
    set faults
} -result {}
test clock-3.12 {metal 3 verticals keep their spacing where they share rows} -body {
    set close {}
    set entries [dict values [dict get $plan verticals]]
    set pitch [expr {$clock_gen::vertical + $clock_gen::vertical_gap}]
    for {set i 0} {$i < [llength $entries]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $entries]} {incr j} {
            lassign [lindex $entries $i] x1 first1 last1
            lassign [lindex $entries $j] x2 first2 last2
            if {$first1 <= $last2 && $first2 <= $last1 && abs($x1 - $x2) < $pitch} {
                lappend close [list [lindex $entries $i] [lindex $entries $j]]
            }
        }
    }
    set close
} -result {}

# Written GDS
test clock-4.1 {lasvo layout clock_gen draws the cell with Magic} -body {
    progress "clock_layout: drawing clock_gen with Magic in $repository"
    lassign [lasvo_shown $repository layout clock_gen] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {0 {layout clock_gen: wrote */build/gds/clock_gen.gds}}
test clock-4.2 {HVI covers every poly, diffusion, tap and contact shape whole} -body {
    progress "clock_layout: reading the drawn clock_gen.gds with KLayout"
    set report [gdscheck::thick_oxide [file join $repository build gds clock_gen.gds]]
    set counts [dict get $report counts]

    # Expect one poly region for each gate pin and each chain plate
    set regions 0
    foreach row [dict get $plan rows] {
        incr regions [llength [lsearch -all -index 2 [dict get $row pins] gate]]
        incr regions [llength [dict get $row blocks]]
    }
    list [expr {[dict get $counts poly] == $regions}] \
        [expr {[dict get $counts licon] > 0}] [dict get $report outside]
} -result {1 1 {}}
test clock-4.3 {every port is labelled on metal, and so is Q} -body {
    set missing {}
    foreach name [concat [dict get $flat ports] Q] {
        set found 0
        foreach label [dict get $report labels] {
            lassign $label text layer
            if {$text eq $name && $layer >= 68 && $layer <= 72} {set found 1}
        }
        if {!$found} {lappend missing $name}
    }
    set missing
} -result {}
test clock-4.4 {the HVI check catches the planted shrunk region} -body {
    progress "clock_layout: planting tests/faults/clock_hvi_shrunk.patch in $repository,\
        drawing it and reading it with KLayout"
    plant $repository clock_hvi_shrunk.patch
    lassign [lasvo_shown $repository layout clock_gen] status output
    if {$status} {
        error "the planted copy was not drawn:\n$output"
    }
    set planted [gdscheck::thick_oxide [file join $repository build gds clock_gen.gds]]
    set poly [lmap shape [dict get $planted outside] {
        if {[lindex $shape 0] eq "poly"} {set shape} else continue
    }]
    expr {[llength $poly] > 0}
} -result 1

file delete -force $scratch
cleanupTests
