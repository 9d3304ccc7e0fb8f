# Device and resistor fits
package provide lasvo::fit 0.1
package require lasvo::files
package require lasvo::sizes
package require lasvo::characterise
package require lasvo::ngspice
package require math::linearalgebra

namespace eval lasvo::fit {
    # Boltzmann constant over the electron charge, in V/K
    variable k_over_q 8.617333262e-5

    # Reference temperature of the laws, 27 C
    variable t0 300.15

    # Range of the specific current searched, in A per um
    variable ispec_range {1e-12 1e-4}

    # Folder of the packages, for the fitting processes
    variable library [file dirname [file normalize [info script]]]

    # Seconds without a printed line after which a temperature is printed
    variable quiet_limit 5
    variable grid 81
}

# Thermal voltage at a temperature in C
proc lasvo::fit::thermal {celsius} {
    variable k_over_q
    return [expr {$k_over_q * ($celsius + 273.15)}]
}

# Read the lines of a CSV file after its header
#
# Returns a list of {number line fields}, each with the header's count of
# fields. kind names the file when it is missing.
proc lasvo::fit::csv_lines {path kind header} {
    set lines [split [string trim [lasvo::files::read_text $path $kind]] \n]
    if {[lindex $lines 0] ne $header} {
        error "$path:1: expected the header $header"
    }
    set count [llength [split $header ,]]
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "$path:$number: cannot read '$line'"
        }
        lappend result [list $number $line $fields]
    }
    return $result
}

# Read a sweep CSV into a dict of temperature and {volts amps ...}
proc lasvo::fit::read_sweep {path} {
    set result {}
    foreach row [csv_lines $path sweep temp_c,vgs_v,id_a] {
        lassign $row number line fields
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: cannot read '$line'"
            }
        }
        lassign $fields celsius volts amps
        if {$amps < 0} {
            error "$path:$number: negative current $amps"
        }
        dict lappend result $celsius $volts $amps
    }
    if {![dict size $result]} {
        error "$path holds no points"
    }
    return $result
}

# Read a leakage CSV into a dict of temperature and {volts amps ...}
proc lasvo::fit::read_leakage {path} {
    set result {}
    foreach row [csv_lines $path "leakage sweep" temp_c,v_v,i_a] {
        lassign $row number line fields
        foreach field $fields {
            if {![lasvo::ngspice::finite $field]} {
                error "$path:$number: cannot read '$line'"
            }
        }
        lassign $fields celsius volts amps
        if {$amps < 0 || ($volts > 0 && $amps == 0)} {
            error "$path:$number: a leakage of $amps A at $volts V"
        }
        dict lappend result $celsius $volts $amps
    }
    if {![dict size $result]} {
        error "$path holds no points"
    }
    return $result
}

# Leakage table of a finger's sweep: the current of one junction half
#
# The finger holds two halves, its drain and its source, so each point is
# halved. The point at 0 V is left out, since it carries no current.
proc lasvo::fit::leakage_table {sweep} {
    set table {}
    foreach celsius [lsort -real [dict keys $sweep]] {
        set row {}
        foreach {volts amps} [dict get $sweep $celsius] {
            if {$volts > 0} {
                lappend row $volts [expr {$amps / 2.0}]
            }
        }
        if {[llength $row] < 4} {
            error "the leakage sweep at $celsius C holds fewer than two points above 0 V"
        }
        dict set table $celsius $row
    }
    return $table
}

# Leakage of one junction half at a node voltage and a temperature, in A
#
# Linear in the voltage within each temperature's row, and from zero below
# its first point. Between temperatures the logarithm follows the spline
# through the swept temperatures, as the laws do, because the leakage grows by
# about a factor of two every 8 C. A voltage above the sweep is refused.
proc lasvo::fit::leakage {fitted volts celsius} {
    set table [dict get $fitted table]
    set sum 0.0
    foreach {node weight} [spline_weights [dict keys $table] $celsius leakage] {
        set row [dict get $table $node]
        if {$volts > [lindex $row end-1]} {
            error [format "%.3f V lies above the leakage sweep's %s V" $volts [lindex $row end-1]]
        }
        if {$volts <= [lindex $row 0]} {
            set amps [expr {[lindex $row 1] * max($volts, 1e-6) / [lindex $row 0]}]
        } else {
            set previous {}
            foreach {v i} $row {
                if {$previous ne "" && $volts <= $v} {
                    lassign $previous v1 i1
                    set amps [expr {$i1 + ($i - $i1) * ($volts - $v1) / ($v - $v1)}]
                    break
                }
                set previous [list $v $i]
            }
        }
        set sum [expr {$sum + $weight * log($amps)}]
    }
    return [expr {exp($sum)}]
}

