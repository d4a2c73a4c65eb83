ladder: step division of bb_div on both ranges with its real load
* ==========================================================================
* ladder.sp   fast VOUT step through bb_div against the DC ratio
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/bb_bias.spice
.include cells/bb_cout.spice
.include cells/bb_div.spice
.include cells/bb_comp.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* Each range steps VFB from 0.84 to 0.89 V at 1 us, so the comparator
* stays on one side of VREF and its kickback stays out of the figure. The
* step ratio is read 2 us after the step, once the string's own poly
* capacitance has taken its charge from the taps and long before the
* string's 30 us settling, and also 150 ns after it, inside the loop
* latency. The control block holds these times.
.param tstep = 1u
.param tedge = 10n
* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------

VDD      vdd_source  0     {vdd}
RDD      vdd_source  vdd   1
IBIAS9   vdd         ibias9 {ibias}
IBIAS6   vdd         ibias6 {ibias}
VREFSRC  vref_source 0     {vref}
RREF9    vref_source vref9 10k
RREF6    vref_source vref6 10k

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

VRANGE9  range9_source 0 {vdd}
RRANGE9  range9_source range9 1k
VRANGE6  range6_source 0 0
RRANGE6  range6_source range6 1k

VOUT9    vout9_source 0 PWL(0 8.4 {tstep} 8.4 {tstep + tedge} 8.9)
ROUT9    vout9_source vout9 100
VOUT6    vout6_source 0 PWL(0 5.6 {tstep} 5.6 {tstep + tedge} 5.933)
ROUT6    vout6_source vout6 100

* --------------------------------------------------------------------------
* DUT, 9 V range
* --------------------------------------------------------------------------

XBIAS9   ibias9 nbias9 pbias9 nbiash9 vdd 0 bb_bias
XDIV9    vout9 vmid9 range9 vfb9 vdd 0 bb_div
XCOMP9   vfb9 vref9 nbias9 pbias9 pump9 vdd 0 bb_comp
XCOUT9   vout9 vmid9 0 bb_cout
CPUMP9   pump9 0 5f

* --------------------------------------------------------------------------
* DUT, 6 V range
* --------------------------------------------------------------------------

XBIAS6   ibias6 nbias6 pbias6 nbiash6 vdd 0 bb_bias
XDIV6    vout6 vmid6 range6 vfb6 vdd 0 bb_div
XCOMP6   vfb6 vref6 nbias6 pbias6 pump6 vdd 0 bb_comp
XCOUT6   vout6 vmid6 0 bb_cout
CPUMP6   pump6 0 5f

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.options method=gear

.control
set num_threads=1
save v(vdd) v(vout9) v(vfb9) v(pump9) v(vout6) v(vfb6) v(pump6)
tran 1n 3.2u

* The first point is the operating point. The string's DC ratio must come
* out near its nominal value, because a false operating point of the poly
* resistors would otherwise pass as a ratio.
let dc9_ratio = v(vfb9)[0] / v(vout9)[0]
let dc6_ratio = v(vfb6)[0] / v(vout6)[0]
print dc9_ratio dc6_ratio
if abs(dc9_ratio / 0.1 - 1) > 0.02 or abs(dc6_ratio / 0.15 - 1) > 0.02
  echo "ladder: operating point off the string's ratio"
  quit 1
end

* comparator on one side over the whole run
meas tran pump9_min min v(pump9)
meas tran pump6_min min v(pump6)
let pump_low_v = min(pump9_min, pump6_min)
print pump_low_v
if pump_low_v < 0.5 * v(vdd)[0]
  echo "ladder: the comparator switched during the step"
  quit 1
end

* step ratios against the DC ratio
let t_fast = 1u + 150n
let t_late = 1u + 2u
meas tran vfb9_fast  find v(vfb9)  at=$&t_fast
meas tran vout9_fast find v(vout9) at=$&t_fast
meas tran vfb9_late  find v(vfb9)  at=$&t_late
meas tran vout9_late find v(vout9) at=$&t_late
meas tran vfb6_fast  find v(vfb6)  at=$&t_fast
meas tran vout6_fast find v(vout6) at=$&t_fast
meas tran vfb6_late  find v(vfb6)  at=$&t_late
meas tran vout6_late find v(vout6) at=$&t_late
let vfb9_0  = v(vfb9)[0]
let vout9_0 = v(vout9)[0]
let vfb6_0  = v(vfb6)[0]
let vout6_0 = v(vout6)[0]
let step9_fast_err_pct = 100 * ((vfb9_fast - vfb9_0) / (vout9_fast - vout9_0) / dc9_ratio - 1)
let step9_err_pct      = 100 * ((vfb9_late - vfb9_0) / (vout9_late - vout9_0) / dc9_ratio - 1)
let step6_fast_err_pct = 100 * ((vfb6_fast - vfb6_0) / (vout6_fast - vout6_0) / dc6_ratio - 1)
let step6_err_pct      = 100 * ((vfb6_late - vfb6_0) / (vout6_late - vout6_0) / dc6_ratio - 1)
print step9_fast_err_pct step9_err_pct step6_fast_err_pct step6_err_pct
.endc

.end
