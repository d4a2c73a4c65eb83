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

test nodes-1 {the pump core gets its stage, aux and boost nodes as ports} -body {
    set netlist [writeText cells.spice ".subckt bb_div A B\nR1 A B 1\n.ends bb_div\n.subckt bb_pump CLK VSS\nX0 v1 v2 CLK sky\n.ends bb_pump\n"]
    set path [model::nodesCell $netlist [file join $::scratch nodes.spice]]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 3]
    close $channel
    set lines
} -result {{.subckt bb_pump_nodes CLK VSS v1 v2 v3 v4 v5 v6 v7 vaux1 vaux2 vaux3 vaux4 vaux5 vaux6 vaux7 vboost} {X0 v1 v2 CLK sky} {.ends bb_pump_nodes}}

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

# --------------------------------------------------------------------------
# one-volt steps and ripple
# --------------------------------------------------------------------------

test levels-1 {whole volts, then the target} -body {
    model::stepLevels 8.82
} -result {1 2 3 4 5 6 7 8 8.82}

# EN at 1 us, VOUT from 0 V at 1 us rising 1 V/us to 5 V, then 0.5 V/us
proc ramp {} {
    return [list {0 1e-6 6e-6 16e-6} {0 0 5 10}]
}

test means-1 {period means of a ramp, samples before the start left out} -body {
    lassign [model::periodMeans {0 1e-6 2e-6 3e-6 4e-6} {9 0 1 2 3} 1e-6 1e-6] middles means
    list [lmap t $middles {format %.3g [expr {1e6 * $t}]}] [lmap v $means {format %.3g $v}]
} -result {{1.5 2.5 3.5} {0.5 1.5 2.5}}

# a staircase of 0.1 V at each 200 ns edge reads as its mean, half a
# step under the stair at the period's end
test means-2 {period means of a staircase} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 10} {incr i} {
        lappend times [expr {$i * 200e-9}] [expr {$i * 200e-9 + 199e-9}]
        lappend values [expr {0.1 * $i}] [expr {0.1 * $i}]
    }
    lassign [model::periodMeans $times $values 0 200e-9] middles means
    lmap v [lrange $means 0 2] {format %.3f $v}
} -result {0.000 0.100 0.200}

test means-3 {a run shorter than two periods fails} -body {
    model::periodMeans {0 1e-6 1.5e-6} {0 1 2} 1e-6 1e-6
} -returnCodes error -result {model: fewer than two whole periods after 1e-06 s}

test steps-1 {one-volt steps of a ramp that slows at 5 V} -body {
    lassign [ramp] times vout
    lmap step [model::stepTimes $times $vout 1e-6 {1 2 5 6 8.82}] {
        list {*}[lrange $step 0 1] [format %.3g [expr {1e6 * [lindex $step 2]}]]
    }
} -result {{1 2 1} {2 5 3} {5 6 2} {6 8.82 5.64}}

test steps-2 {a level never reached fails} -body {
    lassign [ramp] times vout
    model::stepTimes $times $vout 1e-6 {1 2 11}
} -returnCodes error -result {model: VOUT never reaches 11 V after EN rises}

test steps-3 {the worst step error, larger error second} -body {
    lassign [model::stepErrors {{1 2 1.1e-6} {2 3 0.7e-6}} {{1 2 1e-6} {2 3 1e-6}}] errors worst
    list [lmap e $errors {format %.3g [lindex $e 2]}] [format %.3g $worst]
} -result {{10 30} 30}

test steps-4 {the worst step error, larger error first} -body {
    lassign [model::stepErrors {{1 2 1.3e-6} {2 3 0.9e-6}} {{1 2 1e-6} {2 3 1e-6}}] errors worst
    format %.3g $worst
} -result 30

test steps-5 {steps that do not pair fail} -body {
    model::stepErrors {{1 2 1e-6}} {{1 2 1e-6} {2 3 1e-6}}
} -returnCodes error -result {model: 1 model steps against 2 transistor steps}

