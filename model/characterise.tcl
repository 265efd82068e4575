# ==========================================================================
# characterise.tcl  Licta model parameters and agreement at one corner
# ==========================================================================

# Every parameter comes from block runs at -25, 0, 50 and 100 C or from
# enable cycles of the whole circuit at 0 and 100 C, never at the row's own
# temperature, where the model is judged against the extracted circuit. The
# temperatures of Q1 with R1, of the mirror and of the two fitting cycles run
# in one deck each.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl command.tcl]
source [file join $here .. tcl waveform.tcl]
source [file join $here fit.tcl]

namespace eval ::licta::model {
    variable root       [file dirname $::here]
    variable block_temps {-25 0 50 100}
    variable cycle_temps {0 100}
    variable tref       27
    variable legs       {leg0 leg1 leg2 leg3}
}

# --------------------------------------------------------------------------
# Blocks from the schematic
# --------------------------------------------------------------------------

proc ::licta::model::named_device {circuits cell name ports block} {
    set circuit [::licta::netlist::subckt $circuits $cell]
    foreach words [dict get $circuit lines] {
        if {[string equal -nocase [lindex $words 0] $name]} {
            return [::licta::netlist::text [dict create ports $ports lines [list $words]] $block]
        }
    }
    error "$cell has no device $name"
}

# --------------------------------------------------------------------------
# Q1 and R1: the core current where VBE equals the drop on R1
# --------------------------------------------------------------------------

proc ::licta::model::core_points {circuits} {
    variable block_temps
    set q1 [named_device $circuits licta_core XQ1 {qb vss} licta_q1]
    set r1 [::licta::netlist::r1_string $circuits licta_r1]

    # R1 carries the same current as Q1 through a unity CCCS; the trim
    # switches hold code 0, ST0 to ST4 on and ST5 off
    set body [list $q1 $r1 \
        "Iq 0 qsense dc 10u" "Vq qsense qb 0" "Xq1 qb 0 licta_q1" \
        "Vsw on 0 {vdd}" \
        "Fr 0 r1t Vq 1" "Xr1 r1t 0 on on on on on 0 licta_r1" ".control"]
    foreach temp $block_temps {
        lappend body "option temp=$temp" "dc Iq 4u 16u 0.05u" \
            "wrdata core_[slug $temp].txt v(qb) v(r1t)"
    }
    lappend body ".endc"
    ::licta::command::simulate core [::licta::command::deck "Q1 and R1 alone" "" [join $body \n]]

    set points {}
    foreach temp $block_temps {
        set table [::licta::wave::read_table \
            [file join [::licta::command::setting SIGNOFF_DIR] core_[slug $temp].txt] {vbe vr}]
        set current [dict get $table time]
        set gap {}
        foreach vbe [dict get $table vbe] vr [dict get $table vr] { lappend gap [expr {$vbe - $vr}] }
        set i [::licta::fit::root $current $gap]
        set vbe [interpolate $current [dict get $table vbe] $i]
        lappend points [dict create temp $temp current $i vbe $vbe r1 [expr {$vbe / $i}]]
    }
    return $points
}

proc ::licta::model::slug {temp} {
    return [string map {- m} $temp]
}

proc ::licta::model::interpolate {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$x lies outside the sweep"
}

# --------------------------------------------------------------------------
# Output mirror: copy ratio and compliance knee
# --------------------------------------------------------------------------

# P2 as the diode that sets pg, fed with the core current of each temperature
proc ::licta::model::mirror_points {circuits core} {
    set p2 [named_device $circuits licta_core XP2 {pg vdd} licta_p2]
    set mirror [::licta::netlist::text [::licta::netlist::subckt $circuits licta_mirror] licta_mirror]
    set vdd [::licta::command::setting SIGNOFF_VDD]

    set lines [list $p2 $mirror \
        "Vdd vdd 0 {vdd}" \
        "Iref pg 0 dc 10u" \
        "Xp2 pg vdd licta_p2" \
        "Xmirror vdd 0 pg 0 vdd pc iout0 iout1 iout2 iout3 licta_mirror" \
        "Vhold iout0 0 0" \
        "Xload1 iout1 0 leg_load" "Xload2 iout2 0 leg_load" "Xload3 iout3 0 leg_load" \
        ".control"]
    foreach point $core {
        set name mirror_[slug [dict get $point temp]]
        lappend lines "option temp=[dict get $point temp]" \
            "alter @iref\[dc\] = [dict get $point current]" "op" \
            "let legs = (i(v.xload1.vsense) + i(v.xload2.vsense) + i(v.xload3.vsense)) / 3" \
            "echo \"legs \$&legs\" > $name.txt" \
            "let held = i(vhold)" \
            "echo \"held \$&held\" >> $name.txt" \
            "dc Vhold 0 $vdd 0.01" \
            "let leg = i(vhold)" \
            "wrdata ${name}_knee.txt leg" \
            "destroy all"
    }
    lappend lines ".endc"
    ::licta::command::simulate mirror [::licta::command::deck "Licta output mirror alone" "" [join $lines \n]]

    set dir [::licta::command::setting SIGNOFF_DIR]
    set points {}
    foreach point $core {
        set temp [dict get $point temp]
        set name mirror_[slug $temp]
        set pairs [::licta::figures::read_pairs [file join $dir $name.txt]]
        ::licta::figures::require $pairs {legs held}
        set ratio [expr {[dict get $pairs legs] / [dict get $point current]}]

        # headroom at which the held leg falls to half of its value at vss
        set sweep [::licta::wave::read_table [file join $dir ${name}_knee.txt] {leg}]
        set headroom {}
        foreach v [dict get $sweep time] { lappend headroom [expr {$vdd - $v}] }
        set half [expr {[dict get $pairs held] / 2.0}]
        set knee [::licta::fit::root [lreverse $headroom] [lreverse [dict get $sweep leg]] $half]
        lappend points [dict create temp $temp ratio $ratio knee [expr {$knee / (0.5 * log(3.0))}]]
    }
    return $points
}

