# Process kit location, from PDK_ROOT
package provide lasvo::kit 0.1

namespace eval lasvo::kit {
    # The kit's variant below PDK_ROOT
    variable name sky130A
}

# The kit's root folder, from PDK_ROOT
proc lasvo::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: set it to the folder that holds $name"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory [file join $root $name]]} {
        error "PDK_ROOT ($root) holds no $name"
    }
    return $root
}

# Path of a file of the kit, below PDK_ROOT/sky130A, that must be readable
#
# what names the file in the error, such as "Magic start-up file".
proc lasvo::kit::file_of {what args} {
    variable name
    set path [file join [root] $name {*}$args]
    if {![file readable $path]} {
        error "the kit's $what $path is missing"
    }
    return $path
}