# Read a resistor CSV into a dict of temperature and ohms
proc lasvo::fit::read_resistor {path} {
    set result {}
    foreach row [csv_lines $path "resistor sweep" temp_c,r_ohm] {
        lassign $row number line fields
        lassign $fields celsius ohms
        if {![string is double -strict $celsius] || ![string is double -strict $ohms] || $ohms <= 0} {
            error "$path:$number: cannot read '$line'"
        }
        dict set result $celsius $ohms
    }
    if {[dict size $result] < 3} {
        error "$path holds [dict size $result] temperatures, and the fit needs 3"
    }
    return $result
}

# Least-squares line through x and y: {intercept slope rms}
proc lasvo::fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line needs two distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($intercept + $slope * $x - $y) ** 2}]
    }
    return [list $intercept $slope [expr {sqrt($sum / $count)}]]
}

# Inversion terms of the model at a normalised current i = I / I_spec
#
# f is the EKV interpolation, ln i in weak and 2 sqrt(i) in strong
# inversion. g is ln i in weak inversion and 0 in strong inversion, so the
# slope factor moves from n_w to n_s as the device leaves weak inversion.
proc lasvo::fit::terms {i} {
    set root [expr {sqrt($i)}]
    set f [expr {2.0 * ($root + log(1.0 - exp(-$root)))}]
    set g [expr {log($i / (1.0 + $i))}]
    return [list $f $g]
}

# V_GS of the model at a current, from one temperature's parameters
proc lasvo::fit::model_vgs {parameters amps celsius} {
    set thermal [thermal $celsius]
    dict with parameters {
        lassign [terms [expr {$amps / $ispec}]] f g
        return [expr {$vth + $thermal * ($ns * $f + ($nw - $ns) * $g)}]
    }
}

# Fit one temperature's sweep
#
# The fit runs from the bottom of the window, above the junction leakage, to
# top, both in nA per um. For each specific current V_GS is linear in V_TH,
# n_w and n_s, so only the specific current needs a search, a scan and a
# golden section. The window must hold a rising subthreshold slope.
# Returns a dict of nw, ns, vth, ispec in A per um and rms, the RMS error of
# V_GS in V over the fitted points.
proc lasvo::fit::temperature {points width celsius window top} {
    variable ispec_range
    variable grid
    set thermal [thermal $celsius]
    lassign $window low high
    set low [expr {$low * 1e-9}]
    set high [expr {$high * 1e-9}]
    set top [expr {$top * 1e-9}]

    # Points of the window and of the fit
    set xs {}
    set ys {}
    set fitted {}
    foreach {volts amps} $points {
        set density [expr {$amps / $width}]
        if {$density >= $low && $density <= $high} {
            lappend xs $volts
            lappend ys [expr {log($density)}]
        }
        if {$density >= $low && $density <= $top} {
            lappend fitted $volts $density
        }
    }
    if {[llength $xs] < 5} {
        error "only [llength $xs] points lie in the window at $celsius C"
    }
    if {[lindex [line $xs $ys] 1] <= 0} {
        error "the current does not rise with V_GS in the window at $celsius C"
    }

    # Scan the specific current, then refine
    lassign $ispec_range first last
    set step [expr {(log($last) - log($first)) / ($grid - 1)}]
    set best {}
    for {set index 0} {$index < $grid} {incr index} {
        set s [expr {log($first) + $index * $step}]
        set cost [lindex [solve $fitted $thermal $s] 0]
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $s $cost]
        }
    }
    set a [expr {[lindex $best 0] - $step}]
    set b [expr {[lindex $best 0] + $step}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [solve $fitted $thermal $c] 0]
    set fd [lindex [solve $fitted $thermal $d] 0]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [solve $fitted $thermal $c] 0]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [solve $fitted $thermal $d] 0]
        }
    }
    set s [expr {($a + $b) / 2.0}]
    lassign [solve $fitted $thermal $s] cost nw ns vth
    return [dict create nw $nw ns $ns vth $vth ispec [expr {exp($s)}] \
        rms [expr {sqrt($cost / ([llength $fitted] / 2))}]]
}

# Best V_TH, n_w and n_s for one specific current: {cost nw ns vth}
#
# V_GS is linear in the three, so they come from a least-squares fit. cost
# is the sum of squared residuals of V_GS.
proc lasvo::fit::solve {fitted thermal s} {
    set ispec [expr {exp($s)}]
    set rows {}
    set values {}
    foreach {volts density} $fitted {
        set root [expr {sqrt($density / $ispec)}]
        set g [expr {log($density / ($ispec + $density))}]
        lappend rows [list 1.0 [expr {$thermal * $g}] \
            [expr {$thermal * (2.0 * ($root + log(1.0 - exp(-$root))) - $g)}]]
        lappend values $volts
    }
    set what [format "the fit of V_TH, n_w and n_s at I_spec %.3g A/um" $ispec]
    lassign [least_squares $rows $values $what] solution cost
    lassign $solution vth nw ns
    return [list $cost $nw $ns $vth]
}

