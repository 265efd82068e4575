# ==========================================================================
# table.tcl         Line and number reading shared by the figure scripts
# ==========================================================================

namespace eval ::licta::table {
    namespace export rows is_number
}

# plain decimal or exponent form; nan, inf and hex are refused
proc ::licta::table::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# a whole file; $what names it in the error
proc ::licta::table::slurp {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set fh [open $path r]
    set data [read $fh]
    close $fh
    return $data
}

# {line-number fields} for each non-blank line of a file
proc ::licta::table::rows {path what} {
    set data [slurp $path $what]
    set rows {}
    set number 0
    foreach line [split $data \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        lappend rows [list $number [regexp -all -inline {\S+} $line]]
    }
    return $rows
}
