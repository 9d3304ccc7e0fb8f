# Sizes of the sensing pair and the bias, checked
package provide lasvo::sizes 0.1
package require lasvo::files

namespace eval lasvo::sizes {
    # Accepted ranges, in um and fingers
    variable limits {
        mtk {w {0.42 10.0} l {0.5 20.0} nf {1 64}}
        mtn {w {0.42 20.0} l {0.5 20.0} nf {2 64}}
    }
    variable groups_range {1 4}
    variable dummies_range {1 2}

    # Fingers in each of the two leakage groups
    variable leak_range {0 32}
}

# Read a sizes file and return the named dict, checked
proc lasvo::sizes::load {path name} {
    set sizes [dict get [lasvo::files::read_vars $path [list $name] sizes] $name]
    return [check $sizes "$path ($name)"]
}

# Check one sizes dict and return it with numbers normalised
proc lasvo::sizes::check {sizes {where "sizes"}} {
    variable limits
    variable groups_range
    variable dummies_range

    if {[catch {dict size $sizes}]} {
        error "$where: not a dict"
    }
    set required {mtk mtn groups dummies}
    set known [concat $required leak]
    foreach key [dict keys $sizes] {
        if {$key ni $known} {
            error "$where: unknown key '$key' (expected [join $known {, }])"
        }
    }
    foreach key $required {
        if {![dict exists $sizes $key]} {
            error "$where: missing key '$key'"
        }
    }

    # Check the whole-row counts first
    set groups [integer $sizes groups $groups_range $where]
    set dummies [integer $sizes dummies $dummies_range $where]

    # Check each device
    set result [dict create groups $groups dummies $dummies]
    foreach device {mtk mtn} {
        set entry [dict get $sizes $device]
        if {[catch {dict size $entry}]} {
            error "$where: $device is not a dict"
        }
        foreach key [dict keys $entry] {
            if {$key ni {w l nf}} {
                error "$where: $device has unknown key '$key' (expected w, l, nf)"
            }
        }
        set checked {}
        foreach key {w l} {
            dict set checked $key [length $entry $key \
                [dict get $limits $device $key] "$where: $device"]
        }
        dict set checked nf [integer $entry nf \
            [dict get $limits $device nf] "$where: $device"]
        dict set result $device $checked
    }

    # Check that the fingers split into the row's groups
    set nk [dict get $result mtk nf]
    set nn [dict get $result mtn nf]
    if {$nk % $groups != 0} {
        error "$where: mtk nf $nk does not split into $groups groups"
    }
    if {$nn % (2 * $groups) != 0} {
        error "$where: mtn nf $nn is not a multiple of [expr {2 * $groups}],\
            which $groups MTK groups need for a symmetric row"
    }

    # Check the leakage groups, which are optional
    if {[dict exists $sizes leak]} {
        dict set result leak [leak [dict get $sizes leak] $where]
    }
    return $result
}

# Check the leak entry: whole fingers in each of the two leakage groups
proc lasvo::sizes::leak {entry where} {
    variable leak_range
    if {[catch {dict size $entry}]} {
        error "$where: leak '$entry' is not a dict"
    }
    foreach key [dict keys $entry] {
        if {$key ne "nf"} {
            error "$where: leak has unknown key '$key' (expected nf)"
        }
    }
    return [dict create nf [integer $entry nf $leak_range "$where: leak"]]
}

# Fingers in each leakage group of a checked dict, 0 without the groups
proc lasvo::sizes::leak_fingers {sizes} {
    if {![dict exists $sizes leak]} {
        return 0
    }
    return [dict get $sizes leak nf]
}

# Read one number and check its range
proc lasvo::sizes::field {entry key type range where {unit ""}} {
    if {![dict exists $entry $key]} {
        error "$where: missing key '$key'"
    }
    set value [dict get $entry $key]
    if {![string is $type -strict $value]} {
        set kind [expr {$type eq "integer" ? "an integer" : "a number"}]
        error "$where: $key '$value' is not $kind"
    }
    lassign $range low high
    if {$value < $low || $value > $high} {
        error "$where: $key $value$unit is outside $low to $high$unit"
    }
    return $value
}

# Read a length in um on the 5 nm grid
proc lasvo::sizes::length {entry key range where} {
    set value [field $entry $key double $range $where " um"]
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5 != 0} {
        error "$where: $key $value um is off the 5 nm grid"
    }
    return [expr {$nm / 1000.0}]
}

# Read a count
proc lasvo::sizes::integer {entry key range where} {
    return [expr {[field $entry $key integer $range $where]}]
}

# Read the beta_bias dict of a solved file and check it
proc lasvo::sizes::load_bias {path} {
    set sizes [dict get [lasvo::files::read_vars $path beta_bias sizes] beta_bias]
    return [check_bias $sizes "$path (beta_bias)"]
}

# Check a beta_bias dict
proc lasvo::sizes::check_bias {sizes where} {
    set paths {
        n.w length n.l length p.w length p.l length m1 count m2 count
        outputs.ik count outputs.in count outputs.ia count
        resistor.w length resistor.l length resistor.segments count
        cascode.n.w length cascode.n.l length cascode.n.m1 count cascode.n.m2 count
        cascode.n.segments count cascode.p.w length cascode.p.l length
        cascode.p.segments count
        startup.cap.w length startup.cap.l length startup.sense.nf count
        startup.inject.w length startup.inject.l length dummies count
    }
    foreach {path kind} $paths {
        set keys [split $path .]
        if {[catch {dict get $sizes {*}$keys} value]} {
            error "$where: missing $path"
        }
        if {$kind eq "count"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "$where: $path is '$value', not a whole count of at least 1"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "$where: $path is '$value', not a positive length"
        }
    }
    foreach path {resistor.segments cascode.n.segments cascode.p.segments} {
        if {[dict get $sizes {*}[split $path .]] < 2} {
            error "$where: $path is [dict get $sizes {*}[split $path .]]; a resistor needs at least 2 segments"
        }
    }

    # The template and the extraction name the 0.35 um resistor cell
    if {abs([dict get $sizes resistor w] - 0.35) > 1e-9} {
        error "$where: resistor.w is [dict get $sizes resistor w] um, and the cell is drawn at 0.35 um only"
    }
    return $sizes
}
