# Clock testbench measurement

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::wave
package require lasvo::clockbench

set cases [file join [pwd] tests cases clock]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    lasvo-clock-[pid]]
file mkdir $scratch

# Compare numbers to a millionth of their size, words exactly, and lists
# element by element
proc approx_match {expected actual} {
    if {[string is double -strict $expected]} {
        return [expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 1e-6 * abs($expected) + 1e-12}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] <= 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach want $expected got $actual {
        if {![approx_match $want $got]} {
            return 0
        }
    }
    return 1
}
customMatch approx approx_match

# Synthetic clock
#
# Times are in ns. Each pulse is {rise fall}, the start of its rising and of
# its falling ramp, and every ramp takes 10 ns. A PMOS gate (a name ending in
# b) is the inverse of its pulses. With 10 ns ramps a gate is loosely ON from
# 1 ns after its ramp starts until 9 ns after the return ramp starts, and at
# its on level from 9 ns after the ramp starts until 1 ns after the return.
#
# The nominal cycle k starts at 200000 k. Phase 1 is ON from 0.001 to 99.909
# us, S5 from 100.001 to 199.909 us and S6 from 150.001 to 199.809 us, which
# gives a gap of 92 ns, phases of 99.908 us, a sampling offset of 50 us, a
# sampling phase of 49.808 us and an S6 margin of 92 ns.
set ramp 10
set gates {p1 {v(p1) v(p1b)} s5 {v(p2) v(p2b)} s6 {v(ps) v(psb)}}

proc nominal {} {
    set clock [dict create vdd 3.3 end 860000 current {{0 100}} \
        header {v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb) i(vdd)}]
    foreach cycle {0 1 2 3 4} {
        set base [expr {200000 * $cycle}]
        dict lappend clock v(clk) [list $base [expr {$base + 50000}]] \
            [list [expr {$base + 100000}] [expr {$base + 150000}]]
        dict lappend clock v(p1) [list $base [expr {$base + 99900}]]
        dict lappend clock v(p2) [list [expr {$base + 100000}] [expr {$base + 199900}]]
        dict lappend clock v(ps) [list [expr {$base + 150000}] [expr {$base + 199800}]]
    }
    foreach {nmos pmos} {v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb)} {
        dict set clock $pmos [dict get $clock $nmos]
    }
    return $clock
}

# Replace the pulse of one cycle on a gate or on single signals
proc pulse {clock signals cycle args} {
    if {[dict exists $::gates $signals]} {
        set signals [dict get $::gates $signals]
    }
    foreach signal $signals {
        dict set clock $signal \
            [lreplace [dict get $clock $signal] $cycle $cycle {*}$args]
    }
    return $clock
}

# Voltage of a pulse train at one time
proc level {pulses time vdd} {
    foreach pair $pulses {
        lassign $pair rise fall
        if {$time >= $rise && $time <= $fall + $::ramp} {
            if {$time < $rise + $::ramp} {
                return [expr {$vdd * double($time - $rise) / $::ramp}]
            }
            if {$time > $fall} {
                return [expr {$vdd * (1.0 - double($time - $fall) / $::ramp)}]
            }
            return $vdd
        }
    }
    return 0.0
}

# Supply current in nA, linear between breakpoints
proc current {points time} {
    lassign [lindex $points 0] previous_time previous_current
    if {$time <= $previous_time} {
        return $previous_current
    }
    foreach point [lrange $points 1 end] {
        lassign $point point_time point_current
        if {$time <= $point_time} {
            return [expr {$previous_current + double($point_current - $previous_current)
                * ($time - $previous_time) / ($point_time - $previous_time)}]
        }
        lassign $point previous_time previous_current
    }
    return $previous_current
}

