# Lasvo test runner

package require Tcl 8.6
package require tcltest 2.5

set testsDirectory [file dirname [file normalize [info script]]]
set rootDirectory [file dirname $testsDirectory]
set patterns {}

proc usage {} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir DIRECTORY? ?PATTERN ...?"
    exit 2
}

# Parse the command line
while {[llength $argv] > 0} {
    set argv [lassign $argv argument]
    switch -glob -- $argument {
        -dir {
            if {[llength $argv] == 0} {
                usage
            }
            set argv [lassign $argv testsDirectory]
            set testsDirectory [file normalize $testsDirectory]
        }
        -* {
            usage
        }
        default {
            lappend patterns $argument
        }
    }
}
if {[llength $patterns] == 0} {
    set patterns {*.test}
}

cd $rootDirectory

# Read the known misses
proc readMisses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name [string trim [string trimleft $reason "#"]]
    }
    return $misses
}

set misses [readMisses [file join $testsDirectory misses]]

# Collect the test files
set testFiles {}
foreach pattern $patterns {
    set found [glob -nocomplain -type f -directory $testsDirectory -- $pattern]
    if {[llength $found] == 0} {
        puts "error: no test file matches $pattern in $testsDirectory"
        puts "0 passed, 1 failed"
        exit 1
    }
    lappend testFiles {*}$found
}
set testFiles [lsort -unique $testFiles]

set passed 0
set failed 0
set seen [dict create]

proc missLine {name} {
    set reason [dict get $::misses $name]
    if {$reason eq ""} {
        return "miss: $name"
    }
    return "miss: $name ($reason)"
}

# Tally one test result from a child interpreter
proc recordResult {fileName name outcome} {
    global passed failed misses seen
    upvar #0 fileCounts counts
    dict set seen $name 1
    set listed [dict exists $misses $name]
    switch -- $outcome {
        pass {
            incr passed
            dict incr counts passed
            if {$listed} {
                puts "passes but is listed in tests/misses: $name"
            }
        }
        fail - skip {
            if {$listed} {
                dict incr counts missed
                puts [missLine $name]
            } else {
                incr failed
                dict incr counts failed
                if {$outcome eq "skip"} {
                    puts "not run, counted as failed: $name"
                }
            }
        }
    }
}

# Keep a test file from ending the whole run
proc refuseExit {args} {
    return -code error "test file called exit $args"
}

# Wrap tcltest's test command to learn each outcome. The wrapper calls the
# original one level up, so that test bodies still run in the caller's frame.
set childSetup {
    package require tcltest 2.5
    # Define the parent hook, which stops cleanupTests printing its own
    # summary for each file.
    namespace eval ::tcltest {
        proc ReportToParent {args} {}
    }
    rename ::tcltest::test ::tcltest::RunnerTest
    proc ::tcltest::test {name args} {
        variable numTests
        lassign [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)] \
            passedBefore failedBefore bypassedBefore
        set code [catch {
            uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]
        } result options]
        if {$numTests(Failed) > $failedBefore} {
            ::recordResult $name fail
        } elseif {$numTests(Skipped) > $bypassedBefore} {
            ::recordResult $name skip
        } elseif {$numTests(Passed) > $passedBefore} {
            ::recordResult $name pass
        } elseif {$code != 0} {
            ::recordResult $name fail
        }
        return -options $options $result
    }
}

# Source each file in its own interpreter
foreach path $testFiles {
    set fileName [file tail $path]
    set fileCounts [dict create passed 0 failed 0 missed 0]
    puts "running $fileName"
    flush stdout

    set child [interp create]
    interp alias $child ::recordResult {} recordResult $fileName
    interp alias $child ::exit {} refuseExit
    set code [catch {
        $child eval $childSetup
        $child eval [list ::tcltest::configure -testdir $testsDirectory \
            -verbose {body error skip}]
        $child eval [list source $path]
    } message options]
    catch {interp delete $child}
    cd $rootDirectory

    if {$code != 0} {
        incr failed
        dict incr fileCounts failed
        puts "error: $fileName did not source: $message"
        puts [dict get $options -errorinfo]
    }
    puts "$fileName: [dict get $fileCounts passed] pass,\
        [dict get $fileCounts failed] fail, [dict get $fileCounts missed] miss"
    flush stdout
}

# Report listed tests that never ran
if {$patterns eq {*.test}} {
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            puts "listed in tests/misses but not found: $name"
        }
    }
}

puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
