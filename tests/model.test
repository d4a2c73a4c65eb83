# ==========================================================================
# model.test   model parameters and start-up time on synthetic inputs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

proc writeText {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A ladder of seven equal stages, 1.8 pF on the clock and 0.2 pF to
# ground (share 0.9), with every switch settled (1 Ohm).
proc ladder {} {
    set params [dict create vdd 1.8 swing 1.8 r_switch 1.0 \
        t_icg_rise 4e-9 t_icg_fall 2e-9 t_buf_rise 1e-9 t_buf_fall 3e-9 \
        t_d_rise 5e-9 t_d_fall 7e-9]
    for {set k 1} {$k <= 7} {incr k} {
        dict set params c_u$k 1.8e-12
        dict set params c_par$k 0.2e-12
    }
    return $params
}

# --------------------------------------------------------------------------
# deck output
# --------------------------------------------------------------------------

test figures-1 {figure lines are read, other lines are not} -body {
    model::figures "t_icg_rise = 4.5e-09\nswing = 1.80\nRSUP vdd_s vdd 1\nc_load  =  2.3e-11  \nx = nan"
} -result {t_icg_rise 4.5e-09 swing 1.80 c_load 2.3e-11}

test need-1 {a figure that a deck did not print fails} -body {
    model::need [dict create swing 1.8] {swing t_d_rise} pump.sp
} -returnCodes error -result {model: pump.sp printed no t_d_rise}

test fill-1 {a field left unfilled fails} -body {
    set template [writeText deck.sp ".include @HEADER@\n.include @NETLIST@\n"]
    model::fill $template $::scratch [dict create HEADER h.spice] filled.sp
} -returnCodes error -result "model: [file join $scratch deck.sp] leaves @NETLIST@ unfilled"

test fill-2 {a missing template fails} -body {
    model::fill [file join $::scratch none.sp] $::scratch {}
} -returnCodes error -match glob -result {model: cannot read *none.sp}

test nodes-1 {the pump core gets its stage nodes as ports} -body {
    set netlist [writeText cells.spice ".subckt bb_div A B\nR1 A B 1\n.ends bb_div\n.subckt bb_pump CLK VSS\nX0 v1 v2 CLK sky\n.ends bb_pump\n"]
    set path [model::nodesCell $netlist [file join $::scratch nodes.spice]]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 3]
    close $channel
    set lines
} -result {{.subckt bb_pump_nodes CLK VSS v1 v2 v3 v4 v5 v6 v7} {X0 v1 v2 CLK sky} {.ends bb_pump_nodes}}

test nodes-2 {a netlist without the whole pump core fails} -body {
    set netlist [writeText short.spice ".subckt bb_pump CLK VSS\nX0 v1 v2 CLK sky\n"]
    model::nodesCell $netlist [file join $::scratch nodes.spice]
} -returnCodes error -match glob -result {model: * holds no whole bb_pump subcircuit}

# --------------------------------------------------------------------------
# parameters
# --------------------------------------------------------------------------

test settle-1 {rising node: the time constant is the gap when each step is 1/e of the last} -body {
    format %.4g [model::settleTime 0.2 [expr {0.2 / exp(1)}] 3e-9]
} -result 3e-09

test settle-2 {falling node gives the same} -body {
    format %.4g [model::settleTime -0.2 [expr {-0.2 / exp(2)}] 3e-9]
} -result 1.5e-09

test settle-3 {steps of opposite sign make no exponential} -body {
    model::settleTime 0.2 -0.01 3e-9
} -returnCodes error -match glob -result {*make no settling exponential}

test settle-4 {a growing step makes no exponential} -body {
    model::settleTime 0.01 0.02 3e-9
} -returnCodes error -match glob -result {*make no settling exponential}

test ontimes-1 {conduction times from the gate timing} -body {
    set times [model::onTimes [ladder] 200e-9]
    lmap name {even odd out} {format %.4g [expr {1e9 * [dict get $times $name]}]}
} -result {95 93 102}

