# SPICE netlist reader
package provide lasvo::spice 0.1

namespace eval lasvo::spice {
    # Control lines that a cell netlist may hold and that change nothing here
    variable ignored {.end .option .options .temp}

    # Deepest subcircuit nesting that is followed
    variable depth_limit 32
}

# Read a netlist file into its subcircuits
#
# Returns a dict with the file name, the globals and, under subckts, one entry
# for each subcircuit in lower case: its name as written, its ports and its
# elements. Each element holds its name, nodes, model and parameters and the
# line it starts on.
proc lasvo::spice::read {path} {
    variable ignored
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Join continuation lines, keeping the number of each first line
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright [strip_comment $line]]
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with no line before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number [string trim $line]]
    }

    set netlist [dict create file $path globals {} subckts {}]
    set current ""
    foreach card $cards {
        lassign $card number line
        set where "$path:$number"
        if {[catch {words $line} words]} {
            error "$where: cannot read '$line': $words"
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$where: .subckt inside .subckt [dict get $netlist subckts $current name]"
                }
                set ports [lrange $words 2 end]
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name"
                }
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        error "$where: cannot read '$line': parameters on a .subckt line are not supported"
                    }
                }
                set name [lindex $words 1]
                set current [string tolower $name]
                if {[dict exists $netlist subckts $current]} {
                    error "$where: subcircuit $name is defined twice"
                }
                dict set netlist subckts $current [dict create name $name \
                    ports $ports elements {} line $number]
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends without .subckt"
                }
                set current ""
            }
            .global {
                dict lappend netlist globals {*}[lrange $words 1 end]
            }
            .* {
                if {$first ni $ignored} {
                    error "$where: cannot read '$line': control line $first is not supported"
                }
            }
            default {
                if {$current eq ""} {
                    error "$where: element [lindex $words 0] lies outside any .subckt"
                }
                set elements [dict get $netlist subckts $current elements]
                lappend elements [element $words $where $line]
                dict set netlist subckts $current elements $elements
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit [dict get $netlist subckts $current name] has no .ends"
    }
    return $netlist
}

# Drop an inline comment
proc lasvo::spice::strip_comment {line} {
    foreach mark {" $" " ;"} {
        set at [string first $mark $line]
        if {$at >= 0} {
            set line [string range $line 0 $at-1]
        }
    }
    return $line
}

