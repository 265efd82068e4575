# ==========================================================================
# coupling_bench.tcl  Extracted coupling from switching nets into pg
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

::licta::command::report {
    set flat [::licta::command::flat_licta]
    set switching {en en_b en_i off off_b ready}
    set used [dict create]
    foreach words [dict get $flat lines] {
        foreach word [lrange $words 1 end] { dict set used $word 1 }
    }

    # a net missing from the extraction would read as zero coupling
    foreach net [concat pg $switching] {
        if {![dict exists $used $net]} {
            error "net $net is not in the extracted licta"
        }
    }
    foreach net $switching {
        puts [format "pg_from_%s_ff = %.6g" $net [expr {1e15 * [::licta::netlist::coupling $flat pg [list $net]]}]]
    }
    puts [format "pg_coupling_ff = %.6g" [expr {1e15 * [::licta::netlist::coupling $flat pg $switching]}]]
}