test ontimes-2 {rising and falling delays swapped give other times} -body {
    set params [dict merge [ladder] {t_d_rise 7e-9 t_d_fall 5e-9}]
    set times [model::onTimes $params 200e-9]
    lmap name {even odd out} {format %.4g [expr {1e9 * [dict get $times $name]}]}
} -result {93 95 98}

test ontimes-3 {a delay longer than the half period fails} -body {
    model::onTimes [dict merge [ladder] {t_d_rise 120e-9}] 200e-9
} -returnCodes error -match glob -result {model: the even switches never conduct*}

# Settled equal stages lose 1/C per stage: 7 / 2 pF, so 1 uA over 200 ns
# costs 0.7 V. Open output 1.8 + 7 * 0.9 * 1.8 = 13.14 V, so 9.0 V at
# 1 uA needs a drop of 3.44 V.
test loss-1 {settled ladder loses 1/C a stage} -body {
    format %.4g [model::ladderLoss [ladder] 200e-9]
} -result 3.5e+12

test drop-1 {output drop from the held output's current} -body {
    format %.4g [model::outputDrop [ladder] 200e-9 9.0 1e-6]
} -result 3.44

test drop-2 {the ladder's current at the drop is the one it came from} -body {
    set params [dict merge [ladder] [dict create v_drop [model::outputDrop [ladder] 200e-9 9.0 1e-6]]]
    format %.4g [model::ladderCurrent $params 200e-9 9.0]
} -result 1e-06

# A switch of 100 kOhm settles 1.8 pF (stage 1) or 1 pF in series only in
# part within 93 to 102 ns, so the loss rises above the settled 3.5e12.
test loss-2 {a slow switch loses more than a settled one} -body {
    expr {[model::ladderLoss [dict merge [ladder] {r_switch 100e3}] 200e-9] > 4e12}
} -result 1

test fit-1 {the fitted switch gives the asked output resistance} -body {
    set resistance [model::fitSwitch [ladder] 200e-9 800e3]
    format %.4g [expr {200e-9 * [model::ladderLoss [dict merge [ladder] [dict create r_switch $resistance]] 200e-9]}]
} -result 8e+05

test fit-2 {twice the excess asks for a slower switch} -body {
    expr {[model::fitSwitch [ladder] 200e-9 900e3] > [model::fitSwitch [ladder] 200e-9 800e3]}
} -result 1

