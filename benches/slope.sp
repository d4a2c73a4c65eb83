slope: bb_pump and bb_cout open loop, clock edges of 0.5 ns and 4 ns
* ==========================================================================
* slope.sp   open-loop output against the phases' edge time
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/bb_bias.spice
.include cells/bb_clkgen.spice
.include cells/bb_pump.spice
.include cells/bb_cout.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* The control block measures t_d of bb_clkgen first and sets these four
* delays and the source edge again before each pump run.
.param td_rise   = 5n
.param td_fall   = 5n
.param tdb_fall  = 5n
.param tdb_rise  = 5n
.param edge      = 0.6n
.param period    = 200n
.param start     = 1u

* 1.56 Mohm in all holds VOUT near 9 V at tt (the pump bench gives 12.69 V
* behind 680 kohm). The two halves also give VMID its DC level.
.param rhalf     = 780k
* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* --------------------------------------------------------------------------
* options
* --------------------------------------------------------------------------

.options method=gear

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------

VSUPPLY  VDD_SOURCE 0 PWL(0 0 100n {vdd})
RSUPPLY  VDD_SOURCE VDD 0.5
IBIAS    VDD IBIAS_PIN {ibias}

* --------------------------------------------------------------------------
* t_d reference: bb_clkgen as its own bench loads it
* --------------------------------------------------------------------------

VGCLK    GCLK_SOURCE 0 PULSE(0 {vdd} 1.5u 1n 1n 99n {period} 8)
RGCLK    GCLK_SOURCE GCLK 500
XBIAS    IBIAS_PIN NBIAS PBIAS NBIASH VDD 0 bb_bias
XCLK     GCLK NBIASH REF_CLK REF_CLKB REF_CLKE REF_CLKEB VDD 0 bb_clkgen
CREF1    REF_CLK   0 9p
CREF2    REF_CLKB  0 7p
CREF3    REF_CLKE  0 1.5p
CREF4    REF_CLKEB 0 1.5p

* --------------------------------------------------------------------------
* phases into the pump, 10 ohm each
* --------------------------------------------------------------------------

* Each delayed phase's width is stretched or shrunk so that its falling
* edge trails by its own t_d. The 50% points of a phase are edge + width
* apart.
VCLKE    CLKE_SOURCE  0 PULSE(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
VCLKEB   CLKEB_SOURCE 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2 - edge} {period})
VCLK     CLK_SOURCE   0 PULSE(0 {vdd} {start + td_rise} {edge} {edge}
+                             {period/2 - edge + td_fall - td_rise} {period})
VCLKB    CLKB_SOURCE  0 PULSE({vdd} 0 {start + tdb_fall} {edge} {edge}
+                             {period/2 - edge + tdb_rise - tdb_fall} {period})
RCLKE    CLKE_SOURCE  CLKE  10
RCLKEB   CLKEB_SOURCE CLKEB 10
RCLK     CLK_SOURCE   CLK   10
RCLKB    CLKB_SOURCE  CLKB  10

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XPUMP    CLK CLKB CLKE CLKEB VOUT VDD 0 bb_pump
XCOUT    VOUT VMID 0 bb_cout

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------

CMIC     VOUT 0 2p
RLOAD1   VOUT VMID {rhalf}
RLOAD2   VMID 0    {rhalf}

* The output starts near its final value so that each run settles in a few
* time constants; every other node starts discharged.
.ic v(vout)=9 v(vmid)=4.5

.save v(vdd) v(vout) v(clk) v(clke) v(clkb) v(clkeb)
+     v(ref_clk) v(ref_clke) v(ref_clkb) v(ref_clkeb) v(gclk)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* t_d of bb_clkgen, fourth GCLK period, 50% points
tran 100p 3.5u 0 100p uic
let level = 0.5 * v(vdd)[length(v(vdd)) - 1]
set half = $&level
meas tran tdr  trig v(ref_clke)  val=$half rise=1 td=2.05u targ v(ref_clk)  val=$half rise=1 td=2.05u
meas tran tdf  trig v(ref_clke)  val=$half fall=1 td=2.05u targ v(ref_clk)  val=$half fall=1 td=2.05u
meas tran tdbf trig v(ref_clkeb) val=$half fall=1 td=2.05u targ v(ref_clkb) val=$half fall=1 td=2.05u
meas tran tdbr trig v(ref_clkeb) val=$half rise=1 td=2.05u targ v(ref_clkb) val=$half rise=1 td=2.05u
let td_rise_ns  = tdr * 1e9
let td_fall_ns  = tdf * 1e9
let tdb_fall_ns = tdbf * 1e9
let tdb_rise_ns = tdbr * 1e9
print td_rise_ns td_fall_ns tdb_fall_ns tdb_rise_ns
alterparam td_rise  = $&tdr
alterparam td_fall  = $&tdf
alterparam tdb_fall = $&tdbf
alterparam tdb_rise = $&tdbr

* fast edges, then slow, each from the same start
* Vectors live in their run's plot, so results cross runs as variables.
set sources = ( 0.6e-9 5.0e-9 )
set names   = ( fast slow )
foreach run 1 2
  set name = $names[$run]
  alterparam edge = $sources[$run]
  reset
  tran 0.1n 81u 0 1n uic
  let level = 0.1 * v(vdd)[length(v(vdd)) - 1]
  set low = $&level
  let level = 0.9 * v(vdd)[length(v(vdd)) - 1]
  set high = $&level
  meas tran edge_rise trig v(clk) val=$low rise=1 td=70u targ v(clk) val=$high rise=1 td=70u
  meas tran vmean avg v(vout) from=71u to=81u
  meas tran vearly avg v(vout) from=61u to=71u
  let edge_ns = edge_rise * 1e9
  let drift_mv = (vmean - vearly) * 1e3
  set edge_$name = $&edge_ns
  set vout_$name = $&vmean
  set drift_$name = $&drift_mv
end

let edge_fast_ns    = $edge_fast
let edge_slow_ns    = $edge_slow
let vout_fast_v     = $vout_fast
let vout_slow_v     = $vout_slow
let drift_fast_mv   = $drift_fast
let drift_slow_mv   = $drift_slow
let vout_change_pct = 100 * abs(vout_slow_v - vout_fast_v) / vout_fast_v
print edge_fast_ns edge_slow_ns vout_fast_v vout_slow_v vout_change_pct
print drift_fast_mv drift_slow_mv
.endc

.end