# Write a synthetic clock in the format of wrdata
#
# The samples fall on every corner of every signal, so that linear
# interpolation between them is exact.
proc write_clock {clock {name clock_wave.txt}} {
    set end [dict get $clock end]
    set vdd [dict get $clock vdd]
    set times [list 0 $end]
    dict for {key value} $clock {
        if {[string match v(*) $key]} {
            foreach pair $value {
                lassign $pair rise fall
                lappend times $rise [expr {$rise + $::ramp}] \
                    $fall [expr {$fall + $::ramp}]
            }
        }
    }
    foreach point [dict get $clock current] {
        lappend times [lindex $point 0]
    }
    set times [lsort -real -unique [lmap time $times {
        if {$time < 0 || $time > $end} continue
        set time
    }]]

    set path [file join $::scratch $name]
    set channel [open $path w]
    set header [list time {*}[dict get $clock header]]
    puts $channel [join [lmap column $header {format " %-19s" $column}] ""]
    foreach time $times {
        set row {}
        foreach column [string tolower $header] {
            switch -glob -- $column {
                time {set value [expr {$time * 1e-9}]}
                v(vdd) {set value $vdd}
                i(vdd) - vdd#branch {
                    set value [expr {-1e-9 * [current [dict get $clock current] $time]}]
                }
                v(*b) {
                    set value [expr {$vdd - [level [dict get $clock $column] $time $vdd]}]
                }
                default {set value [level [dict get $clock $column] $time $vdd]}
            }
            append row [format " %.12e " $value]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

# Write a clock and return the named figures with their names
proc measure {clock names} {
    set figures [lasvo::clockbench::figures [write_clock $clock]]
    return [concat {*}[lmap name $names {list $name [dict get $figures $name]}]]
}

# Run the post script and return its status, stdout and stderr
proc post {args} {
    set errors [file join $::scratch post.err]
    set status [catch {
        exec [info nameofexecutable] benches/clock_post.tcl {*}$args 2> $errors
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status $output $message]
}

proc figure_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {=}]
}

# Crossings and intervals
test wave-1.1 {crossings interpolate between unequal steps} -body {
    lasvo::wave::intervals {0 1e-6 3e-6 4e-6} {0 0 3 0} 1.5 above
} -match approx -result {{2e-6 3.5e-6}}
test wave-1.2 {intervals open at either end are marked} -body {
    lasvo::wave::intervals {0 1 2} {2 0 2} 1 above
} -result {{-Inf 0.5} {1.5 Inf}}
test wave-1.3 {below a level} -body {
    lasvo::wave::intervals {0 1 2 3} {2 0 0 2} 1 below
} -result {{0.5 2.5}}
test wave-1.4 {complete drops the marked intervals} -body {
    lasvo::wave::complete {{-Inf 0.5} {1 2} {1.5 Inf}}
} -result {{1 2}}
test wave-1.5 {union merges overlaps and keeps marks} -body {
    lasvo::wave::union {{-Inf 1} {5 6}} {{0.5 2} {7 Inf}}
} -result {{-Inf 2} {5 6} {7 Inf}}
test wave-1.6 {intersection keeps shared time} -body {
    lasvo::wave::intersect {{-Inf 2} {5 8}} {{1 3} {6 Inf}}
} -result {{1 2} {6 8}}
test wave-1.7 {window starts at the first sample at or after its time} -body {
    set wave [dict create path test time {0 1 2 3} columns {v(a) {5 6 7 8}}]
    set window [lasvo::wave::window $wave 1.5]
    list [dict get $window time] [lasvo::wave::column $window V(A)]
} -result {{2 3} {7 8}}
test wave-1.8 {average interpolates at both ends} -body {
    # a ramp from 0 to 10 over 10 s, averaged from 2.5 to 5 s, is 3.75
    lasvo::wave::average {0 10} {0 10} 2.5 5
} -match approx -result 3.75

# Nominal clock
test clockbench-1.1 {figures of the nominal clock} -body {
    measure [nominal] {gap_ns phase_min_us phase_max_us sample_start_us sample_us
        s6_margin_ns idd_na}
} -match approx -result {gap_ns 92 phase_min_us 99.908 phase_max_us 99.908
    sample_start_us 50 sample_us 49.808 s6_margin_ns 92 idd_na 100}
test clockbench-1.2 {figures come in print order} -body {
    dict keys [lasvo::clockbench::figures [write_clock [nominal]]]
} -result {gap_ns phase_min_us phase_max_us sample_start_us sample_us s6_margin_ns idd_na}
test clockbench-1.3 {columns found by name in any case and order} -body {
    set clock [nominal]
    dict set clock header {I(VDD) V(PSB) V(PS) V(P2B) V(P2) V(P1B) V(P1) V(CLK) V(VDD)}
    measure $clock {gap_ns sample_us idd_na}
} -match approx -result {gap_ns 92 sample_us 49.808 idd_na 100}
test clockbench-1.4 {supply current named as a branch} -body {
    set clock [nominal]
    dict set clock header {v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb) vdd#branch}
    measure $clock idd_na
} -match approx -result {idd_na 100}

# Gap between the phases, limit 50 ns
test clockbench-2.1 {gap of 49 ns} -body {
    measure [pulse [nominal] s5 2 {499957 599900}] gap_ns
} -match approx -result {gap_ns 49}
test clockbench-2.2 {gap of 51 ns} -body {
    measure [pulse [nominal] s5 2 {499959 599900}] gap_ns
} -match approx -result {gap_ns 51}
test clockbench-2.3 {short gap back to phase 1 first, long one later} -body {
    # S5 ends 45 ns before phase 1 starts at 400.001 us, then 60 ns before 600.001 us
    set clock [pulse [nominal] s5 1 {300000 399947}]
    measure [pulse $clock s5 2 {500000 599932}] gap_ns
} -match approx -result {gap_ns 45}
test clockbench-2.4 {long gap back to phase 1 first, short one later} -body {
    set clock [pulse [nominal] s5 1 {300000 399932}]
    measure [pulse $clock s5 2 {500000 599947}] gap_ns
} -match approx -result {gap_ns 45}
test clockbench-2.5 {overlapping phases give a negative gap} -body {
    # S5 starts at 499.801 us, 108 ns before phase 1 ends
    measure [pulse [nominal] s5 2 {499800 599900}] gap_ns
} -match approx -result {gap_ns -108}
test clockbench-2.6 {PMOS gate that switches first starts the ON interval} -body {
    measure [pulse [nominal] v(p1b) 3 {599960 699900}] gap_ns
} -match approx -result {gap_ns 52}
test clockbench-2.7 {PMOS gate that switches last ends the ON interval} -body {
    measure [pulse [nominal] v(p1b) 2 {400000 499930}] gap_ns
} -match approx -result {gap_ns 62}
test clockbench-2.8 {S6 counts as phase 2 on both edges} -body {
    # S6 starts 8 ns before phase 1 ends in one cycle, and ends 30 ns before
    # phase 1 starts in the next
    set early [pulse [nominal] s6 2 {499900 599800}]
    set late [pulse [nominal] s6 2 {550000 599962}]
    list [measure $early gap_ns] [measure $late gap_ns]
} -match approx -result {{gap_ns -8} {gap_ns 30}}
test clockbench-2.9 {overlap before the window is ignored} -body {
    measure [pulse [nominal] s5 0 {99000 199900}] gap_ns
} -match approx -result {gap_ns 92}
test clockbench-2.10 {no transition from phase 2 to phase 1} -body {
    set clock [nominal]
    dict set clock end 760000
    foreach signal {v(p2) v(p2b)} {
        dict set clock $signal {{100000 199900} {700000 799900}}
    }
    foreach signal {v(ps) v(psb)} {
        dict set clock $signal {{150000 199800} {750000 799800}}
    }
    measure $clock gap_ns
} -returnCodes error -match glob -result {*clock_wave.txt: no transition from phase 2 to phase 1 in the window}
test clockbench-2.11 {gates already ON together at the window start} -body {
    # the overlap of phase 1 and S5 starts at 240 us, before the window
    measure [pulse [nominal] s5 1 {240000 399900}] gap_ns
} -match approx -result {gap_ns 92}
test clockbench-2.12 {overlap that lasts to the record end} -body {
    # phase 1 stays ON from 600.001 us to the end at 860 us, and S5 starts
    # at 700.001 us
    measure [pulse [nominal] p1 3 {600000 2000000}] gap_ns
} -match approx -result {gap_ns -159999}

# Phase lengths, limits 99 and 101 us
test clockbench-3.1 {phase 1 of 98.999 us} -body {
    measure [pulse [nominal] p1 2 {400000 498991}] phase_min_us
} -match approx -result {phase_min_us 98.999}
test clockbench-3.2 {phase 1 of 99.001 us} -body {
    measure [pulse [nominal] p1 2 {400000 498993}] phase_min_us
} -match approx -result {phase_min_us 99.001}
test clockbench-3.3 {S5 of 101.001 us} -body {
    measure [pulse [nominal] s5 2 {500000 600993}] phase_max_us
} -match approx -result {phase_max_us 101.001}
test clockbench-3.4 {S5 of 100.999 us} -body {
    measure [pulse [nominal] s5 2 {500000 600991}] phase_max_us
} -match approx -result {phase_max_us 100.999}
test clockbench-3.5 {short phase 1 first, long one later} -body {
    set clock [pulse [nominal] p1 2 {400000 499492}]
    measure [pulse $clock p1 3 {600000 700492}] {phase_min_us phase_max_us}
} -match approx -result {phase_min_us 99.5 phase_max_us 100.5}
test clockbench-3.6 {long phase 1 first, short one later} -body {
    set clock [pulse [nominal] p1 2 {400000 500492}]
    measure [pulse $clock p1 3 {600000 699492}] {phase_min_us phase_max_us}
} -match approx -result {phase_min_us 99.5 phase_max_us 100.5}
test clockbench-3.7 {short S5 first, long phase 1 later} -body {
    set clock [pulse [nominal] s5 1 {300000 399492}]
    measure [pulse $clock p1 3 {600000 700492}] {phase_min_us phase_max_us}
} -match approx -result {phase_min_us 99.5 phase_max_us 100.5}
test clockbench-3.8 {short phase 1 first, long S5 later} -body {
    set clock [pulse [nominal] p1 2 {400000 499492}]
    measure [pulse $clock s5 3 {700000 800492}] {phase_min_us phase_max_us}
} -match approx -result {phase_min_us 99.5 phase_max_us 100.5}
test clockbench-3.9 {intervals cut by the window or the record end are left out} -body {
    # phase 1 is cut to 49.909 us at the window start and to 59.999 us at the end
    measure [nominal] {phase_min_us phase_max_us}
} -match approx -result {phase_min_us 99.908 phase_max_us 99.908}
test clockbench-3.10 {no complete phase 1} -body {
    measure [pulse [nominal] p1 2 {400000 2000000}] phase_min_us
} -returnCodes error -match glob -result {*clock_wave.txt: phase 1 has no complete ON interval after 250 us}

# Sampling phase
test clockbench-4.1 {early S6 first, late one later} -body {
    set clock [pulse [nominal] s6 2 {540000 599800}]
    measure [pulse $clock s6 3 {760000 799800}] sample_start_us
} -match approx -result {sample_start_us 40}
test clockbench-4.2 {late S6 first, early one later} -body {
    set clock [pulse [nominal] s6 2 {560000 599800}]
    measure [pulse $clock s6 3 {740000 799800}] sample_start_us
} -match approx -result {sample_start_us 40}
test clockbench-4.3 {short S6 first, longer one later} -body {
    set clock [pulse [nominal] s6 1 {350000 389992}]
    measure [pulse $clock s6 3 {750000 794992}] sample_us
} -match approx -result {sample_us 40}
test clockbench-4.4 {longer S6 first, short one later} -body {
    set clock [pulse [nominal] s6 1 {350000 394992}]
    measure [pulse $clock s6 3 {750000 789992}] sample_us
} -match approx -result {sample_us 40}
test clockbench-4.5 {small S6 margin first, larger one later} -body {
    set clock [pulse [nominal] s6 2 {550000 599862}]
    measure [pulse $clock s6 3 {750000 799822}] s6_margin_ns
} -match approx -result {s6_margin_ns 30}
test clockbench-4.6 {larger S6 margin first, small one later} -body {
    set clock [pulse [nominal] s6 2 {550000 599822}]
    measure [pulse $clock s6 3 {750000 799862}] s6_margin_ns
} -match approx -result {s6_margin_ns 30}
test clockbench-4.7 {S6 margins of -1 and 1 ns} -body {
    list [measure [pulse [nominal] s6 2 {550000 599893}] s6_margin_ns] \
        [measure [pulse [nominal] s6 2 {550000 599891}] s6_margin_ns]
} -match approx -result {{s6_margin_ns -1} {s6_margin_ns 1}}
test clockbench-4.8 {S5 leaves its on level when its PMOS gate returns first} -body {
    measure [pulse [nominal] v(p2b) 2 {500000 599880}] s6_margin_ns
} -match approx -result {s6_margin_ns 72}
test clockbench-4.9 {margin taken from the last time S5 leaves its on level} -body {
    # P2 dips to 0 V at 560 us while P2B holds S5 ON
    measure [pulse [nominal] v(p2) 2 {500000 560000} {560010 599900}] s6_margin_ns
} -match approx -result {s6_margin_ns 92}
test clockbench-4.10 {S6 starting before S5 is printed as failing} -body {
    measure [pulse [nominal] s6 2 {499990 599800}] {sample_start_us sample_us s6_margin_ns}
} -match approx -result {sample_start_us -1 sample_us 49.808 s6_margin_ns -1}
test clockbench-4.11 {S6 ending after S5 is printed as failing} -body {
    measure [pulse [nominal] s6 3 {750000 799950}] {sample_start_us s6_margin_ns}
} -match approx -result {sample_start_us -1 s6_margin_ns -1}
test clockbench-4.12 {S6 in an S5 interval cut by the window is left out} -body {
    set clock [pulse [nominal] s5 1 {240000 399900}]
    measure [pulse $clock s6 1 {260000 399800}] sample_start_us
} -match approx -result {sample_start_us 50}
test clockbench-4.13 {S5 never at its on level} -body {
    measure [pulse [nominal] v(p2b) 2] s6_margin_ns
} -returnCodes error -match glob -result {*clock_wave.txt: S5 never reaches its on level while ON from 500.001 to 599.909 us}
test clockbench-4.14 {no complete S6} -body {
    set clock [nominal]
    foreach signal {v(ps) v(psb)} {
        dict set clock $signal {{150000 199800}}
    }
    measure $clock sample_us
} -returnCodes error -match glob -result {*clock_wave.txt: S6 has no complete ON interval in the window}

# Supply current
test clockbench-5.1 {average supply current by hand} -body {
    # The record ends at 860 us, so the average runs from 460 to 860 us:
    #   460 to 470 us, falling from 200 to 100 nA   10 us x 150 nA  =  1500 nA us
    #   470 to 860 us, at 100 nA                   390 us x 100 nA  = 39000 nA us
    #   spike at 600 us, 2000 nA over 40 ns        0.5 x 0.04 x 2000 =   40 nA us
    # (1500 + 39000 + 40) / 400 us = 101.35 nA. The 300 nA before 450 us is
    # outside the average.
    set clock [nominal]
    dict set clock current {{0 300} {450000 300} {470000 100} {600000 100}
        {600020 2100} {600040 100}}
    measure $clock idd_na
} -match approx -result {idd_na 101.35}

# Unreadable input
test clockbench-6.1 {missing file} -body {
    lasvo::clockbench::figures [file join $scratch absent.txt]
} -returnCodes error -match glob -result {waveform *absent.txt is missing}
test clockbench-6.2 {garbled value} -body {
    lasvo::clockbench::figures [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 3: v(p2) '3.3x0000000000e+00' is not a number}
test clockbench-6.3 {value that is not a number} -body {
    lasvo::clockbench::figures [file join $cases not_a_number.txt]
} -returnCodes error -match glob -result {*not_a_number.txt line 3: i(vdd) 'nan' is not a number}
test clockbench-6.4 {truncated line} -body {
    lasvo::clockbench::figures [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*truncated.txt line 4: 6 fields where the header has 10}
test clockbench-6.5 {missing column} -body {
    lasvo::clockbench::figures [file join $cases no_psb.txt]
} -returnCodes error -match glob -result {*no_psb.txt: no column v(psb) in the header 'time v(vdd) *'}
test clockbench-6.6 {record too short} -body {
    lasvo::clockbench::figures [file join $cases short_record.txt]
} -returnCodes error -match glob -result {*short_record.txt: the record ends at 400 us, before the 650 us that the bench needs}
test clockbench-6.7 {time that steps back} -body {
    lasvo::clockbench::figures [file join $cases time_step_back.txt]
} -returnCodes error -match glob -result {*time_step_back.txt line 4: time 1.000000000000e-04 is not after 2.000000000000e-04}
test clockbench-6.8 {no header} -body {
    lasvo::clockbench::figures [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt line 1: no header of vector names starting with 'time'*}
test clockbench-6.9 {empty file} -setup {
    close [open [file join $scratch empty.txt] w]
} -body {
    lasvo::clockbench::figures [file join $scratch empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty file}
test clockbench-6.10 {header without samples} -setup {
    set channel [open [file join $scratch header_only.txt] w]
    puts $channel " time v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb) i(vdd)"
    close $channel
} -body {
    lasvo::clockbench::figures [file join $scratch header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: fewer than two samples}

# Post script
test clockbench-7.1 {reads clock_wave.txt in SIGNOFF_DIR} -setup {
    write_clock [nominal]
    set ::env(SIGNOFF_DIR) $scratch
} -body {
    lassign [post] status output message
    list $status [figure_lines $output] $message
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {{gap_ns = 92} {phase_min_us = 99.908} {phase_max_us = 99.908} {sample_start_us = 50} {sample_us = 49.808} {s6_margin_ns = 92} {idd_na = 100}} {}}
test clockbench-7.2 {prints enough digits} -body {
    set path [write_clock [pulse [nominal] p1 2 {400000 500004.3}] long.txt]
    lassign [post $path] status output
    list $status [lsearch -inline [split $output \n] phase_max_us*]
} -result {0 {phase_max_us = 100.0123}}
test clockbench-7.3 {missing file fails on stderr} -body {
    lassign [post [file join $scratch absent.txt]] status output message
    list $status [figure_lines $output] $message
} -match glob -result {1 {} {clock_post: waveform */absent.txt is missing}}
test clockbench-7.4 {garbled file fails on stderr} -body {
    lassign [post [file join $cases garbled.txt]] status output message
    list $status [figure_lines $output] $message
} -match glob -result {1 {} {clock_post: *garbled.txt line 3: *is not a number}}
test clockbench-7.5 {no file to read} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    post
} -result {1 {} {clock_post: SIGNOFF_DIR is not set and no waveform file was given}}

file delete -force $scratch
cleanupTests
