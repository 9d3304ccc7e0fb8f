# Bad input to the command line

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
source tests/helpers.tcl

set scratch [scratch_folder input]
set copy [file join $scratch repository]

# Copy the repository, sweep tt and put the committed fits in build/fit
puts "input: copying the repository to $copy and characterising tt there"
copy_repository $copy
lassign [lasvo_in $copy characterise --corners tt --jobs 1] status output
if {$status} {
    error "characterise failed in the copy: $output"
}
file mkdir [file join $copy build fit]
foreach path [glob [file join $root tests cases solve *.tcl]] {
    file copy $path [file join $copy build fit]
}

# Checksums of the solved sizing and of every file under build/char and build/fit
proc snapshot {} {
    set paths [list [file join $::copy design solved.tcl]]
    foreach pattern {build/char/*/* build/fit/*} {
        lappend paths {*}[glob -nocomplain -type f -directory $::copy {*}[split $pattern /]]
    }
    return [exec md5sum {*}[lsort $paths]]
}

# Run the command line in the copy with one file changed, and put it back
#
# Returns the exit status, the output and whether the snapshot stayed as it
# was.
proc run_with {file from to args} {
    set path [file join $::copy $file]
    set channel [open $path r]
    set original [read $channel]
    close $channel
    if {[string first $from $original] < 0} {
        error "$file holds no '$from'"
    }
    set before [snapshot]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $original]
    close $channel
    try {
        lassign [lasvo_in $::copy {*}$args] status output
    } finally {
        set channel [open $path w]
        puts -nonewline $channel $original
        close $channel
    }
    return [list $status $output [expr {[snapshot] eq $before}]]
}

# Targets file with one entry changed, in the scratch folder
proc targets_with {from to} {
    set channel [open design/targets.tcl r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "design/targets.tcl holds no '$from'"
    }
    set path [file join $::scratch targets.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Cut or lengthened sweeps
set sweep build/char/tt/mtk.csv
set channel [open [file join $copy $sweep] r]
set lines [split [string trim [read $channel]] \n]
close $channel
set cut [join [lrange $lines 0 2999] \n]\n
set longer [join [linsert $lines 2405 [lindex $lines 2405]] \n]\n
set whole [join $lines \n]\n
test input-1.1 {a sweep cut to 3000 lines is refused before the fit, naming the file and the count} -body {
    puts "input: fitting tt with mtk.csv cut to 3000 lines"
    run_with $sweep $whole $cut fit --corners tt
} -match glob -result {1 {lasvo: fit tt mtk: */build/char/tt/mtk.csv holds 595 points at 20 C, where */design/char.tcl asks for 601 (0 to 3.0 V in steps of 0.005 V); run lasvo characterise again} 1}
test input-1.2 {a sweep with one point too many at a temperature is refused} -body {
    run_with $sweep $whole $longer fit --corners tt
} -match glob -result {1 {lasvo: fit tt mtk: */mtk.csv holds 602 points at 20 C, where */design/char.tcl asks for 601 *} 1}
test input-1.3 {a resistor sweep without its last temperature is refused} -body {
    set path [file join $copy build char tt resistor.csv]
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    run_with build/char/tt/resistor.csv $text [join [lrange [split $text \n] 0 end-1] \n] \
        fit --corners tt
} -match glob -result {1 {lasvo: fit tt resistor: */resistor.csv holds the temperatures -40, -25, *, 110 C, where */design/char.tcl asks for -40, *, 125 C; run lasvo characterise again} 1}
test input-1.3.1 {a leakage sweep without its last temperature is refused before the fit} -body {
    set path [file join $copy build char tt leak_mtn.csv]
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set kept [lsearch -all -inline -not -glob [split $text \n] 125,*]
    run_with build/char/tt/leak_mtn.csv $text [join $kept \n] fit --corners tt
} -match glob -result {1 {lasvo: fit tt leakage of mtn: */leak_mtn.csv holds 0 points at 125 C, where */design/char.tcl asks for 31 (0 to 1.5 V in steps of 0.05 V); run lasvo characterise again} 1}
test input-1.4 {the whole sweeps of the copy pass} -body {
    lasvo::fit::complete [file join $copy build char tt] \
        [lasvo::characterise::settings [file join $copy design char.tcl]]
} -result {}

# Bad targets and settings given to lasvo solve
test input-2.1 {a negative pair current is refused before anything is written} -body {
    puts "input: solving with bad targets in the copy"
    run_with design/targets.tcl {current 100e-9} {current -100e-9} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: pair.current is '-100e-9', not a positive number} 1}
test input-2.2 {an output of 0 V is refused} -body {
    run_with design/targets.tcl {set output 1.0} {set output 0} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: output is '0', not a positive number} 1}
test input-2.3 {a zero-TC temperature of 500 C is refused} -body {
    run_with design/targets.tcl {set zero_tc 42.5} {set zero_tc 500} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: zero_tc is 500 C, outside the specification's -40 to 125 C} 1}
test input-2.4 {a misspelt key of the targets is named with its file} -body {
    run_with design/targets.tcl {nf 4 inversion 0.3} {nf 4 inversoin 0.3} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: pair.mtk has an unknown key 'inversoin' (expected l, nf, inversion)} 1}
test input-2.5 {a misspelt key of the settings is named with its file} -body {
    run_with design/char.tcl {stop 1.8
            window} {stop 1.8
            windw} solve
} -match glob -result {1 {lasvo: settings file */design/char.tcl: device mtn has an unknown key 'windw' (expected *)} 1}
test input-2.6 {a misspelt name of a targets variable is named with its file} -body {
    run_with design/targets.tcl {set zero_tc 42.5} {set zero_tcc 42.5} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl sets no 'zero_tc'} 1}