# 100 us at 10 ns: a burst of three periods every 2 us, VOUT up 60 mV
# over each burst and back down before the next
proc regulation {} {
    set times {}
    set vout {}
    set gclk {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 10e-9}]
        set phase [expr {fmod($t, 2e-6)}]
        lappend times $t
        lappend gclk [expr {$phase < 0.6e-6 && fmod($phase, 200e-9) < 100e-9 ? 1 : 0}]
        lappend vout [expr {$phase < 0.6e-6 ? 9.0 + 0.1 * $phase / 1e-6 : 9.06 - 0.06 * ($phase - 0.6e-6) / 1.4e-6}]
    }
    return [list $times $vout $gclk]
}

test ripple-1 {peak to peak over whole cycles of the last 20 us} -body {
    lassign [regulation] times vout gclk
    lassign [model::ripple $times $vout $gclk 100e-6 20e-6 200e-9] ripple cycles
    list [format %.1f [expr {1e3 * $ripple}]] $cycles
} -result {60.0 9}

test ripple-2 {a window past the run fails} -body {
    lassign [regulation] times vout gclk
    model::ripple $times $vout $gclk 120e-6 20e-6 200e-9
} -returnCodes error -match glob -result {model: ripple window * lies outside the run}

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
# drawn devices
# --------------------------------------------------------------------------

proc pumpNetlist {} {
    return [writeText pump.spice [join {
        ".subckt bb_pump CLK CLKB CLKE CLKEB VPUMP VDD VSS"
        "X4 v6 vg6 v5 v5 sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5"
        "X93 v7 vg7 v6 v6 sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5"
        "X36 v2 v2 vaux1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8"
        "X56 vg7 v7 v6 v6 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
        "X12 vg7 v7 vaux7 vaux7 sky130_fd_pr__pfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.5"
        "Cw178 VSS vg7 3.3f"
        "Cw300 v6 vg7 4.0e-15"
        "Cw301 v6 v7 1.0e-15"
        "X49 v5 v5 vaux4 v2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4"
        "X46 v7 v7 vboost v7 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
        "XMOUT V7 V7 VPUMP V7 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5"
        "+ ad=5 as=5 pd=21 ps=21"
        ".ends bb_pump" ""} \n]]
}

test device-1 {the switch of stage 7 is found by its terminals} -body {
    set found [model::device [pumpNetlist] v7 vg7 v6]
    list [dict get $found model] [dict get $found body] [dict get $found w] [dict get $found l] [dict get $found other]
} -result {sky130_fd_pr__nfet_g5v0d10v5 v6 3 0.5 {ad=0.87 pd=6.58 as=0.87 ps=6.58}}

test device-2 {a schematic line with a continuation, in capitals} -body {
    set found [model::device [pumpNetlist] v7 v7 vpump]
    list [dict get $found w] [dict get $found other]
} -result {10 {ad=5 as=5 pd=21 ps=21}}

test device-3 {a device that is not there fails} -body {
    model::device [pumpNetlist] v3 vg3 v2
} -returnCodes error -match glob -result {model: * holds no device from v2 to v3 with its gate on vg3 in bb_pump}

test devices-1 {sizes of the output device, boost diode, inverter NMOS and junctions} -body {
    set scales [model::devicesCell [pumpNetlist] [file join $::scratch devices.spice]]
    lmap name {scale_out scale_boost scale_inv scale_pj scale_mdj} {format %.4g [dict get $scales $name]}
} -result {3.333 0.6667 0.6667 5.333 0.14}

test devices-2 {the gate node holds the switch, the inverter's drains and the wiring} -body {
    model::devicesCell [pumpNetlist] [file join $::scratch devices.spice]
    set channel [open [file join $::scratch devices.spice] r]
    set text [read $channel]
    close $channel
    regexp {\.subckt bb_gate G S NW\n(.*)\.ends bb_gate} $text -> body
    lmap line [split [string trim $body] \n] {lrange $line 0 4}
} -result {{X0 S G S S} {X1 G S S S} {X2 G NW NW NW} {C0 G S 7.3e-15}}


