# Device characterisation and its settings
package provide lasvo::characterise 0.1
package require lasvo::files
package require lasvo::ngspice
package require lasvo::corners
package require lasvo::sizes

namespace eval lasvo::characterise {
    variable device_keys {model type w l stop window top residual reproduce}
    variable resistor_keys {model w l volts}
    variable capacitor_keys {model w l}
}

# Read the characterisation settings in a safe interpreter
proc lasvo::characterise::settings {path} {
    variable device_keys
    variable resistor_keys
    variable capacitor_keys
    set result [lasvo::files::read_vars $path \
        {devices step leakage temperatures resistor capacitors fit} settings]

    # Take a finger width of `solved` from the solved sizing beside it
    set where "settings file $path"
    set solved [file join [file dirname $path] solved.tcl]
    dict for {device entry} [dict get $result devices] {
        if {[dict exists $entry w] && [dict get $entry w] eq "solved"} {
            if {$device ni {mtk mtn}} {
                error "$where: only mtk and mtn can take their width from the solved sizing"
            }
            set sizes [lasvo::sizes::load $solved vgs_pair]
            dict set result devices $device w [dict get $sizes $device w]
        }
    }

    # Check the devices
    set step [dict get $result step]
    if {![string is double -strict $step] || $step <= 0} {
        error "$where: step '$step' is not a positive voltage"
    }
    dict for {device entry} [dict get $result devices] {
        if {![regexp {^[a-z][a-z0-9_]*$} $device]} {
            error "$where: device name '$device' is not a lower-case word"
        }
        keys $entry $device_keys "$where: device $device" {vsb floor junction}
        if {[dict exists $entry junction]} {
            positive [dict get $entry junction] "$where: device $device has junction"
        }
        if {[dict exists $entry vsb]} {
            positive [dict get $entry vsb] "$where: device $device has vsb"
            if {[dict get $entry type] ne "n"} {
                error "$where: only an NMOS device can take vsb"
            }
        }
        if {[dict get $entry type] ni {n p}} {
            error "$where: device $device has type '[dict get $entry type]' (expected n or p)"
        }
        foreach key {w l stop top residual reproduce} {
            positive [dict get $entry $key] "$where: device $device has $key"
        }
        set window [dict get $entry window]
        if {[llength $window] != 2} {
            error "$where: device $device has window '$window', not two currents"
        }
        lassign $window low high
        positive $low "$where: device $device has window"
        positive $high "$where: device $device has window"
        if {$low >= $high} {
            error "$where: device $device has window '$window', which does not rise"
        }
        if {[dict exists $entry floor]} {
            positive [dict get $entry floor] "$where: device $device has floor"
            if {[dict get $entry floor] > $low} {
                error "$where: device $device has floor [dict get $entry floor] above its window's bottom $low"
            }
        }
    }

    # Check the leakage sweeps
    set leakage [dict get $result leakage]
    keys $leakage {devices stop step} "$where: leakage"
    foreach device [dict get $leakage devices] {
        if {![dict exists $result devices $device]} {
            error "$where: leakage names device '$device', which the settings do not characterise"
        }
        if {![dict exists $result devices $device junction]} {
            error "$where: leakage names device '$device', which has no junction"
        }
        if {[dict get $result devices $device type] ne "n"} {
            error "$where: leakage names device '$device', which is not an NMOS device"
        }
    }
    if {[llength [dict get $leakage devices]] != [llength [lsort -unique [dict get $leakage devices]]]} {
        error "$where: leakage names a device twice in '[dict get $leakage devices]'"
    }
    foreach key {stop step} {
        positive [dict get $leakage $key] "$where: leakage has $key"
    }
    set count [expr {[dict get $leakage stop] / double([dict get $leakage step])}]
    if {abs($count - round($count)) > 1e-6} {
        error "$where: leakage step [dict get $leakage step] V does not reach its stop [dict get $leakage stop] V"
    }

    # Check the fit bounds
    set fit [dict get $result fit]
    keys $fit {levels law} "$where: fit"
    foreach level [dict get $fit levels] {
        positive $level "$where: fit has level"
    }
    set law [dict get $fit law]
    keys $law {vth n ispec r} "$where: fit law"
    dict for {key value} $law {
        positive $value "$where: fit law has $key"
    }
    set resistor [dict get $result resistor]
    keys $resistor $resistor_keys "$where: resistor"
    dict for {capacitor entry} [dict get $result capacitors] {
        keys $entry $capacitor_keys "$where: capacitor $capacitor"
        positive [dict get $entry w] "$where: capacitor $capacitor has w"
        positive [dict get $entry l] "$where: capacitor $capacitor has l"
    }

    # Expand the temperatures
    set range [dict get $result temperatures]
    keys $range {start stop step} "$where: temperatures"
    dict with range {
        if {![string is integer -strict $start] || ![string is integer -strict $stop] \
                || ![string is integer -strict $step] || $step <= 0 || $stop < $start} {
            error "$where: temperatures must run upwards in whole degrees"
        }
        set temperatures {}
        for {set t $start} {$t <= $stop} {incr t $step} {
            lappend temperatures $t
        }
        if {[lindex $temperatures end] != $stop} {
            error "$where: the temperature step does not reach $stop C"
        }
    }
    dict set result temperatures $temperatures
    dict set result file $path
    return $result
}

