* ==========================================================================
* bb_pump.spice   seven-stage switched Dickson with early-clock gate drive
* ==========================================================================

.subckt bb_pump CLK CLKB CLKE CLKEB VPUMP VDD VSS

* Stage k moves charge from V(k-1) to Vk through XMCTSk. Odd stages pump on
* CLK with the aux kick on CLKEB, even stages on CLKB and CLKE.
* XMCTSk, XMNk and XMD(k+1) share one p-well on V(k-1) over a deep n-well
* tied to it, except XMD3, which sits in stage 3's p-well on V2. The n-well
* of XMPk is on VAUXk. The pockets and their nodes are listed in
* bb_pump.pockets, since no device here models a well junction.
* Pump caps from stage 4 and aux caps from stage 3 are two MIMs in series,
* top plates on the middle node and each bottom plate towards the clock.
* The aux cap of stage 7 and the boost cap are three MIMs in series.
* Each middle plate is tied through 1 MOhm of res_xhigh_po to a pump node
* of its own phase (middle-plate ties, below the output diode).

* --------------------------------------------------------------------------
* stage 1
* --------------------------------------------------------------------------

* switch: W=3 keeps the reverse current on slow clock edges small and still
* settles 1.8 pF well inside the half period with the 1.1 V of gate drive
* left at ss_cold
XMCTS1 V1    VG1   VDD   VDD   sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7

* aux inverter: NMOS pulls VG1 to VDD within the CLK edge. The PMOS is
* wide so that VG1 follows the early kick of VAUX1 down during t_d. Its
* drain then sits up to 0.8 V forward on its n-well for a few ns.
XMN1   VG1   V1    VDD   VDD   sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP1   VG1   V1    VAUX1 VAUX1 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33

* aux diode: weak, so it refills VAUX1 over the half period but gives back
* little of the early kick within t_d. L=8 here, because VAUX1 rides
* highest above its switch and would otherwise hold VG1 above threshold.
XMD1   V2    V2    VAUX1 VSS   sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

* clamp, off in operation: each n-well sits on the device's lower terminal,
* so no junction conducts while VAUX1 is below V2
XMC1A  VC1A  VC1A  VAUX1 VC1A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC1B  VC1B  VC1B  VC1A  VC1B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC1C  V2    V2    VC1B  V2    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

* pump cap 2.82 pF in two units, aux cap 0.50 pF, single MIMs below 4 V.
* The 1.0 pF unit XCU1X (and XCU2X in stage 2) sits in the column's free
* slot. Once the drawn top plates stopped adding metal 4 overlap across
* every MIM, the open-loop output at ss, -40 C and low capacitance fell
* to 9.13 V, and the two units bring it back above 9.32 V.
* Every aux cap is this large because at C_u/6 the drawn core's wiring left
* the switches of stages 6 and 7 only 0.63 V and 0.34 V of gate drive at
* ss_cold and start-up slowed.
XCU1   V1    CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU1X  V1    CLK   sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA1   VAUX1 CLKEB sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62

* --------------------------------------------------------------------------
* stage 2, sized as stage 1 but for the aux diode
* --------------------------------------------------------------------------

XMCTS2 V2    VG2   V1    V1    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN2   VG2   V2    V1    V1    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP2   VG2   V2    VAUX2 VAUX2 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33
* aux diode from here L=4, body on V(k-2): the body effect holds VAUXk
* lower, and V(k-3) would put 5.7 V body to source at the top of the range
XMD2   V3    V3    VAUX2 VDD   sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

XMC2A  VC2A  VC2A  VAUX2 VC2A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC2B  VC2B  VC2B  VC2A  VC2B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC2C  V3    V3    VC2B  V3    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

XCU2   V2    CLKB  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU2X  V2    CLKB  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA2   VAUX2 CLKE  sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62

* --------------------------------------------------------------------------
* stage 3, sized as stage 1 but with one pump-cap unit, since the extra
* units of stages 1 and 2 already restore the open-loop output
* --------------------------------------------------------------------------

