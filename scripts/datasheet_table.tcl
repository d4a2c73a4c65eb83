# ==========================================================================
# datasheet_table.tcl   electrical characteristics table from a run
# ==========================================================================

source [file join [file dirname [info script]] results_table.tcl]

namespace eval datasheet {}

# Rows of the electrical characteristics: the row, the row that holds its
# mismatch samples (or none) and the parameter's name in the datasheet.
set datasheet::rows {
    reg9             reg9_mismatch  {Output voltage, 9 V range}
    reg6             reg6_mismatch  {Output voltage, 6 V range}
    reg9_shift       {}             {Mean against static set point, 9 V range}
    reg6_shift       {}             {Mean against static set point, 6 V range}
    ripple9          {}             {Ripple, 9 V range}
    ripple6          {}             {Ripple, 6 V range}
    reg9_peak        {}             {Start-up peak, 9 V range}
    reg6_peak        {}             {Start-up peak, 6 V range}
    start            {}             {Start-up time to 8.82 V}
    reg9_ready       {}             {READY after EN, 9 V range}
    reg9_timeout     {}             {TIMEOUT during start-up, 9 V range (1 = high)}
    reg9_ready_vout  {}             {Output voltage as READY rises, 9 V range}
    idd              {}             {Supply current, 9 V range}
    idiv             {}             {Divider current}
    slope            {}             {Output change, 0.5 to 4 ns phase edges}
    stress           {}             {Least voltage rating margin}
    ready_stress_lv  {}             {bb_ready's cells, least 1.8 V rating margin}
    cout_midplate    {}             {Output stack, largest half}
    pump_midplate    {}             {Pump stacks, largest part}
    ladder_step9     {}             {Divider step error, 9 V range}
    ladder_step6     {}             {Divider step error, 6 V range}
    loadreg9_2ua     {}             {Output voltage with a 2 uA sink, 9 V range}
    noise9           {}             {Output noise, 20 Hz to 20 kHz, pump idle (estimate)}
}

set datasheet::corners {tt ss_cold ff_cold ff_hot}

# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------

proc datasheet::spread {values name} {
    set all {}
    dict for {corner list} [dict get $values $name] {
        if {$corner ne "netlist"} {
            lappend all {*}$list
        }
    }
    if {[llength $all] == 0} {
        return "not run"
    }
    set sorted [lsort -real $all]
    return [format "%.4g to %.4g (%d samples)" [lindex $sorted 0] [lindex $sorted end] [llength $sorted]]
}

proc datasheet::table {rows values spec selection corners} {
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    set header [list Parameter Row Limit {*}$corners Mismatch View]
    lappend lines "   * - [lindex $header 0]"
    foreach title [lrange $header 1 end] {
        lappend lines "     - $title"
    }
    foreach {name mismatch parameter} $selection {
        if {![dict exists $rows $name]} {
            error "datasheet: no row $name in the configuration"
        }
        set row [dict get $rows $name]
        set cells {}
        foreach corner $corners {
            if {[dict exists $row corners] && $corner ni [regexp -all -inline {\w+} [dict get $row corners]]} {
                lappend cells "not judged"
            } elseif {[dict exists $values $name $corner]} {
                lappend cells [results::cell [dict get $values $name $corner]]
            } else {
                lappend cells "not run"
            }
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        set view [results::view $spec $bench]
        if {$mismatch eq ""} {
            set spread "none"
        } elseif {[dict exists $values $mismatch]} {
            set mismatchRow [dict get $rows $mismatch]
            set mismatchBench [lindex [split [dict get $mismatchRow figure] .] 0]
            set spread "[datasheet::spread $values $mismatch], [results::view $spec $mismatchBench]"
        } else {
            set spread "not run"
        }
        lappend lines "   * - $parameter" "     - $name" "     - [results::limit $row]"
        foreach cell [list {*}$cells $spread $view] {
            lappend lines "     - $cell"
        }
    }
    return [join $lines \n]
}

# Puts the table between the two marker comments of a document
# (".. NAME table begin" and ".. NAME table end"), which must each stand
# once on a line of their own, in order.
proc datasheet::splice {text table {name electrical}} {
    set begin ".. $name table begin"
    set end ".. $name table end"
    set lines [split $text \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1 || $last <= $first} {
        error "datasheet: the document needs one '$begin' line and one '$end' line after it"
    }
    return [join [list {*}[lrange $lines 0 $first] "" $table "" {*}[lrange $lines $last end]] \n]
}

# The same in a document's file, rewritten in place.
proc datasheet::spliceFile {document table {name electrical}} {
    set channel [open $document r]
    set text [read -nonewline $channel]
    close $channel
    set text [datasheet::splice $text $table $name]
    set channel [open $document w]
    puts $channel $text
    close $channel
}

# --------------------------------------------------------------------------
# main
# --------------------------------------------------------------------------

proc datasheet::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: datasheet_table.tcl DOCUMENT VALUES_CSV SPEC_FOLDER CONFIG_TOML ..."
    }
    set paths [lassign $argv document csv spec]
    datasheet::spliceFile $document [datasheet::table [results::rows $paths] [results::values $csv] \
        $spec $datasheet::rows $datasheet::corners]
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
