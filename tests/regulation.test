# ==========================================================================
# regulation.test   regulation figures on synthetic waveforms
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts regulation.tcl]

set cases [file join [file dirname [info script]] cases]

# --------------------------------------------------------------------------
# synthetic closed-loop run
# --------------------------------------------------------------------------

# EN rises at 1 us and VOUT ramps from 0 to 9.0 V by 41 us (8.82 V at
# 40.2 us), then drops to 8.95 V. From 41 us a ripple cycle of 2 us repeats: a burst of pulses of
# 100 ns every 200 ns on GCLK while VOUT rises linearly from 8.95 V to 9.10 V,
# then a linear fall back to 8.95 V. The mean over whole cycles is then
# 9.025 V and the ripple 150 mV. The supply delivers 40 uA during a burst and
# 10 uA between, and the divider draws 0.3 uA. EN falls at 95 us and VOUT
# decays to 1.5 V by 150 us.
proc synthetic {args} {
    set options [dict merge {pulses 3 cycleStart 41e-6 spike 0 spikeAt 80e-6} $args]
    dict with options {}
    set columns [dict create time {} vout {} gclk {} en {} isupply {} idiv {}]
    set add {{t v g i} {
        upvar columns columns
        dict lappend columns time $t
        dict lappend columns vout $v
        dict lappend columns gclk $g
        dict lappend columns en [expr {$t >= 1e-6 && $t < 95e-6 ? 1.8 : 0.0}]
        dict lappend columns isupply [expr {-$i}]
        dict lappend columns idiv 0.3e-6
    }}
    apply $add 0.0 0.0 0.0 10e-6
    apply $add 1e-6 0.0 0.0 10e-6
    set ramp [expr {$cycleStart - 1e-6}]
    foreach fraction {0.25 0.5 0.75} {
        set t [expr {1e-6 + $fraction * $ramp}]
        apply $add $t [expr {9.0 * $fraction}] 0.0 10e-6
    }
    apply $add $cycleStart 9.0 0.0 10e-6
    set burst [expr {$pulses * 200e-9}]
    for {set start $cycleStart} {$start < 94.9e-6} {set start [expr {$start + 2e-6}]} {
        for {set pulse 0} {$pulse < $pulses} {incr pulse} {
            set edge [expr {$start + $pulse * 200e-9}]
            set v0 [expr {8.95 + 0.15 * ($edge - $start) / $burst}]
            set v1 [expr {8.95 + 0.15 * ($edge + 100e-9 - $start) / $burst}]
            if {$pulse == 0} {
                apply $add [expr {$edge + 1e-12}] $v0 0.0 40e-6
            }
            apply $add [expr {$edge + 1e-9}] $v0 1.8 40e-6
            apply $add [expr {$edge + 100e-9}] $v1 1.8 40e-6
            apply $add [expr {$edge + 101e-9}] $v1 0.0 40e-6
        }
        apply $add [expr {$start + $burst}] 9.10 0.0 40e-6
        apply $add [expr {$start + $burst + 1e-12}] 9.10 0.0 10e-6
        set stop [expr {$start + 2e-6}]
        if {$spike && $spikeAt > $start && $spikeAt < $stop} {
            apply $add $spikeAt 9.6 0.0 10e-6
        }
        apply $add $stop 8.95 0.0 10e-6
    }
    apply $add 150e-6 1.5 0.0 10e-6
    return $columns
}

