model switch: gate-drive sweep of the charge-transfer switch and the aux diode
* ==========================================================================
* switch.sp   switch, body diode and aux diode currents for the model
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields. bb_cts, bb_md, bb_md1 and bb_pmos are stage 7's switch,
* stage 4's aux diode, stage 1's longer aux diode and stage 7's aux
* inverter PMOS as the netlist draws them, and bb_gate is stage 7's gate node
* with the aux inverter's drains and its wiring.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @DEVICES@

.options reltol=1e-5 abstol=1e-15

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* The switch's source is the lower stage node and its p-well sits on the
* higher one, which is also its drain while it passes charge forward, so
* the drop also biases the p-well forward. The gate is swept at a drop
* of @VDS_LOW@ V, late in a transfer, and @VDS_HIGH@ V, early in one.
.param vds = @VDS_LOW@
.param vsb = 1.5

* --------------------------------------------------------------------------
* devices
* --------------------------------------------------------------------------

* switch: VB measures the body diode's current apart from the channel
VD   d   0   {vds}
VB   d   b   0
VG   g   0   0
XCTS d   g   0   b   bb_cts

* switch tied as a diode, as the output device and the boost diode are
VT   t   0   0
VTB  t   tb  0
XTIE t   t   0   tb  bb_cts

* aux inverter's PMOS, source and n-well on the aux node, drain 0.3 V
* under it, gate swept down from the source
VPS  ps  0   3
VPD  pd  0   2.7
VPG  pg  0   3
XPM  pd  pg  ps  ps  bb_pmos

* aux diode: drain and gate together, the p-well vsb under the source
VMD  md  0   0
VMB  mb  0   {-vsb}
XMD  md  md  0   mb  bb_md
VMD1 md1 0   0
XMD1 md1 md1 0   mb  bb_md1

* gate node: raised 2 V in 10 ns with the switch's source, drain and
* p-well together, the inverter's NMOS off and its PMOS held off
VGN  gn  0   PWL(0 0 10n 0 20n 2)
VNW  nw  0   4
XG   gn  0   nw  bb_gate

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* channel current against gate drive at the two drops
dc VG 0 3.5 0.02
let ich = -i(VD) - i(VB)
wrdata switch_gate_low.dat ich
alter VD dc = @VDS_HIGH@
dc VG 0 3.5 0.02
let ich = -i(VD) - i(VB)
wrdata switch_gate_high.dat ich
alter VD dc = @VDS_LOW@

* PMOS against its source-gate voltage
dc VPG 3 0 -0.02
let ipm = i(VPD)
wrdata switch_pmos.dat ipm

* channel of the tied switch
dc VT 0 3.0 0.02
let itie = -i(VT) - i(VTB)
wrdata switch_tied.dat itie

* body diode with the gate on the source, past the knee where the
* kit's junction turns linear
dc VD 0.2 1.5 0.01
let ibody = i(VB)
wrdata switch_body.dat ibody

* aux diodes at two body biases
dc VMD 0 3.5 0.02
let imd = -i(VMD)
wrdata switch_md_low.dat imd
dc VMD1 0 3.5 0.02
let imd = -i(VMD1)
wrdata switch_md1_low.dat imd
alterparam vsb = 3.5
reset
dc VMD 0 3.5 0.02
let imd = -i(VMD)
wrdata switch_md_high.dat imd
dc VMD1 0 3.5 0.02
let imd = -i(VMD1)
wrdata switch_md1_high.dat imd

* gate charge over the 2 V step
reset
tran 0.05n 30n 0 0.05n
meas tran q_gate integ i(VGN) from=5n to=25n
let c_gate = -q_gate / 2
print c_gate
.endc

.end
