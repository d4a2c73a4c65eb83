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
XM1    LOADA   VFB     TAIL    VSS  sky130_fd_pr__nfet_01v8 W=16   L=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58
XM2    LOADB   VREF    TAIL    VSS  sky130_fd_pr__nfet_01v8 W=16   L=1
+      ad=4.64   as=4.64   pd=32.58  ps=32.58

* diode loads
* Wide for a low VSG (the pair needs 0.15 V of drain headroom at ss_cold),
* 16 um2 for matching.
XM3    LOADA   LOADA   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XM4    LOADB   LOADB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58

* hysteresis
* About 42 nA is steered by the decision into the side that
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
XMSA   LOADA   PUMP    HYST    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15
+      ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSB   LOADB   PUMPB   HYST    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* second stage, 1:1 copies of the load currents
* Its devices add to the offset as much as the pair does, since the first
* stage has a gain near 1.5, hence the matched areas.
XM7    MIRROR  LOADA   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XM8    STAGE2  LOADB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=8    L=2
+      ad=2.32   as=2.32   pd=16.58  ps=16.58
XM9    MIRROR  MIRROR  VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=4
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM10   STAGE2  MIRROR  VSS     VSS  sky130_fd_pr__nfet_01v8 W=1    L=4
+      ad=0.29   as=0.29   pd=2.58   ps=2.58

* starved inverter
* STAGE2 rests a few hundred mV inside the rails while VFB is in the
* hysteresis band, so this inverter is starved (0.5 uA up, 0.25 uA down) to
* bound its current there. The weak pull-down puts its threshold high, so
* PUMP falls early on a rising VFB.
XM11   STARVEP PBIAS   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2    L=4
+      ad=0.58   as=0.58   pd=4.58   ps=4.58
XM12   PUMPB   STAGE2  STARVEP VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM13   PUMPB   STAGE2  STARVEN VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM14   STARVEN NBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=4
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* output inverter
XM15   PUMP    PUMPB   VDD     VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15
+      ad=0.29   as=0.29   pd=2.58   ps=2.58
XM16   PUMP    PUMPB   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15
+      ad=0.145  as=0.145  pd=1.58   ps=1.58

* wire load estimates
CW_LOADA  LOADA  VSS 5f
CW_LOADB  LOADB  VSS 5f
CW_STAGE2 STAGE2 VSS 2f
CW_PUMPB  PUMPB  VSS 2f

.ends bb_comp