proc settings {} {
    global cases
    regulation::settings $cases/regulation.par
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test regulation-known-1 {mean over whole cycles, ripple, currents, start} -body {
    rounded [regulation::figures [synthetic] [settings]]
} -result {vout_mean 9.0250 ripple_mv 150.0000 idd_ua 19.0000 idiv_ua 0.3000 cycles 9.0000 drift_mv 0.0000 t_start_us 39.2000 vout_peak_v 9.1000 regulating 1.0000}

test regulation-known-2 {a later set point: start-up counts from EN, not from 0} -body {
    set figures [regulation::figures [synthetic cycleStart 51e-6] [settings]]
    format %.3f [dict get $figures t_start_us]
} -result {49.000}

test regulation-known-3 {a spike beyond 5% of the set point is not regulating} -body {
    set figures [regulation::figures [synthetic spike 1] [settings]]
    list [dict get $figures regulating] [format %.1f [dict get $figures ripple_mv]]
} -result {0 650.0}

test regulation-known-4 {regulated for less than 10 us before the window} -body {
    dict get [regulation::figures [synthetic cycleStart 70e-6] [settings]] regulating
} -result {0}

test regulation-known-5 {two bursts in the window are too few} -body {
    set columns [synthetic]
    # keep GCLK low from 75 us to 89 us, leaving bursts at 89, 91 and 93 us
    set gclk {}
    foreach t [dict get $columns time] g [dict get $columns gclk] {
        lappend gclk [expr {$t > 75e-6 && $t < 90.5e-6 ? 0.0 : $g}]
    }
    dict set columns gclk $gclk
    set figures [regulation::figures $columns [settings]]
    list [dict get $figures regulating] [dict get $figures cycles]
} -result {0 1}

test regulation-shift-1 {mean below the static set point gives a negative shift} -body {
    set figures [regulation::figures [synthetic] [regulation::settings $cases/regulation_static.par]]
    format %.3f [dict get $figures shift_pct]
} -result {-0.278}

test regulation-shift-2 {no static set point, no shift figure} -body {
    dict exists [regulation::figures [synthetic] [settings]] shift_pct
} -result {0}

test regulation-bursts-1 {burst starts and stops, edges not swapped} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set clock {0 1 0 1 0 0 0 0 0 1 0 1 0 0 0 0}
    lmap list [wave::bursts $times $clock 0.5 2.5] {lmap t $list {format %.2f $t}}
} -result {{0.50 8.50} {3.50 11.50}}

test regulation-discharge-1 {the run must reach 2 V after EN falls} -body {
    list [regulation::discharged [synthetic] [settings] 2.0] [regulation::discharged [synthetic] [settings] 1.0]
} -result {1 0}

# Replaces VOUT by a straight line from 9.20 V at 75 us to 9.10 V at 95 us
# inside the window, keeping GCLK. Over whole 2 us cycles the first half's
# mean is 9.175 V and the second's 9.125 V.
proc sloped {} {
    set columns [synthetic]
    set vout {}
    foreach t [dict get $columns time] v [dict get $columns vout] {
        if {$t >= 75e-6 && $t <= 95e-6} {
            set v [expr {9.20 - 0.10 * ($t - 75e-6) / 20e-6}]
        }
        lappend vout $v
    }
    dict set columns vout $vout
    return $columns
}

# Adds a one-point spike of VOUT at each time given, with its level.
proc spiked {columns args} {
    foreach {at level} $args {
        set times [dict get $columns time]
        set index [lsearch -bisect -real $times $at]
        foreach name [dict keys $columns] {
            set values [dict get $columns $name]
            set value [expr {$name eq "time" ? $at : ($name eq "vout" ? $level : [lindex $values $index])}]
            dict set columns $name [linsert $values [expr {$index + 1}] $value]
        }
    }
    return $columns
}

# Adds bb_ready's outputs: each high from its rise time (none for "") until
# EN falls at 95 us, or to the end of the run with held = 1.
proc withReady {columns readyRise timeoutRise {held 0}} {
    foreach at [list $readyRise $timeoutRise 95e-6] {
        if {$at ne ""} {
            set columns [heldAt $columns [expr {$at - 1e-9}]]
            set columns [heldAt $columns $at]
        }
    }
    foreach name {ready timeout} rise [list $readyRise $timeoutRise] {
        set values {}
        foreach t [dict get $columns time] {
            set end [expr {$held ? 1.0 : 95e-6}]
            lappend values [expr {$rise ne "" && $t >= $rise && $t < $end ? 1.8 : 0.0}]
        }
        dict set columns $name $values
    }
    return $columns
}

