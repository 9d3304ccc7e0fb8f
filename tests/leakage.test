# Leakage of the dummy finger by hand and by ngspice

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::corners
package require lasvo::modelcard
package require lasvo::ngspice
source tests/helpers.tcl

# One finger of MTN with half of a shared 0.29 um column on each side, in um
set finger {subcircuit sky130_fd_pr__nfet_01v8 w 10.93 l 4.0 junction 0.145 volts 1.0}
dict with finger {
    dict set finger area [expr {$w * $junction}]
    dict set finger perimeter [expr {$w + 2.0 * $junction}]
}

# Hand and ngspice must agree within this fraction
set bound 0.2

# Boltzmann's constant over the charge, in V/K, as BSIM4 takes it
set boltzmann 8.617087e-5

# Read card parameters under a short name
interp alias {} card_value {} lasvo::modelcard::value

# Model files of the tt section, as the deck loads them
set files {}
foreach line [lasvo::corners::models {name tt process tt}] {
    if {[regexp {^\.include \$PDK_ROOT(/\S+)$} $line -> rest]} {
        lappend files [lasvo::kit::root]$rest
    }
}

set scratch [scratch_folder leakage]
set deck [file join $root tests cases leakage finger.sp]

# Band gap of silicon in BSIM4, in eV
proc band_gap {kelvin} {
    expr {1.16 - 7.02e-4 * $kelvin * $kelvin / ($kelvin + 1108.0)}
}

# Reverse current of the finger's drain and source, with drain and source
# at volts and gate and body at 0
#
# The law is BSIM4's breakdown-free junction (dioMod 1) with its saturation
# current densities scaled by xtis and the band gap from the card's own
# tnom, which is 30 C in the kit although ngspice's log prints 27 C. Each
# drain parameter falls back on the source's, as in BSIM4. Returns a dict
# of bottom, sidewall, gate (edge) and total, in A.
proc hand_leakage {card scale celsius volts} {
    global finger boltzmann

    # Check the modes that the law covers
    foreach {key default allowed} {diomod "" {1} tempmod 0 {0} permod "" {0 1}} {
        set mode [expr {int([card_value $card $key $default])}]
        if {$mode ni $allowed} {
            error "[dict get $card name] has $key $mode, which the hand law does not cover"
        }
        set $key $mode
    }

    # Scale the drawn geometry to metres
    set fingers [lasvo::modelcard::number [dict get $card defaults nf] "nf of [dict get $card subcircuit]"]
    set area [expr {[dict get $finger area] * $scale * $scale}]
    set perimeter [expr {[dict get $finger perimeter] * $scale}]
    set offset 0.0
    foreach key {dwj dwc wint} {
        if {[dict exists $card parameters $key]} {
            set offset [card_value $card $key]
            break
        }
    }
    set width [expr {[dict get $finger w] * $scale / $fingers + [card_value $card xw 0.0] - 2.0 * $offset}]
    if {$permod == 1} {
        set perimeter [expr {max(0.0, $perimeter - $width * $fingers)}]
    }

    # Sum both junctions
    set nominal [expr {[card_value $card tnom] + 273.15}]
    set kelvin [expr {$celsius + 273.15}]
    set thermal [expr {$boltzmann * $kelvin}]
    set gap [expr {[band_gap $nominal] / ($boltzmann * $nominal) - [band_gap $kelvin] / $thermal}]
    set result {bottom 0.0 sidewall 0.0 gate 0.0}
    foreach side {s d} {
        set emission [card_value $card nj$side [card_value $card njs]]
        set exponent [card_value $card xti$side [card_value $card xtis]]
        set factor [expr {exp(($gap + $exponent * log($kelvin / $nominal)) / $emission)
            * (1.0 - exp(-$volts / ($emission * $thermal)))}]
        dict set result bottom [expr {[dict get $result bottom]
            + $area * [card_value $card js$side [card_value $card jss]] * $factor}]
        dict set result sidewall [expr {[dict get $result sidewall]
            + $perimeter * [card_value $card jsw$side [card_value $card jsws]] * $factor}]
        dict set result gate [expr {[dict get $result gate]
            + $width * $fingers * [card_value $card jswg$side [card_value $card jswgs 0.0]] * $factor}]
    }
    dict set result total [expr {[dict get $result bottom] + [dict get $result sidewall]
        + [dict get $result gate]}]
    return $result
}

# Pick the card of the finger from the files given, at the kit's scale
proc finger_card {files scale} {
    global finger
    dict with finger {
        lasvo::modelcard::binned_card $files $subcircuit [expr {$w * $scale}] [expr {$l * $scale}]
    }
}

# Print a current in pA, or in fA below 1 pA
proc current {amps} {
    if {abs($amps) < 1e-12} {
        return [format "%.4g fA" [expr {$amps * 1e15}]]
    }
    format "%.4g pA" [expr {$amps * 1e12}]
}

# Read the card and run the deck
progress "leakage: reading the card of [dict get $finger subcircuit] for W = [dict get $finger w] um, L = [dict get $finger l] um"
set read_status [catch {
    set scale [lasvo::modelcard::scale $files]
    list [finger_card $files $scale] $scale
} read_result]
progress "leakage: running [file tail $deck] at 125 C and 27 C"
set run_status [catch {lasvo::ngspice::run_deck $deck [file join $scratch finger]} run_result]

