# ==========================================================================
# shift_bench.tcl   Trim capture with vdd12 late, absent, racing and changing
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]
source [file join [file dirname [info script]] .. tcl shift.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

namespace eval ::licta::shift_bench {
    variable stop 58e-6
    # pin codes from (us), each bit driven at vdd12 with 0.2 ns edges
    variable codes {0 0 21.5 -16 27.0 21 27.5 -22 28.0 21 28.3 0 30.0 -16 31.0 0 39.6 -22}
}

# Events (us): vdd ramps to 5 with en tied high and vdd12 off; vdd12 rises
# at 20, and the pins take code -16 at 21.5 while enabled; an enable edge at
# 24 captures -16; from 27 to 28.3 the pins swing between 21 and -22, every
# bit against its neighbours, then return to 0 while enabled; the pins take
# -16 at 30 while disabled, and vdd12 and the pins fall at 30.5; an enable edge at 32
# with vdd12 absent; vdd12 and code 0 return for the reference edge at 36.5.
# The pins take -22 at 39.6, the supplies fall, and vdd ramps again from 43
# to 48 with en tied high while vdd12 crosses the detector's band (0.45 to
# 1.1 V from 46 to 51), so the capture window closes in the race; the edge
# at 55 takes -22 with vdd12 settled.
proc ::licta::shift_bench::stimulus {} {
    variable codes
    set lines [list \
        "Vdd     vdd   0 pwl(0 0 5u {vdd} 40.5u {vdd} 41.5u 0 43u 0 48u {vdd})" \
        "Ven     drive 0 pwl(0 0 5u {vdd} 23u {vdd} 23.001u 0 24u 0 24.001u {vdd} 29.5u {vdd} 29.501u 0" \
        "+                   32u 0 32.001u {vdd} 35u {vdd} 35.001u 0 36.5u 0 36.501u {vdd}" \
        "+                   40.5u {vdd} 41.5u 0 43u 0 48u {vdd} 54u {vdd} 54.001u 0 55u 0 55.001u {vdd})" \
        "Rsource drive en 1k" \
        "Vdd12   supply12 0 pwl(0 0 20u 0 21u {vdd12} 30.5u {vdd12} 31u 0 35.5u 0 36u {vdd12}" \
        "+                      40u {vdd12} 40.5u 0 46u 0.45 51u 1.1 52u {vdd12})" \
        "Rdd12   supply12 vdd12 10"]
    for {set bit 0} {$bit < 6} {incr bit} {
        set points [list 0 "{vdd12}"]
        set level 0
        foreach {start code} $codes {
            set next [lindex [::licta::trim::bits $code] $bit]
            if {$next != $level} {
                lappend points [format %.6gu $start] [drive $level] [format %.6gu [expr {$start + 0.0002}]] [drive $next]
                set level $next
            }
        }
        # a pin of the 1.2 V logic: an inverter on vdd12, so a high pin
        # follows vdd12 as it ramps or falls
        lappend lines "Vbit$bit bit$bit 0 pwl([join $points])" \
            "XPpin$bit trim$bit bit$bit vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1" \
            "XNpin$bit trim$bit bit$bit 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1"
    }
    lappend lines \
        "Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 licta" \
        ".include [file join $::licta::command::root benches loads.spice]"
    return $lines
}

# the inverter's input for a pin level
proc ::licta::shift_bench::drive {level} {
    return [expr {$level ? 0 : "{vdd12}"}]
}

# leg 0 over the quiet stretch of each event, and the peak of every net
# that a thin-oxide device touches
proc ::licta::shift_bench::control {thin} {
    set windows {before 19 20 after 22.5 23 next 26 27 held 28.5 29.5 absent 34 35
                 reference 38.5 39.5 race 53 54 coded 57 58}
    set vectors [list i(v.xload0.vsense)]
    foreach net $thin { lappend vectors [probe $net] }
    set lines [list ".control" "save [join $vectors]" \
        "tran 0.1n [format %.6g $::licta::shift_bench::stop] 0 10n"]
    set first 1
    foreach {name from to} $windows {
        lappend lines "meas tran $name avg i(v.xload0.vsense) from=${from}u to=${to}u" \
            "echo \"$name \$&$name\" [expr {$first ? ">" : ">>"}] shift.txt"
        set first 0
    }
    foreach net $thin index [::licta::trim::indices $thin] {
        lappend lines "meas tran peak$index max [probe $net]" "echo \"peak$index \$&peak$index\" >> shift.txt"
    }
    lappend lines ".endc"
    return $lines
}

# licta's ports are the deck's nets; inner nets lie inside xdut
proc ::licta::shift_bench::probe {net} {
    if {$net in {vdd12 trim0 trim1 trim2 trim3 trim4 trim5}} {
        return "v($net)"
    }
    return "v(xdut.$net)"
}

# licta_shift alone with vdd12 off, enabled, from the schematic; the
# cross-coupled pairs (Mpa, Mpb) draw from their own source. vdd rises from
# 0 V, so each pair takes the state that its circuit gives at power-up: an
# operating point at full vdd has two held states and an unstable one
# between them to land on (failure note 32)
proc ::licta::shift_bench::block {} {
    set circuits [::licta::netlist::read [file join $::licta::command::root build netlist licta.spice]]
    set circuit [::licta::netlist::subckt $circuits licta_shift]
    set lines {}
    set split 0
    foreach words [dict get $circuit lines] {
        if {[regexp -nocase {^xmp[ab][0-5]$} [lindex $words 0]]} {
            set words [lmap word $words {expr {$word eq "vdd" ? "vshift" : $word}}]
            incr split
        }
        lappend lines $words
    }
    if {$split != 12} {
        error "expected twelve shifter PMOS (Mpa, Mpb) in licta_shift, found $split"
    }
    dict set circuit lines $lines
    dict set circuit ports [concat [dict get $circuit ports] vshift]
    set shift [::licta::netlist::text $circuit licta_shift_split]
    return [join [list $shift \
        "Vdd    vdd    0 pwl(0 0 1u {vdd})" \
        "Vshift vshift 0 pwl(0 0 1u {vdd})" \
        "Vdd12  vdd12  0 0" \
        "Ven    en_i   0 pwl(0 0 1u {vdd})" \
        "Xshift vdd 0 vdd12 0 en_i 0 0 0 0 0 0 0 tb0 tb1 tb2 tb3 tb4 tb5 vshift licta_shift_split" \
        ".control" "save i(vshift)" "tran 1n 6u 0 10n" "meas tran drawn avg i(vshift) from=5u to=6u" \
        "let supply = -drawn" "echo \"supply \$&supply\" > block.txt" ".endc"] \n]
}

::licta::command::report {
    set flat [::licta::command::flat_licta]
    set thin [::licta::shift::thin_nets $flat]
    set body [join [concat [::licta::shift_bench::stimulus] [::licta::shift_bench::control $thin]] \n]
    set pairs [::licta::figures::read_pairs [::licta::command::simulate shift \
        [::licta::command::deck "Licta trim capture" [::licta::netlist::text $flat licta] $body]]]
    ::licta::figures::require $pairs {before after next held absent reference race coded}
    set reference [dict get $pairs reference]
    proc percent {a b} { expr {100 * ($a / $b - 1)} }

    set late [percent [dict get $pairs before] $reference]
    set later [percent [dict get $pairs after] $reference]
    puts [format "shift_late_pct = %.6g" [expr {abs($later) > abs($late) ? $later : $late}]]
    puts [format "shift_next_pct = %.6g" [percent [dict get $pairs next] $reference]]
    puts [format "shift_hold_pct = %.6g" [percent [dict get $pairs held] [dict get $pairs next]]]
    puts [format "shift_absent_pct = %.6g" [percent [dict get $pairs absent] $reference]]
    puts [format "shift_race_pct = %.6g" [::licta::shift::nearer_pct [dict get $pairs race] $reference [dict get $pairs coded]]]
    puts [format "shift_race_to_zero_pct = %.6g" [percent [dict get $pairs race] $reference]]
    puts [format "shift_coded_pct = %.6g" [percent [dict get $pairs coded] $reference]]

    # thin-oxide terminals against the corner's vdd12
    set peaks [dict create]
    foreach net $thin index [::licta::trim::indices $thin] {
        ::licta::figures::require $pairs [list peak$index]
        dict set peaks $net [dict get $pairs peak$index]
    }
    lassign [::licta::shift::highest $peaks [::licta::command::setting SIGNOFF_VDD12]] above worst
    set fh [open [file join [::licta::command::setting SIGNOFF_DIR] thin.txt] w]
    dict for {net peak} $peaks { puts $fh [format "%-24s %8.4f" $net $peak] }
    puts $fh "# worst $worst"
    close $fh
    puts [format "thin_oxide_above_vdd12_v = %.6g" $above]

    set block [::licta::figures::read_pairs [::licta::command::simulate block \
        [::licta::command::deck "licta_shift with vdd12 off" "" [::licta::shift_bench::block]]]]
    ::licta::figures::require $block {supply}
    puts [format "shift_vdd_na = %.6g" [expr {1e9 * [dict get $block supply]}]]
}
