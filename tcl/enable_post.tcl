# ==========================================================================
# enable_post.tcl   Figures of the enable bench from its table
# ==========================================================================

source [file join [file dirname [info script]] waveform.tcl]

set legs  {leg0 leg1 leg2 leg3}
set names [list drive ready {*}$legs]
set path  [file join $env(SIGNOFF_DIR) enable.txt]

if {[catch {
    set table   [::licta::wave::read_table $path $names]
    set figures [::licta::wave::ready_figures $table $legs]
} message]} {
    puts stderr "enable_post: $message"
    exit 1
}

foreach name {settle_us ready_us ready_guard_ns cycles} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
