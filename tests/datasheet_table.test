# ==========================================================================
# datasheet_table.test   electrical characteristics table from a run
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet_table.tcl]

set cases [file join [file dirname [info script]] cases]

# A run folder tree: reg9 and slope on the extracted core, trip on the
# schematic.
proc runTree {name} {
    set spec [makeDirectory $name]
    foreach {run text} {
        reg9/tt             "* The cells of bench reg9\n* bb_pump, extracted by Magic\n.subckt bb_pump CLK"
        slope/tt_vdd_1.8    "* The cells of bench slope\n* bb_pump, extracted by Magic\n.subckt bb_pump CLK"
        trip/tt_sample_1    "* The cells of bench trip\n.subckt bb_div VOUT"
    } {
        file mkdir $spec/$run
        set channel [open $spec/$run/cells.spice w]
        puts $channel $text
        close $channel
    }
    return $spec
}

proc values {lines} {
    set path [makeFile "row,where,value,unit,netlist\n[join $lines \n]" datasheet_values.csv]
    results::values $path
}

set selection {reg9 reg9_mismatch {Output voltage} slope {} {Slope}}

test datasheet-table-1 {corner cells, mismatch spread and views} -setup {
    set spec [runTree datasheet_runs]
} -body {
    datasheet::table [results::rows $cases/results_rows.toml] [results::values $cases/results_values.csv] \
        $spec $selection {tt ss_cold}
} -cleanup {
    removeDirectory datasheet_runs
} -result {.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - tt
     - ss_cold
     - Mismatch
     - View
   * - Output voltage
     - reg9
     - >= 8.73, <= 9.27 V
     - 9.02
     - 9.04
     - 8.93 to 9.01 (2 samples), schematic
     - extracted bb_pump
   * - Slope
     - slope
     - <= 3 %
     - 0.3
     - not run
     - none
     - extracted bb_pump}

test datasheet-spread-1 {samples over corners, lower first} -body {
    datasheet::spread [values {
        {reg9_mismatch,tt sample 1,8.90,V,schematic}
        {reg9_mismatch,ss_cold sample 1,9.05,V,schematic}
        {reg9_mismatch,tt sample 2,8.99,V,schematic}
    }] reg9_mismatch
} -result {8.9 to 9.05 (3 samples)}

test datasheet-spread-2 {the same, higher first} -body {
    datasheet::spread [values {
        {reg9_mismatch,ss_cold sample 1,9.05,V,schematic}
        {reg9_mismatch,tt sample 2,8.99,V,schematic}
        {reg9_mismatch,tt sample 1,8.90,V,schematic}
    }] reg9_mismatch
} -result {8.9 to 9.05 (3 samples)}

test datasheet-fail-1 {a bench with no run folder} -setup {
    set spec [makeDirectory datasheet_empty]
} -body {
    results::view $spec reg9
} -cleanup {
    removeDirectory datasheet_empty
} -returnCodes error -match glob -result {*no run of reg9*}

test datasheet-fail-2 {a row the configuration lacks} -setup {
    set spec [runTree datasheet_runs]
} -body {
    datasheet::table [results::rows $cases/results_rows.toml] [results::values $cases/results_values.csv] \
        $spec {ripple9 {} Ripple} {tt}
} -cleanup {
    removeDirectory datasheet_runs
} -returnCodes error -match glob -result {*no row ripple9*}

test datasheet-fail-3 {a garbled values file} -body {
    results::values $cases/results_garbled.csv
} -returnCodes error -match glob -result {*unparsed line*}

test datasheet-splice-1 {the table replaces what stood between the markers} -body {
    datasheet::splice "Title\n.. electrical table begin\nold\n.. electrical table end\nTail" "new"
} -result "Title\n.. electrical table begin\n\nnew\n\n.. electrical table end\nTail"

test datasheet-splice-2 {markers in the wrong order} -body {
    datasheet::splice ".. electrical table end\nold\n.. electrical table begin" "new"
} -returnCodes error -match glob -result {*needs one*}

test datasheet-splice-3 {no markers} -body {
    datasheet::splice "Title\nText" "new"
} -returnCodes error -match glob -result {*needs one*}

cleanupTests
