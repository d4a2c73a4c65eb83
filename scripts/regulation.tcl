# ==========================================================================
# regulation.tcl   regulation figures of the closed-loop benches
# ==========================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval regulation {}

# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

# Bench settings written by the deck, one "key value" pair a line.
proc regulation::settings {path} {
    if {![file readable $path]} {
        error "regulation: cannot read $path"
    }
    set channel [open $path r]
    set settings [dict create]
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            close $channel
            error "regulation: unparsed line in $path: '$line'"
        }
        dict set settings {*}$fields
    }
    close $channel
    foreach key {setpoint t_en window_end window period settle} {
        if {![dict exists $settings $key]} {
            error "regulation: $path does not set $key"
        }
    }
    return $settings
}

# Stress lines written by the deck: "stress CLASS DEVICE PAIR MARGIN",
# after a line "pairs N". Every pair must carry a finite number, since a
# NaN compares false and would never be the least. Returns each line's
# {class device pair margin}, in file order.
proc regulation::stressPairs {path} {
    if {![file readable $path]} {
        error "regulation: cannot read $path"
    }
    set channel [open $path r]
    set expected {}
    set entries {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set margin [lindex $fields 4]
        if {[lindex $fields 0] eq "pairs" && [llength $fields] == 2 && $expected eq ""
                && [string is integer -strict [lindex $fields 1]]} {
            set expected [lindex $fields 1]
        } elseif {[lindex $fields 0] eq "stress" && [llength $fields] == 5 && [lindex $fields 1] in {lv hv}
                  && [string is double -strict $margin] && ![regexp -nocase {nan|inf} $margin]} {
            lappend entries [lrange $fields 1 end]
        } else {
            close $channel
            error "regulation: unparsed stress line in $path: '$line'"
        }
    }
    close $channel
    set count [llength $entries]
    if {$expected eq "" || $count != $expected || $count == 0} {
        error "regulation: $path holds $count stress pairs, expected '$expected'"
    }
    return $entries
}

# The least margin of each class (lv, hv) and of all, as a dict from lv,
# hv and "all" to {margin device pair}.
proc regulation::stress {path} {
    set worst [dict create]
    foreach entry [regulation::stressPairs $path] {
        lassign $entry class device pair margin
        foreach key [list $class all] {
            if {![dict exists $worst $key] || $margin < [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $margin $device $pair]
            }
        }
    }
    return $worst
}

# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

# Returns a dict of figures from the waveform columns time, vout, gclk, en,
# isupply and idiv. Supply currents are as ngspice gives a source's branch
# (negative when it delivers), so their sign is turned.
proc regulation::figures {columns settings} {
    set times  [wave::column $columns time]
    set vout   [wave::column $columns vout]
    set gclk   [wave::column $columns gclk]
    set supply [wave::column $columns isupply]
    set divider [wave::column $columns idiv]
    dict with settings {}

    set windowEnd $window_end
    set windowStart [expr {$windowEnd - $window}]
    if {$windowStart < [lindex $times 0] || $windowEnd > [lindex $times end]} {
        error "regulation: window $windowStart to $windowEnd lies outside the run"
    }

    # gated clock bursts
    set high [expr {0.5 * [lindex [wave::extremes $times $gclk [lindex $times 0] [lindex $times end]] 1]}]
    lassign [wave::bursts $times $gclk $high [expr {1.5 * $period}]] starts stops
    set windowStarts [wave::within $starts $windowStart $windowEnd]
    set windowStops [wave::within $stops $windowStart $windowEnd]

    # whole ripple cycles, from the first burst start in the window to the last
    lassign [wave::cycleSpan $starts $windowStart $windowEnd] from to cycles
    lassign [wave::extremes $times $vout $from $to] low peak
    set figures [dict create]
    dict set figures vout_mean [wave::mean $times $vout $from $to]
    dict set figures ripple_mv [expr {1e3 * ($peak - $low)}]
    dict set figures idd_ua [expr {-1e6 * [wave::mean $times $supply $from $to]}]
    dict set figures idiv_ua [expr {1e6 * [wave::mean $times $divider $from $to]}]
    dict set figures cycles $cycles
    dict set figures drift_mv [regulation::drift $times $vout $starts $windowStart $windowEnd]
    if {[info exists static_setpoint]} {
        # mean over the ripple against the static set point of this corner
        dict set figures shift_pct [expr {100.0 * ([dict get $figures vout_mean] - $static_setpoint) / $setpoint}]
    }

    # start-up, to 2% below the set point
    set target [expr {0.98 * $setpoint}]
    set reached {}
    foreach crossing [wave::crossings $times $vout $target rise] {
        if {$crossing > $t_en} {
            set reached $crossing
            break
        }
    }
    if {$reached ne ""} {
        dict set figures t_start_us [expr {1e6 * ($reached - $t_en)}]
    }

    # highest output from EN rising to the end of the window
    if {$t_en < [lindex $times 0] || $t_en >= $windowEnd} {
        error "regulation: EN rises at $t_en, outside the run or after the window"
    }
    dict set figures vout_peak_v [lindex [wave::extremes $times $vout $t_en $windowEnd] 1]

    # regulating: inside 5% over the whole window after settling, and the
    # clock started and stopped at least three times each
    lassign [wave::extremes $times $vout $windowStart $windowEnd] windowLow windowHigh
    set inside [expr {abs($windowLow - $setpoint) <= 0.05 * $setpoint
                      && abs($windowHigh - $setpoint) <= 0.05 * $setpoint}]
    set settled [expr {$reached ne "" && $reached <= $windowStart - $settle}]
    set toggled [expr {[llength $windowStarts] >= 3 && [llength $windowStops] >= 3}]
    dict set figures regulating [expr {$inside && $settled && $toggled ? 1 : 0}]

    if {[info exists ready] && $ready} {
        set figures [dict merge $figures [regulation::ready $columns $settings]]
    }
    return $figures
}