test wire-1 {wiring on a node, in either column and either unit form} -body {
    format %.3g [model::wireCap [pumpNetlist] vg7]
} -result 7.3e-15

test wire-2 {a garbled capacitor value fails} -body {
    set netlist [writeText garbled.spice ".subckt bb_pump A\nC1 vg7 0 3.3x\n.ends bb_pump\n"]
    model::wireCap $netlist vg7
} -returnCodes error -match glob -result {model: capacitor on vg7 in * has the value '3.3x'}

# --------------------------------------------------------------------------
# device laws and their fits
# --------------------------------------------------------------------------

proc switchLaw {} {
    return [dict create sw_i0 4e-6 sw_vt 0.9 sw_slope 0.04 sw_theta 0.3 sw_body 0.4]
}

# At a 0.1 V drop the threshold is 0.9 - 0.4 * 0.1 = 0.86 V.
test law-1 {the switch conducts 0.2 V below threshold, a few percent of its current there} -body {
    set below [model::switchCurrent [switchLaw] 0.66 0.1]
    set at [model::switchCurrent [switchLaw] 0.86 0.1]
    list [expr {$below > 1e-9}] [expr {$below / $at > 0.005 && $below / $at < 0.05}]
} -result {1 1}

test law-4 {a larger drop biases the p-well forward and lowers the threshold} -body {
    set low [model::switchCurrent [switchLaw] 0.9 0.1]
    set high [model::switchCurrent [switchLaw] 0.9 0.4]
    expr {$high / $low > 4}
} -result 1

test law-2 {the switch law is continuous through threshold} -body {
    set worst 0.0
    for {set i 0} {$i < 40} {incr i} {
        set v [expr {0.8 + 0.005 * $i}]
        set a [model::switchCurrent [switchLaw] $v 0.3]
        set b [model::switchCurrent [switchLaw] [expr {$v + 0.005}] 0.3]
        set worst [expr {max($worst, $b / $a)}]
    }
    expr {$worst > 1.0 && $worst < 1.2}
} -result 1

test law-3 {no drop, no current} -body {
    model::switchCurrent [switchLaw] 2.0 0.0
} -result 0.0

# a sweep of 20 mV steps from 0 to 3.5 V, as the deck writes it
proc sweep {law shape fixed} {
    set xs {}
    set currents {}
    for {set i 0} {$i <= 175} {incr i} {
        set x [expr {0.02 * $i}]
        lappend xs $x
        lappend currents [{*}$shape $law $x {*}$fixed]
    }
    return [list $xs $currents]
}

test fit-1 {the switch law is found again from its sweeps at two drops} -body {
    lassign [sweep [switchLaw] model::switchCurrent 0.1] vgs low
    lassign [sweep [switchLaw] model::switchCurrent 0.4] - high
    set law [model::fitSwitchLaw $vgs $low 0.1 $high 0.4]
    list [format %.2f [dict get $law sw_vt]] [format %.3f [dict get $law sw_slope]] \
        [format %.2f [dict get $law sw_body]] \
        [expr {abs([dict get $law sw_i0] / 4e-6 - 1) < 0.05}] [expr {[dict get $law error] < 0.5}]
} -result {0.90 0.040 0.40 1 1}

test fit-2 {twice the current gives twice the scale} -body {
    lassign [sweep [switchLaw] model::switchCurrent 0.1] vgs low
    lassign [sweep [switchLaw] model::switchCurrent 0.4] - high
    set law [model::fitSwitchLaw $vgs [lmap i $low {expr {2 * $i}}] 0.1 [lmap i $high {expr {2 * $i}}] 0.4]
    expr {abs([dict get $law sw_i0] / 8e-6 - 1) < 0.05}
} -result 1

