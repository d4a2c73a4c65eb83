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

test results-fail-1 {a value that is no number} -body {
    results::values $cases/results_garbled.csv
} -returnCodes error -match glob -result {*unparsed line*}

test results-fail-2 {a missing run} -body {
    results::values $cases/absent.csv
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
