# Shared helpers of the tests
#
# Sourced by a .test file from the repository's root.

set root [pwd]

# Make an empty scratch folder of this test process
proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base lasvo-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Print a progress line at once, so that it shows while the step runs
proc progress {text} {
    puts $text
    flush stdout
}

# Run the command line in a repository and return its exit status and output
proc lasvo_in {where args} {
    set here [pwd]
    cd $where
    try {
        set status [catch {exec [info nameofexecutable] bin/lasvo {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Run the command line in a repository like lasvo_in, and show each line
# of its output as it comes
proc lasvo_shown {where args} {
    set here [pwd]
    cd $where
    try {
        set output [open |[list [info nameofexecutable] bin/lasvo {*}$args 2>@1] r]
    } finally {
        cd $here
    }
    set lines {}
    while {[gets $output line] >= 0} {
        lappend lines $line
        progress "  $line"
    }
    set status [catch {close $output}]
    return [list $status [join $lines \n]]
}

# Copy the repository without its build output
proc copy_repository {target} {
    file delete -force $target
    file mkdir $target
    foreach entry [glob -nocomplain -tails -directory $::root *] {
        if {$entry ne "build"} {
            file copy [file join $::root $entry] [file join $target $entry]
        }
    }
}

# Apply a planted fault from tests/faults to a copy of the repository
proc plant {copy patch} {
    exec git -C $copy apply [file join $::root tests faults $patch] 2>@1
}