# Least-squares solution of rows times x = values: {x cost}
#
# cost is the sum of squared residuals. The solution is formed from tcllib's
# SVD here rather than by leastSquaresSVD, because leastSquaresSVD passes
# over a zero singular value and a singular system must be refused.
proc lasvo::fit::least_squares {rows values what} {
    if {![llength $rows]} {
        error "$what is singular"
    }
    lassign [::math::linearalgebra::determineSVD $rows] left singular right
    if {[tcl::mathfunc::min {*}$singular] <= 1e-12 * [tcl::mathfunc::max {*}$singular]} {
        error "$what is singular"
    }

    # Apply the pseudo-inverse
    set projected [::math::linearalgebra::matmul [::math::linearalgebra::transpose $left] $values]
    set scaled [lmap value $projected size $singular {expr {$value / $size}}]
    set solution [::math::linearalgebra::matmul $right $scaled]
    set residuals [::math::linearalgebra::sub $values [::math::linearalgebra::matmul $rows $solution]]
    return [list $solution [::math::linearalgebra::dotproduct $residuals $residuals]]
}

# Fit a device at every temperature and its temperature laws
#
# Each law is a least-squares parabola, n_w = n0 + n_t x + n_t2 x^2 with
# x = T/T0 - 1 and T0 at 27 C, and n_s and V_TH likewise. ln I_spec is a
# parabola in ln(T/T0). Each law's RMS residual over the temperatures is its
# fit error. progress, if given, is called with each temperature fitted.
proc lasvo::fit::device {sweep width window top {progress ""}} {
    variable t0
    set temperatures [lsort -real [dict keys $sweep]]
    if {[llength $temperatures] < 4} {
        error "the sweep holds [llength $temperatures] temperatures, and the fit needs 4"
    }
    set each {}
    set worst {0.0 {}}
    foreach celsius $temperatures {
        set result [temperature [dict get $sweep $celsius] $width $celsius $window $top]
        if {$progress ne ""} {
            {*}$progress $celsius
        }
        dict set each $celsius $result
        if {[dict get $result rms] > [lindex $worst 0]} {
            set worst [list [dict get $result rms] $celsius]
        }
    }

    # Temperature laws, each a parabola in its variable
    set xs [lmap celsius $temperatures {expr {($celsius + 273.15) / $t0 - 1.0}}]
    set logs [lmap celsius $temperatures {expr {log(($celsius + 273.15) / $t0)}}]
    foreach key {nw ns vth ispec} {
        set column($key) [lmap celsius $temperatures {dict get $each $celsius $key}]
    }
    lassign [quadratic $xs $column(nw) n_w] n0 n_t n_t2 n_error
    lassign [quadratic $xs $column(ns) n_s] ns0 ns_t ns_t2 ns_error
    lassign [quadratic $xs $column(vth) V_TH] vth0 k_t k_t2 vth_error
    lassign [quadratic $logs [lmap value $column(ispec) {expr {log($value)}}] I_spec] \
        log_ispec exponent exponent2 ispec_error
    return [dict create \
        n0 $n0 n_t $n_t n_t2 $n_t2 ns0 $ns0 ns_t $ns_t ns_t2 $ns_t2 \
        vth0 $vth0 k_t $k_t k_t2 $k_t2 \
        ispec0 [expr {exp($log_ispec)}] ispec_exp $exponent ispec_exp2 $exponent2 \
        errors [dict create n $n_error ns $ns_error vth $vth_error \
            ispec [expr {100.0 * (exp($ispec_error) - 1.0)}] \
            residual [lindex $worst 0] residual_at [lindex $worst 1]] \
        each $each]
}

# Least-squares parabola y = a + b x + c x^2 of a named law: {a b c rms}
proc lasvo::fit::quadratic {xs ys name} {
    if {[llength $xs] < 4 || [llength $xs] != [llength $ys]} {
        error "the $name law needs at least four temperatures"
    }
    set rows [lmap x $xs {list 1.0 $x [expr {$x * $x}]}]
    lassign [least_squares $rows $ys "the $name law's parabola"] solution cost
    lassign $solution a b c
    return [list $a $b $c [expr {sqrt($cost / [llength $xs])}]]
}

# Parameters of a device fit at a temperature
proc lasvo::fit::at {fitted celsius} {
    foreach key {table each} {
        if {[dict exists $fitted $key]} {
            return [interpolate [dict get $fitted $key] $celsius]
        }
    }
    return [law $fitted $celsius]
}

# Parameters of the temperature laws at a temperature
proc lasvo::fit::law {fitted celsius} {
    variable t0
    set x [expr {($celsius + 273.15) / $t0 - 1.0}]
    set log [expr {log(($celsius + 273.15) / $t0)}]
    dict with fitted {
        return [dict create \
            nw [expr {$n0 + $n_t * $x + $n_t2 * $x * $x}] \
            ns [expr {$ns0 + $ns_t * $x + $ns_t2 * $x * $x}] \
            vth [expr {$vth0 + $k_t * $x + $k_t2 * $x * $x}] \
            ispec [expr {$ispec0 * exp($ispec_exp * $log + $ispec_exp2 * $log * $log)}]]
    }
}

