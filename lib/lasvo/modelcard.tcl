# Temperature coefficients from the kit's model cards
package provide lasvo::modelcard 0.1
package require lasvo::files
package require lasvo::kit

namespace eval lasvo::modelcard {
    # Library that holds the resistor cards, under the kit
    variable library {sky130A libs.tech ngspice sky130_fd_pr__model__linear.model.spice}

    # Body element of a resistor card
    variable body rbody
}

# Logical lines of a SPICE file: continuations joined, comments dropped
proc lasvo::modelcard::logical_lines {path} {
    set text [lasvo::files::read_text $path "model file"]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Files included by the library, resolved beside it
proc lasvo::modelcard::includes {path} {
    set result {}
    foreach line [logical_lines $path] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend result [file normalize [file join [file dirname $path] $file]]
        }
    }
    return $result
}

# Lines of a subcircuit, searched through the given files
proc lasvo::modelcard::subcircuit {files name} {
    foreach path $files {
        set inside 0
        set body {}
        foreach line [logical_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            if {!$inside} {
                if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                    set inside 1
                }
                continue
            }
            if {[string tolower [lindex $words 0]] eq ".ends"} {
                return $body
            }
            lappend body $line
        }
    }
    return {}
}

# tc1 and tc2 of a resistor's body, from the kit's ngspice library
#
# The card of a fixed-width resistor only calls a base subcircuit, so its
# calls are followed until a body element is found. Returns {tc1 tc2}, with
# the reference temperature at ngspice's default of 27 C, since the body
# element names no model with its own tnom.
proc lasvo::modelcard::resistor_law {model} {
    variable library
    variable body
    set path [file join [lasvo::kit::root] {*}$library]
    set files [linsert [includes $path] 0 $path]
    set name $model
    for {set depth 0} {$depth < 4} {incr depth} {
        set lines [subcircuit $files $name]
        if {![llength $lines]} {
            error "the kit's library $path holds no subcircuit $name"
        }
        set next {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set element [string tolower [lindex $words 0]]
            if {$element eq $body} {
                return [coefficients $line $model]
            }
            if {[string index $element 0] eq "x"} {
                foreach word [lrange $words 1 end] {
                    if {[string match sky130_* $word]} {
                        set next $word
                    }
                }
            }
        }
        if {$next eq ""} {
            error "the card of $name in the kit's library holds no $body element and calls no subcircuit"
        }
        set name $next
    }
    error "the body of $model lies more than 4 cards down its calls"
}

# tc1 and tc2 given on one element line
proc lasvo::modelcard::coefficients {line model} {
    set result {}
    foreach key {tc1 tc2} {
        if {![regexp -nocase "\\m$key\\s*=\\s*\\{?(\[-+0-9.eE\]+)\\}?" $line -> value] \
                || ![string is double -strict $value]} {
            error "the body of $model in the kit's library gives no numeric $key"
        }
        lappend result $value
    }
    return $result
}

# A SPICE number with an optional scale suffix, such as 1.0u or 2.75E-3
#
# Stricter than ngspice, which reads a unit of any letters after the
# number: only a bare scale suffix is taken.
proc lasvo::modelcard::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set bare $text
    regexp {^\{\s*([^{}]*?)\s*\}$} $text -> bare
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} \
            $bare -> mantissa suffix]
        || ([set suffix [string tolower $suffix]] ne "" && ![dict exists $scales $suffix])} {
        error "$what is '$text', not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# name = value pairs of one logical line, names in lower case and values as
# written, braces included
proc lasvo::modelcard::assignments {line} {
    set result {}
    foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|[^\s=]+)} $line] {
        dict set result [string tolower $name] $value
    }
    return $result
}

