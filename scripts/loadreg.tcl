# ==========================================================================
# loadreg.tcl   regulated mean of the load regulation bench
# ==========================================================================

source [file join [file dirname [info script]] regulation.tcl]

namespace eval loadreg {}

# The run starts in regulation, so the start-up and settling tests of
# regulation::figures do not apply. The mean is taken over whole ripple
# cycles of the window and needs at least two of them.
proc loadreg::figures {columns settings} {
    set figures [regulation::figures $columns $settings]
    if {[dict get $figures cycles] < 2} {
        error "loadreg: [dict get $figures cycles] whole ripple cycles in the window, so the output is not regulating"
    }
    return [dict create \
        vout_mean_v [dict get $figures vout_mean] \
        ripple_mv   [dict get $figures ripple_mv] \
        drift_mv    [dict get $figures drift_mv] \
        idd_ua      [dict get $figures idd_ua] \
        cycles      [dict get $figures cycles]]
}

proc loadreg::main {argv} {
    if {[llength $argv] != 0} {
        error "usage: loadreg.tcl (run in the bench's folder, or with SIGNOFF_DIR set)"
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set settings [regulation::settings [file join $folder regulation.par]]
    set columns [wave::read [file join $folder regulation.dat]]
    dict for {name value} [loadreg::figures $columns $settings] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "loadreg.tcl"} {
    if {[catch {loadreg::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
