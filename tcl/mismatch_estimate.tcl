# ==========================================================================
# mismatch_estimate.tcl  Hand estimate of core and leg mismatch
# ==========================================================================

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] figures.tcl]

namespace eval ::licta::estimate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable functions {sqrt exp log abs min max pow}
}

# --------------------------------------------------------------------------
# Kit expressions
# --------------------------------------------------------------------------

proc ::licta::estimate::literal {number} {
    set text [format %.17g $number]
    if {![regexp {[.eEn]} $text]} { append text .0 }
    return $text
}

# a SPICE expression with SPICE numbers and names of $values, in doubles
proc ::licta::estimate::evaluate {text values} {
    variable functions
    set out ""
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[afpnumkgt][a-z]*)?)(.*)$} \
                $rest -> number rest]} {
            append out [literal [::licta::netlist::value $number]]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            set name [string tolower $name]
            if {[regexp {^\s*\(} $rest]} {
                if {$name ni $functions} {
                    error "function $name in '$text' is not handled"
                }
                append out $name
            } elseif {[dict exists $values $name]} {
                append out ([literal [dict get $values $name]])
            } else {
                error "'$name' in '$text' has no value"
            }
        } else {
            append out [string index $rest 0]
            set rest [string range $rest 1 end]
        }
    }
    if {[catch {expr $out} result]} {
        error "'$text' does not evaluate: $result"
    }
    return [expr {double($result)}]
}

# name and arguments of a call such as agauss(0, a/sqrt(w*l), 1)
proc ::licta::estimate::call {text} {
    if {![regexp {^\s*'?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*'?\s*$} $text -> name inner]} {
        error "'$text' is not a function call"
    }
    set arguments {}
    set depth 0
    set current ""
    foreach char [split $inner ""] {
        if {$char eq "(" } { incr depth }
        if {$char eq ")" } { incr depth -1 }
        if {$char eq "," && $depth == 0} {
            lappend arguments [string trim $current]
            set current ""
        } else {
            append current $char
        }
    }
    lappend arguments [string trim $current]
    return [list [string tolower $name] $arguments]
}

