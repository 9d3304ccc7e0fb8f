# Layout pictures
package provide lasvo::render 0.1
package require lasvo::kit

namespace eval lasvo::render {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Render build/gds/CELL.gds to doc/CELL.png
proc lasvo::render::png {cell {width 1600}} {
    variable root
    set gds [file join $root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is missing; run lasvo layout $cell first"
    }
    set lyp [lasvo::kit::file_of "KLayout layer file" libs.tech klayout tech sky130A.lyp]
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set png [file join $root doc $cell.png]
    set partial $png.part
    if {[catch {
        exec klayout -zz -r [file join $root lib lasvo render.py] \
            -rd gds=$gds -rd png=$partial -rd lyp=$lyp \
            -rd width=$width < /dev/null
    } message]} {
        file delete -force $partial
        error "KLayout failed on $cell: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "KLayout wrote no picture of $cell"
    }
    file rename -force $partial $png
    puts "render $cell: wrote $png"
    return $png
}
