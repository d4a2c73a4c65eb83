* ==========================================================================
* bb_div.spice   output divider with range select
* ==========================================================================

.subckt bb_div VOUT VMID RANGE VFB VDD VSS

* resistor string
* 20 equal segments of res_xhigh_po, 0.69 x 475.6 um, 1.50 MOhm each and
* 30.0 MOhm in all (6,560 um2 of body). A segment sees 0.46 V at 9.27 V.
* TAP9 sits 2 segments up (0.9/9.0), TAP6 3 up (0.9/6.0), VMID 10 up.
*
* Current at the low resistance corner and 125 C, by hand, because ngspice
* drops the body's temperature coefficient:
*   rs = 1700 Ohm/sq, so R(25 C) = 30.0 MOhm x 1700/2000 = 25.5 MOhm
*   tc1 = -1.47e-3 - 5e-7 x 1700 = -2.32e-3 /K, tc2 = 2.7e-6 /K2
*   R(125 C) = 25.5 MOhm x (1 - 0.232 + 0.027) = 20.3 MOhm
*   I = 9.27 V / 20.3 MOhm = 0.457 uA
* At the high corner and -40 C the same sum gives 40.8 MOhm.
XR1    S1   VSS  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR2    TAP9 S1   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR3    TAP6 TAP9 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR4    S4   TAP6 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR5    S5   S4   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR6    S6   S5   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR7    S7   S6   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR8    S8   S7   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR9    S9   S8   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR10   VMID S9   VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR11   S11  VMID VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR12   S12  S11  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR13   S13  S12  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR14   S14  S13  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR15   S15  S14  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR16   S16  S15  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR17   S17  S16  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR18   S18  S17  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR19   S19  S18  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6
XR20   VOUT S19  VSS sky130_fd_pr__res_xhigh_po W=0.69 L=475.6

* capacitor ladder
* With no load on the taps, each capacitance would be inverse to the
* resistance it spans (10 : 7 : 1 : 2 segments, 0.70 : 1.00 : 7.00 :
* 3.50 pF), so that a VOUT step divides at once as it does at DC. The taps
* are loaded, though, and the largest load is the string's own poly
* capacitance (about 32 fF a node), whose charge after a step is drawn
* from the taps through the string within a microsecond. The six nodes
* between TAP6 and VMID alone take about 8% of the charge that XC2 passes
* to TAP6. XC1, XC2 and XC3 are therefore raised to 1.13, 1.18 and
* 7.30 pF (from the kit's 2 fF/um2 with its 0.15 um edge term), which puts
* a step's division 2 us after the step within 0.5% of the DC ratio on
* both ranges at tt. The comparator's gate sits on TAP9 on the 9 V range
* and on TAP6 on the 6 V range, which parts the two ranges by about 0.9%,
* so the ladder is centred between them. Within the first few hundred ns
* VFB reads 2 to 5% high, until the string has taken its charge.
* The largest plate voltage is 4.6 V, VOUT to VMID at 9.27 V. Each bottom
* plate goes where its parasitic costs least (XC3's on TAP9, which has
* 10.8 pF to share it). VMID is also held at VOUT/2 by bb_cout's two 40 pF
* halves.
XC1    VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=23.62 L=23.62
XC2    TAP6 VMID sky130_fd_pr__cap_mim_m3_1 W=24.12 L=24.12
XC3A   TAP6 TAP9 sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43
XC3B   TAP6 TAP9 sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43
XC3C   TAP6 TAP9 sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43
XC3D   TAP6 TAP9 sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43
XC3E   TAP6 TAP9 sky130_fd_pr__cap_mim_m3_1 W=12.0  L=12.0
XC4A   TAP9 VSS  sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43
XC4B   TAP9 VSS  sky130_fd_pr__cap_mim_m3_1 W=29.43 L=29.43

* range inverter
* g5v0d10v5, because RANGEB swings rail to rail when RANGE changes and a
* 1.8 V device there is rated at the supply's top.
XMI1   RANGEB RANGE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI2   RANGEB RANGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* tap select
* At 0.9 V on a 1.62 V supply both halves of a gate are near threshold
* (about 1.4 MOhm at ss_cold for W = 2/4 um), so the gates are wide and short
* to hold the VFB time constant near 15 ns at ss_cold. Off leakage at ff_hot is tens of
* pA, under 0.1 mV at the tap.
*
* Each switch's body sits on one of its own terminals, never on a rail. A
* gate at the RANGE level against a body at the other rail would see the
* whole supply, which at ff equals the 1.98 V rating, and any kick from the
* taps onto the gate would then pass it. The NMOS are in p-wells of their
* own over deep n-well (on VDD), the PMOS in n-wells of their own. Each body
* takes the terminal that is lower (NMOS) or higher (PMOS) while the switch
* is off, since TAP9 sits below VFB on the 6 V range (0.6 V) and TAP6 above
* it on the 9 V range (1.35 V), so no junction is forward. With no body
* effect the switches also conduct better at ss_cold.
XMN9   TAP9 RANGE  VFB TAP9 sky130_fd_pr__nfet_01v8 W=10 L=0.15
+      ad=2.9    as=2.9    pd=20.58  ps=20.58
XMP9   TAP9 RANGEB VFB VFB  sky130_fd_pr__pfet_01v8 W=16 L=0.15
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
XMN6   TAP6 RANGEB VFB VFB  sky130_fd_pr__nfet_01v8 W=10 L=0.15
+      ad=2.9    as=2.9    pd=20.58  ps=20.58
XMP6   TAP6 RANGE  VFB TAP6 sky130_fd_pr__pfet_01v8 W=16 L=0.15
+      ad=4.64   as=4.64   pd=32.58  ps=32.58

* wire load estimates
* TAP9 and VMID include the metal 3 bottom plates of XC3 and XC2
* (about 0.01 fF/um2).
CW_VFB    VFB    VSS 5f
CW_TAP9   TAP9   VSS 42f
CW_TAP6   TAP6   VSS 5f
CW_VMID   VMID   VSS 11f
CW_RANGEB RANGEB VSS 2f

* well estimates of the tap switches, about 0.1 fF/um2 of well bottom with
* its edge: the NMOS p-wells to their deep n-well (VDD), the PMOS n-wells to
* the substrate
CW_PW9    TAP9   VDD 6f
CW_PW6    VFB    VDD 6f
CW_NW9    VFB    VSS 8f
CW_NW6    TAP6   VSS 8f

.ends bb_div
