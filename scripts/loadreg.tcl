# ==========================================================================
# loadreg.tcl   regulated mean of the load regulation bench
# ==========================================================================

source [file join [file dirname [info script]] regulation.tcl]

namespace eval loadreg {}

# Longest burst of the gated clock, in GCLK pulses in a row: rising edges
# through half of GCLK's highest level, no more than 1.5 periods apart.
# Only bursts that start and stop inside the window count. bb_ready's READY
# drop limit is held against this figure.
proc loadreg::longestBurst {times gclk period windowStart windowEnd} {
    set high [expr {0.5 * [lindex [wave::extremes $times $gclk [lindex $times 0] [lindex $times end]] 1]}]
    if {$high <= 0} {
        error "loadreg: GCLK never rises"
    }
    set gap [expr {1.5 * $period}]
    set bursts {}
    set first {}
    set last {}
    foreach rise [wave::crossings $times $gclk $high rise] {
        if {$last ne "" && $rise - $last <= $gap} {
            incr count
        } else {
            if {$first ne ""} {
                lappend bursts [list $first $last $count]
            }
            set first $rise
            set count 1
        }
        set last $rise
    }
    if {$first ne "" && [lindex $times end] - $last > $gap} {
        lappend bursts [list $first $last $count]
    }

    set longest 0
    foreach burst $bursts {
        lassign $burst first last count
        if {$first >= $windowStart && $last <= $windowEnd && $count > $longest} {
            set longest $count
        }
    }
    if {$longest == 0} {
        error "loadreg: no whole burst of GCLK in the window $windowStart to $windowEnd"
    }
    return $longest
}

# The run starts in regulation, so the start-up and settling tests of
# regulation::figures do not apply. The mean is taken over whole ripple
# cycles of the window and needs at least two of them.
proc loadreg::figures {columns settings} {
    set figures [regulation::figures $columns $settings]
    if {[dict get $figures cycles] < 2} {
        error "loadreg: [dict get $figures cycles] whole ripple cycles in the window, so the output is not regulating"
    }
    set times [wave::column $columns time]
    set window [list [expr {[dict get $settings window_end] - [dict get $settings window]}] \
        [dict get $settings window_end]]
    set burst [loadreg::longestBurst $times [wave::column $columns gclk] \
        [dict get $settings period] {*}$window]
    return [dict create \
        burst_pulses_max $burst \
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
