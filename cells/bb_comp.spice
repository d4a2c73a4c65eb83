* ==========================================================================
* bb_comp.spice   hysteretic comparator, VFB against VREF
* ==========================================================================

.subckt bb_comp VFB VREF NBIAS PBIAS PUMP VDD VSS

* tail, 2 uA
XMT1   TAIL    NBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=4
+      ad=0.58   as=0.58   pd=4.58   ps=4.58
XMT2   TAIL    NBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 W=2    L=4
+      ad=0.58   as=0.58   pd=4.58   ps=4.58

* input pair
* 16 um2 each keeps the pair's offset near 1.2 mV sigma. W/L = 16 holds it
* in weak inversion, for gm and for headroom at 1.62 V and -40 C.
XM1    CASA    VFB     TAIL    VSS  sky130_fd_pr__nfet_01v8 W=16   L=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
XM2    CASB    VREF    TAIL    VSS  sky130_fd_pr__nfet_01v8 W=16   L=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58

* input pair cascodes
* LOADA and LOADB sit near VDD with their side off, held only by a diode
* at no current, and the hysteresis switches' gate kicks pushed them past
* VDD (XM1 drain to body 0.5 mV past the rating in reg9 at ff). The
* g5v0d10v5 cascodes, gate on VDD, keep the pair's drains a threshold
* under the rail.
XMKA   LOADA   VDD     CASA    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+      ad=1.16   as=1.16   pd=8.58   ps=8.58
XMKB   LOADB   VDD     CASB    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+      ad=1.16   as=1.16   pd=8.58   ps=8.58

* diode loads
* Wide for a low VSG (the pair needs 0.15 V of drain headroom at ss_cold),
* 16 um2 for matching.
XM3    LOADA   LOADA   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XM4    LOADB   LOADB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58

* hysteresis
* About 40 nA is steered by the decision into the side that
* holds it, which moves each trip by I/gm of the pair (near 1.7 mV at tt).
* Feedback from the output keeps the first stage's swing small, so a
* decision is not held up by a latched node that must leave the rail first.
* The source is single PMOS devices of L = 8, the longest length short of
* the model's last bin, with no node inside them. The first cut's four L = 8
* devices in series left three inner nodes held only through channels of
* a few tens of nA, which the gates' swing at power-up pulled past the
* rails (XMH2 drain to body 2.05 V in reg9). Every device here is a single
* minimum unit (W = 0.42, L = 8) between driven nodes, so the ratios hold
* (a W = 4.2 diode gave only 1.8 to 1 against a W = 0.42 source, through
* the narrow-width shift). One unit on PBIAS carries about 150 nA; four
* NMOS units take it as a diode and one copies a quarter of it into a
* PMOS unit's diode, which XMH copies 1:1 (about 40 nA). The current
* tracks PBIAS as the first cut's stack did. A copy of NBIAS instead gave
* 3.9 mV at tt but 5.0 mV at ff_hot, and the latency bench's step then
* passed the upper threshold by too little (191 ns at ff_hot).
XMHP   NHYST   PBIAS   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=8 $ one unit on PBIAS, about 150 nA
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHD1  NHYST   NHYST   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 $ NMOS diode, four units
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHD2  NHYST   NHYST   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHD3  NHYST   NHYST   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHD4  NHYST   NHYST   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHN   PHYST   NHYST   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 $ a quarter, about 40 nA
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHQ   PHYST   PHYST   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=8 $ PMOS diode, one unit
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMH    HYST    PHYST   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=8 $ the source, 1:1, no inner node
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* hysteresis switches
* g5v0d10v5 PMOS, since PUMP and PUMPB swing rail to rail. HYST rises to
* the on switch's VSG at 40 nA with the gate at ground (about 1.0 V at
* ss_cold), and the n-well on HYST leaves no body effect. As NMOS from a
* HYST near 0.45 V they would keep only about 1.16 V of gate drive against
* 0.97 V plus body effect at ss_cold, and the hysteresis could vanish.
XMSA   LOADA   PUMPB   HYST    HYST sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSB   LOADB   PUMP    HYST    HYST sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58

* second stage, 1:1 copies of the load currents
* Its devices add to the offset as much as the pair does, since the first
* stage has a gain near 1.5, hence the matched areas. STAGE2 swings rail to
* rail, so XM8 and XM10 reach it through g5v0d10v5 cascodes and their own
* drains stay inside the rails. XMC7 gives XM7 the drain voltage of XM8.
* The PMOS cascodes sit on PBIAS rather than VSS, which holds HIGH2 0.14 V
* (ss_cold) to 0.31 V (ff_hot) under VDD: HIGH2 then barely follows STAGE2
* down, and the delay to PUMP falling drops by a quarter. Their n-wells are
* on their sources to keep the body effect off that headroom.
XM7    HIGH1   LOADA   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC7   MIRROR  PBIAS   HIGH1   HIGH1 sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM8    HIGH2   LOADB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC8   STAGE2  PBIAS   HIGH2   HIGH2 sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM9    MIRROR  MIRROR  VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=4
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM10   LOW2    MIRROR  VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=4
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMC10  STAGE2  VDD     LOW2    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
+      ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* LOW2 clamp
* At power-up STAGE2 sits at VDD and XMC10 is off while XM10 turns on, so
* the channel charge that XM10 draws from its drain lifts LOW2 past VDD
* (2.20 V at ff_cold, reg9). XMCL holds LOW2 under PBIAS plus a PMOS
* threshold (about 1.6 V) and stays off in operation, with LOW2 at 1.1 V or less.
XMCL   VSS     PBIAS   LOW2    VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* starved inverter
* STAGE2 rests a few hundred mV inside the rails while VFB is in the
* hysteresis band, so this inverter is starved (0.5 uA up, 0.25 uA down) to
* bound its current there. The weak pull-down puts its threshold high, so
* PUMP falls early on a rising VFB. The switches are g5v0d10v5 and are
* also the cascodes of the 1.8 V sources, whose drains stay a threshold
* from the far rail. At ss_cold the two thresholds add up to more than VDD,
* so neither side holds PUMPB while STAGE2 crosses the middle.
XM11   STARVEP PBIAS   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=4
+      ad=0.58   as=0.58   pd=4.58   ps=4.58
XM12   PUMPB   STAGE2  STARVEP VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, STAGE2's load sets the delay
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM13   PUMPB   STAGE2  STARVEN VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM14   STARVEN NBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=4
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* output inverter
XM15   PUMP    PUMPB   VDD     VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM16   PUMP    PUMPB   VSS     VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* wire load estimates
* HIGH1, HIGH2 and HYST also carry the n-well of their g5v0d10v5 PMOS,
* which the schematic's devices leave out.
CW_LOADA  LOADA  VSS 5f
CW_LOADB  LOADB  VSS 5f
CW_STAGE2 STAGE2 VSS 2f
CW_PUMPB  PUMPB  VSS 2f
CW_HIGH1  HIGH1  VSS 1.5f
CW_HIGH2  HIGH2  VSS 1.5f
CW_HYST   HYST   VSS 2f

.ends bb_comp
