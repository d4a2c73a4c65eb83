comp: bb_comp hysteresis, delay, current and output levels

* ==========================================================================
* include
* ==========================================================================
.include cells/bb_bias.spice
.include cells/bb_comp.spice
.include build/stress/comp_save.inc

* ==========================================================================
* parameters
* ==========================================================================
* The first run holds VFB 10 mV under VREF, ramps it at 1 mV/us to 10 mV
* over and back, with flats to read the current in each state. The second
* steps VFB by 20 mV in 1 ns across VREF and back.
.param vstep = 0.01
.param tsettle = 5u
* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* ==========================================================================
* options
* ==========================================================================
* Gear integration, as in the closed-loop benches: the trapezoidal rule
* rings point to point on femtofarad nodes, which the stress figure reads.
.options method=gear

* ==========================================================================
* supplies
* ==========================================================================
* VCOMP senses the comparator's own current.
VDD    vdd_src 0      {vdd}
RDD    vdd_src vdd    1
VCOMP  vdd     vddc   0
IBIAS  vdd     ibias  {ibias}

* ==========================================================================
* stimulus
* ==========================================================================
VREF   vref_src 0     {vref}
RREF   vref_src vref  10k
VFB    vfb_src  0     PWL(0 {vref-vstep} 5u {vref-vstep} 25u {vref+vstep}
+                         30u {vref+vstep} 50u {vref-vstep} 55u {vref-vstep})
RFB    vfb_src  vfb   10k
VSTEP  step_src 0     PWL(0 {vref-vstep} 2u {vref-vstep} 2.001u {vref+vstep}
+                         3u {vref+vstep} 3.001u {vref-vstep} 4u {vref-vstep})
RSTEP  step_src vfbs  10k

* ==========================================================================
* DUT
* ==========================================================================
XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XCOMP  vfb vref nbias pbias pump vddc 0 bb_comp
XSTEP  vfbs vref nbias pbias pumps vdd 0 bb_comp

* ==========================================================================
* load
* ==========================================================================
* Each PUMP drives the latch input of bb_icg, a few gates and a short wire.
CPUMP  pump  0 5f
CPUMPS pumps 0 5f

* ==========================================================================
* control
* ==========================================================================
.control
set num_threads=1
save v(vfb) v(vfbs) v(pump) v(pumps) v(vdd) v(vref) i(VCOMP)

* XSTEP takes its supply outside VCOMP, so only XCOMP's current is read.
tran 5n 55u 0 20n
let half = v(vdd)[0]/2
if v(pump)[0] < half
  echo "error: PUMP low at the first operating point"
  quit 1
end

let vth_up = -1
let vth_down = -1
meas tran vth_up find v(vfb) when v(pump)=$&half fall=1
meas tran vth_down find v(vfb) when v(pump)=$&half rise=1
if vth_up < 0 | vth_down < 0
  echo "error: a threshold is missing"
  quit 1
end

let idd_low = 1
let idd_high = 1
let idd_band = 1
meas tran idd_low avg i(VCOMP) from=3u to=5u
meas tran idd_high avg i(VCOMP) from=28u to=30u
meas tran idd_band find i(VCOMP) at=15u
let pump_high = -1
let pump_low = -1
meas tran pump_high avg v(pump) from=3u to=5u
meas tran pump_low avg v(pump) from=28u to=30u

let td_fall = -1
let td_rise = -1
let vmid = v(vref)[0]
meas tran td_fall trig v(vfbs) val=$&vmid rise=1 targ v(pumps) val=$&half fall=1
meas tran td_rise trig v(vfbs) val=$&vmid fall=1 targ v(pumps) val=$&half rise=1
if td_fall < 0 | td_rise < 0
  echo "error: a delay is missing"
  quit 1
end

let hyst_mv = (vth_up - vth_down)*1e3
let offset_mv = ((vth_up + vth_down)/2 - v(vref)[0])*1e3
let idd_low_ua = idd_low*1e6
let idd_high_ua = idd_high*1e6
let idd_band_ua = idd_band*1e6
let pump_high_v = pump_high
let pump_low_v = pump_low
let td_fall_ns = td_fall*1e9
let td_rise_ns = td_rise*1e9
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "td_fall_ns = $&td_fall_ns"
echo "td_rise_ns = $&td_rise_ns"
echo "idd_pump_high_ua = $&idd_low_ua"
echo "idd_pump_low_ua = $&idd_high_ua"
echo "idd_band_ua = $&idd_band_ua"
echo "pump_high_v = $&pump_high_v"
echo "pump_low_v = $&pump_low_v"

* Stress, at 10 ps steps at most, over a run of its own that holds both
* steps of XSTEP (PUMP falls at 2 us and rises at 3 us) and XCOMP at rest.
* The stress figure covers both instances over this run only.
tran 10p 4u 0 10p
source $ROOT/build/stress/comp_stress.ctl
.endc

.end
