# Corners and limits of the specification
package provide lasvo::corners 0.1

namespace eval lasvo::corners {
    variable keys {name process vdd temp res cap}
    variable processes {tt ss ff sf fs}
}

# Tables of one kind in a limits file, such as [[corner]]
#
# Returns one list for each table in file order, of {number line} with
# comments and blank lines dropped.
proc lasvo::corners::tables {path header} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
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