# Weights of the cubic spline through a table's temperatures at a
# temperature: {node weight ...}
#
# The spline has continuous slope and curvature and takes the same cubic
# over the first two and the last two intervals (not-a-knot), which it
# extends outside the table. A cubic through the four nearest temperatures
# alone jumps in slope where the four change, which gave the slope of
# Delta V_GS a ripple of about 1.5 uV/K between the 15 C steps of the
# characterisation, as large as the slope itself near the zero-TC point.
# kind names the table.
proc lasvo::fit::spline_weights {temperatures celsius kind} {
    variable splines
    set temperatures [lsort -real $temperatures]
    set count [llength $temperatures]
    if {$count < 4} {
        error "the $kind table holds $count temperatures, and interpolation needs 4"
    }
    if {![info exists splines($temperatures)]} {
        set splines($temperatures) [spline_curvatures $temperatures]
    }
    set curvatures $splines($temperatures)

    # Interval that holds the temperature, the end one outside the table
    set interval 0
    while {$interval < $count - 2 && [lindex $temperatures [expr {$interval + 1}]] < $celsius} {
        incr interval
    }
    set low [lindex $temperatures $interval]
    set high [lindex $temperatures [expr {$interval + 1}]]
    set span [expr {$high - $low}]
    set a [expr {($high - $celsius) / double($span)}]
    set b [expr {1.0 - $a}]
    set ca [expr {($a ** 3 - $a) * $span * $span / 6.0}]
    set cb [expr {($b ** 3 - $b) * $span * $span / 6.0}]
    set result {}
    foreach node $temperatures first [lindex $curvatures $interval] \
            second [lindex $curvatures [expr {$interval + 1}]] {
        set weight [expr {$ca * $first + $cb * $second}]
        if {$node == $low} {
            set weight [expr {$weight + $a}]
        } elseif {$node == $high} {
            set weight [expr {$weight + $b}]
        }
        lappend result $node $weight
    }
    return $result
}

# Matrix that maps a spline's node values to its curvatures at the nodes
#
# Row i holds the weights of each node value in the second derivative at
# node i, from the continuity of slope at the inner nodes and of the third
# derivative at the second and the last but one.
proc lasvo::fit::spline_curvatures {nodes} {
    set count [llength $nodes]
    set steps {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lappend steps [expr {double([lindex $nodes [expr {$i + 1}]] - [lindex $nodes $i])}]
    }
    set zero [lrepeat $count 0.0]
    set matrix {}
    set right {}

    # Third derivative continuous at the second node
    lassign $steps h0 h1
    set row $zero
    lset row 0 $h1
    lset row 1 [expr {-($h0 + $h1)}]
    lset row 2 $h0
    lappend matrix $row
    lappend right $zero

    # Slope continuous at every inner node
    for {set i 1} {$i < $count - 1} {incr i} {
        set before [lindex $steps [expr {$i - 1}]]
        set after [lindex $steps $i]
        set row $zero
        lset row [expr {$i - 1}] $before
        lset row $i [expr {2.0 * ($before + $after)}]
        lset row [expr {$i + 1}] $after
        lappend matrix $row
        set values $zero
        lset values [expr {$i - 1}] [expr {6.0 / $before}]
        lset values $i [expr {-6.0 / $before - 6.0 / $after}]
        lset values [expr {$i + 1}] [expr {6.0 / $after}]
        lappend right $values
    }

    # Third derivative continuous at the last but one node
    set last [expr {$count - 1}]
    set ha [lindex $steps end-1]
    set hb [lindex $steps end]
    set row $zero
    lset row [expr {$last - 2}] $hb
    lset row [expr {$last - 1}] [expr {-($ha + $hb)}]
    lset row $last $ha
    lappend matrix $row
    lappend right $zero
    return [math::linearalgebra::solvePGauss $matrix $right]
}

# Parameters between the fitted temperatures
#
# Each parameter, the specific current in its logarithm, follows the
# spline through the fitted temperatures, so that the slope in temperature
# stays smooth.
proc lasvo::fit::interpolate {table celsius} {
    set weights [spline_weights [dict keys $table] $celsius fit]
    set result {}
    foreach key {nw ns vth ispec} {
        set sum 0.0
        foreach {node weight} $weights {
            set value [dict get $table $node $key]
            if {$key eq "ispec"} {
                set value [expr {log($value)}]
            }
            set sum [expr {$sum + $weight * $value}]
        }
        dict set result $key [expr {$key eq "ispec" ? exp($sum) : $sum}]
    }
    return $result
}

