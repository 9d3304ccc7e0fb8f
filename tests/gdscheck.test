# Thick-oxide check of a written GDS

package require tcltest 2.5
namespace import ::tcltest::*
source tests/helpers.tcl
source tests/gdscheck.tcl

set scratch [scratch_folder gdscheck]

# Write a GDS of rectangles {layer datatype x1 y1 x2 y2}, in nm, with KLayout
proc write_gds {name rectangles} {
    set gds [file join $::scratch $name.gds]
    set script [file join $::scratch $name.py]
    set channel [open $script w]
    puts $channel "import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell('case')"
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        puts $channel "top.shapes(layout.layer($layer, $datatype)).insert(pya.Box($x1, $y1, $x2, $y2))"
    }
    puts $channel "layout.write('$gds')"
    close $channel
    exec klayout -b -r $script < /dev/null 2>@1
    return $gds
}

# HVI with one MV diffusion and its gate poly inside, in nm
set hvi {75 20 0 0 2000 2000}
set device [list {65 20 400 400 1600 1600} {66 20 800 200 1200 1800}]

proc findings {rectangles} {
    progress "gdscheck: writing [llength $rectangles] rectangles and reading them back with KLayout"
    set report [gdscheck::thick_oxide [write_gds case $rectangles]]
    list [dict get $report inside poly] [dict get $report straddle] \
        [dict get $report near]
}

test gdscheck-1.1 {thin tap at the kit's 0.18 um from HVI passes} -body {
    findings [list $hvi {*}$device {65 44 2180 0 2600 2000}]
} -result {1 {} {}}
test gdscheck-1.2 {thin tap 5 nm inside the kit's spacing is reported} -body {
    findings [list $hvi {*}$device {65 44 2175 0 2600 2000}]
} -result {1 {} {{2.000 0.000 2.175 2.000}}}
test gdscheck-1.3 {thin diffusion 5 nm inside the spacing, below HVI} -body {
    findings [list $hvi {*}$device {65 20 0 -600 2000 -175}]
} -result {1 {} {{0.000 -0.175 2.000 0.000}}}
test gdscheck-1.4 {poly that ends on HVI's edge is inside} -body {
    findings [list $hvi {65 20 400 400 1600 1600} {66 20 800 200 1200 2000}]
} -result {1 {} {}}
test gdscheck-1.5 {poly 5 nm past HVI's edge straddles} -body {
    findings [list $hvi {65 20 400 400 1600 1600} {66 20 800 200 1200 2005}]
} -result {0 {{poly 0.800 0.200 1.200 2.005}} {}}
test gdscheck-1.6 {a GDS with no HVI has nothing inside it} -body {
    findings $device
} -result {0 {} {}}

# Bad input
test gdscheck-2.1 {missing GDS} -body {
    gdscheck::thick_oxide [file join $scratch absent.gds]
} -returnCodes error -match glob -result {*absent.gds is missing}
test gdscheck-2.2 {garbled GDS} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a GDS stream"
    close $channel
    progress "gdscheck: reading a garbled GDS with KLayout"
    gdscheck::thick_oxide $path
} -returnCodes error -match glob -result {KLayout failed on *garbled.gds:*}

file delete -force $scratch
cleanupTests
