# ==========================================================================
# wave.tcl   waveform tables from ngspice wrdata, and their measures
# ==========================================================================

namespace eval wave {}

# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict from each column name to its list of values; the first column is
# "time". Any unparsed line or a short row is an error.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "wave: $path has no header naming time and at least one vector"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set lineNumber 1
    while {[gets $channel line] >= 0} {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "wave: $path line $lineNumber has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                error "wave: $path line $lineNumber: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns time]] < 2} {
        error "wave: $path holds fewer than two points"
    }
    return $columns
}

proc wave::column {columns name} {
    if {![dict exists $columns $name]} {
        error "wave: no column '$name' (have: [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# --------------------------------------------------------------------------
# measures on (time, value) lists
# --------------------------------------------------------------------------

# Crossing times of a level, linearly interpolated. Direction is rise, fall
# or both.
proc wave::crossings {times values level direction} {
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previousValue < $level && $value >= $level}]
        set falling [expr {$previousValue > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend found [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# Value at a time, linearly interpolated.
proc wave::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "wave: time $time lies outside the waveform"
    }
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t >= $time} {
            if {$t == $previousTime} {
                return $v
            }
            return [expr {$previousValue + ($v - $previousValue) * ($time - $previousTime) / ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return [lindex $values end]
}

# Time-weighted (trapezoidal) mean between two times.
proc wave::mean {times values from to} {
    if {$to <= $from} {
        error "wave: empty window $from to $to"
    }
    set area 0.0
    set previousTime $from
    set previousValue [wave::at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previousValue) * ($t - $previousTime)}]
        set previousTime $t
        set previousValue $v
    }
    set last [wave::at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previousValue) * ($to - $previousTime)}]
    return [expr {$area / ($to - $from)}]
}

# Smallest and largest value between two times, ends interpolated.
proc wave::extremes {times values from to} {
    set low [wave::at $times $values $from]
    set high $low
    foreach value [list [wave::at $times $values $to]] {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    return [list $low $high]
}

# Bursts of a gated clock: a burst starts at a rising edge that follows a
# gap longer than the gap limit, and stops at the falling edge before such a
# gap. Returns two lists, start times and stop times.
proc wave::bursts {times values level gapLimit} {
    set rises [wave::crossings $times $values $level rise]
    set falls [wave::crossings $times $values $level fall]
    set starts {}
    set stops {}
    set lastFall {}
    set next 0
    foreach rise $rises {
        if {$lastFall eq "" || $rise - $lastFall > $gapLimit} {
            if {$lastFall ne ""} {
                lappend stops $lastFall
            }
            lappend starts $rise
        }
        while {$next < [llength $falls] && [lindex $falls $next] <= $rise} {
            incr next
        }
        if {$next < [llength $falls]} {
            set lastFall [lindex $falls $next]
        }
    }
    if {$lastFall ne "" && [lindex $times end] - $lastFall > $gapLimit} {
        lappend stops $lastFall
    }
    return [list $starts $stops]
}

# The times of a list that fall inside from to, ends included.
proc wave::within {times from to} {
    set inside {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    return $inside
}

# Whole ripple cycles of a window: from the first burst start inside it to
# the last, or the whole window when fewer than two starts fall in it.
# Returns {from to cycles}.
proc wave::cycleSpan {starts windowStart windowEnd} {
    set inside [wave::within $starts $windowStart $windowEnd]
    if {[llength $inside] >= 2} {
        return [list [lindex $inside 0] [lindex $inside end] [expr {[llength $inside] - 1}]]
    }
    return [list $windowStart $windowEnd 0]
}