# --------------------------------------------------------------------------
# Enable cycles of a netlist
# --------------------------------------------------------------------------

# enable cycles at each of temps in one deck ("" keeps the run's own): settle,
# ready, final legs, supply on, and off from 24 us after the disable edge as
# in the off bench, because the supply current still falls slowly tens of
# microseconds after the edge
proc ::licta::model::cycles {name circuit instance temps step} {
    variable legs
    set control {}
    foreach temp $temps {
        set table [expr {$temp eq "" ? $name : "${name}_[slug $temp]"}]
        if {$temp ne ""} { lappend control "option temp=$temp" }
        lappend control "tran 2n 40u 0 $step" "let supply = -i(vdd)" \
            "wrdata $table.txt v(drive) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense) supply" \
            "destroy all"
    }
    set body [join [list \
        "Vdd     vdd   0 {vdd}" \
        "Vdd12   supply12 0 {vdd12}" \
        "Rdd12   supply12 vdd12 10" \
        "Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)" \
        "Rsource drive en 1k" \
        $instance \
        ".include [file join $::licta::model::root benches loads.spice]" \
        ".control" {*}$control ".endc"] \n]
    ::licta::command::simulate $name [::licta::command::deck "Licta enable cycles" $circuit $body]

    set dir [::licta::command::setting SIGNOFF_DIR]
    set found [dict create]
    foreach temp $temps {
        set path [file join $dir [expr {$temp eq "" ? $name : "${name}_[slug $temp]"}].txt]
        set table [::licta::wave::read_table $path [concat drive ready $legs supply]]
        set figures [::licta::wave::ready_figures $table $legs]
        set time [dict get $table time]
        set sum 0.0
        foreach leg $legs {
            set sum [expr {$sum + [::licta::wave::mean $time [dict get $table $leg] 5.4e-6 5.9e-6]}]
        }
        dict set figures leg [expr {$sum / [llength $legs]}]
        dict set figures supply_on [::licta::wave::mean $time [dict get $table supply] 5.4e-6 5.9e-6]
        dict set figures supply_off [::licta::wave::mean $time [dict get $table supply] 30e-6 40e-6]
        dict set found $temp $figures
    }
    return $found
}

# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

::licta::command::report {
    set circuits [::licta::netlist::read [file join $::licta::model::root build netlist licta.spice]]
    set flat [::licta::netlist::text [::licta::command::flat_licta] licta]
    set dut "Xdut vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta"

    set core [::licta::model::core_points $circuits]
    set mirror [::licta::model::mirror_points $circuits $core]
    # The cell's cycles step at most 10 ns, the judged one 8 ns: at 100 ns
    # its ready trip came 32 ns early at fast_hot, 100 C, from 20 ns Q1
    # stopped in other benches at -40 C, and at 10 ns Q1 stopped 0.23 us
    # after the enable edge in the N2 fault's copy at tt, 27 C (failure
    # note 27). The model's smooth edges need 2 ns to place the 1% point of
    # the settling within 1 ns.
    set cycles [::licta::model::cycles fits $flat $dut $::licta::model::cycle_temps 10n]
    lassign [::licta::fit::parameters $core $mirror $cycles $::licta::model::tref] parameters residuals

    # the judged point: the row's temperature, the corner's supply
    set osdi [file join $::licta::model::root build model licta.osdi]
    if {![file readable $osdi]} {
        error "compiled model $osdi is missing (make model)"
    }
    set circuit [dict get [::licta::model::cycles circuit $flat $dut {""} 8n] {}]
    set model [dict get [::licta::model::cycles model [::licta::fit::card $parameters] \
        "Ndut vdd 0 en ready iout0 iout1 iout2 iout3 licta_card" {""} 2n] {}]

    set error_pct [expr {100 * ([dict get $model leg] / [dict get $circuit leg] - 1)}]
    puts [format "model_error_pct = %.6g" [expr {abs($error_pct)}]]
    puts [format "model_error_signed_pct = %.6g" $error_pct]
    puts [format "model_leg_ua = %.6g" [expr {1e6 * [dict get $model leg]}]]
    puts [format "circuit_leg_ua = %.6g" [expr {1e6 * [dict get $circuit leg]}]]
    foreach name {settle_us ready_us} {
        puts [format "model_%s = %.6g" $name [dict get $model $name]]
        puts [format "circuit_%s = %.6g" $name [dict get $circuit $name]]
    }
    puts [format "model_off_na = %.6g" [expr {1e9 * [dict get $model supply_off]}]]
    puts [format "circuit_off_na = %.6g" [expr {1e9 * [dict get $circuit supply_off]}]]
    dict for {name value} $residuals { puts [format "%s = %.6g" $name $value] }
    foreach name {vbe0 a1 r10 b1 k vknee tau tau_ready ioff0 ioff_tk overhead} {
        puts [format "card_%s = %.6g" $name [dict get $parameters $name]]
    }
}