# Name of the settings file, for errors
proc lasvo::characterise::named {settings} {
    if {[dict exists $settings file]} {
        return [dict get $settings file]
    }
    return "the settings"
}

# Refuse an entry that is not a dict of exactly the keys, and optionally
# others
proc lasvo::characterise::keys {entry keys where {optional {}}} {
    if {[llength $entry] % 2 || [catch {dict size $entry}]} {
        error "$where is '$entry', not a dict of [join $keys {, }]"
    }
    foreach key [dict keys $entry] {
        if {$key ni $keys && $key ni $optional} {
            set expected [join $keys {, }]
            if {[llength $optional]} {
                append expected ", and optionally [join $optional {, }]"
            }
            error "$where has an unknown key '$key' (expected $expected)"
        }
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$where has no '$key'"
        }
    }
}

# Refuse a value that is not a positive number
proc lasvo::characterise::positive {value where} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$where '$value', not a positive number"
    }
}

# Count of sweep points from 0 V to a device's stop
proc lasvo::characterise::points {settings device} {
    set stop [dict get $settings devices $device stop]
    return [expr {round($stop / [dict get $settings step]) + 1}]
}

# Count of leakage sweep points from 0 V to the stop
proc lasvo::characterise::leakage_points {settings} {
    dict with settings leakage {
        return [expr {round($stop / double($step)) + 1}]
    }
}

# Junction instance parameters of a finger: a drain and a source each
# 0.145 um long, as Magic extracts half of a shared 0.29 um column
proc lasvo::characterise::junctions {entry} {
    if {![dict exists $entry junction]} {
        return ""
    }
    set w [dict get $entry w]
    set junction [dict get $entry junction]
    set area [format %.6g [expr {$w * $junction}]]
    set perimeter [format %.6g [expr {$w + 2.0 * $junction}]]
    return " ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Write the deck of one corner
proc lasvo::characterise::deck {corner settings} {
    set lines [list "* Characterisation at [dict get $corner name]"]
    lappend lines {*}[lasvo::corners::models $corner] ""

    # Each device diode-connected, with a meter in its gate line
    dict for {device entry} [dict get $settings devices] {
        # A device with vsb has its source that far above its body, and the
        # sweep sets V_GS from the source
        set source 0
        if {[dict exists $entry vsb]} {
            set source s_$device
            lappend lines "VS_$device $source 0 [dict get $entry vsb]"
        }
        dict with entry {
            lappend lines "VG_$device g_$device $source 0"
            lappend lines "VM_$device g_$device x_$device 0"
            # Drain and source junctions as the layout draws a finger, so
            # that the sweep holds the drain's leakage at 125 C
            set junctions [junctions $entry]
            if {$type eq "n"} {
                lappend lines "X_$device x_$device x_$device $source 0 $model w=$w l=$l$junctions"
            } else {
                lappend lines "X_$device 0 0 x_$device x_$device $model w=$w l=$l"
            }
        }
    }

    # A gated finger of each leakage device, drain and source on the node
    foreach device [dict get $settings leakage devices] {
        set entry [dict get $settings devices $device]
        dict with entry {
            lappend lines "VL_$device l_$device 0 0" \
                "X_leak_$device l_$device 0 l_$device 0 $model w=$w l=$l[junctions $entry]"
        }
    }
    dict with settings resistor {
        lappend lines "VR r 0 $volts" "X_resistor r 0 0 $model w=$w l=$l"
    }
    dict for {capacitor entry} [dict get $settings capacitors] {
        dict with entry {
            lappend lines "VC_$capacitor c_$capacitor 0 dc 0 ac 1" \
                "X_$capacitor c_$capacitor 0 $model w=$w l=$l"
        }
    }

    # Sweep each device at each temperature
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale"
    set index 0
    foreach temperature [dict get $settings temperatures] {
        lappend lines "option temp=$temperature"
        dict for {device entry} [dict get $settings devices] {
            lappend lines "dc VG_$device 0 [dict get $entry stop] [dict get $settings step]" \
                "wrdata ${device}_$index i(VM_$device)"
        }
        foreach device [dict get $settings leakage devices] {
            lappend lines "dc VL_$device 0 [dict get $settings leakage stop] [dict get $settings leakage step]" \
                "wrdata leak_${device}_$index i(VL_$device)"
        }
        lappend lines "op" \
            "let r_ohm = [dict get $settings resistor volts] / -i(VR)" \
            "echo \"r_ohm $index = \$&r_ohm\""
        incr index
    }

    # Capacitors from their admittance at 1 kHz
    lappend lines "option temp=27" "ac lin 1 1k 1k"
    foreach capacitor [dict keys [dict get $settings capacitors]] {
        lappend lines "let c_$capacitor = abs(i(VC_$capacitor)) / (2 * pi * 1k)" \
            "echo \"c_f $capacitor = \$&c_$capacitor\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Read one wrdata sweep: a voltage and a current on each line
proc lasvo::characterise::read_sweep {path rows} {
    set text [lasvo::files::read_text $path sweep]
    set result {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]]} {
            error "$path:$number: cannot read '$line'"
        }
        lappend result [lindex $words 0] [expr {abs([lindex $words 1])}]
    }
    if {[llength $result] != 2 * $rows} {
        error "$path holds [expr {[llength $result] / 2}] points, not $rows"
    }
    return $result
}

