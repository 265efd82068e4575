# ==========================================================================
# netlist.test      Netlist reading, flattening and bench edits
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist.tcl]
set cases [file join $root tests cases netlist]

proc case {name} { return [file join $::cases $name] }

test netlist-1.1 {flattening prefixes inner nets and keeps ports} -body {
    set flat [::licta::netlist::flatten [::licta::netlist::read [case hier.spice]] top]
    join [lmap line [dict get $flat lines] {join $line}] \n
} -result {Xxone_XM1 n1 in vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
Xxone_XM2 n1 in vss vss sg13_hv_nmos w=1u l=0.6u ng=1
Xxone_XR1 n1 xone_mid vss rhigh w=0.5e-6 l=10e-6 b=0
Xxone_XC1 xone_mid vss cparasitic C=2f
Xxtwo_XM1 out n1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
Xxtwo_XM2 out n1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
Xxtwo_XR1 out xtwo_mid vss rhigh w=0.5e-6 l=10e-6 b=0
Xxtwo_XC1 xtwo_mid vss cparasitic C=2f
C9 out in 0.5f}

test netlist-1.2 {continuation lines are joined} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    lindex [dict get $circuit lines] 0 end
} -result {pre_layout=0}

test netlist-1.3 {a subcircuit without .ends fails} -body {
    ::licta::netlist::read [case unclosed.spice]
} -returnCodes error -match glob -result {*has no .ends}

test netlist-1.4 {a continuation before any statement fails} -body {
    ::licta::netlist::read [case garbled.spice]
} -returnCodes error -match glob -result {*continuation line before any statement}

test netlist-1.5 {a missing netlist fails} -body {
    ::licta::netlist::read [case no_such.spice]
} -returnCodes error -match glob -result {*is missing}

test netlist-1.6 {a missing subcircuit fails} -body {
    ::licta::netlist::subckt [::licta::netlist::read [case hier.spice]] licta
} -returnCodes error -result {no subcircuit licta in the netlist}

test netlist-2.1 {a MOS is found by channel and gate, either terminal order} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    list [::licta::netlist::find_mos $circuit sg13_hv_pmos {xmirror_x0 vdd} {off_b}] \
         [::licta::netlist::find_mos $circuit sg13_hv_pmos {vdd xmirror_x0} {pg}] \
         [::licta::netlist::find_mos $circuit sg13_hv_nmos {xready_cmp vss} {off}]
} -result {X0 X1 X2}

test netlist-2.2 {a resistor is found by one of its nets} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    ::licta::netlist::find_device $circuit rhigh xcore_r1t
} -result {X4}

test netlist-3.1 {an ammeter is put in series with one terminal} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    set circuit [::licta::netlist::split_terminal $circuit X4 xcore_r1t Vr1]
    list [lindex [dict get $circuit lines] 4] [lindex [dict get $circuit lines] end]
} -result {{X4 xcore_ra xcore_r1t_meter vss rhigh l=9.5u w=1u b=0} {Vr1 xcore_r1t xcore_r1t_meter 0}}

test netlist-3.2 {splitting a terminal that the device lacks fails} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    ::licta::netlist::split_terminal $circuit X4 pg Vr1
} -returnCodes error -result {device X4 has no terminal on pg}

test netlist-3.3 {inner nets become ports, unknown ones fail} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    list [dict get [::licta::netlist::expose $circuit {pg ng}] ports] \
         [catch {::licta::netlist::expose $circuit {nothere}} message] $message
} -result {{vdd vss en ready iout0 iout1 iout2 iout3 pg ng} 1 {net nothere is not in the subcircuit}}

test netlist-4.1 {coupling sums the named aggressors only, either terminal order} -body {
    set circuit [::licta::netlist::subckt [::licta::netlist::read [case extracted.spice]] licta]
    format %.3g [expr {1e15 * [::licta::netlist::coupling $circuit pg {en_b off ready}]}]
} -result {0.67}

test netlist-4.2 {SPICE scale suffixes} -body {
    lmap text {0.5f 120a 2p 1e-15 3meg 4k 7q} {
        if {[catch {::licta::netlist::value $text} value]} { set value error } else { format %.3g $value }
    }
} -result {5e-16 1.2e-16 2e-12 1e-15 3e+06 4e+03 error}

test netlist-7.1 {R1 string keeps the resistors and trim switches, not N2} -body {
    ::licta::netlist::r1_string [::licta::netlist::read [case core_trim.spice]] r1
} -result {.subckt r1 r1t vss tb0 tb1 tb2 tb3 tb4 tb5
XRH1 r1t s1 vss rhigh w=1e-6 l=6.45e-6 b=0
XRT0H1 s1 s0_1 vss rhigh w=4e-6 l=1.447e-6 b=0
XRT0P2 s0_1 vss vss rppd w=4e-6 l=2.107e-6 b=0
XST0 s1 tb0 vss vss sg13_hv_nmos w=80u l=0.6u ng=8
.ends r1}

test netlist-7.2 {a core with no trim switch fails} -body {
    ::licta::netlist::r1_string [::licta::netlist::read [case core_no_trim.spice]] r1
} -returnCodes error -result {licta_core holds no trim switch}

test netlist-8.1 {junction nets: transistor terminals only, ports and floating metal left out} -body {
    ::licta::netlist::junction_nets [::licta::netlist::subckt [::licta::netlist::read [file join $cases junctions.spice]] licta]
} -result {a b qb}

test netlist-8.2 {a circuit with no transistor has no junction net} -body {
    ::licta::netlist::junction_nets [dict create ports {a} lines {{R1 a b 1k}}]
} -returnCodes error -result {the circuit holds no inner net on a transistor}
