# Layout generator of the sensing pair

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::sizes
package require lasvo::draw
package require md5
source layout/vgs_pair.tcl
source tests/helpers.tcl
source tests/gdscheck.tcl

set sizes [lasvo::sizes::load tests/cases/sizes/start_sizes.tcl vgs_pair]

# Every drawing goes into one copy of the repository
set scratch [scratch_folder layout]
set copy [file join $scratch repository]
copy_repository $copy
set solved_gds [file join $copy build gds vgs_pair.gds]

# Run the command line in the copy and return its exit status and output
proc lasvo {args} {
    lasvo_in $::copy {*}$args
}

# Draw the solved sizes in the copy once, for every case that reads them
proc solved_drawing {} {
    if {![info exists ::solved_drawn]} {
        progress "layout: drawing vgs_pair at the solved sizes in $::copy"
        set ::solved_drawn [lasvo layout vgs_pair]
    }
    return $::solved_drawn
}

proc digest {path} {
    if {![file exists $path]} {return absent}
    return [md5::md5 -hex -file $path]
}

# Row order
test layout-1.1 {groups alternate around one centroid} -body {
    lmap group [vgs_pair::groups $sizes] {
        list [dict get $group device] [dict get $group fingers] \
            [dict get $group mirror]
    }
} -result {{mtn 5 0} {mtk 1 0} {mtn 10 0} {mtk 1 1} {mtn 5 1}}
test layout-1.2 {dummies only at both ends of the row} -body {
    lmap group [vgs_pair::groups $sizes] {
        list [dict get $group dummy_left] [dict get $group dummy_right]
    }
} -result {{1 0} {0 0} {0 0} {0 0} {0 1}}
test layout-1.3 {group width with a dummy} -body {
    # six fingers of 4 um and seven columns of 0.29 um
    vgs_pair::group_width [lindex [vgs_pair::groups $sizes] 0] $sizes
} -result 26030
test layout-1.4 {four MTK groups} -body {
    set wide [lasvo::sizes::check {mtk {w 2 l 20 nf 4} mtn {w 2 l 4 nf 16}
        groups 4 dummies 1}]
    lmap group [vgs_pair::groups $wide] {dict get $group fingers}
} -result {2 1 4 1 4 1 4 1 2}

# Straps of a narrow MTK group beside a wide MTN group
test layout-1.5 {straps stop at their own group's diffusion} -setup {
    # Stand in for Magic's drawing commands, so that no Magic is needed
    proc box {args} {}
    proc paint {layer} {}
} -body {
    set mixed [lasvo::sizes::check {mtk {w 0.42 l 20 nf 4} mtn {w 10 l 0.5 nf 8}
        groups 2 dummies 2}]
    set drawn [vgs_pair::draw_group [lindex [vgs_pair::groups $mixed] 1] $mixed 0]
    list [lsort -unique [lmap tap [dict get $drawn taps] {lindex $tap 2}]] \
        [lindex [dict get $drawn riser] 2]
} -cleanup {
    rename box {}
    rename paint {}
} -result {420 610}

# Leakage groups
set leaky [lasvo::sizes::load tests/cases/sizes/leak_solved.tcl vgs_pair]

# Stand in for Magic's drawing commands and keep every call
proc record {script} {
    set ::calls {}
    foreach command {box paint label port property} {
        proc $command {args} "lappend ::calls \[list $command {*}\$args\]"
    }
    try {
        uplevel 1 $script
    } finally {
        foreach command {box paint label port property} {
            rename $command {}
        }
    }
    return $::calls
}

test layout-1.6 {leakage groups close the row at both ends} -body {
    lmap group [vgs_pair::groups $leaky] {
        list [dict get $group device] [dict get $group fingers] \
            [dict get $group mirror]
    }
} -result {{leak 9 0} {mtn 12 0} {mtk 2 0} {mtn 24 0} {mtk 2 1} {mtn 12 1} {leak 9 1}}
test layout-1.7 {leakage group width} -body {
    # nine fingers of 4 um and ten columns of 0.29 um, no dummy
    lmap group [vgs_pair::groups $leaky] {
        if {[dict get $group device] ne "leak"} continue
        vgs_pair::group_width $group $leaky
    }
} -result {38900 38900}
test layout-1.8 {end dummies stay on the MTN end groups} -body {
    lmap group [vgs_pair::groups $leaky] {
        list [dict get $group dummy_left] [dict get $group dummy_right]
    }
} -result {{0 0} {1 0} {0 0} {0 0} {0 0} {0 1} {0 0}}
test layout-1.9 {every column of a leakage group drops to DK} -body {
    set small [lasvo::sizes::load tests/cases/sizes/leak_small.tcl vgs_pair]
    record {
        set drawn [vgs_pair::draw_leak [lindex [vgs_pair::groups $small] 0] $small 0]
    }
    list [llength [dict get $drawn taps]] \
        [lsort -unique [lmap tap [dict get $drawn taps] {lindex $tap 1}]] \
        [dict get $drawn riser]
} -result {2 DK {}}
test layout-1.10 {no leakage fingers draw exactly the cell without the key} -body {
    set plain [record {vgs_pair::draw $sizes}]
    set none [record {
        vgs_pair::draw [lasvo::sizes::check [dict merge $sizes {leak {nf 0}}]]
    }]
    list [expr {[llength $plain] > 100}] [string equal $plain $none]
} -result {1 1}

# Grid
test layout-2.1 {coordinate off the grid} -body {
    lasvo::draw::um 1002
} -returnCodes error -result {coordinate 1002 nm is off the 5 nm grid}

