# ==========================================================================
# ready_stress.test   gate netlist to SPICE for the cells' stress bench
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ready_stress.tcl]

set cases [file join [file dirname [info script]] cases]

proc design {} {
    global cases
    readystress::netlist [readystress::readText $cases/ready_gates.v] bb_ready
}

proc cells {names} {
    global cases
    readystress::library [readystress::readText $cases/ready_cells.spice] $names
}

proc instanceLine {lines name} {
    lsearch -inline $lines "X$name *"
}

# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------

test readystress-netlist-1 {ports and cells, attributes and comments left out} -body {
    set design [design]
    list [dict get $design ports] [lmap instance [dict get $design instances] {lindex $instance 1}]
} -result {{clk en pump ready timeout} {_10_ run_1__DFF_PN0_ _11_ _12_}}

test readystress-netlist-2 {escaped bus names and constants become nodes} -body {
    set design [design]
    list [lindex [dict get $design instances] 1 2] [lindex [dict get $design instances] 3 2]
} -result {{CLK clk D run_next_1 Q ready RESET_B en} {A VSS Y timeout}}

test readystress-netlist-3 {a statement that is no cell fails} -body {
    readystress::netlist "module bb_ready(clk);\n  input clk;\n  always @(posedge clk) x <= 1;\nendmodule" bb_ready
} -returnCodes error -match glob -result {ready_stress: unparsed statement*}

test readystress-netlist-4 {another module's name fails} -body {
    readystress::netlist [readystress::readText $cases/ready_gates.v] bb_other
} -returnCodes error -result {ready_stress: the netlist holds no module bb_other}

test readystress-netlist-5 {a missing netlist fails} -body {
    readystress::readText /nonexistent/1_2_yosys.v
} -returnCodes error -result {ready_stress: cannot read /nonexistent/1_2_yosys.v}

# --------------------------------------------------------------------------
# library and SPICE
# --------------------------------------------------------------------------

test readystress-library-1 {ports in the library's order, '#' dropped from nodes} -body {
    set cells [cells {sky130_fd_sc_hd__dfrtp_1}]
    lassign [dict get $cells sky130_fd_sc_hd__dfrtp_1] ports body
    list $ports [lindex $body 0]
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} {X0 a_1270_413_h a_1283_21_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42}}

test readystress-junctions-1 {W of 1 um written as 1e+06u} -body {
    readystress::junctions "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
} -result {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58}

test readystress-junctions-2 {a device that has its areas keeps them} -body {
    readystress::junctions "X1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=5 ps=5"
} -result {X1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=5 ps=5}

test readystress-junctions-3 {the tie cell's resistors get none} -body {
    lindex [dict get [cells {sky130_fd_sc_hd__conb_1}] sky130_fd_sc_hd__conb_1] 1
} -result {{XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u} {XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u}}

test readystress-library-2 {a cell the library lacks fails} -body {
    cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand9_1}
} -returnCodes error -result {ready_stress: the library has no subcircuit sky130_fd_sc_hd__nand9_1}

test readystress-spice-1 {supplies, ports in upper case, the library's pin order} -body {
    set cells [cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__conb_1}]
    set lines [readystress::spice [design] $cells bb_ready_cells]
    list [lindex $lines 0] [instanceLine $lines _10_] [instanceLine $lines run_1__DFF_PN0_]
} -result {{.subckt bb_ready_cells CLK EN PUMP READY TIMEOUT VDD VSS} {X_10_ PUMP VSS VSS VDD VDD _00_ sky130_fd_sc_hd__inv_1} {Xrun_1__DFF_PN0_ CLK run_next_1 EN VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1}}

test readystress-spice-2 {an open output gets a node of its own} -body {
    set cells [cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__conb_1}]
    instanceLine [readystress::spice [design] $cells bb_ready_cells] _11_
} -result {X_11_ VSS VSS VDD VDD run_next_1 _11__LO sky130_fd_sc_hd__conb_1}

test readystress-spice-3 {an open input fails} -body {
    set design [design]
    set instances [dict get $design instances]
    lset instances 0 2 {Y _00_}
    dict set design instances $instances
    readystress::spice $design [cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__conb_1}] bb_ready_cells
} -returnCodes error -result {ready_stress: _10_ (sky130_fd_sc_hd__inv_1) leaves its input A open}

test readystress-rated-1 {the tie cell's two resistors are left out of the rated copy} -body {
    set cells [cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__conb_1}]
    set lines [readystress::spice [design] $cells bb_ready_cells]
    lassign [readystress::rated $lines] kept dropped
    list $dropped [expr {[llength $lines] - [llength $kept]}] [llength [lsearch -all $kept "XR*"]]
} -result {2 2 0}

test readystress-kind-1 {the library's special devices are 1.8 V devices} -body {
    list [stress::kind sky130_fd_pr__special_nfet_01v8] [stress::kind sky130_fd_pr__special_pfet_01v8_hvt] \
        [stress::kind sky130_fd_pr__special_nfet_g5v0d10v5]
} -result {{nfet_01v8 {d g s b}} {pfet_01v8 {d g s b}} {}}

# --------------------------------------------------------------------------
# stimulus and log
# --------------------------------------------------------------------------

test readystress-stimulus-1 {EN, PUMP and the stop for counts 2, 3 and 4} -body {
    readystress::stimulus {SETTLE 2 DROP 3 LIMIT 4}
} -result {EN {150n 0 151n {vdd} 1750n {vdd} 1751n 0} PUMP {550n 0 551n {vdd}} TSTOP 1.9u}

test readystress-stimulus-2 {longer counts move the steps later} -body {
    dict get [readystress::stimulus {SETTLE 4 DROP 6 LIMIT 8}] PUMP
} -result {950n 0 951n {vdd}}

test readystress-stimulus-3 {steps out of order fail} -body {
    readystress::pwl {{3 1} {2 0}}
} -returnCodes error -match glob -result {*out of order*}

test readystress-measures-1 {each output's move is read from the log} -body {
    readystress::measures "ready_rise          =  9.003e-07 targ=  9.003e-07\nready_fall = 1.5e-06\ntimeout_rise = 1.7e-06" \
        {ready_rise ready_fall timeout_rise}
} -result {ready_rise 9.003e-07 ready_fall 1.5e-06 timeout_rise 1.7e-06}

test readystress-measures-2 {an output that never moved fails} -body {
    readystress::measures "ready_rise = 9.003e-07\nready_fall = 1.5e-06" {ready_rise ready_fall timeout_rise}
} -returnCodes error -match glob -result {*printed no timeout_rise*}

cleanupTests
