* ==========================================================================
* bb_icg.spice   clock-gating latch for the pump clock
* ==========================================================================

.subckt bb_icg CLK EN PUMP GCLK VDD VSS

* The latch shuts on the raw CLK rise but GCLK follows clk_late, which
* trails CLK by about 1.3 ns at tt. The latch reopens only once clk_late
* is low again. A PUMP edge at the CLK rise therefore settles in the
* latch before GCLK can start, and none can move the end of a pulse.
*
* No node is ever left floating. There is no series pair of devices whose
* shared node can be cut off from both rails: each two-input gate has one
* input on parallel devices at a rail and the other on a single device
* whose far end is the output of a full inverter, not a stack node, so
* that node is driven at all times. The latch is a transmission-gate
* latch: its node is fed either through the input gate or through the
* feedback gate, from inverter outputs. The delay line is short-channel
* inverters loaded by MOS capacitors, so no long channel couples a fast
* edge into a weakly pulled node, and its edges are slow.

* --------------------------------------------------------------------------
* clock input
* --------------------------------------------------------------------------
* clk_b is also the far end of the open gate's PMOS, so it must be a full
* inverter output. Minimum devices, a moderate edge on a few fF.
XMNI1  clk_b    CLK      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, runs at 5 MHz always
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1  clk_b    CLK      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 $ twice the NMOS, balanced edges
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2  clk_buf  clk_b    VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, drives the delay line and the open gate
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2  clk_buf  clk_b    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* clk_late delay line
* --------------------------------------------------------------------------
* Four minimum short-channel inverters, each loaded by an NMOS and a PMOS
* capacitor (gate on the node, channel at its own rail), about 0.45 ns a
* stage at tt and 0.3 ns at ff_cold. The pair keeps the load near
* constant over the swing.
XMND1  delay_1  clk_buf  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, the load sets the delay
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1  delay_1  clk_buf  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN1  VSS      delay_1  VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2 $ MOS load, about 35 fF when on
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP1  VDD      delay_1  VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2 $ MOS load, about 35 fF when on
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2  delay_2  delay_1  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2  delay_2  delay_1  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN2  VSS      delay_2  VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2  VDD      delay_2  VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3  delay_3  delay_2  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3  delay_3  delay_2  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN3  VSS      delay_3  VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP3  VDD      delay_3  VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND4  clk_late delay_3  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ drives two gates, a moderate edge
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4  clk_late delay_3  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* latch open while clk_buf and clk_late are both low
* --------------------------------------------------------------------------
* open = NOR(clk_buf, clk_late). The PMOS on clk_late pulls open up from
* clk_b, the inverse of clk_buf, not from a stack node: with clk_buf high
* clk_b is low and that PMOS only joins the NMOS in holding open low.
XMNO1  open     clk_buf  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO2  open     clk_late VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO   open     clk_late clk_b  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 $ its far end is clk_b, an inverter output
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOB  open_b   open     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB  open_b   open     VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* request, want_b = NAND(EN, PUMP)
* --------------------------------------------------------------------------
* The NMOS on PUMP pulls want_b down to en_b, the inverse of EN, so no
* stack node is left between two devices. EN is static.
XMNE   en_b     EN       VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ minimum, static
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE   en_b     EN       VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW   want_b   PUMP     en_b   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ its far end is en_b, an inverter output
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW1  want_b   EN       VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW2  want_b   PUMP     VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* transmission-gate latch
* --------------------------------------------------------------------------
* lat is fed from want_b while open, and from keep (= lat) while shut. The
* two gates are the same size and take open and open_b crosswise, so their
* gate kicks on lat cancel when they swap.
XMNL   lat      open     want_b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ input gate, minimum
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL   lat      open_b   want_b VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF   lat      open_b   keep   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ feedback gate, as the input gate
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF   lat      open     keep   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN   enable   lat      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ latch output, gates of the output NAND
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPN   enable   lat      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK   keep     enable   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ also sinks gclk_b through XMNG
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK   keep     enable   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* output, GCLK = clk_late AND enable
* --------------------------------------------------------------------------
* gclk_b = NAND(clk_late, enable). The NMOS on clk_late pulls gclk_b down
* to keep, the inverse of enable, an inverter output. enable moves only
* while clk_late is low, when that NMOS is off.
XMNG   gclk_b   clk_late keep   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ its far end is keep, an inverter output
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG1  gclk_b   clk_late VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG2  gclk_b   enable   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG3  GCLK     gclk_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $ into bb_clkgen's input inverter
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG3  GCLK     gclk_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18
+      ad=0.4872 as=0.4872 pd=3.5 ps=3.5

* --------------------------------------------------------------------------
* edge-rate loads
* --------------------------------------------------------------------------
* A gate-drain kick past the rail is the input's slew times a few ps. A
* minimum inverter into a pair of W = L = 2 MOS capacitors makes 0.4 to
* 0.7 ns edges at ff_cold, and the next node then overshoots by about
* 7 mV, against 25 mV for a pair of W = L = 1 (scratch chain at ff_cold).
* Every node of the cell but the request's gets such a pair; those that
* move every period cost about 0.6 uA each at tt.
XMCNA  VSS      clk_b    VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2 $ slows clk_b, also the open gate's source
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPA  VDD      clk_b    VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNB  VSS      clk_buf  VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPB  VDD      clk_buf  VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNC  VSS      clk_late VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPC  VDD      clk_late VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNO  VSS      open     VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPO  VDD      open     VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNP  VSS      open_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPP  VDD      open_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNL  VSS      lat      VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPL  VDD      lat      VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNE  VSS      enable   VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPE  VDD      enable   VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNK  VSS      keep     VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPK  VDD      keep     VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNG  VSS      gclk_b   VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPG  VDD      gclk_b   VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNH  VSS      GCLK     VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPH  VDD      GCLK     VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
CW_CLK    CLK    VSS 5f
CW_GCLK   GCLK   VSS 5f

.ends bb_icg
