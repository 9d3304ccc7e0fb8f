# Clock generator layout

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::spice
package require lasvo::draw
package require lasvo::layout
source layout/clock_gen.tcl

set root [pwd]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    lasvo-clock-[pid]]
file delete -force $scratch
file mkdir $scratch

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

# Run the command line in a repository and return its exit status and output
proc lasvo {where args} {
    set here [pwd]
    cd $where
    try {
        set status [catch {exec [info nameofexecutable] bin/lasvo {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Read a GDS with KLayout
#
# Returns a dict with the count of shapes on each checked layer, every shape
# that lies wholly or partly outside HVI (75/20) as {layer x1 y1 x2 y2}, and
# the top cell's labels as {text layer datatype}. A run that does not finish
# is an error, so that the check never passes unseen.
set hvi_script {
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()

hvi = region(75, 20)
for name, layer, datatype in (("poly", 66, 20), ("diffusion", 65, 20),
                              ("tap", 65, 44), ("licon", 66, 44)):
    shapes = region(layer, datatype)
    print("COUNT %s %d" % (name, shapes.count()))
    for polygon in shapes.not_inside(hvi).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print("OUTSIDE %s %.3f %.3f %.3f %.3f" % (name, box.left, box.bottom, box.right, box.top))
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        print("LABEL %s %d %d" % (shape.text_string, info.layer, info.datatype))
print("DONE")
}

proc gds_report {gds} {
    if {![file exists $gds]} {
        error "$gds is missing"
    }
    set script [file join $::scratch hvi.py]
    set channel [open $script w]
    puts $channel $::hvi_script
    close $channel
    set output [exec klayout -b -r $script -rd gds=$gds 2>@1]
    set report [dict create counts {} outside {} labels {}]
    set done 0
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            COUNT {dict set report counts [lindex $line 1] [lindex $line 2]}
            OUTSIDE {dict lappend report outside [lrange $line 1 end]}
            LABEL {dict lappend report labels [lrange $line 1 end]}
            DONE {set done 1}
        }
    }
    if {!$done} {
        error "KLayout did not finish reading $gds:\n$output"
    }
    return $report
}

# Copy the repository without its build output
proc copy_repository {target} {
    file delete -force $target
    file mkdir $target
    foreach entry [glob -nocomplain -tails -directory $::root *] {
        if {$entry ne "build"} {
            file copy [file join $::root $entry] [file join $target $entry]
        }
    }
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
    lasvo::layout::build clock_gen [file join $scratch tree design start_sizes.tcl]
} -cleanup {
    set lasvo::layout::root $saved
} -returnCodes error -match glob -result {netlist */tree/netlist/clock_gen.spice is missing}
test clock-2.2 {the layout command names a garbled line} -setup {
    set saved $lasvo::layout::root
    set lasvo::layout::root [file join $scratch tree]
    file mkdir [file join $scratch tree netlist]
    netlist tree/netlist/clock_gen.spice ".subckt clock_gen A Y VDD VSS\nXN Y A VSS\n.ends\n"
} -body {
    lasvo::layout::build clock_gen [file join $scratch tree design start_sizes.tcl]
} -cleanup {
    set lasvo::layout::root $saved
} -returnCodes error -match glob -result {*/tree/netlist/clock_gen.spice:2: XN calls VSS, which is neither*}
test clock-2.3 {clock_gen takes no sizes file} -body {
    lasvo $root layout clock_gen --sizes tests/cases/sizes/wide_finger.tcl
} -result {1 {lasvo: clock_gen is drawn from its netlist and takes no sizes file}}

# Placement and routing plan, without Magic
set flat [flatten netlist/clock_gen.spice clock_gen]
set plan [clock_gen::plan $flat]

test clock-3.1 {every finger and copy of the netlist is placed once} -body {
    set wanted 0
    foreach device [dict get $flat devices] {
        set params [dict merge {m 1 nf 1} [dict get $device params]]
        incr wanted [expr {round([dict get $params m] * [dict get $params nf])}]
    }
    set drawn 0
    foreach stack [dict get $plan stacks] {
        if {[dict get $stack kind] ne "cap"} {
            incr drawn [llength [dict get $stack parts]]
        }
    }
    expr {$drawn == $wanted}
} -result 1
test clock-3.2 {stub columns are a pitch apart} -body {
    set columns [dict get $plan columns]
    set close {}
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        if {$b - $a < $clock_gen::column} {lappend close [list $a $b]}
    }
    list [expr {[llength $columns] > 100}] $close
} -result {1 {}}
test clock-3.3 {nets that share a track keep the metal 3 spacing} -body {
    set by_track {}
    dict for {net entry} [dict get $plan assigned] {
        lassign $entry index left right
        dict lappend by_track $index [list $left $right $net]
    }
    set close {}
    dict for {index spans} $by_track {
        set spans [lsort -integer -index 0 $spans]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 300} {lappend close [list $a $b]}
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
test clock-3.6 {transistors in series inside a subcircuit share their diffusion} -body {
    set small_flat [flatten [netlist small.spice $small] top]
    set stacks [clock_gen::stacks [clock_gen::devices $small_flat]]
    lmap stack $stacks {lmap part [dict get $stack parts] {lindex $part 0}}
} -result {X1/XP X1/XN X2/XPA X2/XPB {X2/XNA X2/XNB}}
test clock-3.7 {the node inside a stack gets no stub} -body {
    set small_plan [clock_gen::plan $small_flat]
    set nets {}
    foreach stack [dict get $small_plan stacks] {
        foreach terminal [dict get $stack terminals] {lappend nets [lindex $terminal 2]}
    }
    list [expr {"X2/M" in $nets}] [lsort -unique $nets]
} -result {0 {IN MID OUT VDD VSS}}
test clock-3.8 {a MIM capacitor gets a column for each plate} -body {
    set capped [flatten [netlist cap.spice "$small\n.subckt capped IN OUT VDD VSS
X1 IN OUT VDD VSS top\nXC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=3\n.ends\n"] capped]
    set cap_plan [clock_gen::plan $capped]
    set cap [lindex [dict get $cap_plan stacks] end]
    list [dict get $cap device name] [dict get $cap row] \
        [lmap terminal [dict get $cap terminals] {lrange $terminal 0 2}]
} -result {XC cap {{bottom 100 VSS} {top 1800 OUT}}}

# Written GDS
test clock-4.1 {lasvo layout clock_gen draws the cell with Magic} -body {
    puts "clock_layout: drawing clock_gen with Magic"
    lassign [lasvo $root layout clock_gen] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {0 {layout clock_gen: wrote */build/gds/clock_gen.gds}}
test clock-4.2 {HVI covers every poly, diffusion, tap and contact shape whole} -body {
    puts "clock_layout: reading build/gds/clock_gen.gds with KLayout"
    set report [gds_report [file join $root build gds clock_gen.gds]]
    set counts [dict get $report counts]
    list [expr {[dict get $counts poly] >= [llength [dict get $flat devices]]}] \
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
    set copy [file join $scratch repository]
    puts "clock_layout: planting tests/faults/clock_hvi_shrunk.patch in $copy"
    copy_repository $copy
    exec git -C $copy apply [file join $root tests faults clock_hvi_shrunk.patch] 2>@1
    lassign [lasvo $copy layout clock_gen] status output
    if {$status} {
        error "the planted copy was not drawn:\n$output"
    }
    set planted [gds_report [file join $copy build gds clock_gen.gds]]
    set poly [lmap shape [dict get $planted outside] {
        if {[lindex $shape 0] eq "poly"} {set shape} else continue
    }]
    expr {[llength $poly] > 0}
} -result 1

file delete -force $scratch
cleanupTests
