# ==========================================================================
# crossings.test   figures and table of make crossings
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts crossings.tcl]

set cases [file join [file dirname [info script]] cases crossings]

set checks {
    {bb_clkgen clkgen td_rise_ns      2 15}
    {bb_clkgen clkgen td_fall_ns      2 15}
    {bb_clkgen clkgen td_clkb_fall_ns 2 15}
}

test crossings-figures-1 {numbers only, the analysis line left out} -body {
    crossings::figures $cases/hot/spec/clkgen/hot/run.log
} -result {td_rise_ns 4.5 td_fall_ns 16.2 op_nbias_v 6.5e-01}

test crossings-judge-1 {both bounds, each side} -body {
    list [crossings::judge 1.99 2 15] [crossings::judge 2 2 15] [crossings::judge 15.01 2 15] \
         [crossings::judge -0.1 - 0] [crossings::judge 0 - 0] [crossings::judge 151 - 150]
} -result {miss pass miss pass pass miss}

test crossings-collect-1 {a miss on each side, a figure not printed or printed as nan, a bench not run} -body {
    crossings::collect $cases {{hot h {}} {cold c {}} {absent a {}}} $checks
} -result {{hot bb_clkgen clkgen td_rise_ns 4.5 2 15 pass} {hot bb_clkgen clkgen td_fall_ns 16.2 2 15 miss} {hot bb_clkgen clkgen td_clkb_fall_ns {} 2 15 missing} {cold bb_clkgen clkgen td_rise_ns 1.5 2 15 miss} {cold bb_clkgen clkgen td_fall_ns 5.0 2 15 pass} {cold bb_clkgen clkgen td_clkb_fall_ns nan 2 15 garbled} {absent bb_clkgen clkgen td_rise_ns {} 2 15 missing} {absent bb_clkgen clkgen td_fall_ns {} 2 15 missing} {absent bb_clkgen clkgen td_clkb_fall_ns {} 2 15 missing}}

test crossings-table-1 {one column a crossing, verdicts beside the values} -body {
    crossings::table [crossings::collect $cases {{hot h {}} {cold c {}}} [lrange $checks 0 1]] {{hot h {}} {cold c {}}}
} -result {.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Bounds
     - hot
     - cold
   * - bb_clkgen
     - clkgen.td_rise_ns
     - 2 to 15
     - 4.5
     - 1.5 (miss)
   * - bb_clkgen
     - clkgen.td_fall_ns
     - 2 to 15
     - 16.2 (miss)
     - 5}

test crossings-fail-1 {a missing log} -body {
    crossings::figures $cases/absent.log
} -returnCodes error -match glob -result {*cannot read*}

test crossings-fail-2 {a value that is no number} -body {
    crossings::judge abc 2 15
} -returnCodes error -match glob -result {*no number*}

test crossings-fail-3 {a table from a run folder that is not there} -body {
    crossings::main [list table [file join $cases absent] benches/crossings.toml [file join [temporaryDirectory] crossings.rst]]
} -returnCodes error -match glob -result {*no run folder*}

test crossings-collect-2 {a bench that a case does not run} -body {
    crossings::collect $cases {{hot h {} {latency}}} [lrange $checks 0 0]
} -result {{hot bb_clkgen clkgen td_rise_ns {} 2 15 n/a}}

test crossings-fail-4 {a crossing that is not in the list} -body {
    crossings::main [list run [file join [temporaryDirectory] runs] benches/crossings.toml [file join [temporaryDirectory] crossings.rst] ss_hot_low nokit_hot]
} -returnCodes error -match glob -result {*no crossing nokit_hot*}

cleanupTests