test fit-3 {a sweep that never passes 10 nA fails} -body {
    lassign [sweep [switchLaw] model::switchCurrent 0.1] vgs low
    lassign [sweep [switchLaw] model::switchCurrent 0.4] - high
    model::fitSwitchLaw $vgs $low 0.1 [lrange $high 0 20] 0.4
} -returnCodes error -result {model: 0 switch points above 10 nA at a drop of 0.4 V, too few to fit}

test fit-10 {drops swapped give a body effect of the other sign} -body {
    lassign [sweep [switchLaw] model::switchCurrent 0.1] vgs low
    lassign [sweep [switchLaw] model::switchCurrent 0.4] - high
    set law [model::fitSwitchLaw $vgs $high 0.1 $low 0.4]
    expr {[dict get $law sw_body] < 0.05 || [dict get $law error] > 5}
} -result 1

proc tiedLaw {} {
    return [dict create ti_i0 1e-6 ti_vt 0.6 ti_slope 0.03 ti_theta 1.0]
}

test fit-11 {the tied law is found again from its own sweep} -body {
    lassign [sweep [tiedLaw] model::tiedCurrent {}] volts currents
    set law [model::fitTiedLaw $volts $currents]
    list [format %.2f [dict get $law ti_vt]] [format %.2f [dict get $law ti_theta]] \
        [expr {abs([dict get $law ti_i0] / 1e-6 - 1) < 0.05}]
} -result {0.60 1.00 1}

test fit-12 {a tied sweep that never passes 10 nA fails} -body {
    lassign [sweep [tiedLaw] model::tiedCurrent {}] volts currents
    model::fitTiedLaw [lrange $volts 0 20] [lrange $currents 0 20]
} -returnCodes error -match glob -result {model: * points are too few to fit*}

proc pmosLaw {} {
    return [dict create pm_i0 6e-6 pm_vt 1.1 pm_slope 0.035 pm_theta 0.25]
}

test fit-14 {the PMOS law is found again from its sweep} -body {
    lassign [sweep [pmosLaw] model::pmosCurrent 0.3] vsg currents
    set law [model::fitPmosLaw $vsg $currents 0.3]
    list [format %.2f [dict get $law pm_vt]] [format %.3f [dict get $law pm_slope]] \
        [expr {abs([dict get $law pm_i0] / 6e-6 - 1) < 0.05}]
} -result {1.10 0.035 1}

test fit-15 {a PMOS sweep that never passes 10 nA fails} -body {
    lassign [sweep [pmosLaw] model::pmosCurrent 0.3] vsg currents
    model::fitPmosLaw [lrange $vsg 0 30] [lrange $currents 0 30] 0.3
} -returnCodes error -match glob -result {model: * points are too few to fit*}

proc diodeLaw {} {
    return [dict create md_i0 2e-8 md_vt 1.0 md_slope 0.03 md_body 0.2]
}

test fit-4 {the aux diode law is found again from two body biases} -body {
    lassign [sweep [diodeLaw] model::auxDiodeCurrent 1.5] vgs low
    lassign [sweep [diodeLaw] model::auxDiodeCurrent 3.5] - high
    set law [model::fitAuxDiodeLaw $vgs $low 1.5 $high 3.5]
    list [format %.2f [dict get $law md_vt]] [format %.2f [dict get $law md_body]] \
        [expr {abs([dict get $law md_i0] / 2e-8 - 1) < 0.05}]
} -result {1.00 0.20 1}

test fit-5 {body biases swapped give a body effect of the other sign} -body {
    lassign [sweep [diodeLaw] model::auxDiodeCurrent 1.5] vgs low
    lassign [sweep [diodeLaw] model::auxDiodeCurrent 3.5] - high
    set law [model::fitAuxDiodeLaw $vgs $high 1.5 $low 3.5]
    expr {[dict get $law md_body] < 0.05 || [dict get $law error] > 5}
} -result 1

