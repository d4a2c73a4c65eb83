latency: VOUT step to PUMP falling through bb_div and bb_comp

* ==========================================================================
* include
* ==========================================================================
.include cells/bb_bias.spice
.include cells/bb_cout.spice
.include cells/bb_div.spice
.include cells/bb_comp.spice
.include build/stress/latency_save.inc

* ==========================================================================
* parameters
* ==========================================================================
* The VOUT source is one ramp from v0 to v1 between t1 and t2, then flat.
* Each range runs it three times: a coarse ramp down, a slow ramp down
* through the lower threshold, and the step.
.param rsel = 1
.param v0   = 9.15    v1 = 8.85
.param t1   = 1u      t2 = 31u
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
VDD    vdd_src 0       {vdd}
RDD    vdd_src vdd     1
IBIAS  vdd     ibias   {ibias}

* ==========================================================================
* stimulus
* ==========================================================================
VREF   vref_src  0     {vref}
RREF   vref_src  vref  10k
VRANGE range_src 0     {vdd*rsel}
RRANGE range_src range 1k
VOUT   vout_src  0     PWL(0 {v0} {t1} {v0} {t2} {v1} 1 {v1})
ROUT   vout_src  vout  10

* ==========================================================================
* DUT
* ==========================================================================
XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XDIV   vout vmid range vfb vdd 0 bb_div
XCOMP  vfb vref nbias pbias pump vdd 0 bb_comp

* ==========================================================================
* load
* ==========================================================================
* bb_cout on VOUT and VMID. PUMP drives the latch input of bb_icg, a few
* gates and a short wire.
XCOUT  vout vmid 0 bb_cout
CPUMP  pump 0 5f

* ==========================================================================
* control
* ==========================================================================
* In the deck, not the control block: reset keeps .save lines, and the
* stress saves come in as .save lines too.
.save v(vout) v(vfb) v(vmid) v(pump) v(vdd)

.control
set num_threads=1

* 9 V range first, then 6 V
let ratio   = vector(2)
let ratio[0] = 0.1
let ratio[1] = 0.15
let upper   = vector(2)
let upper[0] = 9.15
let upper[1] = 6.10
let lower   = vector(2)
let lower[0] = 8.85
let lower[1] = 5.90
let above   = vector(2)
let above[0] = 0.06
let above[1] = 0.04
let latency_found = vector(2)
let vdown_found = vector(2)

* Vectors made before the first analysis sit in the constant plot and so
* survive each reset.
let k = 0
let rsel_now = 0
let va = 0
let vb = 0
let tb = 0
let tstop = 0
let stepmid = 0
set names = ( 9 6 )

let index = 0
foreach name $names
  let k = index
  let rsel_now = 1 - k
  alterparam rsel = $&rsel_now

  * coarse ramp, 10 mV/us
  let va = upper[k]
  let vb = lower[k]
  alterparam v0 = $&va
  alterparam v1 = $&vb
  alterparam t1 = 1u
  alterparam t2 = 31u
  reset
  tran 5n 32u
  let half = v(vdd)[0]/2
  let op_vfb = v(vfb)[0]/v(vout)[0]
  let op_vmid = v(vmid)[0]/v(vout)[0]
  let op_pump = v(pump)[0]/v(vdd)[0]
  if abs(op_vfb/ratio[k] - 1) > 0.01 | abs(op_vmid - 0.5) > 0.005 | op_pump > 0.1
    echo "error: first operating point of the $name V range is wrong"
    print op_vfb op_vmid op_pump
    quit 1
  end
  let coarse = -1
  meas tran coarse find v(vout) when v(pump)=$&half rise=1
  if coarse < 0
    echo "error: no coarse threshold on the $name V range"
    quit 1
  end

  * slow ramp, 2 mV/us, from above the upper threshold
  let va = coarse + above[k]
  let vb = coarse - 0.02
  let tb = 1u + (va - vb)/2e3
  let tstop = tb + 1u
  alterparam v0 = $&va
  alterparam v1 = $&vb
  alterparam t2 = $&tb
  reset
  tran 5n $&tstop
  let half = v(vdd)[0]/2
  let vdown = -1
  meas tran vdown find v(vout) when v(pump)=$&half rise=1
  if vdown < 0
    echo "error: no lower threshold on the $name V range"
    quit 1
  end
  let vdown_found[k] = vdown

  * 65 mV step in 1 ns from 2 mV below the lower threshold
  let va = vdown - 0.002
  let vb = va + 0.065
  alterparam v0 = $&va
  alterparam v1 = $&vb
  alterparam t2 = 1.001u
  reset
  * 10 ps steps at most: the 9 V range's step is also the stress run
  tran 10p 1.6u 0 10p
  if k = 0
    set stress_plot = $curplot
  end
  let half = v(vdd)[0]/2
  let stepmid = v(vout)[0] + 0.0325
  if v(pump)[0] < half
    echo "error: PUMP low before the step on the $name V range"
    quit 1
  end
  let latency = -1
  meas tran latency trig v(vout) val=$&stepmid rise=1 targ v(pump) val=$&half fall=1
  if latency < 0
    echo "error: PUMP did not fall on the $name V range"
    quit 1
  end
  let latency_found[k] = latency*1e9
  let index = index + 1
end

let vdown9 = vdown_found[0]
let vdown6 = vdown_found[1]
let latency9 = latency_found[0]
let latency6 = latency_found[1]
let latency_worst = vecmax(latency_found)
echo "vdown9_v = $&vdown9"
echo "vdown6_v = $&vdown6"
echo "latency9_ns = $&latency9"
echo "latency6_ns = $&latency6"
echo "latency_ns = $&latency_worst"

* rating margin of every device of bb_comp over the 9 V range's step
setplot $stress_plot
source $ROOT/build/stress/latency_stress.ctl
.endc

.end
