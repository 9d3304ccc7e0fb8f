# Drawing primitives for Magic
package provide lasvo::draw 0.1

# Every coordinate here is an integer in nm, so that nothing falls off
# Magic's 5 nm grid through rounding.
namespace eval lasvo::draw {
    namespace export rect pin ptap_ring um nm floor5

    # Substrate ring bar and its contact inset
    variable ring_bar 410
    variable ring_inset 120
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
        error "$where is off the 5 nm grid"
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

# Draw a closed substrate ring, contacted along its whole length
proc lasvo::draw::ptap_ring {x1 y1 x2 y2} {
    variable ring_bar
    variable ring_inset
    set bar $ring_bar
    set in $ring_inset

    # Tap bars
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $bar}] \
            $x1 [expr {$y2 - $bar}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $bar}] $y2 \
            [expr {$x2 - $bar}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
    }

    # Contacts and local interconnect, inset from both edges of each bar
    set li_in 40
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $bar}] \
            $x1 [expr {$y2 - $bar}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $bar}] $y2 \
            [expr {$x2 - $bar}] $y1 $x2 $y2] {
        rect li [expr {$a + $li_in}] [expr {$b + $li_in}] \
            [expr {$c - $li_in}] [expr {$d - $li_in}]
        rect psc [expr {$a + $in}] [expr {$b + $in}] \
            [expr {$c - $in}] [expr {$d - $in}]
    }
}
