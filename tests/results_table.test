# ==========================================================================
# results_table.test   README table from a run's values
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts results_table.tcl]

set cases [file join [file dirname [info script]] cases]

test results-rows-1 {spec rows only, bench table skipped} -body {
    dict keys [results::rows $cases/results_rows.toml]
} -result {reg9 slope reg9_mismatch idd_stretch}

test results-table-1 {corner cells, samples as least to greatest in either order} -body {
    results::table [results::rows $cases/results_rows.toml] [results::values $cases/results_values.csv] {tt ss_cold}
} -result {| Row | Limit | tt | ss_cold | Netlist |
|---|---|---|---|---|
| reg9 | >= 8.73, <= 9.27 V | 9.02 | 9.04 | schematic |
| slope | <= 3 % | 0.3 | not run | schematic |
| reg9_mismatch | >= 8.73 | 8.93 to 9.01 (2 samples) | not run | schematic |
| idd_stretch | <= 40 (stretch) | 22.5 | not judged | schematic |}

# Run folders: reg9 on the extracted core, slope and trip on the
# schematic, and the model and logic command benches.
proc viewTree {name} {
    set spec [makeDirectory $name]
    foreach {run text} {
        reg9/tt          "* bb_pump, extracted by Magic\n.subckt bb_pump CLK"
        slope/tt_vdd_1.8 "* The cells of bench slope\n.subckt bb_pump CLK"
        trip/tt_sample_1 "* The cells of bench trip\n.subckt bb_div VOUT"
        model/tt         "* bb_pump, extracted by Magic\n.subckt bb_pump CLK"
        logic/tt         "* The cells of bench logic\n.subckt bb_pump CLK"
    } {
        file mkdir $spec/$run
        set channel [open $spec/$run/cells.spice w]
        puts $channel $text
        close $channel
    }
    return $spec
}

test results-table-2 {netlist column from each row's bench runs} -setup {
    set spec [viewTree results_runs]
} -body {
    results::table [results::rows $cases/results_rows.toml] [results::values $cases/results_values.csv] {tt} $spec
} -cleanup {
    removeDirectory results_runs
} -result {| Row | Limit | tt | Netlist |
|---|---|---|---|
| reg9 | >= 8.73, <= 9.27 V | 9.02 | extracted bb_pump |
| slope | <= 3 % | 0.3 | schematic |
| reg9_mismatch | >= 8.73 | 8.93 to 9.01 (2 samples) | schematic |
| idd_stretch | <= 40 (stretch) | 22.5 | extracted bb_pump |}

test results-view-1 {command benches behind their own words} -setup {
    set spec [viewTree results_runs]
} -body {
    list [results::view $spec model] [results::view $spec logic]
} -cleanup {
    removeDirectory results_runs
} -result {{model against transistors, extracted bb_pump} {RTL and synthesised gates in Icarus}}

test results-view-2 {a row whose bench has no run} -setup {
    set spec [viewTree results_runs]
} -body {
    results::view $spec reg6
} -cleanup {
    removeDirectory results_runs
} -returnCodes error -match glob -result {*no run of reg6*}

test results-fail-1 {a value that is no number} -body {
    results::values $cases/results_garbled.csv
} -returnCodes error -match glob -result {*unparsed line*}

test results-fail-2 {a missing run} -body {
    results::values $cases/absent.csv
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
