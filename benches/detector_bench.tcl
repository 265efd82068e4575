# ==========================================================================
# detector_bench.tcl  vdd12 replica flip against the six shifters
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]
source [file join [file dirname [info script]] .. tcl detector.tcl]
source [file join [file dirname [info script]] .. tcl shift.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

namespace eval ::licta::detector_bench {
    variable samples 20
    variable floor   1.08
    variable guard   4.5
    variable stop    53e-6
}

# Even bits take their pin high and odd bits low, and every shifter starts
# in the state that its pin overturns, so all six flip on the ramp. The
# ramp runs at 13 mV/us through the band and en rises at 1 us, after the
# replica's preset.
proc ::licta::detector_bench::stimulus {prefix} {
    set lines [list \
        "Vdd     vdd   0 {vdd}" \
        "Vdd12   supply12 0 pwl(0 0 3u 0.45 [format %.6g $::licta::detector_bench::stop] 1.1)" \
        "Rdd12   supply12 vdd12 10"]
    set states {}
    set probes {}
    for {set bit 0} {$bit < 6} {incr bit} {
        if {$bit % 2 == 0} {
            lappend lines "Rtrim$bit vdd12 trim$bit 1k"
            lappend states "v(${prefix}sb$bit)={vdd}" "v(${prefix}s$bit)=0"
            lappend probes [list ${prefix}sb$bit fall]
        } else {
            lappend lines "Rtrim$bit trim$bit 0 1k"
            lappend states "v(${prefix}sb$bit)=0" "v(${prefix}s$bit)={vdd}"
            lappend probes [list ${prefix}s$bit fall]
        }
    }
    lappend lines ".ic [join $states]"
    return [list $lines $probes]
}

proc ::licta::detector_bench::control {name probes replica} {
    set nodes [concat [list vdd12] [lmap probe $probes {lindex $probe 0}] [list $replica]]
    set vectors [lmap node $nodes {string cat "v(" $node ")"}]
    return [list ".control" "save [join $vectors]" \
        "tran 10n [format %.6g $::licta::detector_bench::stop] 0 [expr {$name eq "detector" ? "10n" : "50n"}]" \
        "wrdata $name.txt [join $vectors]" ".endc"]
}

# flips of the six shifters and the replica, in volts of vdd12
proc ::licta::detector_bench::flips {path probes replica} {
    set nodes [concat [lmap probe $probes {lindex $probe 0}] [list $replica]]
    set table [::licta::wave::read_table $path [concat vdd12 $nodes]]
    set half [expr {[::licta::command::setting SIGNOFF_VDD] / 2.0}]
    set shifters [lmap probe $probes {::licta::detector::flip $table {*}[linsert $probe 1 $half]}]
    return [::licta::detector::margins $shifters \
        [::licta::detector::flip $table $replica $half rise] $::licta::detector_bench::floor]
}

# the shifter pairs with their inverters and loads, and the replica with its
# load, from the schematic licta_shift; the latches and drivers that follow
# them take no part in a flip and would only slow the mismatch samples
proc ::licta::detector_bench::block {} {
    lassign [stimulus xshift.] lines probes
    set circuits [::licta::netlist::read [file join $::licta::command::root build netlist licta.spice]]
    set circuit [::licta::netlist::subckt $circuits licta_shift]
    set kept {}
    foreach words [dict get $circuit lines] {
        if {[regexp -nocase {^xm((lp|ln|pa|pb|na|nb|nh|nk|gp|gn)[0-5]|ra|rb|rn|re|rp|rk|ru|ip1|in1)$} [lindex $words 0]]} {
            lappend kept $words
        }
    }
    if {[llength $kept] != 69} {
        error "expected 69 shifter and replica devices in licta_shift, found [llength $kept]"
    }
    dict set circuit lines $kept
    set body [concat [list [::licta::netlist::text $circuit licta_flips]] $lines [list \
        "Ven     drive 0 pwl(0 0 1u 0 1.001u {vdd})" \
        "Venb    drive_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)" \
        "Cdd12   vdd12 0 1p" \
        "Xshift  vdd 0 vdd12 drive_b drive 0 trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 licta_flips"]]
    return [list [join $body \n] $probes]
}

# the whole licta_shift from the schematic, powered up from 0 V in 0.2 us,
# preset and captured twice: first with vdd12 at 0 V since power-up and the
# pins low, then with vdd12 at the corner's level and the pins at code -22;
# the window stays open 150 ns each time. With vdd12 at 0 V each shifter
# has two held states, so an operating point at full vdd has no unique
# answer; the ramp lets the circuit choose, as at a chip's power-up
proc ::licta::detector_bench::capture {} {
    set circuits [::licta::netlist::read [file join $::licta::command::root build netlist licta.spice]]
    set lines [list [::licta::netlist::text [::licta::netlist::subckt $circuits licta_shift] licta_shift] \
        "Vdd     vdd   0 pwl(0 0 0.2u {vdd})" \
        "Vdd12   supply12 0 pwl(0 0 1.2u 0 1.3u {vdd12})" \
        "Rdd12   supply12 vdd12 10" \
        "Cdd12   vdd12 0 1p" \
        "Venb    en_b 0 pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.501u 0 1.0u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0)" \
        "Veni    en_i 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.0u {vdd} 1.001u 0 1.5u 0 1.501u {vdd})" \
        "Vstart  started 0 pwl(0 0 0.65u 0 0.651u {vdd} 1.0u {vdd} 1.2u 0 1.65u 0 1.651u {vdd})"]
    foreach bit {0 1 2 3 4 5} level [::licta::trim::bits -22] {
        if {$level} {
            lappend lines "Vbit$bit bit$bit 0 pwl(0 0 1.3u 0 1.301u 1)" "Bpin$bit pin$bit 0 v = v(bit$bit) * v(vdd12)"
        } else {
            lappend lines "Vbit$bit bit$bit 0 0" "Bpin$bit pin$bit 0 v = 0"
        }
        lappend lines "Rtrim$bit pin$bit trim$bit 1k" "Ctb$bit tb$bit 0 [expr {$bit == 5 ? "0.1p" : "0.2p"}]"
    }
    lappend lines \
        "Xshift  vdd 0 vdd12 en_b en_i started trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 licta_shift"
    return [join $lines \n]
}

# tb levels at the end of each capture, as bits
proc ::licta::detector_bench::capture_control {name} {
    set lines [list ".control" "save v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5)" "tran 1n 2u 0 20n"]
    set first 1
    foreach {case at} {absent 0.95u coded 1.95u} {
        foreach bit {0 1 2 3 4 5} {
            lappend lines "meas tran ${case}$bit find v(tb$bit) at=$at" \
                "echo \"${case}$bit \$&${case}$bit\" [expr {$first ? ">" : ">>"}] $name.txt"
            set first 0
        }
    }
    lappend lines ".endc"
    return $lines
}

# the corner's header with the mismatch sections and a fixed seed
proc ::licta::detector_bench::sample_header {seed} {
    set fh [open [::licta::command::setting SIGNOFF_HEADER] r]
    set text [read $fh]
    close $fh
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+cornerMOS[hl]v\.lib)\s+(mos_\w+)$} $line -> file section]} {
            if {![string match *_mismatch $section]} { set section ${section}_mismatch }
            set line ".lib $file $section"
            incr changed
        } elseif {[regexp {^\.option\s+seed=\S+(.*)$} $line -> rest]} {
            set line ".option seed=$seed$rest"
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 3} {
        error "the header has no MOS sections or seed to set for a mismatch sample"
    }
    set path [file join [::licta::command::setting SIGNOFF_DIR] header_$seed.spice]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

