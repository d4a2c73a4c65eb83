* ==========================================================================
* bb_icg.spice   clock-gating latch for the pump clock
* ==========================================================================

.subckt bb_icg CLK EN PUMP GCLK VDD VSS

* All devices are g5v0d10v5, because every node here swings rail to rail
* and a 1.8 V device would be rated at the supply's top. At ss_cold their
* Vtn + abs(Vtp) is above the supply, so the latch is built from static
* gates and holds no transmission gate.
*
* The latch shuts on the CLK rise, while GCLK follows clk_late, which
* trails CLK by the delay line. The latch reopens only once clk_late is
* low again, so an enable change settles before GCLK can start and can
* never move the end of a pulse.
*
* No stack node is left floating. Each two-input gate has one input on
* parallel devices at a rail and the other on a single device whose far
* end is the inverse of the first input, itself a driven gate output.

* --------------------------------------------------------------------------
* clock input
* --------------------------------------------------------------------------
XMNI1  clk_b    CLK      VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, runs at 5 MHz always
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1  clk_b    CLK      VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 $ about twice the NMOS, balanced edges
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2  clk_buf  clk_b    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 $ drives the delay line and the open gate
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI2  clk_buf  clk_b    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* clk_late delay line
* --------------------------------------------------------------------------
* Six minimum inverters, each loaded by an NMOS and a PMOS capacitor. The
* delay must cover the latch's close and settle (open, set/reset NAND,
* SR pair, output inverter) with room for a PUMP edge right at the close.
XMND1  delay_1  clk_buf  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, the load sets the delay
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1  delay_1  clk_buf  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1  VSS      delay_1  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 $ MOS load
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1  VDD      delay_1  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 $ MOS load
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2  delay_2  delay_1  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2  delay_2  delay_1  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2  VSS      delay_2  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2  VDD      delay_2  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3  delay_3  delay_2  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3  delay_3  delay_2  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN3  VSS      delay_3  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP3  VDD      delay_3  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4  delay_4  delay_3  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4  delay_4  delay_3  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN4  VSS      delay_4  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP4  VDD      delay_4  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND5  delay_5  delay_4  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD5  delay_5  delay_4  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN5  VSS      delay_5  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP5  VDD      delay_5  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND6  clk_late delay_5  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ drives two gates
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD6  clk_late delay_5  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* latch open while clk_buf and clk_late are both low
* --------------------------------------------------------------------------
* open = NOR(clk_buf, clk_late). The PMOS on clk_late pulls open up from
* clk_b, the inverse of clk_buf.
XMNO1  open     clk_buf  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO2  open     clk_late VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO   open     clk_late clk_b    VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 $ far end on clk_b, an inverter output
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOB  open_b   open     VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB  open_b   open     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* request, want = EN and PUMP
* --------------------------------------------------------------------------
* want_b = NAND(EN, PUMP). The NMOS on PUMP pulls want_b down to en_b.
XMNE   en_b     EN       VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ minimum, static
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE   en_b     EN       VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW   want_b   PUMP     en_b     VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ far end on en_b, an inverter output
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW1  want_b   EN       VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPW2  want_b   PUMP     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWI  want     want_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPWI  want     want_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* set and reset while open
* --------------------------------------------------------------------------
* set_b = NAND(open, want), reset_b = NAND(open, want_b). Their NMOS pull
* down to open_b, the inverse of open. set and reset are their inverses,
* the far ends of the SR pair's NMOS.
XMNS   set_b    want     open_b   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ far end on open_b
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS1  set_b    open     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS2  set_b    want     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR   reset_b  want_b   open_b   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ far end on open_b
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1  reset_b  open     VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2  reset_b  want_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSI  set      set_b    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSI  set      set_b    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNRI  reset    reset_b  VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRI  reset    reset_b  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* SR latch
* --------------------------------------------------------------------------
* lat = NAND(set_b, lat_b) and lat_b = NAND(reset_b, lat). Each NMOS pulls
* down to set or reset, the inverse of the gate's other input. When set_b
* falls the NMOS of lat still sees set low for one inverter delay, and the
* PMOS wins once set rises, so neither side is a ratioed write. Shut, both
* set_b and reset_b are high and the pair holds with no path that changes.
XMNQ   lat      lat_b    set      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ far end on set
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQ1  lat      set_b    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQ2  lat      lat_b    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQB  lat_b    lat      reset    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ far end on reset
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQB1 lat_b    reset_b  VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQB2 lat_b    lat      VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* One inverter on each side keeps the pair's load even.
XMNN   enable   lat_b    VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 $ gates of the output NAND
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPN   enable   lat_b    VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK   keep     lat      VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 $ also sinks gclk_b through XMNG
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK   keep     lat      VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* output, GCLK = clk_late AND enable
* --------------------------------------------------------------------------
* gclk_b = NAND(clk_late, enable). The NMOS on clk_late pulls gclk_b down
* to keep, the inverse of enable. enable moves only while clk_late is low,
* when that NMOS is off.
XMNG   gclk_b   clk_late keep     VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 $ far end on keep, an inverter output
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG1  gclk_b   clk_late VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG2  gclk_b   enable   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG3  GCLK     gclk_b   VSS      VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 $ into bb_clkgen's input inverter
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG3  GCLK     gclk_b   VDD      VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5
+      ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire load estimates
CW_CLK    CLK    VSS 5f
CW_GCLK   GCLK   VSS 5f

.ends bb_icg