# Command line
test layout-3.1 {unknown cell} -body {
    lasvo layout nocell
} -match glob -result {1 {lasvo: no layout generator for cell 'nocell'*}}
test layout-3.2 {bad sizes leave the previous GDS in place} -setup {
    lassign [solved_drawing] status output
    if {$status} {
        error "the solved sizes were not drawn:\n$output"
    }
    set before [digest $solved_gds]
} -body {
    list {*}[lasvo layout vgs_pair --sizes tests/cases/sizes/wide_finger.tcl] \
        [expr {[digest $solved_gds] eq $before}]
} -result {1 {lasvo: tests/cases/sizes/wide_finger.tcl (vgs_pair): mtn: w 20.005 um is outside 0.42 to 20.0 um} 1}
test layout-3.3 {missing option value} -body {
    lasvo layout vgs_pair --sizes
} -result {1 {lasvo: option --sizes needs a value}}
test layout-3.4 {draws the solved sizes with Magic} -body {
    lassign [solved_drawing] status output
    list $status [lindex [split $output \n] end] \
        [expr {[file size $solved_gds] > 10000}]
} -match glob -result {0 {layout vgs_pair: wrote */build/gds/vgs_pair.gds} 1}

# Thick oxide over each MTK group, read from the written GDS
#
# Returns the poly and diffusion shapes wholly inside HVI, every shape that
# crosses its edge and every thin-oxide shape closer to it than the kit's
# 0.18 um. Each MTK group is one poly shape (fingers and gate bar) and one
# diffusion.
proc thick_oxide {gds} {
    set report [gdscheck::thick_oxide $gds]
    list [dict get $report inside poly] [dict get $report inside diffusion] \
        [dict get $report straddle] [dict get $report near]
}

test layout-4.1 {HVI covers each MTK group whole at the solved sizes} -setup {
    lassign [solved_drawing] status output
    if {$status} {
        error "the solved sizes were not drawn:\n$output"
    }
} -body {
    progress "layout: reading the solved vgs_pair.gds with KLayout"
    thick_oxide $solved_gds
} -result {2 2 {} {}}

# Draw a sizes file in the copy and read its thick oxide
proc range_case {name {sizes ""}} {
    if {$sizes eq ""} {
        set sizes [file join $::root tests cases sizes $name.tcl]
    }
    progress "layout: drawing $name in $::copy and reading it with KLayout"
    lassign [lasvo_in $::copy layout vgs_pair --sizes $sizes] status output
    if {$status} {
        error "$name was not drawn:\n$output"
    }
    set groups [dict get [lasvo::sizes::load $sizes vgs_pair] groups]
    set result [thick_oxide [file join $::copy build gds vgs_pair.gds]]
    return [list [expr {[lindex $result 0] == $groups}] \
        [expr {[lindex $result 1] == $groups}] {*}[lrange $result 2 end]]
}
test layout-4.1.1 {HVI covers each MTK group whole at the starting sizes} -body {
    range_case start_sizes [file join $root tests cases sizes start_sizes.tcl]
} -result {1 1 {} {}}
test layout-4.2 {HVI covers the MTK group of the smallest sizes} -body {
    range_case range_smallest
} -result {1 1 {} {}}
test layout-4.3 {HVI covers narrow MTK groups beside wide MTN} -body {
    range_case range_mixed_width
} -result {1 1 {} {}}
test layout-4.4 {HVI covers three MTK groups wider than MTN} -body {
    range_case range_three_groups
} -result {1 1 {} {}}
test layout-4.5 {HVI covers four groups of the largest devices} -body {
    range_case range_largest
} -result {1 1 {} {}}
test layout-4.5.1 {HVI covers weak-inversion MTK beside 64 MTN fingers of 8.75 um} -body {
    range_case wide_mtk_a
} -result {1 1 {} {}}
test layout-4.5.2 {HVI covers weak-inversion MTK beside the widest 10 um MTN of the earlier limit} -body {
    range_case wide_mtk_b
} -result {1 1 {} {}}
test layout-4.5.3 {HVI covers weak-inversion MTK with two dummies at each end} -body {
    range_case wide_mtk_c
} -result {1 1 {} {}}
test layout-4.5.4 {HVI covers MTK beside 48 MTN fingers of 14.1 um} -body {
    range_case wide_mtn_a
} -result {1 1 {} {}}
test layout-4.5.5 {HVI covers the widest MTK beside MTN of 20 um} -body {
    range_case wide_mtn_b
} -result {1 1 {} {}}
test layout-4.5.6 {HVI covers the narrowest MTK in a row of 20 um MTN} -body {
    range_case wide_mtn_c
} -result {1 1 {} {}}
test layout-4.5.7 {HVI covers MTK beside leakage groups at the solved sizes} -body {
    range_case leak_solved
} -result {1 1 {} {}}
test layout-4.5.8 {HVI covers the smallest MTK beside one-finger leakage groups} -body {
    range_case leak_small
} -result {1 1 {} {}}
test layout-4.6 {the HVI check catches the planted shrunk region at the starting sizes} -body {
    progress "layout: planting tests/faults/vgs_pair_hvi_shrunk.patch in $copy,\
        drawing it and reading it with KLayout"
    plant $copy vgs_pair_hvi_shrunk.patch
    lassign [lasvo_in $copy layout vgs_pair --sizes [file join $root tests cases sizes start_sizes.tcl]] status output
    if {$status} {
        error "the planted copy was not drawn:\n$output"
    }
    set report [gdscheck::thick_oxide [file join $copy build gds vgs_pair.gds]]
    llength [gdscheck::on_layer [dict get $report straddle] poly]
} -result 2

file delete -force $scratch
cleanupTests