test fit-6 {a missing aux diode sweep fails} -body {
    lassign [sweep [diodeLaw] model::auxDiodeCurrent 1.5] vgs low
    model::fitAuxDiodeLaw $vgs $low 1.5 {} 3.5
} -returnCodes error -result {model: 0 aux diode points above 0.1 nA at 3.5 V of body bias, too few to fit}

# The kit's junction: exponential to its knee, then a line
proc junctionSweep {is slope} {
    set law [dict create bd_is $is bd_slope $slope bd_g 0.017 bd_v0 0.9]
    set volts {}
    set currents {}
    for {set i 0} {$i <= 130} {incr i} {
        set v [expr {0.2 + 0.01 * $i}]
        lappend volts $v
        lappend currents [expr {[model::junctionCurrent $law $v] + 1e-12 * $v}]
    }
    return [list $volts $currents]
}

test fit-7 {the body diode and its line are found again, gmin's floor left out} -body {
    lassign [junctionSweep 1e-21 0.0217] volts currents
    set law [model::fitJunction $volts $currents]
    list [format %.1f [expr {1e3 * [dict get $law bd_slope]}]] \
        [expr {abs(log([dict get $law bd_is] / 1e-21)) < 0.1}] \
        [format %.3f [dict get $law bd_g]] [format %.2f [dict get $law bd_v0]]
} -result {21.7 1 0.017 0.90}

test fit-8 {a current that falls with voltage fails} -body {
    lassign [junctionSweep 1e-21 0.0217] volts currents
    model::fitJunction $volts [lreverse $currents]
} -returnCodes error -result {model: the body diode current does not rise with its voltage}

test fit-9 {a body diode under 0.1 nA throughout fails} -body {
    lassign [junctionSweep 1e-45 0.0217] volts currents
    model::fitJunction $volts $currents
} -returnCodes error -match glob -result {model: * body diode points from 0.1 nA to 10 uA, too few to fit}

test fit-13 {a sweep that stops short of the line fails} -body {
    lassign [junctionSweep 1e-21 0.0217] volts currents
    model::fitJunction [lrange $volts 0 60] [lrange $currents 0 60]
} -returnCodes error -result {model: 0 body diode points above 1 mA, too few to fit its line}

test law-5 {the body diode follows the lesser of its exponential and its line} -body {
    set law [dict create bd_is 1e-21 bd_slope 0.0217 bd_g 0.017 bd_v0 0.9]
    list [format %.3g [model::junctionCurrent $law 0.6]] [format %.3g [model::junctionCurrent $law 1.4]]
} -result {1.02e-09 0.0085}

test sweep-1 {sweep columns by their header} -body {
    set path [writeText sweep.dat " v-sweep ich\n 0.0 1e-12\n 0.5 2e-9\n"]
    model::readSweep $path
} -result {v-sweep {0.0 0.5} ich {1e-12 2e-9}}

test sweep-2 {a garbled value fails} -body {
    set path [writeText sweep.dat " v-sweep ich\n 0.0 1e-12\n 0.5 2e-9x\n"]
    model::readSweep $path
} -returnCodes error -match glob -result {model: * line 3: '2e-9x' is not a number}

test sweep-3 {a short row fails} -body {
    set path [writeText sweep.dat " v-sweep ich\n 0.0\n"]
    model::readSweep $path
} -returnCodes error -match glob -result {model: * line 2 has 1 fields, expected 2}

test sweep-4 {a missing sweep fails} -body {
    model::readSweep [file join $::scratch none.dat]
} -returnCodes error -match glob -result {model: cannot read *none.dat}

# --------------------------------------------------------------------------
# parameter file and the model's own reading of it
# --------------------------------------------------------------------------

