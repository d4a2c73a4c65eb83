* ==========================================================================
* bb_icg.spice   clock-gating latch for the pump clock
* ==========================================================================

.subckt bb_icg CLK EN PUMP GCLK VDD VSS

* The latch shuts on the raw CLK rise but GCLK follows clk_late, which
* trails CLK by about 1.3 ns at tt. The latch reopens only once clk_late
* is low again. A PUMP edge at the CLK rise therefore settles in the
* latch before GCLK can start, and none can move the end of a pulse.

* clock input
XMNI1  clk_b    CLK      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, runs at 5 MHz always
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1  clk_b    CLK      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2  clk_buf  clk_b    VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2  clk_buf  clk_b    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clk_late delay line
XMND1  delay_1  clk_buf  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 $ long channel, about 0.3 ns a stage
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1  delay_1  clk_buf  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2  delay_2  delay_1  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2  delay_2  delay_1  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND3  delay_3  delay_2  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3  delay_3  delay_2  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND4  clk_late delay_3  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ short channel, sharp clk_late edge
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4  clk_late delay_3  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch open while clk_buf and clk_late are both low
XMNO1  open     clk_buf  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO2  open     clk_late VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO1  open_p   clk_late VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 $ series pair, slow rise is harmless
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPO2  open     clk_buf  open_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOB  open_b   open     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB  open_b   open     VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* request, EN and PUMP
XMNW1  want_b   EN       want_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, static most of the time
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW2  want_n   PUMP     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW1  want_b   EN       VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW2  want_b   PUMP     VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch input stage
XMPL1  latch_p  want_b   VDD     VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 $ writes over the keeper
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL2  enable   open_b   latch_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL2  enable   open     latch_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1  latch_n  want_b   VSS     VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch keeper
XMNK   enable_b enable   VSS     VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, regenerates a late capture
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK   enable_b enable   VDD     VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPF1  keep_p   enable_b VDD     VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 $ minimum, weaker than the input stage
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2  enable   open     keep_p  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF2  enable   open_b   keep_n  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF1  keep_n   enable_b VSS     VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, clk_late and the latched request
XMNG1  gclk_b   clk_late gclk_n  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ series pair, drives the output stage
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG2  gclk_n   enable   VSS     VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG1  gclk_b   clk_late VDD     VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG2  gclk_b   enable   VDD     VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG3  GCLK     gclk_b   VSS     VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ sub-ns edges into bb_clkgen
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG3  GCLK     gclk_b   VDD     VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
CW_CLK    CLK    VSS 5f
CW_GCLK   GCLK   VSS 5f

.ends bb_icg
