* ==========================================================================
* bb_clkgen.spice   four-phase pump clock from GCLK
* ==========================================================================

.subckt bb_clkgen GCLK NBIAS PBIAS CLK CLKB CLKE CLKEB VDD VSS

* Every PMOS is drawn at L = 0.18, because at L = 0.15 an off PMOS leaks
* about 180 nA/um at ff and 125 C (16 uA over the drivers at rest).
* PBIAS is not used.

* input buffer
XMNI1  gclk_b   GCLK     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ small load on GCLK
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1  gclk_b   GCLK     VDD    VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2  gclk_buf gclk_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ drives CLKE and the delay line
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI2  gclk_buf gclk_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.18
+      ad=0.696 as=0.696 pd=5.38 ps=5.38

* CLKE driver
XMNE1  early_b  gclk_buf VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ fan-out of 5
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE1  early_b  gclk_buf VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNE2  CLKE     early_b  VSS    VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 $ 1.5 pF in 1.5 ns
+      ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPE2  CLKE     early_b  VDD    VDD sky130_fd_pr__pfet_01v8 W=13 L=0.18
+      ad=3.77 as=3.77 pd=26.58 ps=26.58

* CLKEB driver
XMNEB1 early    gclk_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ fan-out of 5
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPEB1 early    gclk_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNEB2 CLKEB    early    VSS    VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 $ 1.5 pF in 1.5 ns
+      ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPEB2 CLKEB    early    VDD    VDD sky130_fd_pr__pfet_01v8 W=13 L=0.18
+      ad=3.77 as=3.77 pd=26.58 ps=26.58

* two starved inverters
* Each one delays only its falling output, so the pair delays both GCLK
* edges. The starving devices sit next to the output with the switch at
* VSS. The other way round, the long device idles in triode and its
* channel charge jumps onto the output at the edge.
* The starving devices are short (L = 1) so that little channel charge is
* left to spill onto the output when the switch closes. Two copies of
* W = 2, L = 4 pushed the slow nodes 0.85 V above VDD at every edge.
XMP1   slow_b   gclk_buf VDD      VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum, fast edge is not timed
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1   slow_b   NBIAS    switch_1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=1 $ NBIAS copy, about 1.5 uA
+      ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN1   switch_1 gclk_buf VSS      VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, a few mV at 1.5 uA
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP2   slow     slow_b   VDD      VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum, sets the load on slow_b
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2   slow     NBIAS    switch_2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=1 $ NBIAS copy, about 1.5 uA
+      ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN2   switch_2 slow_b   VSS      VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, a few mV at 1.5 uA
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NBIAS decoupling
* The switch nodes step at each edge and kick NBIAS through the starving
* devices' gate-source capacitance. This doubles the gate on the line.
XMDEC  VSS      NBIAS    VSS      VSS sky130_fd_pr__nfet_01v8 W=10 L=10 $ 0.8 pF, as in bb_bias
+      ad=2.9 as=2.9 pd=20.58 ps=20.58

* restoring inverters
XMNR   late_b   slow     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, sets the load on slow
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR   late_b   slow     VDD    VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL   late     late_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ drives the CLKB chain
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL   late     late_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.18
+      ad=0.348 as=0.348 pd=2.98 ps=2.98

* CLK driver
XMNC1  clk_1    late_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ fan-out of 5 per stage
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC1  clk_1    late_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC2  clk_2    clk_1    VSS    VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2  clk_2    clk_1    VDD    VDD sky130_fd_pr__pfet_01v8 W=14 L=0.18
+      ad=4.06 as=4.06 pd=28.58 ps=28.58
XMNC3  CLK      clk_2    VSS    VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 $ 9 pF in about 1.6 ns
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC3  CLK      clk_2    VDD    VDD sky130_fd_pr__pfet_01v8 W=76 L=0.18
+      ad=22.04 as=22.04 pd=152.58 ps=152.58

* CLKB driver
XMNB1  clkb_1   late     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ fan-out of 5 per stage
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1  clkb_1   late     VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB2  clkb_2   clkb_1   VSS    VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15
+      ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPB2  clkb_2   clkb_1   VDD    VDD sky130_fd_pr__pfet_01v8 W=12 L=0.18
+      ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNB3  CLKB     clkb_2   VSS    VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 $ 7 pF in about 1.6 ns
+      ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPB3  CLKB     clkb_2   VDD    VDD sky130_fd_pr__pfet_01v8 W=60 L=0.18
+      ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire load estimates
CW_GCLK   GCLK   VSS 5f
CW_slow_b slow_b VSS 1f
CW_slow   slow   VSS 1f
CW_CLKE   CLKE   VSS 10f
CW_CLKEB  CLKEB  VSS 10f
CW_CLK    CLK    VSS 20f
CW_CLKB   CLKB   VSS 20f

.ends bb_clkgen
