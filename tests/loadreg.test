# ==========================================================================
# loadreg.test   load regulation figures on synthetic waveforms
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loadreg.tcl]

set cases [file join [file dirname [info script]] cases]

# The run starts in regulation at 9.0 V with EN rising at 1 us. From 2 us a
# ripple cycle of 2 us repeats: three GCLK pulses of 100 ns every 200 ns
# while VOUT rises linearly from LOW to HIGH, then a linear fall back to
# LOW. The mean over whole cycles is (LOW + HIGH) / 2. With bursts off,
# GCLK runs without a stop from 2 us.
proc synthetic {low high {bursts 1}} {
    set columns [dict create time {} vout {} gclk {} en {} isupply {} idiv {}]
    set add {{t v g} {
        upvar columns columns
        dict lappend columns time $t
        dict lappend columns vout $v
        dict lappend columns gclk $g
        dict lappend columns en [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        dict lappend columns isupply [expr {$g > 0 ? -40e-6 : -10e-6}]
        dict lappend columns idiv 0.3e-6
    }}
    apply $add 0.0 9.0 0.0
    apply $add 2e-6 $low 0.0
    set pulses [expr {$bursts ? 3 : 10}]
    for {set start 2e-6} {$start < 39.9e-6} {set start [expr {$start + 2e-6}]} {
        set burst [expr {$pulses * 200e-9}]
        for {set pulse 0} {$pulse < $pulses} {incr pulse} {
            set edge [expr {$start + $pulse * 200e-9}]
            set v0 [expr {$low + ($high - $low) * ($edge - $start) / $burst}]
            set v1 [expr {$low + ($high - $low) * ($edge + 100e-9 - $start) / $burst}]
            if {$pulse == 0} {
                apply $add [expr {$edge + 1e-12}] $v0 0.0
            }
            apply $add [expr {$edge + 1e-9}] $v0 1.8
            apply $add [expr {$edge + 100e-9}] $v1 1.8
            apply $add [expr {$edge + 101e-9}] $v1 0.0
        }
        if {$bursts} {
            apply $add [expr {$start + $burst}] $high 0.0
        }
        apply $add [expr {$start + 2e-6}] $low 0.0
    }
    return $columns
}

proc settings {} {
    global cases
    regulation::settings $cases/loadreg.par
}

test loadreg-known-1 {mean over whole cycles of the window, and ripple} -body {
    set figures [loadreg::figures [synthetic 8.95 9.10] [settings]]
    list [format %.4f [dict get $figures vout_mean_v]] [format %.1f [dict get $figures ripple_mv]] \
         [dict get $figures cycles]
} -result {9.0250 150.0 9}

test loadreg-known-2 {a lower band gives a lower mean, not a swapped one} -body {
    set figures [loadreg::figures [synthetic 8.85 8.95] [settings]]
    list [format %.4f [dict get $figures vout_mean_v]] [format %.1f [dict get $figures ripple_mv]]
} -result {8.9000 100.0}

test loadreg-fail-1 {a clock that never stops is not regulating} -body {
    loadreg::figures [synthetic 8.95 9.10 0] [settings]
} -returnCodes error -match glob -result {*not regulating*}

test loadreg-fail-2 {a run folder without its waveform} -setup {
    set folder [makeDirectory loadreg_empty]
    file copy -force $cases/loadreg.par $folder/regulation.par
    set ::env(SIGNOFF_DIR) $folder
} -body {
    loadreg::main {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory loadreg_empty
} -returnCodes error -match glob -result {*cannot read*regulation.dat*}

test loadreg-fail-3 {a garbled waveform} -setup {
    set folder [makeDirectory loadreg_garbled]
    file copy -force $cases/loadreg.par $folder/regulation.par
    file copy -force $cases/wave_garbled.dat $folder/regulation.dat
    set ::env(SIGNOFF_DIR) $folder
} -body {
    loadreg::main {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory loadreg_garbled
} -returnCodes error -match glob -result {*not a number*}

test loadreg-fail-4 {settings without the window} -body {
    regulation::settings $cases/regulation_noend.par
} -returnCodes error -match glob -result {*does not set window_end*}

# --------------------------------------------------------------------------
# longest burst
# --------------------------------------------------------------------------

# GCLK from bursts given as {start count}: count pulses of 100 ns every
# 200 ns from start, 1.8 V high, over a run from 0 to end.
proc gclkBursts {bursts {end 20e-6}} {
    set times {0.0}
    set gclk {0.0}
    foreach burst $bursts {
        lassign $burst start count
        for {set pulse 0} {$pulse < $count} {incr pulse} {
            set edge [expr {$start + $pulse * 200e-9}]
            lappend times $edge [expr {$edge + 1e-9}] [expr {$edge + 100e-9}] [expr {$edge + 101e-9}]
            lappend gclk 0.0 1.8 1.8 0.0
        }
    }
    lappend times $end
    lappend gclk 0.0
    return [list $times $gclk]
}

proc longest {bursts {from 0.0} {to 20e-6} {end 20e-6}} {
    lassign [gclkBursts $bursts $end] times gclk
    loadreg::longestBurst $times $gclk 200e-9 $from $to
}

test loadreg-burst-1 {three pulses a cycle in the synthetic run} -body {
    dict get [loadreg::figures [synthetic 8.95 9.10] [settings]] burst_pulses_max
} -result 3

test loadreg-burst-2 {longer burst last} -body {
    longest {{2e-6 2} {6e-6 5} {10e-6 3}}
} -result 5

test loadreg-burst-3 {longer burst first} -body {
    longest {{2e-6 5} {6e-6 2} {10e-6 3}}
} -result 5

test loadreg-burst-4 {pulses 400 ns apart are two bursts} -body {
    longest {{2e-6 3} {2.8e-6 3} {10e-6 2}}
} -result 3

test loadreg-burst-5 {a burst begun before the window does not count} -body {
    longest {{2e-6 8} {6e-6 3} {10e-6 4}} 3e-6
} -result 4

test loadreg-burst-6 {a burst still running at the end of the run does not count} -body {
    longest {{2e-6 3} {6e-6 4} {18.7e-6 7}} 0.0 20.1e-6 20.1e-6
} -result 4

test loadreg-burst-7 {no whole burst in the window fails} -body {
    longest {{2e-6 3}} 5e-6
} -returnCodes error -match glob -result {*no whole burst*}

test loadreg-burst-8 {a GCLK that never rises fails} -body {
    loadreg::longestBurst {0.0 1e-6 2e-6} {0.0 0.0 0.0} 200e-9 0.0 2e-6
} -returnCodes error -result {loadreg: GCLK never rises}

cleanupTests