# V_GS of the fitted laws at a current per um and a temperature
#
# The sweep's own residual against the model is added where the fit holds
# one, because the fit leaves a few tenths of a millivolt at a given density
# that drift with temperature, and the zero slope of Delta V_GS turns 3 uV/K
# of such drift into about 8 C.
proc lasvo::fit::vgs {fitted density celsius} {
    if {[dict exists $fitted table] && [dict exists $fitted residuals]} {
        return [node_vgs $fitted $density $celsius]
    }
    set volts [model_vgs [at $fitted $celsius] $density $celsius]
    if {[dict exists $fitted residuals]} {
        set volts [expr {$volts + [residual_at [dict get $fitted residuals] $density $celsius]}]
    }
    return $volts
}

# V_GS between the fitted temperatures, along the spline through the
# V_GS of each temperature's own fit and residual at the density
#
# Splining the parameters instead left a ripple in the slope of V_GS of
# about 1.4 uV/K, because the fitted n, V_TH and I_spec of neighbouring
# temperatures trade against each other, while V_GS itself is smooth.
proc lasvo::fit::node_vgs {fitted density celsius} {
    set table [dict get $fitted table]
    set residuals [dict get $fitted residuals]
    set sum 0.0
    foreach {node weight} [spline_weights [dict keys $table] $celsius fit] {
        set sum [expr {$sum + $weight * ([model_vgs [dict get $table $node] $density $node] \
            + [row_at [dict get $residuals $node] $density])}]
    }
    return $sum
}

# Residual of the sweep against the fitted model, in V
#
# Returns {celsius {density volts ...} ...} on a grid of steps densities for
# each decade from the window's bottom to the top, in A per um.
proc lasvo::fit::residuals {fitted sweep width low top {steps 10}} {
    set result {}
    set count [expr {int(floor($steps * log10($top / $low) + 1e-9))}]
    foreach celsius [lsort -real [dict keys $sweep]] {
        set parameters [dict get $fitted each $celsius]
        set row {}
        for {set index 0} {$index <= $count} {incr index} {
            set density [expr {$low * 10.0 ** ($index / double($steps))}]
            set simulated [sweep_vgs [dict get $sweep $celsius] [expr {$density * $width}]]
            lappend row $density [expr {$simulated - [model_vgs $parameters $density $celsius]}]
        }
        dict set result $celsius $row
    }
    return $result
}

# Residual at a density and temperature
#
# Linear in ln density within each temperature's row, held at the row's
# ends, and along the spline through the temperatures, as the parameters.
proc lasvo::fit::residual_at {table density celsius} {
    set sum 0.0
    foreach {node weight} [spline_weights [dict keys $table] $celsius residual] {
        set sum [expr {$sum + $weight * [row_at [dict get $table $node] $density]}]
    }
    return $sum
}

# Value of a {density value ...} row, linear in ln density
proc lasvo::fit::row_at {row density} {
    if {$density <= [lindex $row 0]} {
        return [lindex $row 1]
    }
    set previous {}
    foreach {d value} $row {
        if {$previous ne "" && $density <= $d} {
            lassign $previous d1 v1
            return [expr {$v1 + ($value - $v1) * log($density / $d1) / log($d / $d1)}]
        }
        set previous [list $d $value]
    }
    return [lindex $row end]
}

# V_GS of a sweep at a current, interpolated in ln I_D
proc lasvo::fit::sweep_vgs {points amps} {
    set previous {}
    foreach {volts current} $points {
        if {$previous ne ""} {
            lassign $previous v1 i1
            if {$i1 > 0 && $amps >= $i1 && $amps <= $current} {
                if {$current == $i1} {
                    return $v1
                }
                return [expr {$v1 + ($volts - $v1) * log($amps / $i1) / log($current / $i1)}]
            }
        }
        set previous [list $volts $current]
    }
    error "the sweep does not reach [format %.3g $amps] A"
}

# Largest error of the fitted V_GS against the sweep: {mV celsius level}
#
# Levels are in nA per um. The error is fitted minus simulated.
proc lasvo::fit::reproduce {fitted sweep width levels} {
    set worst {}
    foreach celsius [lsort -real [dict keys $sweep]] {
        foreach level $levels {
            set density [expr {$level * 1e-9}]
            set simulated [sweep_vgs [dict get $sweep $celsius] [expr {$density * $width}]]
            set error [expr {1000.0 * ([vgs $fitted $density $celsius] - $simulated)}]
            set worst [larger $worst [list $error $celsius $level]]
        }
    }
    return $worst
}

# The entry of larger magnitude, the first on a tie
proc lasvo::fit::larger {first second} {
    if {$first eq ""} {
        return $second
    }
    if {abs([lindex $second 0]) > abs([lindex $first 0])} {
        return $second
    }
    return $first
}

