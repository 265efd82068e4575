# ==========================================================================
# netlist.tcl       SPICE subcircuit reading and bench edits
# ==========================================================================

namespace eval ::licta::netlist {
    namespace export read subckt devices find_device expose split_terminal \
        coupling text
}

# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

# dict of subckt name -> {ports {...} lines {...}}; + continuations joined
proc ::licta::netlist::read {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set fh [open $path r]
    set data [::read $fh]
    close $fh

    set joined {}
    foreach line [split $data \n] {
        set line [string trimright $line]
        if {[string match "+*" $line]} {
            if {![llength $joined]} {
                error "$path: continuation line before any statement"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set circuits [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$path: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            dict set circuits $current [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "$path: .ends without .subckt"
            }
            set current ""
        } elseif {$current ne ""} {
            dict with circuits $current { lappend lines $words }
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    if {![dict size $circuits]} {
        error "$path holds no subcircuit"
    }
    return $circuits
}

proc ::licta::netlist::subckt {circuits name} {
    foreach key [dict keys $circuits] {
        if {[string equal -nocase $key $name]} {
            return [dict get $circuits $key]
        }
    }
    error "no subcircuit $name in the netlist"
}

# subckt $name with every instance of another subckt of the file expanded;
# inner nets become INSTANCE_NET in lower case, as the extracted netlist names them
proc ::licta::netlist::flatten {circuits name} {
    set circuit [subckt $circuits $name]
    set lines {}
    foreach words [dict get $circuit lines] {
        set instance [lindex $words 0]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend positional $word
        }
        set model [lindex $positional end]
        set inner {}
        if {[string tolower [string index $instance 0]] eq "x"} {
            foreach key [dict keys $circuits] {
                if {[string equal -nocase $key $model]} { set inner $key }
            }
        }
        if {$inner eq ""} {
            lappend lines $words
            continue
        }
        set child [dict create ports [dict get $circuits $inner ports] \
                              lines [dict get [flatten $circuits $inner] lines]]
        set prefix [string tolower $instance]
        set ports [dict get $child ports]
        if {[llength $ports] != [llength $positional] - 1} {
            error "$instance connects [expr {[llength $positional] - 1}] nets to $inner, which has [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net [lrange $positional 0 end-1] { dict set map $port $net }
        foreach inner_words [dict get $child lines] {
            set count [node_count $inner_words]
            set renamed [list "[string index [lindex $inner_words 0] 0]${prefix}_[lindex $inner_words 0]"]
            foreach word [lrange $inner_words 1 $count] {
                if {[dict exists $map $word]} {
                    lappend renamed [dict get $map $word]
                } elseif {$word eq "0"} {
                    lappend renamed $word
                } else {
                    lappend renamed ${prefix}_$word
                }
            }
            lappend lines [concat $renamed [lrange $inner_words [expr {$count + 1}] end]]
        }
    }
    dict set circuit lines $lines
    return $circuit
}

# how many of an element's words after its name are nodes
proc ::licta::netlist::node_count {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    set positional 0
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        incr positional
    }
    switch -- $kind {
        x       { set count [expr {$positional - 1}] }
        r - c - v - i - l { set count 2 }
        default { error "element [lindex $words 0] is not handled" }
    }
    if {$count < 1 || $count > $positional} {
        error "element [lindex $words 0] has too few nodes"
    }
    return $count
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# {name nodes model} of each X, M or R element; parameters dropped
proc ::licta::netlist::devices {circuit} {
    set found {}
    foreach words [dict get $circuit lines] {
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        if {$kind ni {x m r}} { continue }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend positional $word
        }
        if {[llength $positional] < 2} {
            error "device $name has too few nodes"
        }
        lappend found [list $name [lrange $positional 0 end-1] [lindex $positional end]]
    }
    return $found
}

# devices of a model whose nodes hold every net of $nets, in any order
proc ::licta::netlist::find_device {circuit model nets} {
    set found {}
    foreach device [devices $circuit] {
        lassign $device name nodes kind
        if {![string equal -nocase $kind $model]} { continue }
        set left $nodes
        set ok 1
        foreach net $nets {
            set index [lsearch -exact $left $net]
            if {$index < 0} { set ok 0; break }
            set left [lreplace $left $index $index]
        }
        if {$ok} { lappend found $name }
    }
    return $found
}

# --------------------------------------------------------------------------
# Edits for benches
# --------------------------------------------------------------------------

# inner nets brought out as extra ports, after the existing ones
proc ::licta::netlist::expose {circuit nets} {
    set used {}
    foreach words [dict get $circuit lines] {
        foreach word [lrange $words 1 end] { dict set used $word 1 }
    }
    foreach net $nets {
        if {![dict exists $used $net]} {
            error "net $net is not in the subcircuit"
        }
        if {$net in [dict get $circuit ports]} {
            error "net $net is a port already"
        }
        dict lappend circuit ports $net
    }
    return $circuit
}

# moves terminal $net of device $name onto ${net}_meter behind a 0 V source
proc ::licta::netlist::split_terminal {circuit name net source} {
    set lines {}
    set done 0
    foreach words [dict get $circuit lines] {
        if {[string equal -nocase [lindex $words 0] $name]} {
            set index [lsearch -exact $words $net]
            if {$index < 1} {
                error "device $name has no terminal on $net"
            }
            lset words $index ${net}_meter
            set done 1
        }
        lappend lines $words
    }
    if {!$done} {
        error "no device $name in the subcircuit"
    }
    lappend lines [list $source $net ${net}_meter 0]
    dict set circuit lines $lines
    return $circuit
}

# total capacitance of C elements between net $victim and each net of $aggressors
proc ::licta::netlist::coupling {circuit victim aggressors} {
    set total 0.0
    set seen [dict create]
    foreach words [dict get $circuit lines] {
        if {[string tolower [string index [lindex $words 0] 0]] ne "c"} { continue }
        if {[llength $words] < 4} {
            error "capacitor [lindex $words 0] is incomplete"
        }
        lassign $words name a b value
        foreach {one other} [list $a $b $b $a] {
            if {$one eq $victim && $other in $aggressors} {
                set total [expr {$total + [value $value]}]
                dict set seen $other 1
            }
        }
    }
    return $total
}

# SPICE number with an optional scale suffix, in base units
proc ::licta::netlist::value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(?:(meg|[afpnumkgt])[a-z]*)?$} \
            $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# the subcircuit as SPICE text under a new name
proc ::licta::netlist::text {circuit name} {
    set out [list ".subckt $name [join [dict get $circuit ports]]"]
    foreach words [dict get $circuit lines] { lappend out [join $words] }
    lappend out ".ends $name"
    return [join $out \n]
}

# MOS of a model whose drain and source are the two nets of $channel, in
# either order, and whose gate is none of $not_gates
proc ::licta::netlist::find_mos {circuit model channel not_gates} {
    set found {}
    foreach device [devices $circuit] {
        lassign $device name nodes kind
        if {![string equal -nocase $kind $model] || [llength $nodes] != 4} { continue }
        lassign $nodes drain gate source
        if {[lsort [list $drain $source]] ne [lsort $channel]} { continue }
        if {$gate in $not_gates} { continue }
        lappend found $name
    }
    return $found
}

# R1 of licta_core with its trim segments and their switches, as a
# subcircuit of r1t, vss and the six switch gates
proc ::licta::netlist::r1_string {circuits name} {
    set lines {}
    foreach words [dict get [subckt $circuits licta_core] lines] {
        set device [lindex [devices [dict create lines [list $words]]] 0]
        if {[string tolower [lindex $device 2]] in {rhigh rppd} || [string match -nocase XST* [lindex $words 0]]} {
            lappend lines $words
        }
    }
    if {![llength [lsearch -all -nocase -glob $lines XST*]]} {
        error "licta_core holds no trim switch"
    }
    return [text [dict create ports {r1t vss tb0 tb1 tb2 tb3 tb4 tb5} lines $lines] $name]
}

# inner nets on a terminal of a MOS or an HBT, where a junction can conduct;
# nets that reach only resistor bodies, capacitors or floating metal are left out
proc ::licta::netlist::junction_nets {circuit} {
    set nets {}
    foreach device [devices $circuit] {
        lassign $device name nodes model
        if {![regexp -nocase {^(sg13_(hv|lv)_(nmos|pmos)|npn13g2)$} $model]} { continue }
        foreach net $nodes {
            if {$net ni [dict get $circuit ports] && $net ni $nets && ![string is double -strict $net]} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        error "the circuit holds no inner net on a transistor"
    }
    return [lsort $nets]
}
