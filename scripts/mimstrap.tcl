# ==========================================================================
# mimstrap.tcl   extracted capacitance across each MIM's plates
# ==========================================================================

namespace eval mimstrap {
    # cap_mim_m3_1 at typical capacitance, fF/um2 and fF/um of perimeter
    variable area      2.00
    variable perimeter 0.19
}

# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------

# SPICE value with an optional scale suffix, in fF.
proc mimstrap::femto {text} {
    set scales {t 1e27 g 1e24 meg 1e21 k 1e18 m 1e12 u 1e9 n 1e6 p 1e3 f 1.0 a 1e-3}
    if {[string is double -strict $text]} {
        return [expr {$text * 1e15}]
    }
    if {![regexp -nocase {^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "mimstrap: unparsed value '$text'"
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Logical lines of a flat netlist, continuations joined and comments gone.
proc mimstrap::lines {path} {
    if {![file readable $path]} {
        error "mimstrap: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "mimstrap: $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Plate pairs of the netlist: "top bottom" -> {units capacitance_fF
# across_fF}, where across sums every capacitor between the two nets.
proc mimstrap::pairs {path} {
    variable area
    variable perimeter
    set mims {}
    set couplings {}
    foreach line [mimstrap::lines $path] {
        set words [split [regsub -all {\s+} $line " "] " "]
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} {
                if {"sky130_fd_pr__cap_mim_m3_1" ni $words} {
                    continue
                }
                set model [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1]
                if {$model != 3} {
                    error "mimstrap: MIM [lindex $words 0] has [expr {$model - 1}] nodes"
                }
                set sizes [dict create]
                foreach word [lrange $words 4 end] {
                    if {[regexp -nocase {^([wl])=(.*)$} $word -> key value]} {
                        if {![string is double -strict $value]} {
                            error "mimstrap: MIM [lindex $words 0] with size '$word'"
                        }
                        dict set sizes [string tolower $key] $value
                    }
                }
                if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                    error "mimstrap: MIM [lindex $words 0] without w and l"
                }
                set w [dict get $sizes w]
                set l [dict get $sizes l]
                if {$w <= 0 || $l <= 0} {
                    error "mimstrap: MIM [lindex $words 0] of size $w x $l"
                }
                lappend mims [lindex $words 1] [lindex $words 2] \
                    [expr {$area * $w * $l + $perimeter * 2.0 * ($w + $l)}]
            }
            {^[Cc]} {
                if {[llength $words] < 4} {
                    error "mimstrap: unparsed capacitor '$line'"
                }
                lappend couplings [lindex $words 1] [lindex $words 2] [mimstrap::femto [lindex $words 3]]
            }
        }
    }
    if {[llength $mims] == 0} {
        error "mimstrap: $path holds no cap_mim_m3_1"
    }

    set pairs [dict create]
    foreach {top bottom value} $mims {
        set key [list $top $bottom]
        if {![dict exists $pairs $key]} {
            dict set pairs $key [list 0 0.0 0.0]
        }
        lassign [dict get $pairs $key] units total across
        dict set pairs $key [list [incr units] [expr {$total + $value}] $across]
    }
    foreach {first second value} $couplings {
        foreach key [list [list $first $second] [list $second $first]] {
            if {[dict exists $pairs $key]} {
                lassign [dict get $pairs $key] units total across
                dict set pairs $key [list $units $total [expr {$across + $value}]]
            }
        }
    }
    return $pairs
}

# Rows {top bottom units capacitance across share_percent}, largest share
# first.
proc mimstrap::shares {pairs} {
    set rows {}
    dict for {key entry} $pairs {
        lassign $key top bottom
        lassign $entry units total across
        lappend rows [list $top $bottom $units $total $across [expr {100.0 * $across / $total}]]
    }
    return [lsort -real -decreasing -index 5 $rows]
}

# --------------------------------------------------------------------------
# command
# --------------------------------------------------------------------------

proc mimstrap::main {argv} {
    if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 1]]} {
        error "usage: mimstrap.tcl NETLIST LIMIT_PERCENT"
    }
    lassign $argv path limit
    set rows [mimstrap::shares [mimstrap::pairs $path]]
    puts [format "%-22s %-22s %5s %10s %9s %7s" top bottom units "MIM fF" "across fF" "share %"]
    foreach row $rows {
        lassign $row top bottom units total across share
        puts [format "%-22s %-22s %5d %10.1f %9.2f %7.3f" $top $bottom $units $total $across $share]
    }
    lassign [lindex $rows 0] top bottom - - - worst
    puts [format "mimstrap: largest share across a MIM %.3f%% (%s to %s), limit %s%%" $worst $top $bottom $limit]
    if {$worst > $limit} {
        puts "FAIL mimstrap: extracted capacitance across a MIM above $limit% of its value"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "mimstrap.tcl"} {
    if {[catch {mimstrap::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit $result
}
