# SPICE netlist reader
package provide lasvo::spice 0.1
package require lasvo::files

namespace eval lasvo::spice {
    # Control lines that a cell netlist may hold and that change nothing here
    variable ignored {.end .option .options .temp}

    # Deepest subcircuit nesting that is followed
    variable depth_limit 32
}

# Read a netlist file into its subcircuits
#
# Returns a dict with the file name, the globals and, under subckts, one entry
# for each subcircuit in lower case: its name as written, its ports and its
# elements. Each element holds its name, nodes, model and parameters and the
# line it starts on.
proc lasvo::spice::read {path} {
    variable ignored
    set text [lasvo::files::read_text $path netlist]

    # Join continuation lines, keeping the number of each first line
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright [strip_comment $line]]
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with no line before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number [string trim $line]]
    }

    set netlist [dict create file $path globals {} subckts {}]
    set current ""
    foreach card $cards {
        lassign $card number line
        set where "$path:$number"
        if {[catch {words $line} words]} {
            error "$where: cannot read '$line': $words"
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$where: .subckt inside .subckt [dict get $netlist subckts $current name]"
                }
                set ports [lrange $words 2 end]
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name"
                }
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        error "$where: cannot read '$line': parameters on a .subckt line are not supported"
                    }
                }
                set name [lindex $words 1]
                set current [string tolower $name]
                if {[dict exists $netlist subckts $current]} {
                    error "$where: subcircuit $name is defined twice"
                }
                dict set netlist subckts $current [dict create name $name \
                    ports $ports elements {} line $number]
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends without .subckt"
                }
                set current ""
            }
            .global {
                dict lappend netlist globals {*}[lrange $words 1 end]
            }
            .* {
                if {$first ni $ignored} {
                    error "$where: cannot read '$line': control line $first is not supported"
                }
            }
            default {
                if {$current eq ""} {
                    error "$where: element [lindex $words 0] lies outside any .subckt"
                }
                set elements [dict get $netlist subckts $current elements]
                lappend elements [element $words $where $line]
                dict set netlist subckts $current elements $elements
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit [dict get $netlist subckts $current name] has no .ends"
    }
    return $netlist
}

# Drop an inline comment
proc lasvo::spice::strip_comment {line} {
    foreach mark {" $" " ;"} {
        set at [string first $mark $line]
        if {$at >= 0} {
            set line [string range $line 0 $at-1]
        }
    }
    return $line
}

# Split a card into words, with "name = value" closed up
proc lasvo::spice::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    foreach word $words {
        if {[regexp {[{}"\[\]\\]} $word]} {
            error "unexpected character in '$word'"
        }
    }
    return $words
}

# Read one element card: a subcircuit call or a device
proc lasvo::spice::element {words where line} {
    set name [lindex $words 0]
    set letter [string toupper [string index $name 0]]
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                error "$where: cannot read '$line': bad parameter '$word'"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "$where: cannot read '$line': '$word' follows the parameters"
        } else {
            lappend nodes $word
        }
    }
    switch -- $letter {
        X - M {}
        default {
            error "$where: cannot read '$line': only X and M elements are drawn"
        }
    }
    if {[llength $nodes] < 2} {
        error "$where: cannot read '$line': too few nodes"
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {$letter eq "M" && [llength $nodes] != 4} {
        error "$where: cannot read '$line': a MOSFET has four nodes"
    }
    return [dict create name $name nodes $nodes model $model params $params \
        where $where]
}

# Read a number without unit suffix
proc lasvo::spice::number {value where key} {
    if {![string is double -strict $value]} {
        error "$where: $key=$value is not a plain number"
    }
    return $value
}

# Flatten one subcircuit into its devices
#
# Returns a dict with the ports of the top subcircuit and a list of devices.
# Each device holds its path name (XI1/XP), lower-case model, nets and
# parameters. A net inside a subcircuit call is named by the call's path, so
# net M of XN1 becomes XN1/M, and like-named nets are one net whatever their
# case. Calls with m=N are repeated N times, the copies named with #1, #2.
proc lasvo::spice::flatten {netlist top} {
    set key [string tolower $top]
    if {![dict exists $netlist subckts $key]} {
        error "[dict get $netlist file]: no subcircuit $top"
    }
    set subckt [dict get $netlist subckts $key]
    set ports [dict get $subckt ports]

    # Name nets by their first spelling, whatever the case
    variable spelling [dict create]
    foreach net [concat [dict get $netlist globals] 0] {
        dict set spelling [string tolower $net] $net
    }
    set outer {}
    foreach port $ports {
        set lower [string tolower $port]
        if {[dict exists $outer $lower]} {
            error "[dict get $netlist file]: .subckt $top names port $port twice"
        }
        dict set outer $lower [spell $port]
    }

    variable devices {}
    walk $netlist $subckt "" $outer 0
    set result [dict create name [dict get $subckt name] ports $ports \
        devices $devices]
    unset devices spelling
    return $result
}

proc lasvo::spice::spell {net} {
    variable spelling
    set lower [string tolower $net]
    if {![dict exists $spelling $lower]} {
        dict set spelling $lower $net
    }
    return [dict get $spelling $lower]
}

proc lasvo::spice::walk {netlist subckt prefix outer depth} {
    variable devices
    variable depth_limit
    if {$depth > $depth_limit} {
        error "[dict get $netlist file]: subcircuit calls nest deeper than $depth_limit (a loop?)"
    }
    set globals [lmap net [dict get $netlist globals] {string tolower $net}]
    foreach element [dict get $subckt elements] {
        set where [dict get $element where]
        set name $prefix[dict get $element name]
        set nets {}
        foreach node [dict get $element nodes] {
            set lower [string tolower $node]
            if {[dict exists $outer $lower]} {
                lappend nets [dict get $outer $lower]
            } elseif {$lower in $globals || $lower eq "0"} {
                lappend nets [spell $node]
            } else {
                lappend nets [spell $prefix$node]
            }
        }
        set model [dict get $element model]
        set params [dict get $element params]
        set called [string tolower $model]
        if {[dict exists $netlist subckts $called]} {
            set child [dict get $netlist subckts $called]
            set child_ports [dict get $child ports]
            if {[llength $child_ports] != [llength $nets]} {
                error "$where: $name has [llength $nets] nodes, and\
                    [dict get $child name] has [llength $child_ports] ports"
            }
            set copies 1
            dict for {key value} $params {
                if {$key ne "m"} {
                    error "$where: $name sets $key, and only m is read on a subcircuit call"
                }
                set copies [number $value $where m]
                if {$copies != round($copies) || $copies < 1} {
                    error "$where: $name has m=$value, which is not a whole count"
                }
            }
            set inner {}
            foreach port $child_ports net $nets {
                dict set inner [string tolower $port] $net
            }
            for {set copy 0} {$copy < round($copies)} {incr copy} {
                set suffix [expr {$copy ? "#$copy" : ""}]
                walk $netlist $child $name$suffix/ $inner [expr {$depth + 1}]
            }
            continue
        }
        if {[string toupper [string index [dict get $element name] 0]] eq "X" \
                && ![string match sky130_* $called]} {
            error "$where: $name calls $model, which is neither a subcircuit of\
                [file tail [dict get $netlist file]] nor a kit device"
        }
        set values [dict create]
        dict for {key value} $params {
            dict set values $key [number $value $where $key]
        }
        lappend devices [dict create name $name model $called nets $nets \
            params $values where $where]
    }
}
