# Lasvo test runner

package require Tcl 8.6
package require tcltest 2.5

set tests_directory [file dirname [file normalize [info script]]]
set root_directory [file dirname $tests_directory]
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
            set argv [lassign $argv tests_directory]
            set tests_directory [file normalize $tests_directory]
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

cd $root_directory

# Print the progress of the tests as it comes, also into a pipe
fconfigure stdout -buffering line

# Read the known misses
proc read_misses {path} {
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

set misses [read_misses [file join $tests_directory misses]]

# Collect the test files
set test_files {}
foreach pattern $patterns {
    set found [glob -nocomplain -type f -directory $tests_directory -- $pattern]
    if {[llength $found] == 0} {
        puts "error: no test file matches $pattern in $tests_directory"
        puts "0 passed, 1 failed"
        exit 1
    }
    lappend test_files {*}$found
}
set test_files [lsort -unique $test_files]

set passed 0
set failed 0
set seen [dict create]

proc miss_line {name} {
    set reason [dict get $::misses $name]
    if {$reason eq ""} {
        return "miss: $name"
    }
    return "miss: $name ($reason)"
}

# Tally one test result from a child interpreter
proc record_result {file_name name outcome} {
    global passed failed misses seen
    upvar #0 file_counts counts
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
                puts [miss_line $name]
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
proc refuse_exit {args} {
    return -code error "test file called exit $args"
}

# Wrap tcltest's test command to learn each outcome. The wrapper calls the
# original one level up, so that test bodies still run in the caller's frame.
set child_setup {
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
            passed_before failed_before bypassed_before
        set code [catch {
            uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]
        } result options]
        if {$numTests(Failed) > $failed_before} {
            ::record_result $name fail
        } elseif {$numTests(Skipped) > $bypassed_before} {
            ::record_result $name skip
        } elseif {$numTests(Passed) > $passed_before} {
            ::record_result $name pass
        } elseif {$code != 0} {
            ::record_result $name fail
        }
        return -options $options $result
    }
}

# Source each file in its own interpreter
foreach path $test_files {
    set file_name [file tail $path]
    set file_counts [dict create passed 0 failed 0 missed 0]
    puts "running $file_name"
    flush stdout

    set child [interp create]
    interp alias $child ::record_result {} record_result $file_name
    interp alias $child ::exit {} refuse_exit
    set code [catch {
        $child eval $child_setup
        $child eval [list ::tcltest::configure -testdir $tests_directory \
            -verbose {body error skip}]
        $child eval [list source $path]
    } message options]
    catch {interp delete $child}
    cd $root_directory

    if {$code != 0} {
        incr failed
        dict incr file_counts failed
        puts "error: $file_name did not source: $message"
        puts [dict get $options -errorinfo]
    }
    puts "$file_name: [dict get $file_counts passed] pass,\
        [dict get $file_counts failed] fail, [dict get $file_counts missed] miss"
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
