# ngspice deck runner
package provide lasvo::ngspice 0.1
package require lasvo::files
package require lasvo::kit

namespace eval lasvo::ngspice {
    # The kit's compatibility mode, read once from its spinit
    variable behaviour ""
}

# A deck names the kit as $PDK_ROOT on its .lib and .include lines, since
# ngspice does not expand it. The runner writes a copy of the deck with that
# name and every relative path resolved, runs ngspice in batch in a run
# folder of the deck's own, and reads the printed values strictly.

# Start-up line of the kit's compatibility mode, `set ngbehavior=...`
#
# signoff runs ngspice in the mode that the kit's spinit sets, which moves
# MTN's V_GS by tens of microvolts at ss, so every run of the tool uses it
# too. It is written into each run folder's .spiceinit.
proc lasvo::ngspice::behaviour {} {
    variable behaviour
    if {$behaviour eq ""} {
        set path [lasvo::kit::file_of "ngspice start-up file" libs.tech ngspice spinit]
        set text [lasvo::files::read_text $path "ngspice start-up file"]
        if {![regexp -line {^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$} $text -> mode]} {
            error "the kit's ngspice start-up file $path sets no ngbehavior"
        }
        set behaviour "set ngbehavior=$mode"
    }
    return $behaviour
}

# Return a deck file's text with the kit and relative paths resolved
proc lasvo::ngspice::localise {deck} {
    set text [lasvo::files::read_text $deck deck]
    return [localise_text $text [file tail $deck] [file dirname [file normalize $deck]]]
}

# Resolve $PDK_ROOT and relative paths on .lib and .include lines
proc lasvo::ngspice::localise_text {text name folder} {
    set kit ""
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^(\s*\.(?:lib|include|inc)\s+)("?)([^\s"]+)("?)(.*)$} \
                $line -> head open path close tail]} {
            set where "$name:$number"
            if {[regexp {^\$\{?PDK_ROOT\}?(/.*)$} $path -> rest]} {
                if {$kit eq ""} {
                    set kit [lasvo::kit::root]
                }
                set path $kit$rest
            } elseif {[string first \$ $path] >= 0} {
                error "$where: $path names a variable other than PDK_ROOT"
            } elseif {[file pathtype $path] eq "absolute"} {
                error "$where: $path is an absolute path; name the kit as \$PDK_ROOT"
            } else {
                set path [file normalize [file join $folder $path]]
            }
            if {![file exists $path]} {
                error "$where: $path is missing"
            }
            set line $head$open$path$close$tail
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Run a deck file in a run folder and return its printed values
#
# The result is a flat list of names and values in the order printed, from
# lines of the form `name = value`, where the name may hold words such as
# `at 27 C`. ngspice's own lines of that form are skipped.
proc lasvo::ngspice::run_deck {deck folder} {
    set text [lasvo::files::read_text $deck deck]
    set job [dict create name [file tail $deck] text $text folder $folder \
        source [file dirname [file normalize $deck]]]
    return [lindex [run_decks [list $job] 1] 0]
}

# Run decks in parallel, each ngspice with one thread in its own folder
#
# Each job is a dict of name, text and folder, and optionally source, the
# folder that relative paths start from (else the run folder). At most limit
# run at once,
# and progress, if given, is called with the job's index, its name, its
# seconds and the count done so far. Returns the values of each job in job
# order. A non-zero exit, an error line, a failed measure or a run with no
# value fails the job. After the running jobs end, the first failure is an
# error that names the deck and its log.
proc lasvo::ngspice::run_decks {jobs limit {progress ""}} {
    variable runs
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "the count of parallel runs must be a whole number of at least 1, not '$limit'"
    }

    # Write each deck with its paths resolved
    set prepared {}
    foreach job $jobs {
        set name [dict get $job name]
        set folder [file normalize [dict get $job folder]]
        set source $folder
        if {[dict exists $job source]} {
            set source [dict get $job source]
        }
        set text [localise_text [dict get $job text] $name $source]
        file mkdir $folder
        lasvo::files::write_text [file join $folder $name] $text\n
        lasvo::files::write_text [file join $folder .spiceinit] \
            "* Written by lasvo: the kit's compatibility mode\n[behaviour]\n"
        lappend prepared [list $name $folder]
    }

    # Start runs as slots free up
    set token [incr runs(count)]
    upvar #0 ::lasvo::ngspice::state$token state
    array set state {running 0 done 0 failures {}}
    set state(results) [lrepeat [llength $jobs] {}]
    set next 0
    while {$state(done) < [llength $jobs]} {
        while {$state(running) < $limit && $next < [llength $jobs] && ![llength $state(failures)]} {
            lassign [lindex $prepared $next] name folder
            set log [file join $folder ngspice.log]
            set channel [open |[list env -C $folder OMP_NUM_THREADS=1 HOME=$folder \
                ngspice -b $name < /dev/null 2>@1] r]
            fconfigure $channel -blocking 0
            set state(output,$next) ""
            fileevent $channel readable [list ::lasvo::ngspice::finished $token $next \
                $channel $name $log [clock milliseconds] $progress]
            incr state(running)
            incr next
        }
        if {[llength $state(failures)] && !$state(running)} break
        vwait ::lasvo::ngspice::state${token}(done)
    }
    set failures $state(failures)
    set results $state(results)
    unset state
    if {[llength $failures]} {
        error [lindex [lsort -index 0 -integer $failures] 0 1]
    }
    return $results
}

# Read one finished run
proc lasvo::ngspice::finished {token index channel name log started progress} {
    upvar #0 ::lasvo::ngspice::state$token state
    append state(output,$index) [::read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output $state(output,$index)
    unset state(output,$index)
    try {
        lasvo::files::write_text $log $output
        if {$status} {
            error "$name: ngspice failed (log $log): [first_problem $output $message]"
        }
        lset state(results) $index [values $output "$name (log $log)"]
    } on error problem {
        lappend state(failures) [list $index $problem]
    }
    incr state(running) -1
    if {$progress ne ""} {
        {*}$progress $index $name [expr {([clock milliseconds] - $started) / 1000.0}] \
            [expr {$state(done) + 1}]
    }
    incr state(done)
}

# Text of the run log that signoff leaves for a post script
proc lasvo::ngspice::signoff_log {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this script through signoff"
    }
    return [lasvo::files::read_text [file join $::env(SIGNOFF_DIR) run.log] "run log"]
}

# Read `name = value` lines, refusing error lines and failed measures
proc lasvo::ngspice::values {output where} {
    set problem [first_problem $output ""]
    if {$problem ne ""} {
        error "$where: $problem"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Doing analysis at TEMP} $line]} continue
        if {[regexp {^\s*([A-Za-z_][^=]*?)\s*=\s*(\S+)} $line -> key value]} {
            if {![finite $value]} {
                error "$where: cannot read the value of '$key' in: [string trim $line]"
            }
            lappend result $key $value
        }
    }
    if {![llength $result]} {
        error "$where: the run printed no value"
    }
    return $result
}

# Whether a printed value is a finite number, since Tcl reads nan and inf
# as doubles
proc lasvo::ngspice::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# First line of an ngspice output that reports an error or a failed measure
proc lasvo::ngspice::first_problem {output fallback} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|\yerror:|\yfailed\y|\yaborted\y} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}
