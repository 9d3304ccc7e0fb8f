#!/usr/bin/env tclsh
# Clock testbench figures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib lasvo]
package require lasvo::clockbench

proc fail {message} {
    puts stderr "clock_post: $message"
    exit 1
}

# Pick the waveform file
if {[llength $argv] > 1} {
    fail "usage: tclsh benches/clock_post.tcl ?WAVEFORM_FILE?"
} elseif {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) clock_wave.txt]
} else {
    fail "SIGNOFF_DIR is not set and no waveform file was given"
}

# Measure and print the figures
if {[catch {lasvo::clockbench::figures $path} figures]} {
    fail $figures
}
puts "clock_post: measured [file tail $path]"
dict for {name value} $figures {
    puts [format "%s = %.9g" $name $value]
}
