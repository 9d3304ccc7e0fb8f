# Corners of the specification, their model lines and the limits
package provide lasvo::corners 0.1
package require lasvo::files
package require lasvo::kit

namespace eval lasvo::corners {
    variable keys {name process vdd temp res cap}
    variable processes {tt ss ff sf fs}
}

# Tables of one kind in a limits file, such as [[corner]]
#
# Returns one list for each table in file order, of {number line} with
# comments and blank lines dropped.
proc lasvo::corners::tables {path header} {
    set text [lasvo::files::read_text $path "limits file"]
    set tables {}
    set number 0
    set inside 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$header\]\]"}]
            if {$inside} {
                lappend tables {}
            }
            continue
        }
        if {$inside} {
            lset tables end [concat [lindex $tables end] [list [list $number $line]]]
        }
    }
    return $tables
}

# Read the [[corner]] tables of a limits file
#
# Returns a list of dicts in file order. Other tables are passed over, but a
# corner line that cannot be read, an unknown key, a missing name or process
# or a file with no corner is an error.
proc lasvo::corners::read {path} {
    variable keys
    variable processes
    set corners {}
    foreach table [tables $path corner] {
        set corner {}
        foreach entry $table {
            lassign $entry number line
            set where "$path:$number"
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
                error "$where: cannot read '$line'"
            }
            if {$key ni $keys} {
                error "$where: unknown corner key '$key' (expected [join $keys {, }])"
            }
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                set value $text
            } elseif {![string is double -strict $value]} {
                error "$where: $key = $value is neither a string nor a number"
            }
            dict set corner $key $value
        }
        lappend corners $corner
    }

    # Check each corner
    if {![llength $corners]} {
        error "limits file $path has no \[\[corner\]\]"
    }
    set names {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "limits file $path: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni $processes} {
            error "limits file $path: corner $name has process\
                '[dict get $corner process]' (expected [join $processes {, }])"
        }
    }
    return $corners
}

# Pick corners by name, in the order given
proc lasvo::corners::pick {corners names} {
    set known [lmap corner $corners {dict get $corner name}]
    set result {}
    foreach name $names {
        set index [lsearch -exact $known $name]
        if {$index < 0} {
            error "no corner '$name' (corners: [join $known {, }])"
        }
        lappend result [lindex $corners $index]
    }
    return $result
}

# A bound of one [[spec]] row of a limits file, such as the max of tc
proc lasvo::corners::limit {path row key} {
    set found {}
    foreach table [tables $path spec] {
        set fields {}
        foreach entry $table {
            if {[regexp {^([A-Za-z_]+)\s*=\s*"?([^"]*)"?$} [lindex $entry 1] -> name value]} {
                dict set fields $name $value
            }
        }
        if {[dict exists $fields name] && [dict get $fields name] eq $row} {
            if {$found ne ""} {
                error "limits file $path gives the \[\[spec\]\] row $row twice"
            }
            set found $fields
        }
    }
    if {$found eq ""} {
        error "limits file $path has no \[\[spec\]\] row $row"
    }
    if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
        error "limits file $path: row $row gives no numeric $key"
    }
    return [dict get $found $key]
}

# Model lines of a corner
#
# The lines are the process section of the kit's combined library, with the
# resistor and capacitor parameters and cells of the corner's res and cap
# swapped in, as signoff loads them. Paths start with $PDK_ROOT, which the
# deck runner resolves.
proc lasvo::corners::models {corner} {
    set library [lasvo::kit::file_of "combined library" libs.tech combined sky130.lib.spice]
    set folder [file dirname $library]
    set process [dict get $corner process]
    set passive {}
    foreach kind {res cap} {
        set level nom
        if {[dict exists $corner $kind]} {
            set level [dict get $corner $kind]
        }
        if {$level ni {nom high low}} {
            error "corner [dict get $corner name]: $kind is '$level' (expected high, low or nom)"
        }
        dict set passive $kind $level
    }
    set rescap [format "res_%s__cap_%s" \
        [string map {nom typical} [dict get $passive res]] \
        [string map {nom typical} [dict get $passive cap]]]

    # Read the process section
    set text [lasvo::files::read_text $library "combined library"]
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        if {[string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $process} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $words 0]] eq ".endl"} break
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set path [string trim [lindex $words 1] \"]
            regsub {parameters_res_nom} $path "parameters_res_[dict get $passive res]" path
            regsub {parameters_cap_nom} $path "parameters_cap_[dict get $passive cap]" path
            regsub {res_typical__cap_typical} $path $rescap path
            if {![file exists [file join $folder $path]]} {
                error "corner [dict get $corner name]: the kit has no [file join $folder $path]"
            }
            lappend lines ".include \$PDK_ROOT/sky130A/libs.tech/combined/$path"
        } elseif {[string tolower [lindex $words 0]] eq ".param"} {
            lappend lines [string trim $line]
        }
    }
    if {!$found} {
        error "the kit's combined library has no section '$process'"
    }
    return $lines
}
