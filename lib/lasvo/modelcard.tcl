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
