# ==========================================================================
# shift_bench.tcl   Trim capture with vdd12 late, absent and changing
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

# Events (us): vdd ramps to 5 with en tied high and vdd12 off; vdd12 rises
# at 20 and the pins take code -16 at 21.5 while enabled; a new enable edge
# at 24 captures -16; the pins return to 0 at 27 while enabled; the pins take
# -16 at 30 while disabled, then vdd12 and the pins fall at 30.5; an enable
# edge at 32 with vdd12 absent; vdd12 and code 0 back for the reference edge
# at 36.5.
set body "
Vdd     vdd   0 pwl(0 0 5u {vdd})
Ven     drive 0 pwl(0 0 5u {vdd} 23u {vdd} 23.001u 0 24u 0 24.001u {vdd} 29.5u {vdd} 29.501u 0
+                   32u 0 32.001u {vdd} 35u {vdd} 35.001u 0 36.5u 0 36.501u {vdd})
Rsource drive en 1k
Vdd12   supply12 0 pwl(0 0 20u 0 21u {vdd12} 30.5u {vdd12} 31u 0 35.5u 0 36u {vdd12})
Rdd12   supply12 vdd12 10
Vcode   code  0 pwl(0 0 21.5u 0 21.501u {vdd12} 27u {vdd12} 27.001u 0 30u 0 30.001u {vdd12} 30.5u {vdd12} 31u 0)
Rtrim4  code  trim4 1k
Rtrim5  code  trim5 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 trim4 trim5 licta
.include [file join $::licta::command::root benches loads.spice]

.control
save i(v.xload0.vsense)
tran 2n 39.5u 0 10n
meas tran before avg i(v.xload0.vsense) from=19u to=20u
meas tran after avg i(v.xload0.vsense) from=22.5u to=23u
meas tran next avg i(v.xload0.vsense) from=26u to=27u
meas tran held avg i(v.xload0.vsense) from=28.5u to=29.5u
meas tran absent avg i(v.xload0.vsense) from=34u to=35u
meas tran reference avg i(v.xload0.vsense) from=38.5u to=39.5u
echo \"before \$&before\" > shift.txt
echo \"after \$&after\" >> shift.txt
echo \"next \$&next\" >> shift.txt
echo \"held \$&held\" >> shift.txt
echo \"absent \$&absent\" >> shift.txt
echo \"reference \$&reference\" >> shift.txt
.endc
"

# licta_shift alone with vdd12 off, enabled, from the schematic; the
# cross-coupled pairs (Mpa, Mpb) draw from their own source
proc ::licta::command::shifter_block {} {
    variable root
    set circuits [::licta::netlist::read [file join $root build netlist licta.spice]]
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
        "Vdd    vdd    0 {vdd}" \
        "Vshift vshift 0 {vdd}" \
        "Vdd12  vdd12  0 0" \
        "Ven    en_i   0 {vdd}" \
        "Xshift vdd 0 vdd12 0 en_i 0 0 0 0 0 0 0 tb0 tb1 tb2 tb3 tb4 tb5 vshift licta_shift_split" \
        ".control" "op" "let supply = -i(vshift)" "echo \"supply \$&supply\" > block.txt" ".endc"] \n]
}

::licta::command::report {
    set circuit [::licta::netlist::text [::licta::command::flat_licta] licta]
    set pairs [::licta::figures::read_pairs [::licta::command::simulate shift \
        [::licta::command::deck "Licta trim capture" $circuit $body]]]
    ::licta::figures::require $pairs {before after next held absent reference}
    set reference [dict get $pairs reference]
    proc percent {a b} { expr {100 * ($a / $b - 1)} }

    set late [percent [dict get $pairs before] $reference]
    set later [percent [dict get $pairs after] $reference]
    puts [format "shift_late_pct = %.6g" [expr {abs($later) > abs($late) ? $later : $late}]]
    puts [format "shift_next_pct = %.6g" [percent [dict get $pairs next] $reference]]
    puts [format "shift_hold_pct = %.6g" [percent [dict get $pairs held] [dict get $pairs next]]]
    puts [format "shift_absent_pct = %.6g" [percent [dict get $pairs absent] $reference]]

    set block [::licta::figures::read_pairs [::licta::command::simulate block \
        [::licta::command::deck "licta_shift with vdd12 off" "" [::licta::command::shifter_block]]]]
    ::licta::figures::require $block {supply}
    puts [format "shift_vdd_na = %.6g" [expr {1e9 * [dict get $block supply]}]]
}
