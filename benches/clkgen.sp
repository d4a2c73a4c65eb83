bb_clkgen testbench: four phases from GCLK into the pump's stand-in loads

* ==========================================================================
* clkgen.sp   four-phase clock generator at its loads
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------
.include cells/bb_bias.spice
.include cells/bb_clkgen.spice
.include build/stress/clkgen_save.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------
* Ten GCLK periods from 1 us, then GCLK held low for the gated current.
.param period  = 200n
.param start   = 1u
.param cycles  = 10
* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* --------------------------------------------------------------------------
* options
* --------------------------------------------------------------------------
* Gear integration, as in the closed-loop benches: the trapezoidal rule
* rings point to point on femtofarad nodes, which the stress figure reads.
.options method=gear

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------
* bb_bias has its own supply so that VDD_CLK carries bb_clkgen alone.
VSUPB  vdd_bias_src 0        {vdd}
RSUPB  vdd_bias_src vdd_bias 1
VSUPC  vdd_clk_src  0        {vdd}
RSUPC  vdd_clk_src  vdd_clk  1
IBIAS  vdd_bias     ibias    {ibias}

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------
VGCLK  gclk_src 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period} {cycles})
RGCLK  gclk_src gclk 500

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------
XBIAS  ibias nbias pbias nbiash vdd_bias 0 bb_bias
XCLK   gclk nbiash clk clkb clke clkeb vdd_clk 0 bb_clkgen

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------
* pump capacitors' bottom plates
CCLK   clk   0 9p
CCLKB  clkb  0 7p
CCLKE  clke  0 1.5p
CCLKEB clkeb 0 1.5p

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------
.save v(gclk) v(clk) v(clkb) v(clke) v(clkeb) v(vdd_clk) v(nbias) v(pbias) v(nbiash)
+     i(VSUPC)

.control
set num_threads=1

* operating point, GCLK low
op
let op_clk_v   = v(clk)
let op_clkb_v  = v(clkb)
let op_nbias_v = v(nbias)
let op_pbias_v = v(pbias)
let op_nbiash_v = v(nbiash)
print op_clk_v op_clkb_v op_nbias_v op_pbias_v op_nbiash_v
let supply = v(vdd_clk)
let mid    = supply/2
let low    = supply*0.1
let high   = supply*0.9
set half   = $&mid
set low10  = $&low
set high90 = $&high

* 10 ps steps at most, so that the stress figure sees every edge's
* overshoot on the starved stages' small nodes.
tran 10p 5u 0 10p

* delay on each GCLK edge, fifth period
meas tran td_rise  trig v(clke)  val=$half rise=5 targ v(clk)  val=$half rise=5
meas tran td_fall  trig v(clke)  val=$half fall=5 targ v(clk)  val=$half fall=5
meas tran tdb_fall trig v(clkeb) val=$half fall=5 targ v(clkb) val=$half fall=5
meas tran tdb_rise trig v(clkeb) val=$half rise=5 targ v(clkb) val=$half rise=5
let td_rise_ns       = td_rise*1e9
let td_fall_ns       = td_fall*1e9
let td_clkb_fall_ns  = tdb_fall*1e9
let td_clkb_rise_ns  = tdb_rise*1e9
print td_rise_ns td_fall_ns td_clkb_fall_ns td_clkb_rise_ns

