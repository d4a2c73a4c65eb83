# ==========================================================================
# results_table.tcl   README results table from a sign-off run
# ==========================================================================

namespace eval results {}

# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

# [[spec]] rows of TOML files: a dict from row name to a dict of its keys
# (min, max, unit, stretch, corners). Only the flat "key = value" lines of a [[spec]]
# table are read; other tables are skipped.
proc results::rows {paths} {
    set rows [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "results: cannot read $path"
        }
        set channel [open $path r]
        set inSpec 0
        set current {}
        while {[gets $channel line] >= 0} {
            set line [string trim [regsub {#.*$} $line {}]]
            if {$line eq ""} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$current ne ""} {
                    dict set rows [dict get $current name] $current
                }
                set inSpec [expr {$line eq "\[\[spec\]\]"}]
                set current {}
                continue
            }
            if {$inSpec && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set current $key [string trim $value {"}]
            }
        }
        if {$current ne ""} {
            dict set rows [dict get $current name] $current
        }
        close $channel
    }
    return $rows
}

# Values of a run's spec/values.csv: a dict from row name to a dict from
# corner to the list of its values, and each row's netlist.
proc results::values {path} {
    if {![file readable $path]} {
        error "results: cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "results: $path has the header '$header'"
    }
    set values [dict create]
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            close $channel
            error "results: unparsed line in $path: '$line'"
        }
        lassign $fields row where value unit netlist
        set corner [lindex $where 0]
        set list {}
        if {[dict exists $values $row $corner]} {
            set list [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $list end $value]
        dict set values $row netlist $netlist
    }
    close $channel
    return $values
}

# --------------------------------------------------------------------------
# view of a bench's runs
# --------------------------------------------------------------------------

# Benches whose figures do not come from the transistor netlists alone,
# with %view% where the netlist's own view belongs
set results::views {
    logic        {RTL and synthesised gates in Icarus}
    flow         {routed bb_ready}
    model        {model against transistors, %view%}
    ready_stress {synthesised bb_ready, sky130hd transistor netlists}
}

# "extracted bb_pump" when the bench's first run folder simulated the
# pump core's extracted netlist, "schematic" when it holds no extracted
# cell, inside the bench's own words where results::views has them. A
# bench with no run folder is an error.
proc results::view {spec bench} {
    set runs [lsort [glob -nocomplain -directory [file join $spec $bench] -type d *]]
    if {[llength $runs] == 0 || ![file readable [lindex $runs 0]/cells.spice]} {
        error "results: no run of $bench with its cells.spice under $spec"
    }
    set channel [open [lindex $runs 0]/cells.spice r]
    set text [read $channel]
    close $channel
    set view [expr {[regexp {\*\s*bb_pump, extracted by Magic} $text] ? "extracted bb_pump" : "schematic"}]
    if {[dict exists $results::views $bench]} {
        return [string map [list %view% $view] [dict get $results::views $bench]]
    }
    return $view
}

# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------

proc results::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts ">= [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "<= [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# One cell: a lone value, or the least and greatest of a corner's samples.
proc results::cell {list} {
    if {[llength $list] == 0} {
        return "not run"
    }
    set sorted [lsort -real $list]
    if {[llength $sorted] == 1} {
        return [format %.4g [lindex $sorted 0]]
    }
    return [format "%.4g to %.4g (%d samples)" [lindex $sorted 0] [lindex $sorted end] [llength $sorted]]
}

# The netlist column is the one that the values file gives, or the view of
# each row's bench in the run folders under spec where spec is given.
proc results::table {rows values corners {spec ""}} {
    set lines [list "| Row | Limit | [join $corners { | }] | Netlist |"]
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 3}]]"
    dict for {name row} $rows {
        if {![dict exists $values $name]} {
            lappend lines "| $name | [results::limit $row] |[string repeat { not run |} [llength $corners]] |"
            continue
        }
        set cells {}
        foreach corner $corners {
            if {[dict exists $row corners] && $corner ni [regexp -all -inline {[\w]+} [dict get $row corners]]} {
                lappend cells "not judged"
                continue
            }
            set list [expr {[dict exists $values $name $corner] ? [dict get $values $name $corner] : {}}]
            lappend cells [results::cell $list]
        }
        if {$spec eq ""} {
            set netlist [dict get $values $name netlist]
        } else {
            set netlist [results::view $spec [lindex [split [dict get $row figure] .] 0]]
        }
        lappend lines "| $name | [results::limit $row] | [join $cells { | }] | $netlist |"
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc results::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: results_table.tcl VALUES_CSV SPEC_FOLDER CONFIG_TOML ..."
    }
    set paths [lassign $argv csv spec]
    puts [results::table [results::rows $paths] [results::values $csv] {tt ss_cold ff_cold ff_hot} $spec]
}

if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[catch {results::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