test input-2.7 {a pair length other than the characterised one is refused before anything is written} -body {
    run_with design/targets.tcl {mtn {l 1.0 nf 48}} {mtn {l 1.5 nf 48}} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: pair.mtn.l is 1.5 um, but */design/char.tcl characterises mtn at 1.0 um} 1}
test input-2.8 {a capacitor that is not characterised is refused} -body {
    run_with design/targets.tcl {trim trim} {trim trimm} solve
} -match glob -result {1 {lasvo: targets file */design/targets.tcl: capacitors.trim is 'trimm', which */design/char.tcl does not characterise (it has unit, trim)} 1}

# Limits of the targets, just inside and just past
test input-3.1 {a zero-TC temperature at the top of the range passes} -body {
    dict get [lasvo::solve::targets [targets_with {set zero_tc 42.5} {set zero_tc 125}]] zero_tc
} -result 125
test input-3.2 {a zero-TC temperature 0.1 C past the top is refused} -body {
    lasvo::solve::targets [targets_with {set zero_tc 42.5} {set zero_tc 125.1}]
} -returnCodes error -match glob -result {targets file *targets.tcl: zero_tc is 125.1 C, outside the specification's -40 to 125 C}
test input-3.3 {a zero-TC temperature at the bottom of the range passes} -body {
    dict get [lasvo::solve::targets [targets_with {set zero_tc 42.5} {set zero_tc -40}]] zero_tc
} -result -40
test input-3.4 {a zero-TC temperature 0.1 C past the bottom is refused} -body {
    lasvo::solve::targets [targets_with {set zero_tc 42.5} {set zero_tc -40.1}]
} -returnCodes error -match glob -result {targets file *targets.tcl: zero_tc is -40.1 C, outside *}
test input-3.5 {an output just below the least supply passes} -body {
    dict get [lasvo::solve::targets [targets_with {set output 1.0} {set output 1.999}]] output
} -result 1.999
test input-3.6 {an output at the least supply is refused} -body {
    lasvo::solve::targets [targets_with {set output 1.0} {set output 2.0}]
} -returnCodes error -match glob -result {targets file *targets.tcl: output is 2.0 V, not below the least supply of 2.0 V}
test input-3.7 {code 15 of four trim bits passes} -body {
    dict get [lasvo::solve::targets [targets_with {code 8} {code 15}]] capacitors code
} -result 15
test input-3.8 {code 16 of four trim bits is refused} -body {
    lasvo::solve::targets [targets_with {code 8} {code 16}]
} -returnCodes error -match glob -result {targets file *targets.tcl: capacitors.code is 16, beyond the 15 of 4 trim bits}
test input-3.9 {a falling trim step range is refused} -body {
    lasvo::solve::targets [targets_with {step {0.85 1.05}} {step {1.05 0.85}}]
} -returnCodes error -match glob -result {targets file *targets.tcl: capacitors.step is '1.05 0.85', which does not rise}
test input-3.10 {a K of 1 is refused} -body {
    lasvo::solve::targets [targets_with {k {4 8}} {k {1 8}}]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.k holds 1, and the beta multiplier needs a K of at least 2}
test input-3.11 {a pair entry that is not a dict is refused} -body {
    lasvo::solve::targets [targets_with {mtn {l 1.0 nf 48}} {mtn {l 1.0 nf}}]
} -returnCodes error -match glob -result {targets file *targets.tcl: pair.mtn is 'l 1.0 nf', not a dict of l, nf}
test input-3.12 {MTN with one finger more than the generator draws is refused with the file} -body {
    lasvo::solve::targets [targets_with {mtn {l 1.0 nf 48}} {mtn {l 1.0 nf 65}}]
} -returnCodes error -match glob -result {targets file *targets.tcl: MTN has 65 fingers, outside the drawn range of 2 to 64}
test input-3.13 {an inversion coefficient above 1 is refused} -body {
    lasvo::solve::targets [targets_with {inversion 0.3} {inversion 1.01}]
} -returnCodes error -match glob -result {targets file *targets.tcl: pair.mtk.inversion is '1.01', not a number above 0 and at most 1}
test input-3.14 {a missing entry is named} -body {
    lasvo::solve::targets [targets_with {    c2_trim 3} {}]
} -returnCodes error -match glob -result {targets file *targets.tcl: capacitors has no 'c2_trim'}
test input-3.15 {an empty list of K is refused} -body {
    lasvo::solve::targets [targets_with {k {4 8}} {k {}}]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.k is '', not a list of whole counts of at least 1}

# Unknown cells, named alike by netlist and layout
test input-4.1 {lasvo netlist with an unknown cell names the known ones} -body {
    lasvo_in $copy netlist nocell
} -result {1 {lasvo: no netlist generator for cell 'nocell' (known: vgs_pair, beta_bias)}}
test input-4.2 {lasvo layout with an unknown cell names the known ones} -body {
    lasvo_in $copy layout nocell
} -result {1 {lasvo: no layout generator for cell 'nocell' (known: vgs_pair, clock_gen, beta_bias)}}
test input-4.3 {lasvo netlist of the hand-written clock_gen says so} -body {
    lasvo_in $copy netlist clock_gen
} -result {1 {lasvo: clock_gen has no netlist generator: netlist/clock_gen.spice is written by hand}}

cleanupTests