::licta::command::report {
    # nominal flips on the extracted cell
    lassign [::licta::detector_bench::stimulus xdut.xshift_] lines probes
    set body [concat $lines [list \
        "Ven     drive 0 pwl(0 0 1u 0 1.001u {vdd})" \
        "Rsource drive en 1k" \
        "Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 licta" \
        ".include [file join $::licta::command::root benches loads.spice]"] \
        [::licta::detector_bench::control detector $probes xdut.xshift_ry]]
    set circuit [::licta::netlist::text [::licta::command::flat_licta] licta]
    set nominal [::licta::detector_bench::flips [::licta::command::simulate detector \
        [::licta::command::deck "Licta vdd12 detector ramp" $circuit [join $body \n]]] $probes xdut.xshift_ry]

    # spread of both margins over fixed-seed mismatch samples of the block
    lassign [::licta::detector_bench::block] block block_probes
    # the captures run at ss, -40 C, 3.6 V only, where the replica flips
    # closest to the corner's vdd12 of 1.08 V
    set captures [expr {[::licta::command::setting SIGNOFF_CORNER] eq "slow_cold"
                        && [::licta::command::setting SIGNOFF_VDD] > 3.45}]
    set above {}
    set below {}
    for {set seed 1} {$seed <= $::licta::detector_bench::samples} {incr seed} {
        set deck [join [list "* licta_shift vdd12 ramp, mismatch sample $seed" \
            ".include [::licta::detector_bench::sample_header $seed]" $block \
            {*}[::licta::detector_bench::control sample_$seed $block_probes xshift.ry] ".end"] \n]
        set margins [::licta::detector_bench::flips [::licta::command::simulate sample_$seed $deck] \
            $block_probes xshift.ry]
        lappend above [dict get $margins above_mv]
        lappend below [dict get $margins below_mv]

        if {!$captures} { continue }
        set deck [join [list "* licta_shift captures, mismatch sample $seed" \
            ".include [::licta::detector_bench::sample_header $seed]" [::licta::detector_bench::capture] \
            {*}[::licta::detector_bench::capture_control capture_$seed] ".end"] \n]
        set levels [::licta::figures::read_pairs [::licta::command::simulate capture_$seed $deck]]
        set half [expr {[::licta::command::setting SIGNOFF_VDD] / 2.0}]
        foreach case {absent coded} code {0 -22} {
            set bits {}
            foreach bit {0 1 2 3 4 5} {
                ::licta::figures::require $levels [list $case$bit]
                lappend bits [expr {[dict get $levels $case$bit] > $half}]
            }
            lappend wrong($case) [::licta::shift::wrong_bits $bits $code]
        }
    }

    set guard $::licta::detector_bench::guard
    foreach name {above below} values [list $above $below] {
        set spread [::licta::detector::spread $values]
        set margin [dict get $nominal ${name}_mv]
        puts [format "margin_%s_mv = %.6g" $name $margin]
        puts [format "margin_%s_mean_mv = %.6g" $name [dict get $spread mean]]
        puts [format "margin_%s_sigma_mv = %.6g" $name [dict get $spread sigma]]
        set figure [expr {$name eq "above" ? "good_above_shifters_mv" : "good_below_vdd12_mv"}]
        puts [format "%s = %.6g" $figure [::licta::detector::guarded $margin $values $guard]]
    }
    puts [format "shifter_flip_v = %.6g" [dict get $nominal highest]]
    if {$captures} {
        puts "capture_absent_bits = [tcl::mathfunc::max {*}$wrong(absent)]"
        puts "capture_coded_bits = [tcl::mathfunc::max {*}$wrong(coded)]"
    }
}