# name=value pairs of a statement, values quoted or bare, names lower case
proc ::licta::estimate::assignments {text} {
    set pairs {}
    foreach {all name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|[^\s']+)} $text] {
        lappend pairs [string tolower $name] [string trim $value ']
    }
    return $pairs
}

# --------------------------------------------------------------------------
# Kit libraries
# --------------------------------------------------------------------------

# word $index of a statement, whitespace separated
proc ::licta::estimate::word {statement index} {
    return [lindex [regexp -all -inline {\S+} $statement] $index]
}

# statements with continuations joined; * lines and ; tails are comments
proc ::licta::estimate::statements {path} {
    set data [::licta::table::slurp $path "kit library"]
    set joined {}
    foreach line [split $data \n] {
        set cut [string first ";" $line]
        if {$cut >= 0} { set line [string range $line 0 [expr {$cut - 1}]] }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "$path: continuation line before any statement"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# .param values of a library, evaluated in order
proc ::licta::estimate::library_params {path} {
    set values [dict create]
    foreach statement [statements $path] {
        if {![string equal -nocase [word $statement 0] .param]} { continue }
        foreach {name text} [assignments $statement] {
            dict set values $name [evaluate $text $values]
        }
    }
    if {![dict size $values]} {
        error "$path holds no .param values"
    }
    return $values
}

# statements inside .subckt $name of a library
proc ::licta::estimate::library_subckt {path name} {
    set found {}
    set inside 0
    set count 0
    foreach statement [statements $path] {
        set first [string tolower [word $statement 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [word $statement 1] $name]
            if {$inside} { incr count }
        }
        if {$inside} { lappend found $statement }
        if {$first eq ".ends"} { set inside 0 }
    }
    if {$count != 1} {
        error "$path holds [expr {$count ? $count : "no"}] .subckt $name"
    }
    return $found
}

# the subcircuit's parameter defaults, in the order given
proc ::licta::estimate::defaults {body} {
    set pairs {}
    foreach statement $body {
        set first [string tolower [word $statement 0]]
        if {$first in {.subckt .param}} {
            lappend pairs {*}[assignments $statement]
        }
    }
    return $pairs
}

# parameters of one instance: the kit's defaults evaluated with the
# netlist's values in their place; a default that does not evaluate is
# left out, and fails later only if a draw needs it
proc ::licta::estimate::instance_values {defaults given globals} {
    set values $globals
    foreach {name text} $defaults {
        if {[dict exists $given $name]} {
            dict set values $name [dict get $given $name]
        } elseif {![catch {evaluate $text $values} value]} {
            dict set values $name $value
        }
    }
    dict for {name value} $given { dict set values $name $value }
    return $values
}

# the one inner element of a kit subcircuit whose name starts with $letter
proc ::licta::estimate::inner {body letter} {
    set found {}
    foreach statement $body {
        set name [word $statement 0]
        if {[string equal -nocase [string index $name 0] $letter]} {
            lappend found $statement
        }
    }
    if {![llength $found]} {
        error "no $letter element in the kit subcircuit"
    }
    set names [lsort -unique [lmap statement $found {string tolower [word $statement 0]}]]
    if {[llength $names] != 1} {
        error "the kit subcircuit holds [llength $names] $letter elements ([join $names])"
    }
    return $found
}

# one value per name over every branch of the subcircuit, or an error
proc ::licta::estimate::same_everywhere {elements names} {
    set result [dict create]
    foreach name $names {
        set seen {}
        foreach statement $elements {
            set pairs [assignments $statement]
            if {![dict exists $pairs $name]} {
                error "[word $statement 0] has no $name"
            }
            lappend seen [dict get $pairs $name]
        }
        if {[llength [lsort -unique $seen]] != 1} {
            error "[word [lindex $elements 0] 0] gives $name differently in its branches"
        }
        dict set result $name [lindex $seen 0]
    }
    return $result
}

# --------------------------------------------------------------------------
# Mismatch coefficients
# --------------------------------------------------------------------------

# MOS: delvto, factuo, w and l are each agauss(nominal, sigma, divisor)
proc ::licta::estimate::mos_kit {params_lib mod_lib model} {
    set body [library_subckt $mod_lib $model]
    set elements [inner $body N]
    set kit [dict create kind mos globals [library_params $params_lib] \
        defaults [defaults $body] inner [string tolower [word [lindex $elements 0] 0]]]
    dict for {name text} [same_everywhere $elements {delvto factuo w l}] {
        lassign [call $text] function arguments
        if {$function ne "agauss" || [llength $arguments] != 3} {
            error "$model: $name is '$text', not agauss(nominal, sigma, divisor)"
        }
        dict set kit draws $name $arguments
    }
    return $kit
}

# r3_cmc resistor: nsmm_* are gauss() draws, scaled by the model's smm_*
proc ::licta::estimate::resistor_kit {lib model} {
    set body [library_subckt $lib $model]
    set element [lindex [inner $body N] 0]
    set pairs [assignments $element]
    set positional {}
    foreach text [lrange [regexp -all -inline {\S+} $element] 1 end] {
        if {[string first = $text] >= 0} { break }
        lappend positional $text
    }
    set card [lindex $positional end]
    set kit [dict create kind resistor globals {} defaults [defaults $body] \
        inner [string tolower [word $element 0]]]
    foreach name {l w m sw_mman nsmm_rsh nsmm_w nsmm_l} {
        if {![dict exists $pairs $name]} {
            error "$model: [word $element 0] has no $name"
        }
        dict set kit element $name [dict get $pairs $name]
    }
    set cards {}
    foreach statement $body {
        if {[string equal -nocase [word $statement 0] .model]
                && [string equal -nocase [word $statement 1] $card]} {
            lappend cards $statement
        }
    }
    if {[llength $cards] != 1} {
        error "$model: [llength $cards] .model $card cards"
    }
    set values [assignments [lindex $cards 0]]
    foreach name {smm_rsh smm_w smm_l} {
        if {![dict exists $values $name]} {
            error "$model: .model $card has no $name"
        }
        dict set kit card $name [evaluate [dict get $values $name] {}]
    }
    if {[dict exists $values sw_mmgeo] && [evaluate [dict get $values sw_mmgeo] {}] != 0} {
        error "$model: sw_mmgeo on, effective-geometry mismatch is not handled"
    }
    return $kit
}

# npn13G2: the area factor is drawn as an agauss() .param of the subcircuit
proc ::licta::estimate::hbt_kit {lib model} {
    set body [library_subckt $lib $model]
    set element [lindex [inner $body Q] 0]
    set pairs [assignments $element]
    if {![dict exists $pairs area]} {
        error "$model: [word $element 0] has no area"
    }
    set area [string tolower [dict get $pairs area]]
    set defaults [defaults $body]
    if {![dict exists $defaults $area]} {
        error "$model: area '$area' is not a parameter of the subcircuit"
    }
    lassign [call [dict get $defaults $area]] function arguments
    if {$function ne "agauss" || [llength $arguments] != 3} {
        error "$model: $area is not agauss(nominal, sigma, divisor)"
    }
    dict unset defaults $area
    return [dict create kind hbt globals {} defaults $defaults \
        inner [string tolower [word $element 0]] draws [dict create area $arguments]]
}

# mismatch draws of each device kind in Licta, from the kit
proc ::licta::estimate::kit {models} {
    set kit [dict create]
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        dict set kit $model [mos_kit [file join $models sg13g2_moshv_mismatch.lib] \
                                     [file join $models sg13g2_moshv_mod_mismatch.lib] $model]
    }
    foreach model {rhigh rppd} {
        dict set kit $model [resistor_kit [file join $models resistors_mod_mismatch.lib] $model]
    }
    dict set kit npn13g2 [hbt_kit [file join $models sg13g2_hbt_mod_mismatch.lib] npn13G2]
    return $kit
}

# sigma of an agauss(nominal, variation, divisor) draw
proc ::licta::estimate::agauss_sigma {arguments values} {
    lassign $arguments nominal variation divisor
    set divisor [evaluate $divisor $values]
    if {$divisor == 0} {
        error "agauss divisor '[lindex $arguments 2]' is zero, mismatch is off"
    }
    return [list [evaluate $nominal $values] [expr {[evaluate $variation $values] / $divisor}]]
}

# sigma of a gauss(nominal, relative variation, divisor) draw
proc ::licta::estimate::gauss_sigma {text values} {
    lassign [call $text] function arguments
    if {$function ne "gauss" || [llength $arguments] != 3} {
        error "'$text' is not gauss(nominal, variation, divisor)"
    }
    lassign $arguments nominal variation divisor
    set divisor [evaluate $divisor $values]
    if {$divisor == 0} {
        error "gauss divisor in '$text' is zero, mismatch is off"
    }
    return [expr {abs([evaluate $nominal $values] * [evaluate $variation $values] / $divisor)}]
}

# per-device sigmas: MOS delvto in V, the rest relative; resistor rsh
# relative, w and l in um; npn area relative
proc ::licta::estimate::device_sigmas {kit given} {
    set values [instance_values [dict get $kit defaults] $given [dict get $kit globals]]
    set sigmas [dict create]
    switch -- [dict get $kit kind] {
        mos {
            foreach name {delvto factuo w l} {
                lassign [agauss_sigma [dict get $kit draws $name] $values] nominal sigma
                switch -- $name {
                    delvto  { dict set sigmas delvto $sigma }
                    factuo  { dict set sigmas factuo [expr {$sigma / $nominal}] }
                    default { dict set sigmas $name [expr {$sigma / [dict get $values $name]}] }
                }
            }
        }
        resistor {
            # the R3 CMC resistor model, section "Statistical variation":
            # with sw_mman=1, rsh * exp(0.01 nsmm_rsh smm_rsh / sqrt(m len wid)),
            # weff + nsmm_w smm_w / sqrt(m len), leff + nsmm_l smm_l / sqrt(m wid),
            # len and wid in um, the element's l and w when sw_mmgeo=0
            if {[evaluate [dict get $kit element sw_mman] $values] != 1} {
                error "sw_mman is off, the resistor draws no mismatch"
            }
            set len [expr {1e6 * [evaluate [dict get $kit element l] $values]}]
            set wid [expr {1e6 * [evaluate [dict get $kit element w] $values]}]
            set count [evaluate [dict get $kit element m] $values]
            set card [dict get $kit card]
            dict set sigmas rsh [expr {0.01 * [dict get $card smm_rsh]
                * [gauss_sigma [dict get $kit element nsmm_rsh] $values] / sqrt($count * $len * $wid)}]
            dict set sigmas w_um [expr {[dict get $card smm_w]
                * [gauss_sigma [dict get $kit element nsmm_w] $values] / sqrt($count * $len)}]
            dict set sigmas l_um [expr {[dict get $card smm_l]
                * [gauss_sigma [dict get $kit element nsmm_l] $values] / sqrt($count * $wid)}]
        }
        hbt {
            lassign [agauss_sigma [dict get $kit draws area] $values] nominal sigma
            dict set sigmas area [expr {$sigma / $nominal}]
        }
    }
    return $sigmas
}

# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

namespace eval ::licta::estimate {
    # block, instance, model; the R1 units are every resistor of licta_core
    variable parts {
        licta_core   XN1 sg13_hv_nmos
        licta_core   XN2 sg13_hv_nmos
        licta_core   XP1 sg13_hv_pmos
        licta_core   XP2 sg13_hv_pmos
        licta_core   XQ1 npn13g2
        licta_mirror XM0 sg13_hv_pmos
        licta_mirror XM1 sg13_hv_pmos
        licta_mirror XM2 sg13_hv_pmos
        licta_mirror XM3 sg13_hv_pmos
        licta_mirror XC0 sg13_hv_pmos
        licta_mirror XC1 sg13_hv_pmos
        licta_mirror XC2 sg13_hv_pmos
        licta_mirror XC3 sg13_hv_pmos
    }
    variable resistors {rhigh rppd}
}

# positional words and name=value pairs of one element line
proc ::licta::estimate::element {words} {
    set positional {}
    set given [dict create]
    foreach word [lrange $words 1 end] {
        set cut [string first = $word]
        if {$cut < 0} {
            if {[dict size $given]} {
                error "[lindex $words 0]: '$word' after its parameters"
            }
            lappend positional $word
            continue
        }
        set name [string tolower [string range $word 0 [expr {$cut - 1}]]]
        set text [string range $word [expr {$cut + 1}] end]
        if {[catch {::licta::netlist::value $text} value]} {
            error "[lindex $words 0]: $name=$text is not a number"
        }
        dict set given $name $value
    }
    return [list [lrange $positional 0 end-1] [string tolower [lindex $positional end]] $given]
}

# sizes and nodes of every device that the estimate counts
proc ::licta::estimate::sizes {path} {
    variable parts
    variable resistors
    set circuits [::licta::netlist::read $path]
    set top [::licta::netlist::subckt $circuits licta]
    set devices [dict create]

    # block instances in licta
    foreach block {licta_core licta_mirror} {
        set found {}
        foreach words [dict get $top lines] {
            lassign [element $words] nodes model
            if {$model eq $block} { lappend found [string tolower [lindex $words 0]] }
        }
        if {[llength $found] != 1} {
            error "licta holds [llength $found] instances of $block"
        }
        dict set devices blocks $block [lindex $found 0]
    }

    # named devices
    foreach {block name model} $parts {
        set lines [dict get [::licta::netlist::subckt $circuits $block] lines]
        set found [lsearch -all -inline -index 0 -nocase $lines $name]
        if {[llength $found] != 1} {
            error "$block holds [llength $found] devices named $name"
        }
        lassign [element [lindex $found 0]] nodes kind given
        if {$kind ne $model} {
            error "$block $name is $kind, expected $model"
        }
        if {$model ne "npn13g2"} {
            foreach size {w l} {
                if {![dict exists $given $size]} {
                    error "$block $name has no $size"
                }
            }
        }
        dict set devices parts $name [dict create block $block model $model nodes $nodes given $given]
    }

    # R1 units
    set units {}
    foreach words [dict get [::licta::netlist::subckt $circuits licta_core] lines] {
        lassign [element $words] nodes kind given
        if {$kind ni $resistors} { continue }
        set name [lindex $words 0]
        foreach size {w l} {
            if {![dict exists $given $size]} {
                error "licta_core $name has no $size"
            }
        }
        dict set devices parts $name [dict create block licta_core model $kind nodes $nodes given $given]
        lappend units $name
    }
    if {![llength $units]} {
        error "licta_core holds no rhigh or rppd unit"
    }
    dict set devices units $units

    # each leg cascode sits on its own mirror drain
    foreach leg {0 1 2 3} {
        set drain [lindex [dict get $devices parts XM$leg nodes] 0]
        set source [lindex [dict get $devices parts XC$leg nodes] 2]
        if {$drain ne $source} {
            error "XC$leg source $source is not the drain $drain of XM$leg"
        }
    }
    return $devices
}

# --------------------------------------------------------------------------
# Operating point
# --------------------------------------------------------------------------

namespace eval ::licta::estimate {
    variable quantities {
        mos      {ids gm gmb gds}
        resistor {r0 r_dc weff_um leff_um}
        hbt      {ic ib gm gpi}
    }
}

# ngspice path of a device's inner element
proc ::licta::estimate::path {devices kit name} {
    set part [dict get $devices parts $name]
    set block [dict get $devices blocks [dict get $part block]]
    set inner [dict get $kit [dict get $part model] inner]
    return "[string index $inner 0].xdut.$block.[string tolower $name].$inner"
}

proc ::licta::estimate::op_deck {netlist devices kit models osdi} {
    variable root
    variable quantities
    set lines [list "* Licta operating point for the mismatch estimate" \
        "* generated by tcl/mismatch_estimate.tcl" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerDIO.lib] dio_tt" \
        ".include [file normalize $netlist]" \
        ".include [file join $root benches fixture.spice]" \
        ".option method=gear reltol=1e-4 gmin=1e-13 itl4=100 chgtol=1e-16" \
        ".temp 27" \
        ".param vdd=3.3" \
        "Vdd  vdd 0 {vdd}" \
        "Vdd12 vdd12 0 1.2" \
        "Ven  en  0 {vdd}" \
        "Xdut vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta" \
        ".include [file join $root benches loads.spice]" \
        ".control"]
    foreach file $osdi { lappend lines "pre_osdi $file" }
    lappend lines op "echo \"* generated by tcl/mismatch_estimate.tcl\" > op.txt"
    set core [dict get $devices blocks licta_core]
    set r1t [lindex [dict get $devices parts XN2 nodes] 2]
    lappend lines "let value = v(xdut.$core.$r1t)" "echo \"r1t_v \$&value\" >> op.txt"
    dict for {name part} [dict get $devices parts] {
        set kind [dict get $kit [dict get $part model] kind]
        foreach quantity [dict get $quantities $kind] {
            lappend lines "let value = @[path $devices $kit $name]\[$quantity\]" \
                          "echo \"${name}_$quantity \$&value\" >> op.txt"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# key value table of op.txt as a dict of device -> quantity -> value
proc ::licta::estimate::read_op {path devices kit} {
    variable quantities
    set rows [::licta::table::rows $path "operating point table"]
    if {[llength $rows] && [string index [lindex $rows 0 1 0] 0] eq "*"} {
        set rows [lrange $rows 1 end]
    }
    set pairs [dict create]
    foreach row $rows {
        lassign $row number fields
        if {[llength $fields] != 2 || ![::licta::table::is_number [lindex $fields 1]]} {
            error "$path line $number: '$fields' is not a key and a number"
        }
        dict set pairs {*}$fields
    }
    set op [dict create]
    ::licta::figures::require $pairs r1t_v
    dict set op r1t_v [dict get $pairs r1t_v]
    dict for {name part} [dict get $devices parts] {
        set kind [dict get $kit [dict get $part model] kind]
        foreach quantity [dict get $quantities $kind] {
            ::licta::figures::require $pairs ${name}_$quantity
            dict set op $name $quantity [expr {abs([dict get $pairs ${name}_$quantity])}]
        }
    }
    return $op
}

# runs one .op in $dir; a core at zero current or an ngspice error fails
proc ::licta::estimate::operating_point {netlist devices kit models dir} {
    set osdi {}
    set folder [file join [file dirname $models] osdi]
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set file [file join $folder $name.osdi]
        if {![file readable $file]} {
            error "kit OSDI file $file is missing"
        }
        lappend osdi $file
    }
    file mkdir $dir
    file delete [file join $dir op.txt]
    set fh [open [file join $dir op.sp] w]
    puts $fh [op_deck $netlist $devices $kit $models $osdi]
    close $fh
    set here [pwd]
    cd $dir
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b op.sp >& op.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on [file join $dir op.sp]: $message"
    }
    set fh [open [file join $dir op.log] r]
    set log [read $fh]
    close $fh
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|no such vector|singular matrix} $line]} {
            error "ngspice reported '[string trim $line]' (see [file join $dir op.log])"
        }
    }
    set op [read_op [file join $dir op.txt] $devices $kit]
    foreach name {XN1 XN2 XP1 XP2 XM0 XM1 XM2 XM3} {
        if {[dict get $op $name ids] < 1e-6} {
            error "the operating point has $name at [format %.3g [dict get $op $name ids]] A, the core is off"
        }
    }
    return $op
}

# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

# sigma of each device's draw as a relative current at fixed terminal
# voltages (MOS, npn) or a relative change of the unit's resistance (R1)
proc ::licta::estimate::draws {devices kit op} {
    set draws [dict create]
    dict for {name part} [dict get $devices parts] {
        set model [dict get $part model]
        set sigmas [device_sigmas [dict get $kit $model] [dict get $part given]]
        set point [dict get $op $name]
        switch -- [dict get $kit $model kind] {
            mos {
                # dI/I = -(gm/I) dVT + dfactuo + dW/W - dL/L
                set slope [expr {[dict get $point gm] / [dict get $point ids]}]
                set sigma [expr {hypot(hypot($slope * [dict get $sigmas delvto], [dict get $sigmas factuo]),
                                       hypot([dict get $sigmas w], [dict get $sigmas l]))}]
            }
            resistor {
                # r0 is the body, r_dc adds the unvaried end contacts
                set body [expr {[dict get $point r0] / [dict get $point r_dc]}]
                set sigma [expr {$body * sqrt(pow([dict get $sigmas rsh], 2)
                    + pow([dict get $sigmas w_um] / [dict get $point weff_um], 2)
                    + pow([dict get $sigmas l_um] / [dict get $point leff_um], 2))}]
            }
            hbt {
                # VBIC scales every current and resistance with area, so at
                # fixed voltages the current moves by the area draw
                set sigma [dict get $sigmas area]
            }
        }
        dict set draws $name $sigma
    }
    return $draws
}

