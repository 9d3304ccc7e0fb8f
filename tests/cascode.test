# Cascodes of the bias: targets, gate resistors and headroom

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::solve
package require lasvo::corners
source tests/helpers.tcl

set scratch [scratch_folder cascode]
set lasvo::solve::quiet 1

# Swap a proc for a stand-in, and put it back
proc stub {name arguments body} {
    rename $name ${name}_real
    proc $name $arguments $body
}
proc unstub {name} {
    rename $name {}
    rename ${name}_real $name
}

# Targets file with one line of the bias changed
proc targets_with {from to} {
    set channel [open design/targets.tcl]
    set text [read $channel]
    close $channel
    set path [file join $::scratch targets.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}
set line {cascode {n {w 2.0 l 2.0 m1 1 drop 5.5} p {w 2.0 l 20.0 drop 12.5} headroom 0.3}}

# Targets
test cascode-1.1 {the committed targets give both drops and the headroom} -body {
    set targets [lasvo::solve::targets design/targets.tcl]
    list [dict get $targets bias cascode n drop] [dict get $targets bias cascode p drop] \
        [dict get $targets bias cascode headroom]
} -result {5.5 12.5 0.3}
test cascode-1.2 {a missing drop names the file and the key} -body {
    lasvo::solve::targets [targets_with $line [string map {{drop 12.5} {}} $line]]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.cascode.p has no 'drop'}
test cascode-1.3 {a drop of zero is refused} -body {
    lasvo::solve::targets [targets_with $line [string map {{drop 5.5} {drop 0}} $line]]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.cascode.n.drop is '0', not a positive number}
test cascode-1.4 {a garbled headroom is refused} -body {
    lasvo::solve::targets [targets_with $line [string map {{headroom 0.3} {headroom 0.3V}} $line]]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.cascode.headroom is '0.3V', not a positive number}
test cascode-1.5 {a fractional count of M1C fingers is refused} -body {
    lasvo::solve::targets [targets_with $line [string map {{m1 1} {m1 1.5}} $line]]
} -returnCodes error -match glob -result {targets file *targets.tcl: bias.cascode.n.m1 is '1.5', not a whole count of at least 1}

# Gate resistor segments
test cascode-2.1 {a drop of exactly eight segments takes eight} -body {
    lasvo::solve::segments_for 5.6 0.7
} -result 8
test cascode-2.2 {a drop just past eight segments takes nine} -body {
    lasvo::solve::segments_for 5.601 0.7
} -result 9
test cascode-2.3 {a drop under one segment still takes two} -body {
    lasvo::solve::segments_for 0.5 0.7
} -result 2

# Headroom bound, worked by hand
#
# I = 10 nA through 1 MOhm segments drops 10 mV on each: R of 3 segments
# 30 mV, RB of 8 segments 80 mV, RP of 18 segments 180 mV. With V_SG of M3
# 1.2 V, V_GS of M1 0.8 V, 2.0 V and MTK's gate at 0.9 V:
#   M2C     2.0 - 1.2 - 0.18 - 0.03 - 0.08 = 0.51 V
#   M4C     2.0 - 0.18 - 0.8 - 0.08        = 0.94 V
#   output  2.0 - 0.18 - 0.9               = 0.92 V
set bias {k 4 m1 5 segments 3 mirror 4 cascode {n 8 p 18}}
set fits {bias_n {w 2.0 type n} bias_p {w 2.0 type p}}
proc headroom_with {source_gate load} {
    stub ::lasvo::solve::resistance {fits bias celsius} {expr {3e6}}
    stub ::lasvo::fit::vgs {fitted density celsius} {
        expr {[dict get $fitted type] eq "p" ? $::pmos : 0.8}
    }
    try {
        set ::pmos $source_gate
        lassign [lasvo::solve::headroom $::fits $::bias 10e-9 27 2.0 $load] volts device
        return [list [format %.3f $volts] $device]
    } finally {
        unset -nocomplain ::pmos
        unstub ::lasvo::fit::vgs
        unstub ::lasvo::solve::resistance
    }
}
test cascode-3.1 {M2C holds the least, 0.51 V} -body {
    headroom_with 1.2 0.9
} -result {0.510 M2C}
test cascode-3.2 {an output into 1.5 V holds less, 0.32 V} -body {
    headroom_with 1.2 1.5
} -result {0.320 output}
test cascode-3.3 {a V_SG of 1.7 V leaves M2C 0.01 V} -body {
    headroom_with 1.7 1.5
} -result {0.010 M2C}

# Refusal by the solver, on the committed fits
set corners [lasvo::corners::read signoff/sc_vref.limits.toml]
set laws [dict create limit [lasvo::corners::limit signoff/sc_vref.limits.toml tc max] \
    drift {-1.47e-3 2.7e-6}]
set fits {}
foreach corner $corners {
    set name [dict get $corner name]
    dict set fits $name [lasvo::fit::load [file join tests cases solve $name.tcl]]
}
set targets [lasvo::solve::targets design/targets.tcl]
set solved [lasvo::solve::load design/solved.tcl]
set least [tcl::mathfunc::min {*}[concat {*}[lmap {name prediction} [dict get $solved corners] {
    dict values [dict get $prediction headroom]
}]]]
test cascode-4.1 {a headroom target 0.5 mV under the least passes} -body {
    puts "cascode: solving with the headroom target 0.5 mV under the least"
    set loose $targets
    dict set loose bias cascode headroom [expr {$least - 0.0005}]
    dict get [lasvo::solve::solve $loose $fits $corners $laws] beta_bias cascode p segments
} -result 18
test cascode-4.2 {a headroom target 0.5 mV over the least is refused} -body {
    puts "cascode: solving with the headroom target 0.5 mV over the least"
    set tight $targets
    dict set tight bias cascode headroom [expr {$least + 0.0005}]
    lasvo::solve::solve $tight $fits $corners $laws
} -returnCodes error -match glob -result {* has * V at * and 2.0 V, less than the cascodes' headroom of * V}

# Second simulation: the bound at ss_cold and 2.0 V against the bias bench
# on the schematic, which prints the voltage across each cascode
test cascode-5.1 {the solver's headroom at ss_cold lies at most 0.1 V under the simulated least} -body {
    puts "cascode: running the bias bench at ss_cold on the schematic through signoff"
    if {[catch {exec signoff sim signoff/sc_vref.toml bias --corner ss_cold --schematic \
            --out [file join $scratch signoff] 2>@1} output]} {
        error "signoff sim failed: $output"
    }
    set path [file join $scratch signoff spec bias ss_cold post.log]
    if {[catch {open $path} channel]} {
        error "signoff sim left no $path"
    }
    set text [read $channel]
    close $channel
    set simulated {}
    foreach name {m2c m4c kc nc ac} {
        if {![regexp -line "^vds_${name}_v = (\\S+)$" $text -> volts]} {
            error "$path holds no vds_${name}_v"
        }
        lappend simulated $volts
    }
    set simulated [tcl::mathfunc::min {*}$simulated]
    set bound [lasvo::solve::table_at [dict get $solved corners ss_cold headroom] 2.0]
    puts [format "cascode: bound %.3f V, simulated %.3f V" $bound $simulated]
    list [expr {$bound <= $simulated}] [expr {$simulated - $bound <= 0.1}]
} -result {1 1}

file delete -force $scratch
cleanupTests
