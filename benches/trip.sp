trip: output-referred thresholds of bb_div and bb_comp on both ranges
* ==========================================================================
* trip.sp   comparator thresholds referred to the output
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

* VOUT rises from vlow to vhigh and falls back at 2 mV/us, so a comparator
* delay of 200 ns moves a threshold by 0.4 mV and the mean by far less. The
* span is 3.2% each side of the set point, past the row's limits.
.param rsel  = 1
.param vlow  = 8.712  vhigh = 9.288
.param rate  = 2e3
.param tedge = 2u
.param tturn = {tedge + (vhigh - vlow)/rate}
.param tend  = {tturn + (vhigh - vlow)/rate}
* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------

VDD    vdd_src 0       {vdd}
RDD    vdd_src vdd     1
IBIAS  vdd     ibias   {ibias}

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

VREF   vref_src  0     {vref}
RREF   vref_src  vref  10k
VRANGE range_src 0     {vdd*rsel}
RRANGE range_src range 1k
VOUT   vout_src  0     PWL(0 {vlow} {tedge} {vlow} {tturn} {vhigh} {tend} {vlow} 1 {vlow})
ROUT   vout_src  vout  1k

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XDIV   vout vmid range vfb vdd 0 bb_div
XCOMP  vfb vref nbias pbias pump vdd 0 bb_comp

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------

* bb_cout is the divider's real load on VMID. PUMP drives the latch input
* of bb_icg.
XCOUT  vout vmid 0 bb_cout
CPUMP  pump 0 5f

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

* In the deck, not the control block, because reset drops the control
* block's saves. XMH is bb_comp's hysteresis source.
.save v(vout) v(vfb) v(vmid) v(pump) v(vdd) i(VOUT)
.save @m.xcomp.xmh.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* Vectors made before the first analysis sit in the constant plot and so
* survive the reset between the ranges.
let up_found = vector(2)
let down_found = vector(2)
let hyst_found = vector(2)
let ihyst_found = vector(2)
let idiv_found = 0
let ratio = vector(2)
let ratio[0] = 0.1
let ratio[1] = 0.15
let setpoint = vector(2)
let setpoint[0] = 9.0
let setpoint[1] = 6.0
let k = 0
let rsel_now = 0
let va = 0
let vb = 0
let tstop = 0

let index = 0
foreach name 9 6
  let k = index
  let rsel_now = 1 - k
  let va = setpoint[k]*0.968
  let vb = setpoint[k]*1.032
  let tstop = 4u + 2*(vb - va)/2e3
  alterparam rsel = $&rsel_now
  alterparam vlow = $&va
  alterparam vhigh = $&vb
  reset
  tran 20n $&tstop 0 50n

  * The string's poly body can settle at a false operating point, so the
  * first point is checked against the divider's ratios.
  let half = v(vdd)[0]/2
  let op_vfb = v(vfb)[0]/v(vout)[0]
  let op_vmid = v(vmid)[0]/v(vout)[0]
  let op_pump = v(pump)[0]/v(vdd)[0]
  if abs(op_vfb/ratio[k] - 1) > 0.01 | abs(op_vmid - 0.5) > 0.005 | op_pump < 0.9
    echo "error: first operating point of the $name V range is wrong"
    print op_vfb op_vmid op_pump
    quit 1
  end

  let vup = -1
  let vdown = -1
  meas tran vup find v(vout) when v(pump)=$&half fall=1
  meas tran vdown find v(vout) when v(pump)=$&half rise=1
  if vup < 0 | vdown < 0
    echo "error: a threshold of the $name V range is missing"
    quit 1
  end

  * hysteresis at the comparator's input, and its source current on the
  * flat before the ramp
  let vfb_up = -1
  let vfb_down = -1
  let ihyst = 0
  meas tran vfb_up find v(vfb) when v(pump)=$&half fall=1
  meas tran vfb_down find v(vfb) when v(pump)=$&half rise=1
  meas tran ihyst find @m.xcomp.xmh.msky130_fd_pr__pfet_01v8[id] at=1.5u
  if vfb_up < 0 | vfb_down < 0 | abs(ihyst) < 1n
    echo "error: the hysteresis of the $name V range is missing"
    quit 1
  end
  let hyst_found[k] = (vfb_up - vfb_down)*1e3
  let ihyst_found[k] = abs(ihyst)*1e9

  let up_found[k] = vup
  if k = 0
    let idiv_found = -i(VOUT)[0]*9.27/v(vout)[0]
  end
  let down_found[k] = vdown
  let index = index + 1
end

let vup9 = up_found[0]
let vdown9 = down_found[0]
let vset9 = (vup9 + vdown9)/2
let hyst9 = (vup9 - vdown9)*1e3
let vup6 = up_found[1]
let vdown6 = down_found[1]
let vset6 = (vup6 + vdown6)/2
let hyst6 = (vup6 - vdown6)*1e3
* divider current at 9.27 V from the first point, without the body's
* temperature coefficient, which ngspice drops
let idiv_ua = idiv_found*1e6
echo "idiv_ua = $&idiv_ua"
echo "vup9_v = $&vup9"
echo "vdown9_v = $&vdown9"
echo "hyst9_mv = $&hyst9"
echo "vset9_v = $&vset9"
echo "vup6_v = $&vup6"
echo "vdown6_v = $&vdown6"
echo "hyst6_mv = $&hyst6"
echo "vset6_v = $&vset6"

* comparator hysteresis at VFB on each range, and the steered current
let hyst_vfb9 = hyst_found[0]
let hyst_vfb6 = hyst_found[1]
let ihyst9 = ihyst_found[0]
echo "hyst_vfb9_mv = $&hyst_vfb9"
echo "hyst_vfb6_mv = $&hyst_vfb6"
echo "ihyst_na = $&ihyst9"
.endc

.end
