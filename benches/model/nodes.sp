model nodes: capacitance and clock coupling of each pump stage node
* ==========================================================================
* nodes.sp   stage node capacitance and its share on the pump cap
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields. bb_pump_nodes is the pump core of the netlist with its
* seven stage nodes, its seven aux nodes and VBOOST brought out as ports.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @NODES@

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* The nodes start 1 V apart, rising along the chain, so that every switch
* is off and each node floats on its pump cap. A 10 uA pulse of 21 ns
* into each node in turn gives its capacitance, and a 0.3 V step of CLK,
* then of CLKB, gives the share that reaches the node. Both steps return
* before the aux nodes are read, and those get 2.5 uA pulses, so that no
* aux PMOS comes near its threshold. The aux nodes and
* VBOOST follow, with a step of CLKE, then of CLKEB. Every other node
* starts where it draws no current (tie plates on their tie nodes, aux
* nodes level with their own stage, VBOOST half a gap above stage 7).
.param gap   = 1.0
.param kick  = 0.3
.param pulse = 10u
.param apulse = 2.5u

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

VSUP   vdd     0      {vdd}
VCLK   clk_s   0      PWL(0 0 4u 0 4.001u {kick} 4.2u {kick} 4.201u 0)
VCLKB  clkb_s  0      PWL(0 {vdd} 4.5u {vdd} 4.501u {vdd - kick} 4.7u {vdd - kick} 4.701u {vdd})
VCLKE  clke_s  0      PWL(0 0 9u 0 9.001u {kick})
VCLKEB clkeb_s 0      PWL(0 {vdd} 9.5u {vdd} 9.501u {vdd - kick})
RCLK   clk_s   clk    10
RCLKB  clkb_s  clkb   10
RCLKE  clke_s  clke   10
RCLKEB clkeb_s clkeb  10
VTOP   top_s   0      {vdd + 8 * gap}
RTOP   top_s   vpump  1k

I1     0 n1 PULSE(0 {pulse} 0.5u 1n 1n 20n 10u)
I2     0 n2 PULSE(0 {pulse} 1.0u 1n 1n 20n 10u)
I3     0 n3 PULSE(0 {pulse} 1.5u 1n 1n 20n 10u)
I4     0 n4 PULSE(0 {pulse} 2.0u 1n 1n 20n 10u)
I5     0 n5 PULSE(0 {pulse} 2.5u 1n 1n 20n 10u)
I6     0 n6 PULSE(0 {pulse} 3.0u 1n 1n 20n 10u)
I7     0 n7 PULSE(0 {pulse} 3.5u 1n 1n 20n 10u)
IA1    0 a1 PULSE(0 {apulse} 5.0u 1n 1n 20n 10u)
IA2    0 a2 PULSE(0 {apulse} 5.5u 1n 1n 20n 10u)
IA3    0 a3 PULSE(0 {apulse} 6.0u 1n 1n 20n 10u)
IA4    0 a4 PULSE(0 {apulse} 6.5u 1n 1n 20n 10u)
IA5    0 a5 PULSE(0 {apulse} 7.0u 1n 1n 20n 10u)
IA6    0 a6 PULSE(0 {apulse} 7.5u 1n 1n 20n 10u)
IA7    0 a7 PULSE(0 {apulse} 8.0u 1n 1n 20n 10u)
IB     0 a8 PULSE(0 {apulse} 8.5u 1n 1n 20n 10u)

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XPUMP  clk clkb clke clkeb vpump vdd 0 n1 n2 n3 n4 n5 n6 n7
+      a1 a2 a3 a4 a5 a6 a7 a8 bb_pump_nodes

.ic v(n1)={vdd + 1 * gap} v(n2)={vdd + 2 * gap} v(n3)={vdd + 3 * gap}
+   v(n4)={vdd + 4 * gap} v(n5)={vdd + 5 * gap} v(n6)={vdd + 6 * gap}
+   v(n7)={vdd + 7 * gap}
.ic v(xpump.vg1)={vdd} v(xpump.vg2)={vdd + 1 * gap} v(xpump.vg3)={vdd + 2 * gap}
+   v(xpump.vg4)={vdd + 3 * gap} v(xpump.vg5)={vdd + 4 * gap}
+   v(xpump.vg6)={vdd + 5 * gap} v(xpump.vg7)={vdd + 6 * gap}
.ic v(a1)={vdd + 1 * gap} v(a2)={vdd + 2 * gap}
+   v(a3)={vdd + 3 * gap} v(a4)={vdd + 4 * gap}
+   v(a5)={vdd + 5 * gap} v(a6)={vdd + 6 * gap}
+   v(a7)={vdd + 7 * gap} v(a8)={vdd + 7.5 * gap}
.ic v(xpump.vc1a)={vdd + 1.33 * gap} v(xpump.vc1b)={vdd + 1.67 * gap}
+   v(xpump.vc2a)={vdd + 2.33 * gap} v(xpump.vc2b)={vdd + 2.67 * gap}
+   v(xpump.vc3a)={vdd + 3.33 * gap} v(xpump.vc3b)={vdd + 3.67 * gap}
+   v(xpump.vc4a)={vdd + 4.33 * gap} v(xpump.vc4b)={vdd + 4.67 * gap}
+   v(xpump.vc5a)={vdd + 5.33 * gap} v(xpump.vc5b)={vdd + 5.67 * gap}
+   v(xpump.vc6a)={vdd + 6.33 * gap} v(xpump.vc6b)={vdd + 6.67 * gap}
+   v(xpump.vc7a)={vdd + 7.33 * gap} v(xpump.vc7b)={vdd + 7.67 * gap}
+   v(xpump.vcba)={vdd + 7.33 * gap} v(xpump.vcbb)={vdd + 7.67 * gap}
.ic v(xpump.vam3)={vdd + 2 * gap} v(xpump.vm4)={vdd + 2 * gap}
+   v(xpump.vam4)={vdd + 1 * gap} v(xpump.vm5)={vdd + 3 * gap}
+   v(xpump.vam5)={vdd + 2 * gap} v(xpump.vm6)={vdd + 2 * gap}
+   v(xpump.vam6)={vdd + 3 * gap} v(xpump.vm7)={vdd + 3 * gap}
+   v(xpump.vam7a)={vdd + 2 * gap} v(xpump.vam7b)={vdd + 4 * gap}
+   v(xpump.vbma)={vdd + 2 * gap} v(xpump.vbmb)={vdd + 4 * gap}