# Fit R = r0 (1 + tc1 (T - 27) + tc2 (T - 27)^2)
proc lasvo::fit::resistor {ohms} {
    set rows {}
    set values {}
    foreach celsius [lsort -real [dict keys $ohms]] {
        set x [expr {$celsius - 27.0}]
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend values [dict get $ohms $celsius]
    }
    lassign [least_squares $rows $values "the resistor law's parabola"] solution
    lassign $solution r0 b c

    # Relative residual of each temperature
    set sum 0.0
    foreach row $rows value $values {
        lassign $row one x square
        set sum [expr {$sum + (($r0 + $b * $x + $c * $square) / $value - 1.0) ** 2}]
    }
    return [dict create r0 $r0 tc1 [expr {$b / $r0}] tc2 [expr {$c / $r0}] \
        errors [dict create r [expr {100.0 * sqrt($sum / [llength $rows])}]]]
}

# Fit one corner's sweeps and check every bound
#
# Returns a dict with each device's laws, errors and worst reproduction
# error {mV celsius level}, and the resistor's law. A bound that is
# exceeded is an error that names the corner, the device and the figure.
# progress, if given, is called with step and a line of text after each
# device, and with detail and a line after each temperature.
proc lasvo::fit::corner {folder settings {progress ""}} {
    set name [file tail $folder]
    set count [dict size [dict get $settings devices]]
    set done 0
    set law [dict get $settings fit law]
    set result {}
    set widths [dict get [lasvo::files::read_vars [file join $folder widths.tcl] widths \
        "sweep widths"] widths]
    dict for {device entry} [dict get $settings devices] {
        set where "fit $name $device"
        if {![dict exists $widths $device] || [dict get $widths $device] != [dict get $entry w]} {
            set made [expr {[dict exists $widths $device] ? "[dict get $widths $device] um" : "no recorded width"}]
            error "$where: the sweeps in $folder were made at $made, not the settings' [dict get $entry w] um; run lasvo characterise again"
        }
        set sweep [read_sweep [file join $folder $device.csv]]
        set detail ""
        if {$progress ne ""} {
            set detail [list apply {{progress device celsius} {
                {*}$progress detail "$device fitted at $celsius C"
            }} $progress $device]
        }
        if {[catch {device $sweep [dict get $entry w] [dict get $entry window] \
                [dict get $entry top] $detail} fitted]} {
            error "$where: $fitted"
        }
        set errors [dict get $fitted errors]
        check $where "RMS error of V_GS at [dict get $errors residual_at] C" \
            [expr {1000.0 * [dict get $errors residual]}] [dict get $entry residual] mV
        check $where "V_TH law residual" [expr {1000.0 * [dict get $errors vth]}] \
            [dict get $law vth] mV
        check $where "n law residual" [dict get $errors n] [dict get $law n] ""
        check $where "specific current law residual" [dict get $errors ispec] \
            [dict get $law ispec] %
        if {[catch {reproduce $fitted $sweep [dict get $entry w] \
                [dict get $settings fit levels]} worst]} {
            error "$where: $worst"
        }
        lassign $worst error celsius level
        check $where "V_GS error at $level nA/um and $celsius C" $error \
            [dict get $entry reproduce] mV
        dict set fitted worst $worst
        set floor [lindex [dict get $entry window] 0]
        if {[dict exists $entry floor]} {
            set floor [dict get $entry floor]
        }
        if {[catch {residuals $fitted $sweep [dict get $entry w] [expr {$floor * 1e-9}] \
                [expr {[dict get $entry top] * 1e-9}]} residuals]} {
            error "$where: residuals: $residuals"
        }
        dict set fitted residuals $residuals
        dict set fitted table [dict get $fitted each]
        dict unset fitted each
        set size [dict create model [dict get $entry model] w [dict get $entry w] \
            l [dict get $entry l] window [dict get $entry window] floor $floor top [dict get $entry top]]
        if {[dict exists $entry vsb]} {
            dict set size vsb [dict get $entry vsb]
        }
        dict set result $device [dict merge $size $fitted]
        if {$progress ne ""} {
            {*}$progress step "$device fitted ([incr done] of $count devices)"
        }
    }
    foreach device [dict get $settings leakage devices] {
        set entry [dict get $settings devices $device]
        set path [file join $folder leak_$device.csv]
        if {[catch {leakage_table [read_leakage $path]} table]} {
            error "fit $name leakage of $device: $table"
        }
        dict set result leak_$device [dict create model [dict get $entry model] \
            w [dict get $entry w] l [dict get $entry l] junction [dict get $entry junction] \
            table $table]
    }
    set fitted [resistor [read_resistor [file join $folder resistor.csv]]]
    check "fit $name resistor" "R law residual" [dict get $fitted errors r] [dict get $law r] %
    dict set result resistor $fitted
    dict set result capacitors [read_capacitors [file join $folder capacitors.csv] \
        [dict keys [dict get $settings capacitors]]]
    return $result
}

# Read the capacitors CSV into a dict of name and farads
proc lasvo::fit::read_capacitors {path names} {
    set result {}
    foreach row [csv_lines $path "capacitor file" name,w_um,l_um,c_f] {
        lassign $row number line fields
        lassign $fields name w l farads
        if {![string is double -strict $farads] || $farads <= 0} {
            error "$path:$number: cannot read '$line'"
        }
        dict set result $name $farads
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path holds no capacitor '$name'"
        }
    }
    return $result
}