# Split a card into words, with "name = value" closed up
proc lasvo::spice::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    foreach word $words {
        if {[regexp {[{}"\[\]\\]} $word]} {
            error "unexpected character in '$word'"
        }
    }
    return $words
}

# Read one element card: a subcircuit call or a device
proc lasvo::spice::element {words where line} {
    set name [lindex $words 0]
    set letter [string toupper [string index $name 0]]
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                error "$where: cannot read '$line': bad parameter '$word'"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "$where: cannot read '$line': '$word' follows the parameters"
        } else {
            lappend nodes $word
        }
    }
    switch -- $letter {
        X - M {}
        default {
            error "$where: cannot read '$line': only X and M elements are drawn"
        }
    }
    if {[llength $nodes] < 2} {
        error "$where: cannot read '$line': too few nodes"
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {$letter eq "M" && [llength $nodes] != 4} {
        error "$where: cannot read '$line': a MOSFET has four nodes"
    }
    return [dict create name $name nodes $nodes model $model params $params \
        where $where]
}

# Read a number without unit suffix
proc lasvo::spice::number {value where key} {
    if {![string is double -strict $value]} {
        error "$where: $key=$value is not a plain number"
    }
    return $value
}

# Flatten one subcircuit into its devices
#
# Returns a dict with the ports of the top subcircuit and a list of devices.
# Each device holds its path name (XI1/XP), lower-case model, nets and
# parameters. A net inside a subcircuit call is named by the call's path, so
# net M of XN1 becomes XN1/M, and like-named nets are one net whatever their
# case. Calls with m=N are repeated N times, the copies named with #1, #2.
proc lasvo::spice::flatten {netlist top} {
    set key [string tolower $top]
    if {![dict exists $netlist subckts $key]} {
        error "[dict get $netlist file]: no subcircuit $top"
    }
    set subckt [dict get $netlist subckts $key]
    set ports [dict get $subckt ports]

    # Name nets by their first spelling, whatever the case
    variable spelling [dict create]
    foreach net [concat [dict get $netlist globals] 0] {
        dict set spelling [string tolower $net] $net
    }
    set outer {}
    foreach port $ports {
        set lower [string tolower $port]
        if {[dict exists $outer $lower]} {
            error "[dict get $netlist file]: .subckt $top names port $port twice"
        }
        dict set outer $lower [spell $port]
    }

    variable devices {}
    walk $netlist $subckt "" $outer 0
    set result [dict create name [dict get $subckt name] ports $ports \
        devices $devices]
    unset devices spelling
    return $result
}

proc lasvo::spice::spell {net} {
    variable spelling
    set lower [string tolower $net]
    if {![dict exists $spelling $lower]} {
        dict set spelling $lower $net
    }
    return [dict get $spelling $lower]
}

proc lasvo::spice::walk {netlist subckt prefix outer depth} {
    variable devices
    variable depth_limit
    if {$depth > $depth_limit} {
        error "[dict get $netlist file]: subcircuit calls nest deeper than $depth_limit (a loop?)"
    }
    set globals [lmap net [dict get $netlist globals] {string tolower $net}]
    foreach element [dict get $subckt elements] {
        set where [dict get $element where]
        set name $prefix[dict get $element name]
        set nets {}
        foreach node [dict get $element nodes] {
            set lower [string tolower $node]
            if {[dict exists $outer $lower]} {
                lappend nets [dict get $outer $lower]
            } elseif {$lower in $globals || $lower eq "0"} {
                lappend nets [spell $node]
            } else {
                lappend nets [spell $prefix$node]
            }
        }
        set model [dict get $element model]
        set params [dict get $element params]
        set called [string tolower $model]
        if {[dict exists $netlist subckts $called]} {
            set child [dict get $netlist subckts $called]
            set child_ports [dict get $child ports]
            if {[llength $child_ports] != [llength $nets]} {
                error "$where: $name has [llength $nets] nodes, and\
                    [dict get $child name] has [llength $child_ports] ports"
            }
            set copies 1
            dict for {key value} $params {
                if {$key ne "m"} {
                    error "$where: $name sets $key, and only m is read on a subcircuit call"
                }
                set copies [number $value $where m]
                if {$copies != round($copies) || $copies < 1} {
                    error "$where: $name has m=$value, which is not a whole count"
                }
            }
            set inner {}
            foreach port $child_ports net $nets {
                dict set inner [string tolower $port] $net
            }
            for {set copy 0} {$copy < round($copies)} {incr copy} {
                set suffix [expr {$copy ? "#$copy" : ""}]
                walk $netlist $child $name$suffix/ $inner [expr {$depth + 1}]
            }
            continue
        }
        if {[string toupper [string index [dict get $element name] 0]] eq "X" \
                && ![string match sky130_* $called]} {
            error "$where: $name calls $model, which is neither a subcircuit of\
                [file tail [dict get $netlist file]] nor a kit device"
        }
        set values [dict create]
        dict for {key value} $params {
            dict set values $key [number $value $where $key]
        }
        lappend devices [dict create name $name model $called nets $nets \
            params $values where $where]
    }
}

# Deck runner
#
# A deck names the kit as $PDK_ROOT on its .lib and .include lines, since
# ngspice does not expand it. The runner writes a copy of the deck with that
# name and every relative path resolved, runs ngspice in batch in a run
# folder of the deck's own, and reads the printed values strictly.

# The kit's root folder, from PDK_ROOT
proc lasvo::spice::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: set it to the folder that holds sky130A"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory [file join $root sky130A]]} {
        error "PDK_ROOT ($root) holds no sky130A"
    }
    return $root
}