.save v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(clk) v(clkb) v(clke) v(clkeb)
+ v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1
tran 0.5n 9.6u 0 0.5n

* Each change is read 50 ns across its event against the drift of the
* 50 ns before it. The window is short because the middle-plate ties
* (1 MOhm) start to share the step with their stacks after that.
let charge = 21e-9 * 10e-6
foreach k 1 2 3 4 5 6 7
  let t0 = 0.5e-6 * $k
  let ta = t0 - 60e-9
  let tb = t0 - 10e-9
  let tc = t0 + 40e-9
  meas tran va$k find v(n$k) at=$&ta
  meas tran vb$k find v(n$k) at=$&tb
  meas tran vc$k find v(n$k) at=$&tc
  let dv = vc$k - vb$k - (vb$k - va$k)
  let c_node$k = charge / dv
end
print c_node1 c_node2 c_node3 c_node4 c_node5 c_node6 c_node7

meas tran clk_a find v(clk) at=3.99u
meas tran clk_b find v(clk) at=4.04u
meas tran clkb_a find v(clkb) at=4.49u
meas tran clkb_b find v(clkb) at=4.54u
foreach k 1 3 5 7
  meas tran sa$k find v(n$k) at=3.94u
  meas tran sb$k find v(n$k) at=3.99u
  meas tran sc$k find v(n$k) at=4.04u
  let share$k = (sc$k - sb$k - (sb$k - sa$k)) / (clk_b - clk_a)
end
foreach k 2 4 6
  meas tran sa$k find v(n$k) at=4.44u
  meas tran sb$k find v(n$k) at=4.49u
  meas tran sc$k find v(n$k) at=4.54u
  let share$k = (sc$k - sb$k - (sb$k - sa$k)) / (clkb_b - clkb_a)
end
print share1 share2 share3 share4 share5 share6 share7

* aux nodes and VBOOST (a8): odd aux nodes on CLKEB, even ones on CLKE,
* VBOOST on CLKB
foreach k 1 2 3 4 5 6 7 8
  let t0 = 4.5e-6 + 0.5e-6 * $k
  let ta = t0 - 60e-9
  let tb = t0 - 10e-9
  let tc = t0 + 40e-9
  meas tran aa$k find v(a$k) at=$&ta
  meas tran ab$k find v(a$k) at=$&tb
  meas tran ac$k find v(a$k) at=$&tc
  let dv = ac$k - ab$k - (ab$k - aa$k)
  let c_aux_node$k = 0.25 * charge / dv
end
print c_aux_node1 c_aux_node2 c_aux_node3 c_aux_node4 c_aux_node5 c_aux_node6 c_aux_node7 c_aux_node8

meas tran clke_a find v(clke) at=8.99u
meas tran clke_b find v(clke) at=9.04u
meas tran clkeb_a find v(clkeb) at=9.49u
meas tran clkeb_b find v(clkeb) at=9.54u
foreach k 2 4 6
  meas tran ea$k find v(a$k) at=8.94u
  meas tran eb$k find v(a$k) at=8.99u
  meas tran ec$k find v(a$k) at=9.04u
  let aux_share$k = (ec$k - eb$k - (eb$k - ea$k)) / (clke_b - clke_a)
end
foreach k 1 3 5 7
  meas tran ea$k find v(a$k) at=9.44u
  meas tran eb$k find v(a$k) at=9.49u
  meas tran ec$k find v(a$k) at=9.54u
  let aux_share$k = (ec$k - eb$k - (eb$k - ea$k)) / (clkeb_b - clkeb_a)
end
meas tran ea8 find v(a8) at=4.44u
meas tran eb8 find v(a8) at=4.49u
meas tran ec8 find v(a8) at=4.54u
let aux_share8 = (ec8 - eb8 - (eb8 - ea8)) / (clkb_b - clkb_a)
print aux_share1 aux_share2 aux_share3 aux_share4 aux_share5 aux_share6 aux_share7 aux_share8
.endc

.end
