model load: capacitance on VOUT with the microphone
* ==========================================================================
* load.sp   output node capacitance, charged by a constant current
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

* 50 uA charges the node from 2 V to 8 V in 3 to 4 us. The divider's own
* current, under 0.3 uA, is taken off in the control block from the
* string's resistance that the loop deck measures.
VDD    vdd_src   0      {vdd}
RDD    vdd_src   vdd    1
VRANGE range_src 0      {vdd}
RRANGE range_src range  1k
ICHG   0         vout   50u

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

* bb_cout and bb_div as in the top cell, the top cell's wiring on VOUT,
* and the microphone's 2 pF
XDIV   vout vmid range vfb vdd 0 bb_div
XCOUT  vout vmid 0 bb_cout
CW     vout 0 40f
CMIC   vout 0 2p

.save v(vout)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1
tran 2n 8u 0 2n uic
meas tran t_low  when v(vout)=2 rise=1
meas tran t_high when v(vout)=8 rise=1
let c_load = (50e-6 - 5 / @RDIV@) * (t_high - t_low) / 6
print c_load
.endc

.end