# Refuse a figure whose magnitude exceeds its bound
proc lasvo::fit::check {where figure value bound unit} {
    if {abs($value) > $bound} {
        error [format "%s: %s is %.3g%s, beyond the bound of %s%s" \
            $where $figure $value $unit $bound $unit]
    }
}

# Write a corner's fits as a generated Tcl file
proc lasvo::fit::write {path corner fits source} {
    set lines [list "# Fits at $corner" \
        "#" "# Generated by `lasvo fit` from $source; do not edit." "" "set fit \{"]
    dict for {device fitted} $fits {
        lappend lines "    $device \{"
        dict for {key value} $fitted {
            if {$key in {residuals table}} {
                # Residuals hold density and volts, the table names and values
                set pattern [dict get {residuals {%.5g %.4g} table {%s %.8g}} $key]
                lappend lines "        $key \{"
                dict for {celsius row} $value {
                    lappend lines "            $celsius \{[join [lmap {first second} $row {
                        format $pattern $first $second
                    }] { }]\}"
                }
                lappend lines "        \}"
            } elseif {[string is double -strict $value]} {
                lappend lines "        $key [format %.6g $value]"
            } else {
                lappend lines "        $key \{[format_dict $value]\}"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    lasvo::files::write_text $path [join $lines \n]\n
}

proc lasvo::fit::format_dict {values} {
    set words {}
    foreach value $values {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            lappend words [format %.4g $value]
        } else {
            lappend words $value
        }
    }
    return [join $words " "]
}

# Read a written fit file
proc lasvo::fit::load {path} {
    return [dict get [lasvo::files::read_vars $path fit fit] fit]
}

# Refuse a corner's sweeps unless they hold every point that the settings
# ask for
#
# Each device needs every temperature of the settings, each with one point
# for each step from 0 V to its stop, and the resistor every temperature.
proc lasvo::fit::complete {folder settings} {
    set name [file tail $folder]
    set asked [lasvo::characterise::named $settings]
    set temperatures [dict get $settings temperatures]
    dict for {device entry} [dict get $settings devices] {
        set path [file join $folder $device.csv]
        set sweep [read_sweep $path]
        set points [lasvo::characterise::points $settings $device]
        foreach celsius $temperatures {
            set found [expr {[dict exists $sweep $celsius] ? [llength [dict get $sweep $celsius]] / 2 : 0}]
            if {$found != $points} {
                error [format "fit %s %s: %s holds %d points at %s C, where %s asks for %d (0 to %s V in steps of %s V); run lasvo characterise again" \
                    $name $device $path $found $celsius $asked $points [dict get $entry stop] [dict get $settings step]]
            }
        }
        foreach celsius [dict keys $sweep] {
            if {$celsius ni $temperatures} {
                error "fit $name $device: $path holds points at $celsius C, which $asked does not ask for; run lasvo characterise again"
            }
        }
    }
    set points [lasvo::characterise::leakage_points $settings]
    foreach device [dict get $settings leakage devices] {
        set path [file join $folder leak_$device.csv]
        set sweep [read_leakage $path]
        foreach celsius $temperatures {
            set found [expr {[dict exists $sweep $celsius] ? [llength [dict get $sweep $celsius]] / 2 : 0}]
            if {$found != $points} {
                error [format "fit %s leakage of %s: %s holds %d points at %s C, where %s asks for %d (0 to %s V in steps of %s V); run lasvo characterise again" \
                    $name $device $path $found $celsius $asked $points \
                    [dict get $settings leakage stop] [dict get $settings leakage step]]
            }
        }
        foreach celsius [dict keys $sweep] {
            if {$celsius ni $temperatures} {
                error "fit $name leakage of $device: $path holds points at $celsius C, which $asked does not ask for; run lasvo characterise again"
            }
        }
    }
    set path [file join $folder resistor.csv]
    set measured [lsort -real [dict keys [read_resistor $path]]]
    if {$measured ne [lsort -real $temperatures]} {
        error "fit $name resistor: $path holds the temperatures [join $measured {, }] C, where $asked asks for [join $temperatures {, }] C; run lasvo characterise again"
    }
}

