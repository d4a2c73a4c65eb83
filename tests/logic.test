# ==========================================================================
# logic.test   bench output read by logic.tcl
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts logic.tcl]

proc lines {args} {
    join $args \n
}

# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

test logic-pass-1 {three checks passed, Icarus lines ignored} -body {
    set text [lines "PASS unit_glitch_en_rise" "PASS unit_never_armed" "PASS model_start9_ready" \
        "failures 0" "tb/bb_ready_tb.sv:480: \$finish called at 457000000 (1ps)"]
    dict get [logic::results $text 3] failures
} -result 0

test logic-fail-1 {a FAIL line is counted and kept} -body {
    set text [lines "PASS unit_never_armed" \
        "FAIL unit_stuck_high: READY edge -1, TIMEOUT edge 511, expected none and 512" \
        "PASS unit_late_arm" "failures 1"]
    set result [logic::results $text 3]
    list [dict get $result failures] [dict get $result passes] [dict get $result fail_lines]
} -result {1 2 {{FAIL unit_stuck_high: READY edge -1, TIMEOUT edge 511, expected none and 512}}}

test logic-fail-2 {two FAIL lines among passes} -body {
    set text [lines "FAIL first_check: edge 3" "PASS second_check" "FAIL third_check: edge 5" \
        "PASS fourth_check" "failures 2"]
    dict get [logic::results $text 4] failures
} -result 2

test logic-extras-1 {the reset test's counts} -body {
    set text [lines "PASS reset_from_time_zero" "FAIL reset_after_ready: 2 edges with an unknown output, 0 with one high" \
        "edges_checked 42" "unknown_outputs 2" "failures 1"]
    set result [logic::results $text 2 {unknown_outputs edges_checked}]
    list [dict get $result unknown_outputs] [dict get $result edges_checked] [dict get $result failures]
} -result {2 42 1}

# --------------------------------------------------------------------------
# missing or garbled output
# --------------------------------------------------------------------------

test logic-missing-1 {no summary line fails} -body {
    logic::results [lines "PASS unit_never_armed" "PASS unit_late_arm"] 2
} -returnCodes error -result {logic: no 'failures N' line, so the bench did not finish}

test logic-missing-2 {no unknown_outputs line fails} -body {
    logic::results [lines "PASS reset_from_time_zero" "edges_checked 14" "failures 0"] 1 \
        {unknown_outputs edges_checked}
} -returnCodes error -result {logic: no 'unknown_outputs N' line, so the bench did not finish}

test logic-missing-3 {empty output fails} -body {
    logic::results "" 27
} -returnCodes error -result {logic: no 'failures N' line, so the bench did not finish}

test logic-garbled-1 {a count that is not a number fails} -body {
    logic::results [lines "PASS unit_never_armed" "failures x1"] 1
} -returnCodes error -result {logic: garbled line 'failures x1'}

test logic-garbled-2 {a negative count fails} -body {
    logic::results [lines "PASS reset_from_time_zero" "edges_checked 14" "unknown_outputs -1" "failures 0"] 1 \
        {unknown_outputs edges_checked}
} -returnCodes error -result {logic: garbled line 'unknown_outputs -1'}

test logic-garbled-3 {a FAIL line without its reason fails} -body {
    logic::results [lines "FAIL unit_never_armed" "failures 1"] 1
} -returnCodes error -result {logic: garbled line 'FAIL unit_never_armed'}

test logic-garbled-4 {a PASS line cut short fails} -body {
    logic::results [lines "PASS" "failures 0"] 1
} -returnCodes error -result {logic: garbled line 'PASS'}

# --------------------------------------------------------------------------
# counts that disagree
# --------------------------------------------------------------------------

test logic-count-1 {one check fewer than expected fails} -body {
    logic::results [lines "PASS unit_never_armed" "PASS unit_late_arm" "failures 0"] 3
} -returnCodes error -result {logic: 2 PASS and FAIL lines, expected 3}

test logic-count-2 {one check more than expected fails} -body {
    logic::results [lines "PASS unit_never_armed" "PASS unit_late_arm" "failures 0"] 1
} -returnCodes error -result {logic: 2 PASS and FAIL lines, expected 1}