# Adds a sample at a time, every column holding the value before it.
proc heldAt {columns at} {
    set index [lsearch -bisect -real [dict get $columns time] $at]
    foreach name [dict keys $columns] {
        set values [dict get $columns $name]
        set value [expr {$name eq "time" ? $at : [lindex $values $index]}]
        dict set columns $name [linsert $values [expr {$index + 1}] $value]
    }
    return $columns
}

proc readySettings {} {
    dict merge [settings] {ready 1}
}

test regulation-ready-1 {READY 30 us after EN, no timeout, both cleared} -body {
    set figures [regulation::figures [withReady [synthetic] 31e-6 ""] [readySettings]]
    dict map {name value} [dict filter $figures key t_ready_us timeout ready_cleared] {format %.2f $value}
} -result {t_ready_us 30.00 timeout 0.00 ready_cleared 1.00}

test regulation-ready-2 {TIMEOUT high after EN rose is caught} -body {
    set figures [regulation::figures [withReady [synthetic] "" 50e-6] [readySettings]]
    list [dict exists $figures t_ready_us] [dict get $figures timeout]
} -result {0 1}

test regulation-ready-3 {READY still high after EN fell is not cleared} -body {
    dict get [regulation::figures [withReady [synthetic] 31e-6 "" 1] [readySettings]] ready_cleared
} -result 0

test regulation-ready-4 {a READY pulse before EN rose does not count} -body {
    set columns [withReady [synthetic] 31e-6 ""]
    set columns [spiked $columns 0.5e-6 0.0]
    set times [dict get $columns time]
    set index [lsearch -exact -real $times 0.5e-6]
    dict set columns ready [lreplace [dict get $columns ready] $index $index 1.8]
    format %.2f [dict get [regulation::figures $columns [readySettings]] t_ready_us]
} -result 30.00

# VOUT 0 V until EN rises at 1 us, then 2.0, 5.0, 8.9 and 9.0 V at 10, 20,
# 30 and 40 us. READY steps from 0 to 1.8 V between the two samples given
# by index, so it crosses half EN's level midway.
proc readyRamp {from {pulse 0}} {
    set columns [dict create time {0.0 0.5e-6 1e-6 10e-6 20e-6 30e-6 40e-6} \
        vout {0.0 0.0 0.0 2.0 5.0 8.9 9.0} en {0.0 1.8 1.8 1.8 1.8 1.8 1.8} \
        timeout {0.0 0.0 0.0 0.0 0.0 0.0 0.0}]
    set ready {}
    for {set index 0} {$index < 7} {incr index} {
        lappend ready [expr {($from ne "" && $index > $from) || ($pulse && $index == 1) ? 1.8 : 0.0}]
    }
    dict set columns ready $ready
    return $columns
}

proc readyVout {columns} {
    set figures [regulation::ready $columns {t_en 1e-6 window_end 40e-6}]
    if {![dict exists $figures vout_ready_v]} {
        return none
    }
    format %.4f [dict get $figures vout_ready_v]
}

test regulation-ready-6 {VOUT when READY rose, midway between samples} -body {
    readyVout [readyRamp 4]
} -result 6.9500

test regulation-ready-7 {a later READY gives the higher VOUT} -body {
    readyVout [readyRamp 5]
} -result 8.9500

test regulation-ready-8 {a READY pulse before EN rose is not the rise} -body {
    readyVout [readyRamp 4 1]
} -result 6.9500

test regulation-ready-9 {no READY, no VOUT figure} -body {
    readyVout [readyRamp ""]
} -result none

test regulation-ready-5 {no bb_ready figures unless the deck asks} -body {
    set figures [regulation::figures [withReady [synthetic] 31e-6 ""] [settings]]
    dict exists $figures t_ready_us
} -result 0