# Seven equal stages of 1.8 pF on the clock and 0.2 pF to ground, aux
# nodes of 0.5 and 0.1 pF, laws near those of the drawn devices at tt,
# and every node at rest on VDD.
proc allParams {} {
    set params [dict create vdd 1.8 vref 0.9 swing 1.8 c_boost 0.5e-12 c_boostpar 0.1e-12 \
        c_load 23e-12 r_div 30e6 ratio9 0.1 ratio6 0.15 step9 1.005 step6 0.995 tau_div 10e-6 \
        comp_up 0.001 comp_down -0.002 t_comp_fall 100e-9 t_comp_rise 120e-9 \
        t_icg_rise 4e-9 t_icg_fall 2e-9 t_buf_rise 1e-9 t_buf_fall 3e-9 t_d_rise 5e-9 t_d_fall 7e-9 \
        sw_i0 4e-6 sw_vt 0.7 sw_slope 0.05 sw_theta 0.3 sw_body 0.3 \
        ti_i0 1e-6 ti_vt 0.5 ti_slope 0.03 ti_theta 1.0 bd_is 1e-16 bd_slope 0.03 bd_g 0.017 bd_v0 0.9 \
        pm_i0 6e-6 pm_vt 0.9 pm_slope 0.04 pm_theta 0.3 scale_pj 5.3 scale_inv 0.667 scale_mdj 0.14 \
        md_i0 2e-8 md_vt 0.9 md_slope 0.05 md_body 0.15 md1_i0 1e-8 md1_vt 0.9 md1_slope 0.05 md1_body 0.15 \
        scale_out 3.33 scale_boost 0.667 c_gate 20e-15 init_boost 1.8 init_vout 0]
    for {set k 1} {$k <= 7} {incr k} {
        dict set params c_u$k 1.8e-12
        dict set params c_par$k 0.2e-12
        dict set params c_aux$k 0.5e-12
        dict set params c_auxpar$k 0.1e-12
        dict set params init_v$k 1.8
        dict set params init_aux$k 1.8
        dict set params init_gate$k 1.8
    }
    return $params
}

test params-1 {a parameter without a value is not written} -body {
    model::writeParams [file join $::scratch p.txt] [dict remove [allParams] init_aux3] test
} -returnCodes error -result {model: no value for parameter init_aux3}

set simulator [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint simulator $simulator

proc runModel {params} {
    set path [file join $::scratch model_params.txt]
    model::writeParams $path $params test
    model::runModel $::scratch $path 9 150 8.83 10 [file join $::scratch samples.dat]
}

# With these laws the ladder reaches 8.82 V under the 1 uA load and the
# string's 0.3 uA well inside 60 us.
test run-1 {the model starts up from its parameter file} -constraints simulator -body {
    set samples [runModel [allParams]]
    set time [model::startTime [wave::column $samples time] [wave::column $samples vout] 1e-6 9.0]
    expr {$time > 5e-6 && $time < 60e-6}
} -result 1

test run-2 {half the pump caps start up later} -constraints simulator -body {
    set params [allParams]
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

test run-6 {switches 0.6 V further from threshold start up later} -constraints simulator -body {
    set params [allParams]
    set fast [runModel $params]
    dict set params sw_vt 1.3
    set slow [runModel $params]
    set fastTime [model::startTime [wave::column $fast time] [wave::column $fast vout] 1e-6 9.0]
    set slowTime [model::startTime [wave::column $slow time] [wave::column $slow vout] 1e-6 9.0]
    expr {$slowTime > 1.3 * $fastTime}
} -result 1

test run-7 {an output that starts charged starts up sooner} -constraints simulator -body {
    set params [allParams]
    set empty [runModel $params]
    dict set params init_vout 4.0
    set charged [runModel $params]
    set emptyTime [model::startTime [wave::column $empty time] [wave::column $empty vout] 1e-6 9.0]
    set chargedTime [model::startTime [wave::column $charged time] [wave::column $charged vout] 1e-6 9.0]
    expr {$chargedTime < 0.8 * $emptyTime}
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
    set text [regsub -line {^md_body .*$} [model::writeParams $path [allParams] test; read [set channel [open $path r]]] ""]
    close $channel
    writeText model_params.txt $text
    model::runModel $::scratch $path 9 5 10 10 [file join $::scratch samples.dat]
} -returnCodes error -match glob -result {*does not set md_body*}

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