# Value of the card reading or of the run, failing if that failed
proc card {} {
    if {$::read_status} {
        error "the card could not be read: $::read_result"
    }
    return $::read_result
}
proc simulated {key} {
    if {$::run_status} {
        error "the leakage deck failed: $::run_result"
    }
    return [dict get $::run_result $key]
}

# Hand figure and ngspice's at one temperature, printed
proc compare {celsius} {
    global finger
    lassign [card] card scale
    set hand [hand_leakage $card $scale $celsius [dict get $finger volts]]
    set total [dict get $hand total]
    set run [simulated "leak_a at $celsius C"]
    progress [format "leakage at %s C: hand %s (bottom %s, sidewall %s, gate edge %s),\
        ngspice %s, ratio %.4f" $celsius [current $total] [current [dict get $hand bottom]] \
        [current [dict get $hand sidewall]] [current [dict get $hand gate]] [current $run] \
        [expr {$run / $total}]]
    return [expr {abs($run / $total - 1.0) <= $::bound}]
}

# Card and geometry
test leakage-1.1 {the finger takes the card of the 4 to 8 um by 7 um to 1.01 mm bin} -body {
    lassign [card] card scale
    list [dict get $card name] $scale {*}[lmap key {lmin lmax wmin wmax} {
        lasvo::modelcard::value $card $key
    }]
} -result {nshort_model.2 1e-6 4e-6 8e-6 7e-6 0.00101}
test leakage-1.2 {the deck draws the finger of the hand figure} -body {
    set text [lasvo::files::read_text $deck deck]
    regexp -line {^XFINGER .*$} $text line
    regexp -line {^VNODE node 0 (\S+)$} $text -> volts
    set drawn [lasvo::modelcard::assignments $line]
    dict with finger {
        set wanted [list w $w l $l ad $area as $area pd $perimeter ps $perimeter]
    }
    set result [expr {abs($volts - [dict get $finger volts]) < 1e-9}]
    foreach {key size} $wanted {
        lappend result [expr {abs([dict get $drawn $key] - $size) <= 1e-9 * $size}]
    }
    set result
} -result {1 1 1 1 1 1 1}
test leakage-1.3 {ngspice scales the drawn area by the kit's option as the hand figure does} -body {
    lassign [card] card scale
    set area [expr {[dict get $finger area] * $scale * $scale}]
    expr {abs([simulated as_m2] / $area - 1.0) < 1e-5}
} -result 1

# Hand figure against ngspice
test leakage-2.1 {at 125 C the hand figure and ngspice agree within 20 %} -body {
    compare 125
} -result 1
test leakage-2.2 {at 27 C the hand figure and ngspice agree within 20 %} -body {
    compare 27
} -result 1
test leakage-2.3 {the bottom area carries 90 to 99 % of the current at 125 C} -body {
    lassign [card] card scale
    set hand [hand_leakage $card $scale 125 [dict get $finger volts]]
    set share [expr {[dict get $hand bottom] / [dict get $hand total]}]
    progress [format "leakage at 125 C: %.1f %% through the bottom area" [expr {100 * $share}]]
    expr {$share >= 0.90 && $share <= 0.99}
} -result 1

# Copy the subcircuit of nfet_01v8 from the kit
lassign [card] card scale
set kit_text [lasvo::files::read_text [dict get $card path] "model file"]
regexp -indices -line {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $kit_text start
set stop [string first "\n.ends" $kit_text [lindex $start 0]]
set copied [string range $kit_text [lindex $start 0] [expr {$stop + 5}]]\n
unset kit_text

# Write a garbled copy and read the finger's card and figure from it
proc garbled {name text} {
    set path [file join $::scratch $name.spice]
    lasvo::files::write_text $path $text
    set card [finger_card [list $path] $::scale]
    hand_leakage $card $::scale 125 1.0
}

test leakage-3.1 {a card without njs fails, naming the card and the file} -body {
    garbled no_njs [regsub -all {\mnjs\s*=\s*\S+} $copied ""]
} -returnCodes error -match glob -result {the card nshort_model.2 of sky130_fd_pr__nfet_01v8 in */no_njs.spice gives no njs}
test leakage-3.2 {a card with a garbled jss fails, naming the value} -body {
    garbled bad_jss [regsub -all {\mjss\s*=\s*2\.75E-3} $copied "jss = 2..75E-3"]
} -returnCodes error -match glob -result {jss of the card nshort_model.2 of sky130_fd_pr__nfet_01v8 in */bad_jss.spice is '2..75E-3', not a number}
test leakage-3.3 {a copy that no bin holds fails} -body {
    garbled no_bin [regsub -all {lmin = 4E-6} $copied "lmin = 5E-6"]
} -returnCodes error -match glob -result {none of the 48 cards of nshort_model in */no_bin.spice holds W = 1.093e-05 m, L = 4e-06 m}

file delete -force $scratch
cleanupTests