test fit-3 {a target under the settled ladder (700 kOhm) fails} -body {
    model::fitSwitch [ladder] 200e-9 650e3
} -returnCodes error -match glob -result {*under the settled ladder's*}

# --------------------------------------------------------------------------
# start-up time
# --------------------------------------------------------------------------

# EN at 1 us, a spike to 9 V at 0.5 us, then a ramp from 0 V at 2 us to
# 9 V at 11 us: 8.82 V at 10.82 us, so 9.82 us from EN.
test start-1 {first crossing of 8.82 V after EN, spike before EN left out} -body {
    set times  {0 0.4e-6 0.5e-6 0.6e-6 2e-6 11e-6 12e-6}
    set values {0 0      9.0    0      0    9.0   9.0}
    format %.4g [expr {1e6 * [model::startTime $times $values 1e-6 9.0]}]
} -result 9.82

test start-2 {a 6 V set point puts the target at 5.88 V} -body {
    set times  {0 2e-6 11e-6}
    set values {0 0    9.0}
    format %.4g [expr {1e6 * [model::startTime $times $values 1e-6 6.0]}]
} -result 6.88

test start-3 {an output that never reaches the target fails} -body {
    model::startTime {0 1e-6 2e-6} {0 5 8.8} 1e-6 9.0
} -returnCodes error -result {model: VOUT never reaches 8.82 V after EN rises}

test error-1 {model later than the transistors} -body {
    format %.4g [model::errorPct 33e-6 30e-6]
} -result 10

test error-2 {model earlier by as much gives the same error} -body {
    format %.4g [model::errorPct 27e-6 30e-6]
} -result 10

test error-3 {no transistor time fails} -body {
    model::errorPct 27e-6 0
} -returnCodes error -match glob -result {model: *}

# --------------------------------------------------------------------------
# parameter file and the model's own reading of it
# --------------------------------------------------------------------------

proc allParams {} {
    set params [ladder]
    foreach {name value} {vref 0.9 v_drop 1.0 c_load 23e-12 r_div 30e6 ratio9 0.1 ratio6 0.15
        step9 1.005 step6 0.995 tau_div 10e-6 comp_up 0.001 comp_down -0.002
        t_comp_fall 100e-9 t_comp_rise 120e-9} {
        dict set params $name $value
    }
    return $params
}

test params-1 {a parameter without a value is not written} -body {
    model::writeParams [file join $::scratch p.txt] [dict remove [allParams] tau_div] test
} -returnCodes error -result {model: no value for parameter tau_div}

set simulator [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint simulator $simulator

proc runModel {params} {
    set path [file join $::scratch model_params.txt]
    model::writeParams $path $params test
    model::runModel $::scratch $path 9 150 8.83 10 [file join $::scratch samples.dat]
}

# With settled switches and this drop the ladder gives 3 uA at 9.5 V, more
# below. The load takes 1 uA and the string 0.3 uA, so the output first
# reaches 8.82 V well inside 50 us.
test run-1 {the model starts up from its parameter file} -constraints simulator -body {
    set params [dict merge [allParams] [dict create v_drop [model::outputDrop [allParams] 200e-9 9.5 3e-6]]]
    set samples [runModel $params]
    set time [model::startTime [wave::column $samples time] [wave::column $samples vout] 1e-6 9.0]
    expr {$time > 5e-6 && $time < 50e-6}
} -result 1

test run-2 {half the pump caps start up later} -constraints simulator -body {
    set params [dict merge [allParams] [dict create v_drop [model::outputDrop [allParams] 200e-9 9.5 3e-6]]]
    set full [runModel $params]
    for {set k 1} {$k <= 7} {incr k} {
        dict set params c_u$k 0.9e-12
        dict set params c_par$k 0.1e-12
    }
    set half [runModel $params]
    set fullTime [model::startTime [wave::column $full time] [wave::column $full vout] 1e-6 9.0]
    set halfTime [model::startTime [wave::column $half time] [wave::column $half vout] 1e-6 9.0]
    expr {$halfTime > 1.5 * $fullTime}
} -result 1

test run-3 {an unknown parameter name is fatal} -constraints simulator -body {
    set path [file join $::scratch model_params.txt]
    model::writeParams $path [allParams] test
    set channel [open $path a]
    puts $channel "c_u8 1e-12"
    close $channel
    model::runModel $::scratch $path 9 5 10 10 [file join $::scratch samples.dat]
} -returnCodes error -match glob -result {*unknown parameter c_u8*}

test run-4 {a missing parameter is fatal} -constraints simulator -body {
    set path [file join $::scratch model_params.txt]
    set text [regsub -line {^tau_div .*$} [model::writeParams $path [allParams] test; read [set channel [open $path r]]] ""]
    close $channel
    writeText model_params.txt $text
    model::runModel $::scratch $path 9 5 10 10 [file join $::scratch samples.dat]
} -returnCodes error -match glob -result {*does not set tau_div*}

test run-5 {a garbled value is fatal} -constraints simulator -body {
    set path [file join $::scratch model_params.txt]
    model::writeParams $path [allParams] test
    set channel [open $path a]
    puts $channel "swing 1.8x"
    close $channel
    model::runModel $::scratch $path 9 5 10 10 [file join $::scratch samples.dat]
} -returnCodes error -match glob -result {*is not 'name value'*}

file delete -force $scratch
cleanupTests