* 10 to 90% edges at the loads
meas tran clk_rise    trig v(clk)   val=$low10  rise=5 targ v(clk)   val=$high90 rise=5
meas tran clk_fall    trig v(clk)   val=$high90 fall=5 targ v(clk)   val=$low10  fall=5
meas tran clkb_rise   trig v(clkb)  val=$low10  rise=5 targ v(clkb)  val=$high90 rise=5
meas tran clkb_fall   trig v(clkb)  val=$high90 fall=5 targ v(clkb)  val=$low10  fall=5
meas tran clke_rise   trig v(clke)  val=$low10  rise=5 targ v(clke)  val=$high90 rise=5
meas tran clke_fall   trig v(clke)  val=$high90 fall=5 targ v(clke)  val=$low10  fall=5
meas tran clkeb_rise  trig v(clkeb) val=$low10  rise=5 targ v(clkeb) val=$high90 rise=5
meas tran clkeb_fall  trig v(clkeb) val=$high90 fall=5 targ v(clkeb) val=$low10  fall=5
let edge_clk_rise_ns   = clk_rise*1e9
let edge_clk_fall_ns   = clk_fall*1e9
let edge_clkb_rise_ns  = clkb_rise*1e9
let edge_clkb_fall_ns  = clkb_fall*1e9
let edge_clke_rise_ns  = clke_rise*1e9
let edge_clke_fall_ns  = clke_fall*1e9
let edge_clkeb_rise_ns = clkeb_rise*1e9
let edge_clkeb_fall_ns = clkeb_fall*1e9
print edge_clk_rise_ns edge_clk_fall_ns edge_clkb_rise_ns edge_clkb_fall_ns
print edge_clke_rise_ns edge_clke_fall_ns edge_clkeb_rise_ns edge_clkeb_fall_ns

* CLK and CLKB crossing
* Positive is the time both sit below half supply, negative the time both
* sit above it.
meas tran cross_rise trig v(clkb) val=$half fall=5 targ v(clk)  val=$half rise=5
meas tran cross_fall trig v(clk)  val=$half fall=5 targ v(clkb) val=$half rise=5
let both_low_rise_ns = cross_rise*1e9
let both_low_fall_ns = cross_fall*1e9
print both_low_rise_ns both_low_fall_ns

* supply current, running over periods 3 to 10 and gated after 3.5 us
* The load share is the charge of the stand-in capacitors at the measured
* swing. What remains is the block's own overhead.
meas tran irun   avg i(VSUPC) from=1.4u to=3.0u
meas tran igated avg i(VSUPC) from=3.5u to=5.0u
meas tran clk_top   max v(clk)   from=1.4u to=3.0u
meas tran clkb_top  max v(clkb)  from=1.4u to=3.0u
meas tran clke_top  max v(clke)  from=1.4u to=3.0u
meas tran clkeb_top max v(clkeb) from=1.4u to=3.0u
let idd_run_ua      = -irun*1e6
let idd_gated_ua    = -igated*1e6
let idd_load_ua     = 5e6*(9p*clk_top + 7p*clkb_top + 1.5p*clke_top + 1.5p*clkeb_top)*1e6
let idd_overhead_ua = idd_run_ua - idd_load_ua
print idd_run_ua idd_load_ua idd_overhead_ua idd_gated_ua

* NBIASH disturbance from the starved stages
meas tran nbiash_quiet find v(nbiash) at=0.9u
meas tran nbiash_low   min  v(nbiash) from=1.4u to=3.0u
meas tran nbiash_high  max  v(nbiash) from=1.4u to=3.0u
let nbiash_dip_mv  = (nbiash_quiet - nbiash_low)*1e3
let nbiash_peak_mv = (nbiash_high - nbiash_quiet)*1e3
print nbiash_dip_mv nbiash_peak_mv

* rest state with GCLK low
meas tran rest_clk   find v(clk)   at=4.9u
meas tran rest_clkb  find v(clkb)  at=4.9u
meas tran rest_clke  find v(clke)  at=4.9u
meas tran rest_clkeb find v(clkeb) at=4.9u
let rest_clk_v   = rest_clk
let rest_clkb_v  = rest_clkb
let rest_clke_v  = rest_clke
let rest_clkeb_v = rest_clkeb
print rest_clk_v rest_clkb_v rest_clke_v rest_clkeb_v

* rating margin of every device of bb_clkgen over the whole run, read by
* the post script
source $ROOT/build/stress/clkgen_stress.ctl
.endc

.end
