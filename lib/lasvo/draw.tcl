# Drawing primitives for Magic
package provide lasvo::draw 0.1

# Every coordinate here is an integer in nm, so that nothing falls off
# Magic's 5 nm grid through rounding.
namespace eval lasvo::draw {
    namespace export rect pin net_label tap_bar ptap_ring um nm floor5 progress

    # Tap bar width, and the insets of its contacts, local interconnect and
    # metal 1 from its edges
    variable ring_bar 410
    variable tap_contact_inset 120
    variable tap_li_inset 40
    variable tap_metal_inset 60

    # Contact layer of each tap diffusion
    variable tap_contacts {psd psc nsd nsc mvpsd mvpsc mvnsd mvnsc}

    # Start of a progress line that a generator prints inside Magic
    variable progress_mark "progress: "
}

proc lasvo::draw::um {nm} {
    if {![string is integer -strict $nm] || $nm % 5 != 0} {
        error "coordinate $nm nm is off the 5 nm grid"
    }
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Convert a size in um to nm, refusing one off the 5 nm grid
proc lasvo::draw::nm {um where} {
    set value [expr {round($um * 1000.0)}]
    if {abs($um * 1000.0 - $value) > 1e-6 || $value % 5 != 0} {
        error "$where $um um is off the 5 nm grid"
    }
    return $value
}

# Round a coordinate in nm down to the 5 nm grid
proc lasvo::draw::floor5 {value} {
    return [expr {$value / 5 * 5}]
}

# Paint one rectangle
proc lasvo::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a label on a port layer and make it a port
proc lasvo::draw::pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Label a net on a layer, as a port if it is one of ports
proc lasvo::draw::net_label {net ports layer x1 y1 x2 y2} {
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        pin $net $layer $x1 $y1 $x2 $y2 [expr {$index + 1}]
    } else {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
    }
}

# Paint a tap bar of a tap diffusion layer, contacted along its whole length
#
# With metal set, metal 1 covers the contacts, and the metal 1 box is
# returned for the caller's records.
proc lasvo::draw::tap_bar {diffusion x1 y1 x2 y2 {metal 0}} {
    variable tap_contacts
    variable tap_contact_inset
    variable tap_li_inset
    variable tap_metal_inset
    if {![dict exists $tap_contacts $diffusion]} {
        error "no tap contact for layer $diffusion"
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set cut [inset $tap_contact_inset $x1 $y1 $x2 $y2]
    rect [dict get $tap_contacts $diffusion] {*}$cut
    rect li {*}[inset $tap_li_inset $x1 $y1 $x2 $y2]
    if {!$metal} {
        return {}
    }
    rect mcon {*}$cut
    set box [inset $tap_metal_inset $x1 $y1 $x2 $y2]
    rect m1 {*}$box
    return $box
}

# Shrink a box by the same inset on every side
proc lasvo::draw::inset {inset x1 y1 x2 y2} {
    return [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
}

# Draw a closed substrate ring, contacted along its whole length
proc lasvo::draw::ptap_ring {x1 y1 x2 y2} {
    variable ring_bar
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $ring_bar}] \
            $x1 [expr {$y2 - $ring_bar}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $ring_bar}] $y2 \
            [expr {$x2 - $ring_bar}] $y1 $x2 $y2] {
        tap_bar psd $a $b $c $d
    }
}

# Report a step of a generator's plan on its own line
#
# The line is flushed at once, because Magic's output reaches the layout
# command through a pipe.
proc lasvo::draw::progress {text} {
    variable progress_mark
    puts "$progress_mark$text"
    flush stdout
}
