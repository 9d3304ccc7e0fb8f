# Runner self-test

package require tcltest 2.5
namespace import ::tcltest::*

set runner [file join [file dirname [file normalize [info script]]] all.tcl]

# Run the runner on a scratch folder of test files
proc run_scratch {files {miss_list ""}} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        lasvo-runner-[pid]-[clock clicks]]
    file mkdir $scratch
    dict for {name text} $files {
        set channel [open [file join $scratch $name] w]
        puts $channel "package require tcltest 2.5\nnamespace import ::tcltest::*\n$text"
        close $channel
    }
    if {$miss_list ne ""} {
        set channel [open [file join $scratch misses] w]
        puts $channel $miss_list
        close $channel
    }
    set pipe [open |[list [info nameofexecutable] $::runner -dir $scratch 2>@1]]
    set output [read $pipe]
    set failed [catch {close $pipe}]
    file delete -force $scratch
    return [list $failed [lindex [split [string trimright $output \n] \n] end]]
}

test runner-1.1 {arithmetic} -body {
    expr {6 * 7}
} -result 42

test runner-2.1 {a passing file exits 0} -body {
    run_scratch {a.test {test a-1 {} -body {expr 1} -result 1}}
} -result {0 {1 passed, 0 failed}}

test runner-2.2 {an unlisted failure exits 1} -body {
    run_scratch {a.test {test a-1 {} -body {expr 1} -result 2}}
} -result {1 {0 passed, 1 failed}}

test runner-2.3 {a listed failure is a miss} -body {
    run_scratch {a.test {test a-1 {} -body {expr 1} -result 2}} "# header\na-1 not built"
} -result {0 {0 passed, 0 failed}}

test runner-2.4 {a test kept out by a constraint counts as failed} -body {
    run_scratch {a.test {test a-1 {} -constraints absent -body {expr 1} -result 1}}
} -result {1 {0 passed, 1 failed}}

test runner-2.5 {a file that errors counts as failed} -body {
    run_scratch {a.test {test a-1 {} -body {expr 1} -result 1
        error broken}}
} -result {1 {1 passed, 1 failed}}

test runner-2.6 {a test file cannot exit the run} -body {
    run_scratch {a.test {exit 0} b.test {test b-1 {} -body {expr 1} -result 1}}
} -result {1 {1 passed, 1 failed}}

cleanupTests