# Geometry scale set by the option lines of the given files, 1 if none
proc lasvo::modelcard::scale {files} {
    set found {}
    foreach path $files {
        foreach line [logical_lines $path] {
            if {![regexp -nocase {^\.options?\s} $line]} continue
            set options [assignments $line]
            if {[dict exists $options scale]} {
                lappend found [number [dict get $options scale] "the scale option of $path"] $path
            }
        }
    }
    if {![llength $found]} {
        return 1.0
    }
    foreach {value path} $found {
        if {$value != [lindex $found 0]} {
            error "the kit's option lines set scale to both [lindex $found 0] and $value ($path)"
        }
    }
    return [lindex $found 0]
}

# Card that ngspice picks from a binned subcircuit for a width and length
#
# w and l are in metres, after the kit's scale. The subcircuit's device
# line must hand w, l, nf, ad, as, pd and ps to its model unchanged, since
# the card alone is read. The bin is the card with lmin <= l < lmax and
# wmin <= w < wmax, the rule by which ngspice chose nshort_model.2 of
# nfet_01v8 for 10.93 by 4 um. Returns a dict of name, subcircuit, path,
# defaults (the subcircuit's parameter defaults) and parameters.
proc lasvo::modelcard::binned_card {files subcircuit w l} {
    set lines {}
    foreach path $files {
        set lines [subcircuit [list $path] $subcircuit]
        if {[llength $lines]} break
    }
    if {![llength $lines]} {
        error "no subcircuit $subcircuit in the kit's model files"
    }

    # Follow the device line to its model
    set defaults {}
    set device ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".param"} {
            set defaults [dict merge $defaults [assignments $line]]
        } elseif {[string match -nocase m* [lindex $words 0]] && $device eq ""} {
            set device $line
        }
    }
    if {$device eq ""} {
        error "the subcircuit $subcircuit in $path holds no MOS device line"
    }
    set model [lindex [regexp -all -inline {\S+} $device] 5]
    set passed [assignments $device]
    foreach key {w l nf ad as pd ps} {
        if {![dict exists $passed $key]} {
            error "the device line of $subcircuit in $path passes no $key to $model"
        }
        if {[string tolower [dict get $passed $key]] ne "\{$key\}"} {
            error "the device line of $subcircuit in $path passes $key as\
                '[dict get $passed $key]', not unchanged"
        }
    }

    # Pick the bin
    set picked {}
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".model"} continue
        set name [lindex $words 1]
        if {![string equal -nocase $name $model]
            && ![regexp -nocase "^[string map {. \\.} $model]\\.\[0-9\]+$" $name]} continue
        lappend names $name
        set parameters [assignments $line]
        set card [dict create name $name subcircuit $subcircuit path $path \
            defaults $defaults parameters $parameters]
        set limits {}
        foreach key {lmin lmax wmin wmax} {
            lappend limits [value $card $key]
        }
        lassign $limits lmin lmax wmin wmax
        if {$lmin <= $l && $l < $lmax && $wmin <= $w && $w < $wmax} {
            lappend picked $card
        }
    }
    if {![llength $names]} {
        error "the subcircuit $subcircuit in $path holds no card of $model"
    }
    if {![llength $picked]} {
        error [format "none of the %d cards of %s in %s holds W = %.6g m, L = %.6g m" \
            [llength $names] $model $path $w $l]
    }
    if {[llength $picked] > 1} {
        error "[llength $picked] cards of $model in $path hold W = [format %.6g $w] m,\
            L = [format %.6g $l] m:\
            [join [lmap card $picked {dict get $card name}] {, }]"
    }
    return [lindex $picked 0]
}

# A numeric parameter of a card from binned_card, or the default if the
# card omits it and a default is given
proc lasvo::modelcard::value {card key {default ""}} {
    set where "the card [dict get $card name] of [dict get $card subcircuit] in [dict get $card path]"
    if {![dict exists $card parameters $key]} {
        if {$default eq ""} {
            error "$where gives no $key"
        }
        return $default
    }
    return [number [dict get $card parameters $key] "$key of $where"]
}
