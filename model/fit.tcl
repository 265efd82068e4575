# ==========================================================================
# fit.tcl           Polynomial fits and crossings for the model bench
# ==========================================================================

namespace eval ::licta::fit {
    namespace export polynomial evaluate root spread parameters card
}

proc ::licta::fit::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name holds '$value', which is not a number"
        }
    }
}

# least-squares polynomial through (xs, ys) about x0; coefficients from the
# constant term up, and the largest residual
proc ::licta::fit::polynomial {xs ys degree {x0 0.0}} {
    numbers x $xs
    numbers y $ys
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    set terms [expr {$degree + 1}]
    if {[llength $xs] < $terms} {
        error "[llength $xs] points cannot fix a polynomial of degree $degree"
    }

    # normal equations, one row per coefficient
    set matrix {}
    for {set row 0} {$row < $terms} {incr row} {
        set line {}
        for {set column 0} {$column <= $terms} {incr column} { lappend line 0.0 }
        lappend matrix $line
    }
    foreach x $xs y $ys {
        set d [expr {$x - $x0}]
        for {set row 0} {$row < $terms} {incr row} {
            for {set column 0} {$column < $terms} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $d ** ($row + $column)}]
            }
            lset matrix $row $terms [expr {[lindex $matrix $row $terms] + $y * $d ** $row}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set pivot 0} {$pivot < $terms} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $terms} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "the x values cannot fix a polynomial of degree $degree"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set head [lindex $matrix $pivot $pivot]
        for {set row 0} {$row < $terms} {incr row} {
            if {$row == $pivot} { continue }
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column $pivot} {$column <= $terms} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $terms} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $terms] / [lindex $matrix $row $row]}]
    }

    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {max($residual, abs([evaluate $coefficients $x $x0] - $y))}]
    }
    return [dict create coefficients $coefficients residual $residual]
}

proc ::licta::fit::evaluate {coefficients x {x0 0.0}} {
    set sum 0.0
    set power 0
    foreach c $coefficients {
        set sum [expr {$sum + $c * ($x - $x0) ** $power}]
        incr power
    }
    return $sum
}

# first x at which y crosses level, interpolated between samples
proc ::licta::fit::root {xs ys {level 0.0}} {
    numbers x $xs
    numbers y $ys
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a crossing needs two or more points of equal count"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set a [expr {$y0 - $level}]
        set b [expr {$y1 - $level}]
        if {$a == 0} { return $x0 }
        if {$a * $b < 0 || $b == 0} {
            return [expr {$x0 + ($x1 - $x0) * double($a) / ($a - $b)}]
        }
    }
    error "y never crosses $level between x = [lindex $xs 0] and [lindex $xs end]"
}

# mean of the values and the largest deviation from it, in percent of the mean
proc ::licta::fit::spread {values} {
    numbers value $values
    if {![llength $values]} {
        error "no values to average"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        error "values average to zero"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value / $mean - 1) * 100)}]
    }
    return [dict create mean $mean spread_pct $worst]
}

# --------------------------------------------------------------------------
# Model card
# --------------------------------------------------------------------------

proc ::licta::fit::parameters {core mirror cycles tref} {
    set temps {}
    set vbes {}
    set resistances {}
    foreach point $core {
        lappend temps [dict get $point temp]
        lappend vbes [dict get $point vbe]
        lappend resistances [dict get $point r1]
    }
    set vbe_fit [polynomial $temps $vbes 2 $tref]
    set r1_fit  [polynomial $temps $resistances 2 $tref]
    lassign [dict get $vbe_fit coefficients] vbe0 a1 a2
    lassign [dict get $r1_fit coefficients] r10 r1 r2

    set ratios {}
    set knees {}
    foreach point $mirror {
        lappend ratios [dict get $point ratio]
        lappend knees [dict get $point knee]
    }
    set k [spread $ratios]
    set knee [spread $knees]

    # settling and ready scale to one time constant: 1% after ln(100) tau,
    # ready at half of its state after ln(2) tau_ready
    if {[dict size $cycles] != 2} {
        error "settling and leakage need enable cycles at two temperatures, not [dict size $cycles]"
    }
    lassign [lsort -real [dict keys $cycles]] cold hot
    set c [dict get $cycles $cold]
    set h [dict get $cycles $hot]
    set span [expr {double($hot - $cold)}]
    set tau_cold [expr {[dict get $c settle_us] * 1e-6 / log(100)}]
    set tau_hot  [expr {[dict get $h settle_us] * 1e-6 / log(100)}]
    set ready_cold [expr {[dict get $c ready_us] * 1e-6 / log(2)}]
    set ready_hot  [expr {[dict get $h ready_us] * 1e-6 / log(2)}]
    set tau [expr {$tau_cold + ($tau_hot - $tau_cold) * ($tref - $cold) / $span}]
    set tau_ready [expr {$ready_cold + ($ready_hot - $ready_cold) * ($tref - $cold) / $span}]

    set off_cold [dict get $c supply_off]
    set off_hot  [dict get $h supply_off]
    if {$off_cold <= 0 || $off_hot <= $off_cold} {
        error "off current $off_cold A at $cold C and $off_hot A at $hot C is not a rising leakage"
    }
    set ioff_tk [expr {$span / log($off_hot / $off_cold)}]

    set overheads {}
    foreach figures [list $c $h] {
        set leg [dict get $figures leg]
        lappend overheads [expr {([dict get $figures supply_on] - 4 * $leg) / $leg}]
    }

    set card [dict create \
        tref $tref vbe0 $vbe0 a1 $a1 a2 $a2 r10 $r10 \
        b1 [expr {$r1 / $r10}] b2 [expr {$r2 / $r10}] \
        k [dict get $k mean] vknee [dict get $knee mean] \
        overhead [expr {([lindex $overheads 0] + [lindex $overheads 1]) / 2}] \
        tau $tau tau_tc [expr {($tau_hot - $tau_cold) / $span / $tau}] \
        tau_ready $tau_ready tau_ready_tc [expr {($ready_hot - $ready_cold) / $span / $tau_ready}] \
        ioff0 [expr {$off_cold * exp(($tref - $cold) / $ioff_tk)}] ioff_tk $ioff_tk]
    set residuals [dict create \
        vbe_fit_residual_mv [expr {1e3 * [dict get $vbe_fit residual]}] \
        r1_fit_residual_pct [expr {100 * [dict get $r1_fit residual] / $r10}] \
        mirror_ratio_spread_pct [dict get $k spread_pct] \
        knee_spread_pct [dict get $knee spread_pct]]
    return [list $card $residuals]
}

proc ::licta::fit::card {parameters} {
    set words {}
    dict for {name value} $parameters { lappend words [format "%s=%.8g" $name $value] }
    return ".model licta_card licta [join $words]"
}