test regulation-drift-1 {a falling mean gives a negative drift, over whole cycles} -body {
    format %.2f [dict get [regulation::figures [sloped] [settings]] drift_mv]
} -result {-50.00}

test regulation-peak-1 {peak after start-up, before the window} -body {
    format %.3f [dict get [regulation::figures [spiked [synthetic] 45.1e-6 9.31] [settings]] vout_peak_v]
} -result {9.310}

test regulation-peak-2 {a spike after the window's end does not count} -body {
    format %.3f [dict get [regulation::figures [spiked [synthetic] 96e-6 9.9] [settings]] vout_peak_v]
} -result {9.100}

# --------------------------------------------------------------------------
# worst of several, in both orders
# --------------------------------------------------------------------------

test regulation-peak-3 {higher spike first} -body {
    set columns [spiked [synthetic] 45.1e-6 9.31 80.1e-6 9.22]
    format %.3f [dict get [regulation::figures $columns [settings]] vout_peak_v]
} -result {9.310}

test regulation-peak-4 {higher spike last} -body {
    set columns [spiked [synthetic] 45.1e-6 9.22 80.1e-6 9.31]
    format %.3f [dict get [regulation::figures $columns [settings]] vout_peak_v]
} -result {9.310}

test regulation-stress-1 {least margin in the middle, and each class's own} -body {
    regulation::stress $cases/stress_low_middle.txt
} -result {lv {0.25 xdut.xp.x2 ds} all {0.25 xdut.xp.x2 ds} hv {2.5 xdut.xc.x3 plates}}

test regulation-stress-2 {the same, reversed} -body {
    set worst [regulation::stress $cases/stress_low_middle_reversed.txt]
    list [dict get $worst all] [dict get $worst lv] [dict get $worst hv]
} -result {{0.25 xdut.xp.x2 ds} {0.25 xdut.xp.x2 ds} {2.5 xdut.xc.x3 plates}}

test regulation-stress-3 {a negative margin first} -body {
    dict get [regulation::stress $cases/stress_negative_first.txt] all
} -result {-0.4 xdut.xp.x1 gs}

test regulation-stresslines-1 {figure lines of each class present, with where} -body {
    regulation::stressLines [regulation::stress $cases/stress_low_middle.txt]
} -result {{stress_margin_v = 0.25} {stress_margin_v_at: xdut.xp.x2 ds} {stress_hv_margin_v = 2.5} {stress_hv_margin_v_at: xdut.xc.x3 plates} {stress_lv_margin_v = 0.25} {stress_lv_margin_v_at: xdut.xp.x2 ds}}

test regulation-stresslines-2 {a block bench of 1.8 V devices only has no hv line} -body {
    regulation::stressLines [regulation::stress $cases/stress_block.txt]
} -result {{stress_margin_v = -0.0125} {stress_margin_v_at: xicg.xmp2 ds} {stress_lv_margin_v = -0.0125} {stress_lv_margin_v_at: xicg.xmp2 ds}}

