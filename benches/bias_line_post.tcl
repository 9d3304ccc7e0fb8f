#!/usr/bin/env tclsh
# Supply dependence of the bias outputs

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::biasline
package require lasvo::ngspice

proc fail {message} {
    puts stderr "bias_line_post: $message"
    exit 1
}

# Read the run's log
if {[catch {lasvo::ngspice::signoff_log} text]} {
    fail $text
}

# Print the figures
if {[catch {lasvo::biasline::figures [lasvo::biasline::currents $text run.log]} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
