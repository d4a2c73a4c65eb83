* ==========================================================================
* bb_bias.spice   bias lines for bb_clkgen and bb_comp
* ==========================================================================

.subckt bb_bias IBIAS NBIAS PBIAS NBIASH VDD VSS

* pin reference
* 1 uA at about 0.15 V overdrive. Every mirror on these lines uses L = 4
* so that ratios are set by W alone.
XMREF  IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=4
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy to the PMOS line
XMN1   PBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=4
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1   PBIAS PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=4
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy back to the NMOS line
* NBIAS is kept off the pin so that pad capacitance and pickup on IBIAS
* reach the blocks only through two mirrors.
XMP2   NBIAS PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=4
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2   NBIAS NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=4
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* thick-oxide NMOS line
* The starved stages of bb_clkgen are g5v0d10v5 NMOS (Vtn about 0.97 V at
* ss_cold), which the 0.7 V of NBIAS leaves off. A g5v0d10v5 diode takes
* a 1:1 copy of IBIAS and gives about 0.9 V at tt and 1.0 to 1.1 V at ss_cold.
XMP3   NBIASH PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=4
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNH   NBIASH NBIASH VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 $ the starving devices have ten times its W/L
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* Clock edges in bb_clkgen couple into NBIAS through the starved devices'
* Cgd. About 0.8 pF of gate on each line keeps the kick to a few mV.
XMDECN VSS   NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=10 L=10
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDECP VDD   PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 W=10 L=10
+      ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimates
CW_NBIAS NBIAS VSS 10f
CW_PBIAS PBIAS VSS 10f
CW_NBIASH NBIASH VSS 10f

.ends bb_bias
