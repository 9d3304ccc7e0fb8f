# Phase logic of the clock preset bench

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::kit

set bench benches/clock_preset.sp
set standin [file normalize tests/cases/clock/preset_standin.spice]

# Run the preset bench after some header lines and return its log
#
# A clock level, when given, replaces the bench's CLK source by a constant.
proc run_preset {header {clock ""}} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        lasvo-preset-[pid]-[clock clicks]]
    file mkdir $scratch
    try {
        set channel [open $::bench]
        set text [read $channel]
        close $channel
        if {$clock ne ""} {
            regsub -line {^VCLK .*$} $text "VCLK clk 0 $clock" text
        }
        set lines [split $text \n]
        set path [file join $scratch preset.sp]
        set channel [open $path w]
        puts $channel [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
        close $channel
        if {[catch {exec ngspice -b $path 2>@1} log]} {
            error "ngspice failed on the preset bench:\n$log"
        }
    } finally {
        file delete -force $scratch
    }
    return $log
}

# Read one printed phase from the bench's log
proc printed_phase {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "the preset bench printed no $name:\n$log"
    }
    return [expr {round($value)}]
}

# Run the bench on the stand-in and return the printed phases
#
# The levels are fractions of VDD for the NMOS and PMOS gate of phase 1 when
# it is on and off. The stand-in mirrors them onto phase 2.
proc preset_phases {p1on p1off p1bon p1boff} {
    set log [run_preset [list \
        ".param vdd=3.3 p1on=$p1on p1off=$p1off p1bon=$p1bon p1boff=$p1boff" \
        ".include $::standin"]]
    set phases [lmap name {phase_high phase_low} {printed_phase $log $name}]
    puts "  preset $p1on $p1off $p1bon $p1boff: $phases"
    return $phases
}

# Phases at full swing
test clockpreset-1.1 {Q high gives phase 1 and Q low phase 2} -body {
    preset_phases 1 0 0 1
} -result {1 2}

# NMOS gate against 90 % and 10 % of VDD
test clockpreset-2.1 {on NMOS gate just under 90 %} -body {
    preset_phases 0.89 0 0 1
} -result {0 0}
test clockpreset-2.2 {on NMOS gate just over 90 %} -body {
    preset_phases 0.91 0 0 1
} -result {1 2}
test clockpreset-2.3 {off NMOS gate just over 10 %} -body {
    preset_phases 1 0.11 0 1
} -result {0 0}
test clockpreset-2.4 {off NMOS gate just under 10 %} -body {
    preset_phases 1 0.09 0 1
} -result {1 2}

# PMOS gate against 10 % and 90 % of VDD
test clockpreset-3.1 {on PMOS gate just over 10 %} -body {
    preset_phases 1 0 0.11 1
} -result {0 0}
test clockpreset-3.2 {on PMOS gate just under 10 %} -body {
    preset_phases 1 0 0.09 1
} -result {1 2}
test clockpreset-3.3 {off PMOS gate just under 90 %} -body {
    preset_phases 1 0 0 0.89
} -result {0 0}
test clockpreset-3.4 {off PMOS gate just over 90 %} -body {
    preset_phases 1 0 0 0.91
} -result {1 2}

# Both phases on
test clockpreset-4.1 {both phases on is neither} -body {
    preset_phases 1 1 0 0
} -result {0 0}

# Real cell at tt: the state that the operating point keeps
#
# Run the schematic with the kit's models and CLK held at one level, and
# return the phase of the copy preset to Q low.
proc schematic_phase_low {clk} {
    set library [lasvo::kit::file_of "combined library" libs.tech combined sky130.lib.spice]
    set log [run_preset [list ".lib $library tt" ".temp 27" ".param vdd=3.3" \
        ".include [file normalize netlist/clock_gen.spice]"] $clk]
    set phase [printed_phase $log phase_low]
    puts "  schematic, CLK at $clk V, Q preset low: phase $phase"
    return $phase
}

test clockpreset-5.1 {Q low gives phase 2 while CLK is low} -body {
    schematic_phase_low 0
} -result 2
test clockpreset-5.2 {with CLK high the master latch keeps phase 1} -body {
    schematic_phase_low 3.3
} -result 1

cleanupTests