XMCTS3 V3    VG3   V2    V2    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN3   VG3   V3    V2    V2    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP3   VG3   V3    VAUX3 VAUX3 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33

* aux diode with its body on V2, the one M_D not on V(k-2). On V1 its
* gate stood four swings less three switch drops above the body, 5.53 V
* at ff_cold against the 5.5 V rating. V2 leaves three swings, about 4 V.
XMD3   V4    V4    VAUX3 V2    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

XMC3A  VC3A  VC3A  VAUX3 VC3A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC3B  VC3B  VC3B  VC3A  VC3B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC3C  V4    V4    VC3B  V4    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

XCU3   V3    CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* aux cap stacked: VAUX3 rises above 5 V, two 1.0 pF halves give 0.50 pF
XCA3A  VAM3  CLKEB sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA3B  VAUX3 VAM3  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17

* --------------------------------------------------------------------------
* stage 4, sized as stage 1
* --------------------------------------------------------------------------

XMCTS4 V4    VG4   V3    V3    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN4   VG4   V4    V3    V3    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP4   VG4   V4    VAUX4 VAUX4 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33
XMD4   V5    V5    VAUX4 V2    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

XMC4A  VC4A  VC4A  VAUX4 VC4A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC4B  VC4B  VC4B  VC4A  VC4B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC4C  V5    V5    VC4B  V5    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

* pump cap stacked from here: two halves of 2 x 1.82 pF give 1.82 pF
XCU4A1 VM4   CLKB  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU4A2 VM4   CLKB  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU4B1 V4    VM4   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU4B2 V4    VM4   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCA4A  VAM4  CLKE  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA4B  VAUX4 VAM4  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17

* --------------------------------------------------------------------------
* stage 5, sized as stage 4
* --------------------------------------------------------------------------

XMCTS5 V5    VG5   V4    V4    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN5   VG5   V5    V4    V4    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP5   VG5   V5    VAUX5 VAUX5 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33
XMD5   V6    V6    VAUX5 V3    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

XMC5A  VC5A  VC5A  VAUX5 VC5A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC5B  VC5B  VC5B  VC5A  VC5B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC5C  V6    V6    VC5B  V6    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

XCU5A1 VM5   CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU5A2 VM5   CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU5B1 V5    VM5   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU5B2 V5    VM5   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCA5A  VAM5  CLKEB sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA5B  VAUX5 VAM5  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17

* --------------------------------------------------------------------------
* stage 6, sized as stage 4
* --------------------------------------------------------------------------

XMCTS6 V6    VG6   V5    V5    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN6   VG6   V6    V5    V5    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP6   VG6   V6    VAUX6 VAUX6 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33
XMD6   V7    V7    VAUX6 V4    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

XMC6A  VC6A  VC6A  VAUX6 VC6A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC6B  VC6B  VC6B  VC6A  VC6B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC6C  V7    V7    VC6B  V7    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

XCU6A1 VM6   CLKB  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU6A2 VM6   CLKB  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU6B1 V6    VM6   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU6B2 V6    VM6   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCA6A  VAM6  CLKE  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17
XCA6B  VAUX6 VAM6  sky130_fd_pr__cap_mim_m3_1 W=22.17 L=22.17

* --------------------------------------------------------------------------
* stage 7, sized as stage 4, aux diode fed from VBOOST
* --------------------------------------------------------------------------

XMCTS7 V7    VG7   V6    V6    sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
XMN7   VG7   V7    V6    V6    sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XMP7   VG7   V7    VAUX7 VAUX7 sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5
+      ad=8 as=8 pd=33 ps=33
XMD7   VBOOST VBOOST VAUX7 V5  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+      ad=0.21 as=0.21 pd=1.84 ps=1.84

* clamp to VPUMP, not VBOOST: VBOOST rides 1.8 V above VOUT, 11.1 V at the
* top of the 9 V range, and an n-well on it would pass the 11 V rating
XMC7A  VC7A  VC7A  VAUX7 VC7A  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC7B  VC7B  VC7B  VC7A  VC7B  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMC7C  VPUMP VPUMP VC7B  VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

