# Thick-oxide check of a written GDS, for the layout tests
#
# Sourced by a .test file, which then calls gdscheck::thick_oxide.

namespace eval gdscheck {
    variable script [file join [file dirname [file normalize [info script]]] thick_oxide.py]

    # The kit's least space from HVI to thin-oxide diffusion or tap, in um
    variable spacing 0.18
}

# Read a GDS with KLayout and return its thick-oxide report
#
# The dict holds counts {layer n} of merged shapes, inside {layer n} of those
# wholly inside HVI, outside and straddle as lists of {layer x1 y1 x2 y2}
# (straddle: touching HVI but not inside it), near as a list of {x1 y1 x2 y2}
# where thin-oxide diffusion or tap lies closer to HVI than the kit allows,
# and labels as {text layer datatype}. A missing file, a missing KLayout or a
# run that does not reach its end is an error.
proc gdscheck::thick_oxide {gds} {
    variable script
    variable spacing
    if {![file exists $gds]} {
        error "$gds is missing"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    if {[catch {exec klayout -b -r $script -rd gds=$gds -rd spacing=$spacing \
            < /dev/null 2>@1} output]} {
        error "KLayout failed on $gds:\n[tail $output]"
    }
    set report [dict create counts {} inside {} outside {} straddle {} \
        near {} labels {}]
    set done 0
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            COUNT {dict set report counts [lindex $line 1] [lindex $line 2]}
            INSIDE {dict set report inside [lindex $line 1] [lindex $line 2]}
            OUTSIDE {dict lappend report outside [lrange $line 1 end]}
            STRADDLE {dict lappend report straddle [lrange $line 1 end]}
            NEAR {dict lappend report near [lrange $line 1 end]}
            LABEL {dict lappend report labels [lrange $line 1 end]}
            DONE {set done 1}
        }
    }
    if {!$done} {
        error "KLayout did not finish reading $gds:\n[tail $output]"
    }
    return $report
}

# Last lines of a tool's output, for an error message
proc gdscheck::tail {output {count 8}} {
    return [join [lrange [split [string trimright $output] \n] end-[expr {$count - 1}] end] \n]
}

# Shapes of one layer in a list of {layer x1 y1 x2 y2}
proc gdscheck::on_layer {shapes layer} {
    return [lsearch -all -inline -index 0 $shapes $layer]
}
