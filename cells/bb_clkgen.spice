* ==========================================================================
* bb_clkgen.spice   four-phase pump clock from GCLK
* ==========================================================================

.subckt bb_clkgen GCLK NBIAS CLK CLKB CLKE CLKEB VDD VSS

* Every PMOS is drawn at L = 0.18, because at L = 0.15 an off PMOS leaks
* about 180 nA/um at ff and 125 C (16 uA over the drivers at rest).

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
* edges. No node is left floating. The starving NMOS (gate on NBIAS) does
* not sit on a switch whose shared node is cut off from both rails: its
* source goes to a full inverter output that is the inverse of the
* stage's input (gclk_b for the first stage, slow_x for the second). With
* that output low it sinks the starved current; with it high the device
* has no drain-source voltage. The first cut's NMOS switch at VSS left the
* node between the two devices floating at every edge, and slow_b went
* 0.21 V under VSS at ff_cold.
* The fast rising edge of each starved node is a minimum PMOS. Its gate
* kick on the node is held down by a MOS capacitor pair on the node, so
* the starving devices are six times the first cut's width to keep t_d.
* Pairs of W = L = 1.5 with W = 2.1 gave t_d of 13 to 19 ns, pairs of
* W = L = 1 with W = 2.1 gave 7 to 10.5 ns.
XMP1   slow_b   gclk_buf VDD      VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum, fast edge is not timed
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1   slow_b   NBIAS    gclk_b   VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 $ NBIAS copy, about 9 uA, source on an inverter output
+      ad=0.928 as=0.928 pd=6.98 ps=6.98
XMCN1  VSS      slow_b   VSS      VSS sky130_fd_pr__nfet_01v8 W=1 L=1 $ MOS load, with the PMOS about 10 fF over the swing
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1  VDD      slow_b   VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow_x is the inverse of slow_b from a full inverter: the far end of the
* second stage's starving device.
XMNX   slow_x   slow_b   VSS      VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, sinks the second stage's current
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX   slow_x   slow_b   VDD      VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP2   slow     slow_b   VDD      VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum, sets the load on slow_b
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2   slow     NBIAS    slow_x   VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 $ NBIAS copy, about 9 uA, source on an inverter output
+      ad=0.928 as=0.928 pd=6.98 ps=6.98
XMCN2  VSS      slow     VSS      VSS sky130_fd_pr__nfet_01v8 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2  VDD      slow     VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* NBIAS decoupling
* The starving devices' sources step by the full swing at each edge and
* kick NBIAS through their gate-source capacitance. This doubles the gate
* on the line.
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
* The output pair is g5v0d10v5. While one phase line is held at a rail,
* the other phase's edge pushes charge into it through the pump's caps and
* switches, and at start-up, with the switches on, that moved CLK 0.14 V
* past VDD through the 1.8 V holding device. The thick-oxide pair takes
* such an excursion within its ratings. Three 1.8 V stages in a taper of
* about 4 drive its 0.8 pF of gate, so the line comes from late (four
* inversions) instead of late_b.
XMNC1  clk_1    late     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC1  clk_1    late     VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC2  clk_2    clk_1    VSS    VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2  clk_2    clk_1    VDD    VDD sky130_fd_pr__pfet_01v8 W=15 L=0.18
+      ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNC3  clk_3    clk_2    VSS    VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15
+      ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC3  clk_3    clk_2    VDD    VDD sky130_fd_pr__pfet_01v8 W=60 L=0.18
+      ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNC4  CLK      clk_3    VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 $ 9 pF in 1.0 to 2.0 ns over the corners
+      ad=29 as=29 pd=200.58 ps=200.58
XMPC4  CLK      clk_3    VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 W=480 L=0.5 $ rise of 2.0 ns at ss_cold, 1.62 V of gate drive
+      ad=139.2 as=139.2 pd=960.58 ps=960.58

* CLKB driver, as the CLK driver
XMNB1  clkb_1   late_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1  clkb_1   late_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=3 L=0.18
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB2  clkb_2   clkb_1   VSS    VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.15
+      ad=1.044 as=1.044 pd=7.78 ps=7.78
XMPB2  clkb_2   clkb_1   VDD    VDD sky130_fd_pr__pfet_01v8 W=13.5 L=0.18
+      ad=3.915 as=3.915 pd=27.58 ps=27.58
XMNB3  clkb_3   clkb_2   VSS    VSS sky130_fd_pr__nfet_01v8 W=13 L=0.15
+      ad=3.77 as=3.77 pd=26.58 ps=26.58
XMPB3  clkb_3   clkb_2   VDD    VDD sky130_fd_pr__pfet_01v8 W=48 L=0.18
+      ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNB4  CLKB     clkb_3   VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=0.5 $ 7 pF, scaled from the CLK driver
+      ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPB4  CLKB     clkb_3   VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 W=380 L=0.5
+      ad=110.2 as=110.2 pd=760.58 ps=760.58

* wire load estimates
CW_GCLK   GCLK   VSS 5f
CW_slow_b slow_b VSS 1f
CW_slow   slow   VSS 1f
CW_CLKE   CLKE   VSS 10f
CW_CLKEB  CLKEB  VSS 10f
CW_CLK    CLK    VSS 20f
CW_CLKB   CLKB   VSS 20f

.ends bb_clkgen