# Return a deck file's text with the kit and relative paths resolved
proc lasvo::spice::localise {deck} {
    if {![file exists $deck]} {
        error "deck $deck is missing"
    }
    set channel [open $deck r]
    set text [::read $channel]
    close $channel
    return [localise_text $text [file tail $deck] [file dirname [file normalize $deck]]]
}

# Resolve $PDK_ROOT and relative paths on .lib and .include lines
proc lasvo::spice::localise_text {text name folder} {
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
                    set kit [kit_root]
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
proc lasvo::spice::run_deck {deck folder} {
    if {![file exists $deck]} {
        error "deck $deck is missing"
    }
    set channel [open $deck r]
    set text [::read $channel]
    close $channel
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
proc lasvo::spice::run_decks {jobs limit {progress ""}} {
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
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
        lappend prepared [list $name $folder]
    }

    # Start runs as slots free up
    set token [incr runs(count)]
    upvar #0 ::lasvo::spice::state$token state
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
            fileevent $channel readable [list ::lasvo::spice::finished $token $next \
                $channel $name $log [clock milliseconds] $progress]
            incr state(running)
            incr next
        }
        if {[llength $state(failures)] && !$state(running)} break
        vwait ::lasvo::spice::state${token}(done)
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
proc lasvo::spice::finished {token index channel name log started progress} {
    upvar #0 ::lasvo::spice::state$token state
    append state(output,$index) [::read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output $state(output,$index)
    unset state(output,$index)
    try {
        set file [open $log w]
        puts -nonewline $file $output
        close $file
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
proc lasvo::spice::signoff_log {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this script through signoff"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        error "$log is missing"
    }
    set channel [open $log r]
    set text [::read $channel]
    close $channel
    return $text
}

# Read `name = value` lines, refusing error lines and failed measures
proc lasvo::spice::values {output where} {
    set problem [first_problem $output ""]
    if {$problem ne ""} {
        error "$where: $problem"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Doing analysis at TEMP} $line]} continue
        if {[regexp {^\s*([A-Za-z_][^=]*?)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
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

# First line of an ngspice output that reports an error or a failed measure
proc lasvo::spice::first_problem {output fallback} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|\yerror:|\yfailed\y|\yaborted\y} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# Model lines of a corner
#
# The lines are the process section of the kit's combined library, with the
# resistor and capacitor parameters and cells of the corner's res and cap
# swapped in, as signoff loads them. Paths start with $PDK_ROOT, which the
# deck runner resolves.
proc lasvo::spice::models {corner} {
    set folder [file join [kit_root] sky130A libs.tech combined]
    set library [file join $folder sky130.lib.spice]
    if {![file readable $library]} {
        error "the kit's combined library $library is missing"
    }
    set process [dict get $corner process]
    set passive {}
    foreach kind {res cap} {
        set level nom
        if {[dict exists $corner $kind]} {
            set level [dict get $corner $kind]
        }
        if {$level ni {nom high low}} {
            error "corner [dict get $corner name]: $kind is '$level' (expected high, low or nom)"
        }
        dict set passive $kind $level
    }
    set rescap [format "res_%s__cap_%s" \
        [string map {nom typical} [dict get $passive res]] \
        [string map {nom typical} [dict get $passive cap]]]

    # Read the process section
    set channel [open $library r]
    set text [::read $channel]
    close $channel
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        if {[string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $process} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $words 0]] eq ".endl"} break
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set path [string trim [lindex $words 1] \"]
            regsub {parameters_res_nom} $path "parameters_res_[dict get $passive res]" path
            regsub {parameters_cap_nom} $path "parameters_cap_[dict get $passive cap]" path
            regsub {res_typical__cap_typical} $path $rescap path
            if {![file exists [file join $folder $path]]} {
                error "corner [dict get $corner name]: the kit has no [file join $folder $path]"
            }
            lappend lines ".include \$PDK_ROOT/sky130A/libs.tech/combined/$path"
        } elseif {[string tolower [lindex $words 0]] eq ".param"} {
            lappend lines [string trim $line]
        }
    }
    if {!$found} {
        error "the kit's combined library has no section '$process'"
    }
    return $lines
}