XCU7A1 VM7   CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU7A2 VM7   CLK   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU7B1 V7    VM7   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU7B2 V7    VM7   sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* aux cap in three 1.5 pF parts: the stack holds about 8.4 V, and no pump
* node of its phase leaves both halves of a two-part stack under 5 V
XCA7A  VAM7A CLKEB sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
XCA7B  VAM7B VAM7A sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
XCA7C  VAUX7 VAM7B sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2

* --------------------------------------------------------------------------
* boost node and output
* --------------------------------------------------------------------------

* VBOOST is charged from V7 and kicked on CLKB, so it swings above VPUMP
* and feeds XMD7. Its clamp to VPUMP drains it once the clock stops, and
* clips it near VPUMP + 1.8 V (the clamp's charge goes to the output).
* XMB and the 0.50 pF stacked boost cap only feed XMD7 and the clamp, so
* both stay small. The boost cap holds about 9.4 V and is three 1.5 pF
* parts, as stage 7's aux cap.
XMB    V7    V7    VBOOST V7   sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+      ad=1 as=1 pd=5 ps=5
XCBA   VBMA  CLKB  sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
XCBB   VBMB  VBMA  sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
XCBC   VBOOST VBMB sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
XMCBA  VCBA  VCBA  VBOOST VCBA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMCBB  VCBB  VCBB  VCBA  VCBB  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3
XMCBC  VPUMP VPUMP VCBB  VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.5 as=0.5 pd=3 ps=3

* output diode: body on V7 puts the well junction in parallel, W=10 keeps
* the drop near 0.6 V at the peak transfer current
XMOUT  V7    V7    VPUMP V7    sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
+      ad=5 as=5 pd=21 ps=21

* --------------------------------------------------------------------------
* middle-plate ties
* --------------------------------------------------------------------------

* A tie pins its plate's mean to its node's mean, so the part below the
* plate carries about that node's own pump-cap voltage and the part above
* the rest. CLKB and CLKEB stacks tie to even nodes, CLK and CLKE stacks to
* odd nodes, each to the node that keeps both parts under 5 V at 9.27 V.
* Largest voltages across the parts, clocked and settled at 9.27 V, tt:
*
*   plate    stack    mean   tie     lower   middle  upper
*   VAM3     C_aux3   3.9 V  V2      2.74 V          1.31 V
*   VM4      C_u4     4.9 V  V2      2.81 V          2.46 V
*   VAM4     C_aux4   5.0 V  V1      1.58 V          3.60 V
*   VM5      C_u5     6.0 V  V3      3.97 V          2.43 V
*   VAM5     C_aux5   6.1 V  V2      2.74 V          3.57 V
*   VM6      C_u6     7.2 V  V2      2.81 V          4.71 V
*   VAM6     C_aux6   7.3 V  V3      3.90 V          3.54 V
*   VM7      C_u7     8.3 V  V3      3.96 V          4.69 V
*   VAM7A/B  C_aux7   8.4 V  V2, V4  2.73 V  2.36 V  3.43 V
*   VBMA/B   boost    9.3 V  V2, V4  2.71 V  2.34 V  4.41 V
*
* 1 MOhm each, 0.35 um wide and 136 um long. R C is 1.3 us or more on every
* plate, long against the 200 ns period, and dielectric leakage of a few pA
* moves a plate by microvolts. A longer tie adds body capacitance to the
* low pump nodes, which costs open-loop output.
XRT3   VAM3  V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRU4   VM4   V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRT4   VAM4  V1    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRU5   VM5   V3    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRT5   VAM5  V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRU6   VM6   V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRT6   VAM6  V3    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRU7   VM7   V3    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRT7A  VAM7A V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRT7B  VAM7B V4    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRBA   VBMA  V2    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136
XRBB   VBMB  V4    VSS sky130_fd_pr__res_xhigh_po W=0.35 L=136

.ends bb_pump