# Fit every corner and write the fit files and the report
proc lasvo::fit::run {corners settings input output {jobs 1}} {
    set started [clock milliseconds]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $input $name]
        if {![file isdirectory $folder]} {
            error "fit $name: $folder is missing; run lasvo characterise first"
        }
        complete $folder $settings
    }

    # Fit each corner in a child tclsh, at most jobs at once
    variable state
    array unset state
    array set state {running 0 done 0 failures {} all {}}
    set state(printed) [clock milliseconds]
    set names [lmap corner $corners {dict get $corner name}]
    set next 0
    while {$state(done) < [llength $names]} {
        while {$state(running) < $jobs && $next < [llength $names] && ![llength $state(failures)]} {
            set name [lindex $names $next]
            incr next
            puts "fit: fitting $name"
            flush stdout
            set script [list apply {{library folder settings} {
                lappend ::auto_path $library
                package require lasvo::fit
                set progress [list apply {{kind text} {
                    puts [list $kind $text]
                    flush stdout
                }}]
                if {[catch {lasvo::fit::corner $folder $settings $progress} result]} {
                    puts [list error $result]
                } else {
                    puts [list fits $result]
                }
            }} $lasvo::fit::library [file normalize [file join $input $name]] $settings]
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            fconfigure $channel -blocking 0
            set state(text,$name) ""
            fileevent $channel readable [list lasvo::fit::child $channel $name]
            incr state(running)
        }
        if {[llength $state(failures)] && !$state(running)} break
        vwait ::lasvo::fit::state(done)
    }
    set failures $state(failures)
    set all $state(all)
    array unset state
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # Write only once every corner has passed
    file mkdir $output
    dict for {name fits} $all {
        write [file join $output $name.tcl] $name $fits "build/char/$name"
    }
    set report [report $all]
    lasvo::files::write_text [file join $output report.md] $report\n
    puts $report
    puts [format "fit: %d corners in %.1f s, written to %s" [dict size $all] \
        [expr {([clock milliseconds] - $started) / 1000.0}] $output]
}

# Read the lines of one fitting process
#
# A device's line is printed as it comes, and a temperature's only after a
# quiet spell. The last line holds the fits or the error, and anything else
# is a failure of the process.
proc lasvo::fit::child {channel name} {
    variable state
    variable quiet_limit
    while {[gets $channel line] >= 0} {
        if {[catch {lindex $line 0} kind]} {
            set kind ""
        }
        if {$kind in {step detail} && [llength $line] == 2} {
            # Print a temperature only when nothing was printed for a while
            set now [clock milliseconds]
            if {$kind eq "step" || $now - $state(printed) >= 1000 * $quiet_limit} {
                puts "fit: $name [lindex $line 1]"
                flush stdout
                set state(printed) $now
            }
        } else {
            append state(text,$name) $line \n
        }
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set text $state(text,$name)
    unset state(text,$name)
    if {[catch {close $channel} message]} {
        lappend state(failures) "fit $name: the fitting process failed: $message"
    } elseif {[catch {lassign $text kind result}] || [llength $text] != 2 || $kind ni {fits error}} {
        lappend state(failures) "fit $name: the fitting process printed '[string range $text 0 200]'"
    } elseif {$kind eq "error"} {
        lappend state(failures) $result
    } else {
        dict set state(all) $name $result
        puts "fit: $name fitted"
        flush stdout
    }
    incr state(running) -1
    incr state(done)
}

# Table of the fitted laws and their worst errors
proc lasvo::fit::report {all} {
    set lines [list \
        "| Corner | Device | n_w at 27 C | n_t | V_TH at 27 C (mV) | k_t (mV) | I_spec at 27 C (nA/um) | Worst RMS error (mV) | Worst V_GS error (mV) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {name fits} $all {
        dict for {device fitted} $fits {
            if {$device in {resistor capacitors} || [string match leak_* $device]} continue
            dict with fitted {
                lassign $worst error celsius level
                lappend lines [format "| %s | %s | %.3f | %.3f | %.1f | %.1f | %.3g | %.2f | %+.2f at %s C, %s nA/um |" \
                    $name $device $n0 $n_t [expr {1000 * $vth0}] [expr {1000 * $k_t}] \
                    [expr {1e9 * $ispec0}] [expr {1000 * [dict get $errors residual]}] \
                    $error $celsius $level]
            }
        }
    }
    lappend lines "" "| Corner | Finger | Leakage of a junction half at 125 C, 0.5 V (pA) | at 1.0 V (pA) | at 27 C, 1.0 V (pA) |" "|---|---|---|---|---|"
    dict for {name fits} $all {
        dict for {device fitted} $fits {
            if {![string match leak_* $device]} continue
            lappend lines [format "| %s | %s, %s/%s um | %.2f | %.2f | %.4f |" $name \
                [string range $device 5 end] [dict get $fitted w] [dict get $fitted l] \
                [expr {1e12 * [leakage $fitted 0.5 125]}] [expr {1e12 * [leakage $fitted 1.0 125]}] \
                [expr {1e12 * [leakage $fitted 1.0 27]}]]
        }
    }
    lappend lines "" "| Corner | R at 27 C (kOhm) | tc1 (1/C) | tc2 (1/C2) | RMS error (%) |" "|---|---|---|---|---|"
    dict for {name fits} $all {
        dict with fits resistor {
            lappend lines [format "| %s | %.2f | %.3g | %.3g | %.2g |" $name \
                [expr {$r0 / 1000.0}] $tc1 $tc2 [dict get $errors r]]
        }
    }
    return [join $lines \n]
}