# bb_ready's outputs, at half of EN's high level: READY's first rise after
# EN rose and VOUT at that instant, TIMEOUT high at any time from EN rising
# to the window's end, and both low from 1 us after EN fell where the run
# goes on that long.
proc regulation::ready {columns settings} {
    set times   [wave::column $columns time]
    set vout    [wave::column $columns vout]
    set en      [wave::column $columns en]
    set ready   [wave::column $columns ready]
    set timeout [wave::column $columns timeout]
    set t_en [dict get $settings t_en]
    set windowEnd [dict get $settings window_end]

    set level [expr {0.5 * [lindex [wave::extremes $times $en [lindex $times 0] [lindex $times end]] 1]}]
    if {$level <= 0} {
        error "regulation: EN never rises, so READY has no level"
    }

    set figures [dict create]
    foreach crossing [wave::crossings $times $ready $level rise] {
        if {$crossing > $t_en} {
            dict set figures t_ready_us [expr {1e6 * ($crossing - $t_en)}]
            dict set figures vout_ready_v [wave::at $times $vout $crossing]
            break
        }
    }
    lassign [wave::extremes $times $timeout $t_en $windowEnd] -> timeoutHigh
    dict set figures timeout [expr {$timeoutHigh > $level ? 1 : 0}]

    set clearFrom [expr {$windowEnd + 1e-6}]
    if {[lindex $times end] > $clearFrom} {
        lassign [wave::extremes $times $ready $clearFrom [lindex $times end]] -> readyHigh
        lassign [wave::extremes $times $timeout $clearFrom [lindex $times end]] -> timeoutHigh
        dict set figures ready_cleared [expr {$readyHigh < $level && $timeoutHigh < $level ? 1 : 0}]
    }
    return $figures
}

# Change of the mean over the window: the mean of its second half less
# that of its first, each over whole ripple cycles where a half holds two
# burst starts or more.
proc regulation::drift {times vout starts windowStart windowEnd} {
    set middle [expr {($windowStart + $windowEnd) / 2.0}]
    set means {}
    foreach {from to} [list $windowStart $middle $middle $windowEnd] {
        set inside {}
        foreach start $starts {
            if {$start >= $from && $start <= $to} {
                lappend inside $start
            }
        }
        if {[llength $inside] >= 2} {
            set from [lindex $inside 0]
            set to [lindex $inside end]
        }
        lappend means [wave::mean $times $vout $from $to]
    }
    return [expr {1e3 * ([lindex $means 1] - [lindex $means 0])}]
}

# EN falls at the end of the window in reg9. The lowest output after that
# must come under the level, or the stress figure has not seen the whole
# discharge.
proc regulation::discharged {columns settings level} {
    set times [wave::column $columns time]
    set vout [wave::column $columns vout]
    set offAt [dict get $settings window_end]
    if {[lindex $times end] <= $offAt} {
        return 0
    }
    lassign [wave::extremes $times $vout $offAt [lindex $times end]] low
    return [expr {$low < $level}]
}

# Figure lines of the least margins that regulation::stress found: each
# class's and the overall one, with the device and pair where it sits.
proc regulation::stressLines {worst} {
    set lines {}
    foreach {key figure} {all stress_margin_v hv stress_hv_margin_v lv stress_lv_margin_v} {
        if {[dict exists $worst $key]} {
            lassign [dict get $worst $key] margin device pair
            lappend lines [format "%s = %.4g" $figure $margin]
            lappend lines "${figure}_at: $device $pair"
        }
    }
    return $lines
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

# A block bench that writes only stress.txt: "regulation.tcl --stress BENCH"
# prints the stress figures alone, as the closed-loop benches do.
proc regulation::stressMain {argv} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "--stress"} {
        error "usage: regulation.tcl --stress BENCH (run in the bench's folder, or with SIGNOFF_DIR set)"
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    puts [join [regulation::stressLines [regulation::stress [file join $folder stress.txt]]] \n]
}

proc regulation::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: regulation.tcl BENCH (run in the bench's folder, or with SIGNOFF_DIR set)"
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set settings [regulation::settings [file join $folder regulation.par]]
    set columns [wave::read [file join $folder regulation.dat]]
    set figures [regulation::figures $columns $settings]
    set names {regulating vout_mean ripple_mv t_start_us vout_peak_v drift_mv idd_ua idiv_ua cycles shift_pct}
    if {[dict exists $settings ready] && [dict get $settings ready]} {
        if {![file exists [file join $folder bb_ready.vvp]]} {
            error "regulation: the deck co-simulates bb_ready but bb_ready.vvp was not built"
        }
        lappend names t_ready_us vout_ready_v timeout ready_cleared
    }
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        } elseif {$name ni {shift_pct ready_cleared}} {
            puts "$name: not reached in this run"
        }
    }
    if {[file exists [file join $folder stress.txt]]} {
        if {![regulation::discharged $columns $settings 2.0]} {
            error "regulation: VOUT did not fall below 2 V after EN fell, so stress has not covered the discharge"
        }
        puts [join [regulation::stressLines [regulation::stress [file join $folder stress.txt]]] \n]
    } elseif {[dict exists $settings stress]} {
        error "regulation: the deck asks for stress figures but wrote no stress.txt"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "regulation.tcl"} {
    set entry [expr {[lindex $argv 0] eq "--stress" ? "regulation::stressMain" : "regulation::main"}]
    if {[catch {$entry $argv} message]} {
        puts stderr $message
        exit 1
    }
}
