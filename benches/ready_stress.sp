ready_stress: bb_ready's sky130hd cells from the library's transistor netlists
* ==========================================================================
* ready_stress.sp   bb_ready's library cells, rating margins at 10 ps
* ==========================================================================

* Written into the run folder by scripts/ready_stress.tcl, which fills in
* the @...@ fields: the corner's header, the gates synthesised in the
* run, and the rating checks made from them.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @CELLS@
.include @SAVE@

* The library's netlists give W and L in units of the scale.
.option scale=1e-6

* Gear integration, as in the block benches. KLU runs this netlist about
* 15% faster than the default solver.
.options method=gear klu

* --------------------------------------------------------------------------
* supply and stimulus
* --------------------------------------------------------------------------

* CLK at 5 MHz rises at 100 ns + n x 200 ns. EN and PUMP move 50 ns after a
* CLK rise: PUMP low from EN's rise for READY on its low count, then high
* for READY's drop and TIMEOUT, then EN falls.
VSUP   vdd_src 0   {vdd}
RSUP   vdd_src vdd 1

VCLK   clk_src 0   pulse(0 {vdd} 100n 1n 1n 99n 200n)
RCLK   clk_src clk 500

VEN    en_src  0   pwl(0 0 @EN@)
REN    en_src  en  500

VPUMP  pump_src 0  pwl(0 0 @PUMP@)
RPUMP  pump_src pump 500

* --------------------------------------------------------------------------
* DUT and load
* --------------------------------------------------------------------------

XREADY clk en pump ready timeout vdd 0 bb_ready_cells

* a pin and a short wire each
CREADY   ready   0 10f
CTIMEOUT timeout 0 10f

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.save v(clk) v(en) v(pump) v(ready) v(timeout) v(vdd)

.control
set num_threads=1

* 10 ps steps at most, so that the stress figure sees every edge's
* overshoot on the cells' small nodes.
tran 10p @TSTOP@ 0 10p

let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran ready_rise   when v(ready)=$&half rise=1
meas tran ready_fall   when v(ready)=$&half fall=1
meas tran timeout_rise when v(timeout)=$&half rise=1

source @CONTROL@
.endc

.end
