# ==========================================================================
# pockets.tcl   deep n-well rings against their p-wells after extraction
# ==========================================================================

namespace eval pockets {}

# --------------------------------------------------------------------------
# pocket list
# --------------------------------------------------------------------------

# Rows of the list: {pocket pwell ring substrate}, in file order.
proc pockets::table {path} {
    if {![file readable $path]} {
        error "pockets: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4 || ![regexp {^[A-Za-z]\w*$} [lindex $line 0]]} {
            error "pockets: $path:$number: unparsed line '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "pockets: $path lists no pocket"
    }
    return $rows
}

# --------------------------------------------------------------------------
# extraction
# --------------------------------------------------------------------------

proc pockets::find {parents name} {
    while {[dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

# Net of every name in a Magic .ext file of a flat cell: name -> net, where
# the net is one of its names. Labels on one node show as equiv lines.
proc pockets::nets {path} {
    if {![file readable $path]} {
        error "pockets: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parents [dict create]
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set keyword [lindex [split [string trim $line]] 0]
        switch -- $keyword {
            tech {
                incr header
            }
            node {
                if {![regexp {^node\s+"([^"]+)"\s+[-+.\deE]+\s+[-+.\deE]+(\s+-?\d+){2}\s+\S+} $line -> name]} {
                    error "pockets: $path:$number: unparsed node line"
                }
                if {![dict exists $parents $name]} {
                    dict set parents $name $name
                }
            }
            equiv {
                if {![regexp {^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$} $line -> first second]} {
                    error "pockets: $path:$number: unparsed equiv line"
                }
                foreach name [list $first $second] {
                    if {![dict exists $parents $name]} {
                        dict set parents $name $name
                    }
                }
                set rootFirst [pockets::find $parents $first]
                set rootSecond [pockets::find $parents $second]
                if {$rootFirst ne $rootSecond} {
                    dict set parents $rootSecond $rootFirst
                }
            }
        }
    }
    if {$header == 0 || [dict size $parents] == 0} {
        error "pockets: $path is no extraction (no tech line or no node)"
    }
    set nets [dict create]
    foreach name [dict keys $parents] {
        dict set nets $name [pockets::find $parents $name]
    }
    return $nets
}

# Names that share a net with name, sorted.
proc pockets::names {nets name} {
    set net [dict get $nets $name]
    set names {}
    dict for {other otherNet} $nets {
        if {$otherNet eq $net} {
            lappend names $other
        }
    }
    return [lsort $names]
}

# --------------------------------------------------------------------------
# check
# --------------------------------------------------------------------------

# Failures of every pocket: the ring label and the p-well label must both
# be there and on one net, and that net must carry the listed ring node.
proc pockets::check {rows nets} {
    set failures {}
    foreach row $rows {
        lassign $row pocket pwell ring
        set missing {}
        foreach label [list ${pocket}_ring ${pocket}_well] {
            if {![dict exists $nets $label]} {
                lappend missing $label
            }
        }
        if {[llength $missing] > 0} {
            lappend failures "$pocket: label [join $missing { and }] missing in the extraction"
            continue
        }
        set ringNames [pockets::names $nets ${pocket}_ring]
        set wellNames [pockets::names $nets ${pocket}_well]
        if {[dict get $nets ${pocket}_ring] ne [dict get $nets ${pocket}_well]} {
            lappend failures "$pocket: ring and p-well on different nets (ring with [join $ringNames {, }]; p-well with [join $wellNames {, }])"
        } elseif {$ring ni $ringNames} {
            lappend failures "$pocket: ring and p-well not on $ring (on [join $ringNames {, }])"
        }
    }
    return $failures
}

proc pockets::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: pockets.tcl POCKET_LIST EXTRACTION"
    }
    lassign $argv listPath extPath
    set rows [pockets::table $listPath]
    set failures [pockets::check $rows [pockets::nets $extPath]]
    foreach failure $failures {
        puts "FAIL $failure"
    }
    if {[llength $failures] > 0} {
        return 1
    }
    puts "pockets: [llength $rows] rings on their p-wells"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "pockets.tcl"} {
    if {[catch {pockets::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit $result
}