# Gaussian elimination with partial pivoting
proc ::licta::estimate::solve {matrix rhs} {
    set size [llength $rhs]
    set rows {}
    foreach row $matrix value $rhs { lappend rows [concat $row $value] }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "the linearised core equations are singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $row] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# node voltages ng, pg, qb, r1t of licta_core against each device's draw,
# from the core's KCL linearised at the operating point
proc ::licta::estimate::core_solve {devices op} {
    set units [dict get $devices units]
    set nodes {ng pg qb r1t}
    foreach name {XP1 XP2 XN1 XN2} {
        foreach quantity {ids gm gmb gds} {
            set $name.$quantity [dict get $op $name $quantity]
        }
    }
    set gq [expr {[dict get $op XQ1 gm] + [dict get $op XQ1 gpi]}]
    set iq [expr {[dict get $op XQ1 ic] + [dict get $op XQ1 ib]}]
    set resistance 0.0
    foreach unit $units { set resistance [expr {$resistance + [dict get $op $unit r_dc]}] }
    set current [dict get $op XN2 ids]
    if {abs($current * $resistance / [dict get $op r1t_v] - 1) > 0.01} {
        error "the R1 units add up to [format %.4g $resistance] ohm, which does not carry\
               the arm current at the r1t voltage"
    }

    # currents leaving each node: rows ng pg qb r1t, columns as $nodes
    set matrix [list \
        [list [expr {${XP1.gds} + ${XN1.gm} + ${XN1.gds}}] ${XP1.gm} \
              [expr {-(${XN1.gm} + ${XN1.gds} + ${XN1.gmb})}] 0.0] \
        [list ${XN2.gm} [expr {${XP2.gm} + ${XP2.gds} + ${XN2.gds}}] 0.0 \
              [expr {-(${XN2.gm} + ${XN2.gds} + ${XN2.gmb})}]] \
        [list [expr {-(${XN1.gm} + ${XN1.gds})}] 0.0 \
              [expr {${XN1.gm} + ${XN1.gds} + ${XN1.gmb} + $gq}] 0.0] \
        [list [expr {-${XN2.gm}}] [expr {-${XN2.gds}}] 0.0 \
              [expr {${XN2.gm} + ${XN2.gds} + ${XN2.gmb} + 1.0 / $resistance}]]]

    # each draw's current into the rows, a current source across its device
    set sources [dict create \
        XP1 [list [expr {-${XP1.ids}}] 0.0 0.0 0.0] \
        XP2 [list 0.0 [expr {-${XP2.ids}}] 0.0 0.0] \
        XN1 [list ${XN1.ids} 0.0 [expr {-${XN1.ids}}] 0.0] \
        XN2 [list 0.0 ${XN2.ids} 0.0 [expr {-${XN2.ids}}]] \
        XQ1 [list 0.0 0.0 $iq 0.0]]
    foreach unit $units {
        set share [expr {[dict get $op $unit r_dc] / $resistance}]
        dict set sources $unit [list 0.0 0.0 0.0 [expr {-$current * $share}]]
    }

    set result [dict create]
    dict for {name source} $sources {
        set rhs [lmap value $source {expr {-$value}}]
        set solution [solve $matrix $rhs]
        foreach node $nodes value $solution { dict set result $name $node $value }
        # arm current through R1, relative
        set arm [expr {[lindex $solution 3] / ($resistance * $current)}]
        if {$name in $units} {
            set arm [expr {$arm - [dict get $op $name r_dc] / $resistance}]
        }
        dict set result $name arm $arm
    }
    return $result
}

# coefficients of every output on every draw, summed over the paths by
# which the draw reaches the output
proc ::licta::estimate::coefficients {devices op} {
    set core [core_solve $devices $op]
    set coefficients [dict create]
    dict for {name solved} $core {
        dict set coefficients core $name [dict get $solved arm]
    }
    foreach leg {0 1 2 3} {
        set mirror [dict get $op XM$leg]
        set cascode [dict get $op XC$leg]
        set source [expr {[dict get $cascode gm] + [dict get $cascode gmb] + [dict get $cascode gds]}]
        set split [expr {$source / ($source + [dict get $mirror gds])}]
        set slope [expr {[dict get $mirror gm] / [dict get $mirror ids]}]
        set terms [dict create]
        dict for {name solved} $core {
            dict set terms $name [expr {-$split * $slope * [dict get $solved pg]}]
        }
        dict set terms XM$leg $split
        dict set terms XC$leg [expr {1.0 - $split}]
        dict set coefficients leg$leg $terms
    }
    return $coefficients
}

# each output's terms, sensitivity times draw, in %, and their sum in quadrature
proc ::licta::estimate::estimate {devices kit op {nominal 10e-6}} {
    set draws [draws $devices $kit $op]
    set coefficients [coefficients $devices $op]
    set result [dict create]

    # core arm
    set groups [dict create N1/N2 {XN1 XN2} P1/P2 {XP1 XP2} R1 [dict get $devices units] Q1 {XQ1}]
    set total 0.0
    dict for {group names} $groups {
        set sum 0.0
        foreach name $names {
            set term [expr {100.0 * [dict get $coefficients core $name] * [dict get $draws $name]}]
            set sum [expr {$sum + $term * $term}]
        }
        dict set result core terms $group [expr {sqrt($sum)}]
        set total [expr {$total + $sum}]
    }
    dict set result core sigma [expr {sqrt($total)}]
    dict set result core current [dict get $op XN2 ids]

    # single legs, P2 counted once with both of its paths
    foreach leg {0 1 2 3} {
        set terms [dict create]
        set sum 0.0
        dict for {name coefficient} [dict get $coefficients leg$leg] {
            set term [expr {100.0 * $coefficient * [dict get $draws $name]}]
            dict set terms $name $term
            set sum [expr {$sum + $term * $term}]
        }
        dict set result leg$leg terms $terms
        dict set result leg$leg sigma [expr {sqrt($sum)}]
    }

    # leg pairs, in % of the nominal leg current
    set worst {}
    foreach {first second} {0 1 0 2 0 3 1 2 1 3 2 3} {
        set one [dict get $op XM$first ids]
        set other [dict get $op XM$second ids]
        set names [lsort -unique [concat [dict keys [dict get $coefficients leg$first]] \
                                         [dict keys [dict get $coefficients leg$second]]]]
        set terms [dict create]
        set sum 0.0
        foreach name $names {
            set a [expr {[dict exists $coefficients leg$first $name] ? [dict get $coefficients leg$first $name] : 0.0}]
            set b [expr {[dict exists $coefficients leg$second $name] ? [dict get $coefficients leg$second $name] : 0.0}]
            set term [expr {100.0 * ($one * $a - $other * $b) / $nominal * [dict get $draws $name]}]
            dict set terms $name $term
            set sum [expr {$sum + $term * $term}]
        }
        set pair $first$second
        dict set result pair$pair terms $terms
        dict set result pair$pair sigma [expr {sqrt($sum)}]
        if {$worst eq "" || [dict get $result pair$pair sigma] > [dict get $result pair$worst sigma]} {
            set worst $pair
        }
    }
    dict set result worst_pair $worst
    return $result
}

# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

# the table for people, and key value lines for the comparison
proc ::licta::estimate::report {result netlist} {
    set lines [list "Licta mismatch estimate from $netlist," \
        "sensitivities from one ngspice .op of that schematic at tt, 27 C, 3.3 V" ""]
    lappend lines [format "Core arm current through R1 (%.3f uA), 1 sigma:" \
        [expr {1e6 * [dict get $result core current]}]]
    lappend lines [format "  %-8s %10s" term sigma_pct]
    dict for {group sigma} [dict get $result core terms] {
        lappend lines [format "  %-8s %10.4f" $group $sigma]
    }
    lappend lines [format "  %-8s %10.4f" total [dict get $result core sigma]] ""

    lappend lines "Leg pairs, (leg i - leg j) / 10 uA, 1 sigma in %:"
    lappend lines [format "  %-5s %8s %8s %8s %8s %8s %8s" pair mirror_i mirror_j cascode_i cascode_j core total]
    foreach pair {01 02 03 12 13 23} {
        lassign [split $pair ""] first second
        set terms [dict get $result pair$pair terms]
        set rest 0.0
        dict for {name term} $terms {
            if {$name ni [list XM$first XM$second XC$first XC$second]} {
                set rest [expr {$rest + $term * $term}]
            }
        }
        lappend lines [format "  %-5s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f" $pair \
            [expr {abs([dict get $terms XM$first])}] [expr {abs([dict get $terms XM$second])}] \
            [expr {abs([dict get $terms XC$first])}] [expr {abs([dict get $terms XC$second])}] \
            [expr {sqrt($rest)}] [dict get $result pair$pair sigma]]
    }
    lappend lines "  widest pair: [dict get $result worst_pair]" ""

    lappend lines "Single legs, relative to the leg current, 1 sigma in %,"
    lappend lines "P2 with its core and copy paths summed, core without P2:"
    lappend lines [format "  %-5s %8s %8s %8s %8s %8s" leg core P2 mirror cascode total]
    foreach leg {0 1 2 3} {
        set terms [dict get $result leg$leg terms]
        set rest 0.0
        dict for {name term} $terms {
            if {$name ni [list XP2 XM$leg XC$leg]} { set rest [expr {$rest + $term * $term}] }
        }
        lappend lines [format "  %-5s %8.4f %8.4f %8.4f %8.4f %8.4f" $leg [expr {sqrt($rest)}] \
            [expr {abs([dict get $terms XP2])}] [expr {abs([dict get $terms XM$leg])}] \
            [expr {abs([dict get $terms XC$leg])}] [dict get $result leg$leg sigma]]
    }
    return [join $lines \n]
}

proc ::licta::estimate::figures {result netlist} {
    set lines [list "# generated by tcl/mismatch_estimate.tcl from $netlist"]
    lappend lines "core_pct [format %.6g [dict get $result core sigma]]"
    dict for {group sigma} [dict get $result core terms] {
        lappend lines "core_[string map {/ {}} [string tolower $group]]_pct [format %.6g $sigma]"
    }
    foreach leg {0 1 2 3} {
        lappend lines "leg${leg}_pct [format %.6g [dict get $result leg$leg sigma]]"
    }
    foreach pair {01 02 03 12 13 23} {
        lappend lines "pair${pair}_pct [format %.6g [dict get $result pair$pair sigma]]"
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh tcl/mismatch_estimate.tcl ?NETLIST? ?DIR?"
        exit 1
    }
    set netlist [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/netlist/licta.spice"}]
    set dir     [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/mismatch_estimate"}]
    if {[catch {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        set kit [::licta::estimate::kit $models]
        set devices [::licta::estimate::sizes $netlist]
        set op [::licta::estimate::operating_point $netlist $devices $kit $models $dir]
        set result [::licta::estimate::estimate $devices $kit $op]
        set fh [open [file join $dir estimate.txt] w]
        puts $fh [::licta::estimate::figures $result $netlist]
        close $fh
        puts [::licta::estimate::report $result $netlist]
    } message]} {
        puts stderr "mismatch_estimate: $message"
        exit 1
    }
}
