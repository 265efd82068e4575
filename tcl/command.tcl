# ==========================================================================
# command.tcl       Shared steps of the Licta command benches
# ==========================================================================

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] steps.tcl]

namespace eval ::licta::command {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::licta::command::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# a setting that may be empty, such as the seed of a nominal run
proc ::licta::command::optional {name} {
    if {![info exists ::env($name)]} {
        return ""
    }
    return $::env($name)
}

# the flat licta of the netlist that signoff hands over
proc ::licta::command::flat_licta {} {
    set circuits [::licta::netlist::read [setting SIGNOFF_NETLIST]]
    return [::licta::netlist::flatten $circuits licta]
}

# header, loads and a circuit body in one deck
proc ::licta::command::deck {title circuit body} {
    variable root
    set lines [list "* $title" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [file join $root benches fixture.spice]" \
        $circuit $body ".end"]
    return [join $lines \n]
}

# licta enabled through 1 kohm at 1 us, with the monitor and ready loads
proc ::licta::command::enabled_licta {} {
    variable root
    return [join [list \
        "Vdd     vdd   0 {vdd}" \
        "Vdd12   supply12 0 {vdd12}" \
        "Rdd12   supply12 vdd12 10" \
        "Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)" \
        "Rsource drive en 1k" \
        "Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta" \
        ".include [file join $root benches loads.spice]"] \n]
}

# the step check's 2 ns runs set LICTA_LARGEST_STEP; judged runs leave it unset
proc ::licta::command::forced_steps {text} {
    set step [optional LICTA_LARGEST_STEP]
    if {$step eq ""} {
        return $text
    }
    return [::licta::steps::force $text $step]
}

# runs ngspice in SIGNOFF_DIR; any error line in its log fails the bench
proc ::licta::command::simulate {name text} {
    set dir [setting SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh [forced_steps $text]
    close $fh
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    set fh [open $log r]
    set output [read $fh]
    close $fh
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice reported '[string trim $line]' in $name.sp (see $log)"
        }
    }
    return [file join $dir $name.txt]
}

# prints figures as name = value, or exits non-zero with the reason
proc ::licta::command::report {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
