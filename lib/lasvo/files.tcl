# Text files: reading, writing in place and Tcl variable files
package provide lasvo::files 0.1

namespace eval lasvo::files {}

# Read a whole text file
#
# kind names the file in the error, such as "netlist" or "limits file".
proc lasvo::files::read_text {path kind} {
    if {![file exists $path]} {
        error "$kind $path is missing"
    }
    if {![file readable $path]} {
        error "$kind $path cannot be read"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write a text file through a temporary name, so that a failure leaves the
# old one in place
proc lasvo::files::write_text {path text} {
    set partial $path.part
    set channel [open $partial w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $partial $path
}

# Read variables of a Tcl file in a safe interpreter
#
# Returns a dict of each name and its value. kind names the file in the
# errors (sizes, settings, targets).
proc lasvo::files::read_vars {path names kind} {
    set text [read_text $path "$kind file"]
    set sandbox [interp create -safe]
    try {
        if {[catch {$sandbox eval $text} message]} {
            error "$kind file $path is garbled: $message"
        }
        set result {}
        foreach name $names {
            if {![$sandbox eval [list info exists $name]]} {
                error "$kind file $path sets no '$name'"
            }
            dict set result $name [$sandbox eval [list set $name]]
        }
    } finally {
        interp delete $sandbox
    }
    return $result
}