# Characterise every device at the given corners
#
# Runs one ngspice for each corner, at most jobs at once, and writes
# CORNER/DEVICE.csv, CORNER/resistor.csv and CORNER/capacitors.csv under
# the output folder.
proc lasvo::characterise::run {corners settings output jobs} {
    set total [llength $corners]
    set list {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend list [dict create name char.sp text [deck $corner $settings] \
            folder [file join $output $name run]]
    }
    set started [clock milliseconds]
    puts "characterise: [join [lmap corner $corners {dict get $corner name}] {, }],\
        [expr {min($jobs, $total)}] at once"
    set results [lasvo::ngspice::run_decks $list $jobs [list apply {{corners total index name seconds done} {
        puts [format "characterise: %s swept in %.1f s (%d of %d)" \
            [dict get [lindex $corners $index] name] $seconds $done $total]
    }} $corners $total]]

    # Gather each corner's sweeps into CSV files
    foreach corner $corners values $results {
        set name [dict get $corner name]
        set run [file join $output $name run]
        foreach sweep [dict keys [dict get $settings devices]] {
            set rows [points $settings $sweep]
            set csv [list "temp_c,vgs_v,id_a"]
            set index 0
            foreach temperature [dict get $settings temperatures] {
                foreach {volts amps} [read_sweep [file join $run ${sweep}_$index] $rows] {
                    lappend csv "$temperature,$volts,$amps"
                }
                incr index
            }
            lasvo::files::write_text [file join $output $name $sweep.csv] [join $csv \n]\n
        }
        set rows [leakage_points $settings]
        foreach device [dict get $settings leakage devices] {
            set csv [list "temp_c,v_v,i_a"]
            set index 0
            foreach temperature [dict get $settings temperatures] {
                foreach {volts amps} [read_sweep [file join $run leak_${device}_$index] $rows] {
                    lappend csv "$temperature,$volts,$amps"
                }
                incr index
            }
            lasvo::files::write_text [file join $output $name leak_$device.csv] [join $csv \n]\n
        }

        # Record the drawn widths, which the fit checks against its settings
        set record [lmap {device entry} [dict get $settings devices] {
            list $device [dict get $entry w]
        }]
        lasvo::files::write_text [file join $output $name widths.tcl] \
            "# Finger widths of the sweeps, written by `lasvo characterise`\nset widths [list [concat {*}$record]]\n"
        set csv [list "temp_c,r_ohm"]
        set index 0
        foreach temperature [dict get $settings temperatures] {
            set key "r_ohm $index"
            if {![dict exists $values $key]} {
                error "characterise $name: the run printed no '$key'"
            }
            lappend csv "$temperature,[dict get $values $key]"
            incr index
        }
        lasvo::files::write_text [file join $output $name resistor.csv] [join $csv \n]\n
        set csv [list "name,w_um,l_um,c_f"]
        dict for {capacitor entry} [dict get $settings capacitors] {
            set key "c_f $capacitor"
            if {![dict exists $values $key]} {
                error "characterise $name: the run printed no '$key'"
            }
            lappend csv "$capacitor,[dict get $entry w],[dict get $entry l],[dict get $values $key]"
        }
        lasvo::files::write_text [file join $output $name capacitors.csv] [join $csv \n]\n
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "characterise: %d corners in %.1f s, written to %s" $total $seconds $output]
    return $seconds
}
