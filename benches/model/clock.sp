model clock: bb_icg and bb_clkgen delays for the model
* ==========================================================================
* clock.sp   gating latch delay, GCLK from CLK with EN and PUMP high
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.options method=gear

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

VSUP   vdd_s  0     {vdd}
RSUP   vdd_s  vdd   1
IBIAS  vdd    ibias 1u
VCLK   clk_s  0     PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK   clk_s  clk   100
VEN    en_s   0     {vdd}
REN    en_s   en    1k
VPUMP  pump_s 0     {vdd}
RPUMP  pump_s pump  1k

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XICG   clk en pump gclk vdd 0 bb_icg
XCLK   gclk nbiash phi phib phie phieb vdd 0 bb_clkgen

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------

* the pump capacitors' bottom plates, as in the clkgen bench
CPHI   phi   0 9p
CPHIB  phib  0 7p
CPHIE  phie  0 1.5p
CPHIEB phieb 0 1.5p

.save v(clk) v(gclk) v(vdd)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1
tran 20p 2.1u 0 20p

let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran icg_rise trig v(clk) val=$&half rise=1 td=1.5u  targ v(gclk) val=$&half rise=1 td=1.5u
meas tran icg_fall trig v(clk) val=$&half fall=1 td=1.55u targ v(gclk) val=$&half fall=1 td=1.55u
let t_icg_rise = icg_rise
let t_icg_fall = icg_fall
print t_icg_rise t_icg_fall
.endc

.end