test regulation-stressmain-1 {--stress reads stress.txt alone from SIGNOFF_DIR} -setup {
    set folder [makeDirectory stressonly]
    file copy -force $cases/stress_block.txt $folder/stress.txt
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    regulation::stressMain {--stress icg}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -output {stress_margin_v = -0.0125
stress_margin_v_at: xicg.xmp2 ds
stress_lv_margin_v = -0.0125
stress_lv_margin_v_at: xicg.xmp2 ds
}

test regulation-stressmain-2 {--stress with no stress.txt fails} -setup {
    set folder [makeDirectory stressnone]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    regulation::stressMain {--stress icg}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {*cannot read*stress.txt*}

test regulation-stressmain-3 {--stress takes one bench name} -body {
    regulation::stressMain {--stress}
} -returnCodes error -match glob -result {usage: regulation.tcl --stress BENCH*}

test regulation-extremes-1 {minimum before maximum and after it} -body {
    list [wave::extremes {0 1 2 3} {1 -2 5 1} 0 3] [wave::extremes {0 1 2 3} {1 5 -2 1} 0 3]
} -result {{-2 5} {-2 5}}

# --------------------------------------------------------------------------
# waveform reading and measures
# --------------------------------------------------------------------------

test wave-read-1 {columns by name} -body {
    set columns [wave::read $cases/wave_basic.dat]
    list [wave::column $columns v(b)] [format %.3f [wave::mean [wave::column $columns time] [wave::column $columns v(a)] 0 2e-6]]
} -result {{1 1 3 1} 1.000}

test wave-crossings-1 {rising and falling crossings, interpolated} -body {
    set times {0 1 2 3}
    set values {0 2 0 2}
    list [wave::crossings $times $values 0.5 rise] [wave::crossings $times $values 0.5 fall]
} -result {{0.25 2.25} 1.75}

# --------------------------------------------------------------------------
# inputs that must fail
# --------------------------------------------------------------------------

test fail-1 {a field that is no number} -body {
    wave::read $cases/wave_garbled.dat
} -returnCodes error -match glob -result {*is not a number*}

test fail-2 {a short row} -body {
    wave::read $cases/wave_short.dat
} -returnCodes error -match glob -result {*has 2 fields, expected 3*}

test fail-3 {a missing waveform file} -body {
    wave::read $cases/absent.dat
} -returnCodes error -match glob -result {*cannot read*}

test fail-4 {a missing column} -body {
    set columns [synthetic]
    dict unset columns gclk
    regulation::figures $columns [settings]
} -returnCodes error -match glob -result {*no column 'gclk'*}

test fail-12 {the deck asks for bb_ready but wrote no READY column} -body {
    regulation::figures [synthetic] [readySettings]
} -returnCodes error -match glob -result {*ready*}

test fail-5 {settings without the end of the window} -body {
    regulation::settings $cases/regulation_noend.par
} -returnCodes error -match glob -result {*does not set window_end*}

test fail-10 {a static set point without a number} -body {
    regulation::settings $cases/regulation_static_blank.par
} -returnCodes error -match glob -result {*unparsed line*}

test fail-11 {EN rising after the window} -body {
    set settings [settings]
    dict set settings t_en 96e-6
    regulation::figures [synthetic] $settings
} -returnCodes error -match glob -result {*after the window*}

test fail-6 {a stress pair without a number} -body {
    regulation::stress $cases/stress_blank.txt
} -returnCodes error -match glob -result {*unparsed stress line*}

test fail-9 {a stress line of no known class} -body {
    regulation::stress $cases/stress_unknown_class.txt
} -returnCodes error -match glob -result {*unparsed stress line*}

test fail-7 {fewer stress pairs than announced} -body {
    regulation::stress $cases/stress_short.txt
} -returnCodes error -match glob -result {*holds 3 stress pairs, expected '4'*}

test fail-8 {a window outside the run} -body {
    set columns [synthetic]
    set keep [lsearch -all [lmap t [dict get $columns time] {expr {$t < 90e-6}}] 1]
    set cut [dict map {name values} $columns {lmap index $keep {lindex $values $index}}]
    regulation::figures $cut [settings]
} -returnCodes error -match glob -result {*lies outside the run*}

test span-1 {whole cycles from the first start in the window to the last} -body {
    wave::cycleSpan {1.0 3.0 4.5 7.0 9.5} 2.0 8.0
} -result {3.0 7.0 2}

test span-2 {one start in the window gives the whole window and no cycle} -body {
    wave::cycleSpan {1.0 5.0 9.5} 2.0 8.0
} -result {2.0 8.0 0}

test span-3 {starts on the window's ends count} -body {
    wave::cycleSpan {2.0 8.0} 2.0 8.0
} -result {2.0 8.0 1}

cleanupTests
