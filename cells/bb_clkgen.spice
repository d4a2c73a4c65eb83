* ==========================================================================
* bb_clkgen.spice   four-phase pump clock from GCLK
* ==========================================================================

.subckt bb_clkgen GCLK NBIASH CLK CLKB CLKE CLKEB VDD VSS

* Every MOSFET is g5v0d10v5. Each node here swings rail to rail, so a 1.8 V
* device would be rated at the supply's top, and the phase lines are also
* pushed past the rails by the pump. The one 1.8 V device is the decoupling
* capacitor on NBIASH, which only sits near 1 V.

* --------------------------------------------------------------------------
* input buffer
* --------------------------------------------------------------------------
XMNI1  gclk_b   GCLK     VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 $ small load on GCLK
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI1  gclk_b   GCLK     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI2  gclk_buf gclk_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 $ drives the CLKE chain and the first stage
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPI2  gclk_buf gclk_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* CLKE and CLKEB drivers
* --------------------------------------------------------------------------
XMNE1  early_b  gclk_buf VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 $ taper of about 4 into the output pair
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPE1  early_b  gclk_buf VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+      ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNE2  CLKE     early_b  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5 $ 1.5 pF in 1 to 2 ns
+      ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPE2  CLKE     early_b  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5
+      ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNEB1 early    gclk_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 $ as the CLKE driver
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEB1 early    gclk_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+      ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNEB2 CLKEB    early    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5
+      ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPEB2 CLKEB    early    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5
+      ad=23.2 as=23.2 pd=160.58 ps=160.58

* --------------------------------------------------------------------------
* starved stages
* --------------------------------------------------------------------------
* The first stage delays the GCLK rise and the second the GCLK fall. Each
* starving NMOS has its source on a full inverter output, the inverse of
* the stage's input (gclk_b, then slow_x), so no node between two devices
* is ever cut off from both rails. With that output high the device has
* no drain-source voltage.
*
* Most of a starved node's 20 fF is the devices' own drain and overlap
* capacitance, so a wider starving device at L = 1 gave no shorter t_d.
* L = 0.5 gives the current at the least drain area.
XMP1   slow_b   gclk_buf VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, fast edge, not timed
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1   slow_b   NBIASH   gclk_b   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 $ ten times the NBIASH diode's W/L, about 11 uA
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCN1  VSS      slow_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 $ MOS load, sets t_d with XMS1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1  VDD      slow_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 $ MOS load
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX   slow_x   slow_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, sinks the second stage's current
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX   slow_x   slow_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2   slow     slow_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 $ fast edge, but on the GCLK rise's path
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2   slow     NBIASH   slow_x   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 $ as XMS1
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCN2  VSS      slow     VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2  VDD      slow     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* NBIASH decoupling
* The starving devices' sources step by the full swing at each edge and
* kick NBIASH through their gate-source capacitance.
XMDEC  VSS      NBIASH   VSS      VSS sky130_fd_pr__nfet_01v8 W=20 L=10 $ 1.7 pF, its gate stays near 1 V
+      ad=5.8 as=5.8 pd=40.58 ps=40.58

* --------------------------------------------------------------------------
* restoring inverters
* --------------------------------------------------------------------------
XMNR   late_b   slow     VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, sets the load on slow
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR   late_b   slow     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL   late     late_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 $ drives the CLK chain
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL   late     late_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* CLK driver
* --------------------------------------------------------------------------
* Three stages in a taper of about 4 drive the output pair's 0.8 pF of gate,
* so the line comes from late (four inversions).
XMNC1  clk_1    late     VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC1  clk_1    late     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5
+      ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNC2  clk_2    clk_1    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC2  clk_2    clk_1    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=18 L=0.5
+      ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNC3  clk_3    clk_2    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5
+      ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPC3  clk_3    clk_2    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=72 L=0.5
+      ad=20.88 as=20.88 pd=144.58 ps=144.58
XMNC4  CLK      clk_3    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 $ 9 pF in 1.0 to 2.0 ns over the corners
+      ad=29 as=29 pd=200.58 ps=200.58
XMPC4  CLK      clk_3    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=480 L=0.5 $ rise of 2.0 ns at ss_cold, 1.62 V of gate drive
+      ad=139.2 as=139.2 pd=960.58 ps=960.58

* --------------------------------------------------------------------------
* CLKB driver
* --------------------------------------------------------------------------
XMNB1  clkb_1   late_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB1  clkb_1   late_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5
+      ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNB2  clkb_2   clkb_1   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB2  clkb_2   clkb_1   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5
+      ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNB3  clkb_3   clkb_2   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB3  clkb_3   clkb_2   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5
+      ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNB4  CLKB     clkb_3   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=80 L=0.5 $ 7 pF, scaled from the CLK driver
+      ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPB4  CLKB     clkb_3   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=380 L=0.5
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