test logic-count-3 {a summary that disagrees with the FAIL lines fails} -body {
    logic::results [lines "PASS unit_never_armed" "FAIL unit_late_arm: READY on edge 103" "failures 0"] 2
} -returnCodes error -result {logic: the bench counts 0 failures but printed 1 FAIL lines}

test logic-count-4 {a check printed twice fails} -body {
    logic::results [lines "PASS unit_never_armed" "PASS unit_never_armed" "failures 0"] 2
} -returnCodes error -result {logic: check unit_never_armed printed twice}

# --------------------------------------------------------------------------
# thresholds from the model's parameters
# --------------------------------------------------------------------------

proc paramsFile {text} {
    makeFile $text logic_params.txt
}

test logic-threshold-1 {upper thresholds referred to VOUT on both ranges} -body {
    logic::thresholds [logic::params [paramsFile [lines "# tt" "vref 0.9" "comp_up 0.004" \
        "comp_down -0.003" "ratio9 0.1" "ratio6 0.15"]]]
} -result {upper9 9.040000 upper6 6.026667}

test logic-threshold-2 {the ranges are not swapped} -body {
    logic::thresholds [logic::params [paramsFile [lines "ratio6 0.15" "ratio9 0.1" \
        "comp_up 0.0" "vref 0.9"]]]
} -result {upper9 9.000000 upper6 6.000000}

test logic-threshold-3 {a missing ratio fails} -body {
    logic::thresholds [logic::params [paramsFile [lines "vref 0.9" "comp_up 0.004" "ratio9 0.1"]]]
} -returnCodes error -result {logic: the model's parameters do not set ratio6}

test logic-threshold-4 {a garbled line fails} -body {
    logic::params [paramsFile [lines "vref 0.9" "comp_up 4m"]]
} -returnCodes error -match glob -result {logic: * line 2 is not 'name value': 'comp_up 4m'}

test logic-threshold-5 {no parameter file fails} -body {
    logic::params /nonexistent/model_params.txt
} -returnCodes error -result {logic: cannot read /nonexistent/model_params.txt}

# --------------------------------------------------------------------------
# gate netlist
# --------------------------------------------------------------------------

# environment variables as they stood, set or not
proc saveEnv {name} {
    expr {[info exists ::env($name)] ? [list $::env($name)] : {}}
}

proc restoreEnv {name saved} {
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 0]
    } else {
        unset -nocomplain ::env($name)
    }
}

test logic-gates-1 {the cell models without timing, flops given a delay} -setup {
    set saved [saveEnv PDK_ROOT]
    set kit [makeDirectory logic_kit]
    set models [file join $kit sky130A libs.ref sky130_fd_sc_hd verilog]
    file mkdir $models
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        close [open [file join $models $name] w]
    }
    set ::env(PDK_ROOT) $kit
} -body {
    lassign [logic::cellModels] defines files
    list $defines [lmap path $files {file tail $path}]
} -cleanup {
    restoreEnv PDK_ROOT $saved
    removeDirectory logic_kit
} -result {{-DFUNCTIONAL -DUNIT_DELAY=#0.1} {primitives.v sky130_fd_sc_hd.v}}

test logic-gates-2 {a kit without the cell models fails} -setup {
    set saved [saveEnv PDK_ROOT]
    set ::env(PDK_ROOT) /nonexistent
} -body {
    logic::cellModels
} -cleanup {
    restoreEnv PDK_ROOT $saved
} -returnCodes error -match glob -result {logic: cannot read /nonexistent/*primitives.v}

test logic-gates-3 {synthesis without the flow fails} -setup {
    set saved [saveEnv FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    logic::synthesise [makeDirectory logic_synth]
} -cleanup {
    restoreEnv FLOW_HOME $saved
    removeDirectory logic_synth
} -returnCodes error -result {logic: FLOW_HOME is not set}

test logic-gates-4 {a flow that fails is reported with its log} -setup {
    set saved [saveEnv FLOW_HOME]
    set ::env(FLOW_HOME) [makeDirectory logic_noflow]
} -body {
    logic::synthesise [makeDirectory logic_synth]
} -cleanup {
    restoreEnv FLOW_HOME $saved
    removeDirectory logic_noflow
    removeDirectory logic_synth
} -returnCodes error -match glob -result {logic: synthesis of bb_ready failed, see */synth.log}

cleanupTests
