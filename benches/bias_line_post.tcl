#!/usr/bin/env tclsh
# Supply dependence of the bias outputs

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::biasline

proc fail {message} {
    puts stderr "bias_line_post: $message"
    exit 1
}

# Read the run's log
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this script through signoff"
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    fail "$log is missing"
}
set channel [open $log r]
set text [read $channel]
close $channel

# Print the figures
if {[catch {lasvo::biasline::figures [lasvo::biasline::currents $text run.log]} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
