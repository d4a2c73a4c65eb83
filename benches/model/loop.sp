model loop: divider and comparator thresholds, ladder step and latency
* ==========================================================================
* loop.sp   bb_div and bb_comp for the model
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
* parameters
* --------------------------------------------------------------------------

* The VOUT source is one ramp from v0 to v1 between t1 and t2 and back to
* v0 by t3, then flat. The control block reuses it for every run.
.param rsel = 1
.param v0   = 8.88  v1 = 9.12
.param t1   = 1u    t2 = 49u   t3 = 97u

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

VDD    vdd_src   0     {vdd}
RDD    vdd_src   vdd   1
IBIAS  vdd       ibias 1u
VREF   vref_src  0     {vref}
RREF   vref_src  vref  10k
VRANGE range_src 0     {vdd * rsel}
RRANGE range_src range 1k
VOUT   vout_src  0     PWL(0 {v0} {t1} {v0} {t2} {v1} {t3} {v0} {t3 + 1} {v0})
ROUT   vout_src  vout  10

* --------------------------------------------------------------------------
* DUT and load
* --------------------------------------------------------------------------

XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XDIV   vout vmid range vfb vdd 0 bb_div
XCOMP  vfb vref nbias pbias pump vdd 0 bb_comp
XCOUT  vout vmid 0 bb_cout
CPUMP  pump 0 5f

.save v(vout) v(vfb) v(vmid) v(pump) v(vdd) i(VOUT)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* Vectors made before the first analysis sit in the constant plot and so
* survive each reset.
let found = vector(13)
let va = 0
let vb = 0
let ta = 0
let tb = 0
let tc = 0

* thresholds on the 9 V range, 5 mV/us up and down, so that the
* comparator's delay moves each by under 1 mV
tran 20n 98u 0 50n
* The string's poly body can settle at a false operating point, so the
* first point is checked against the tap's ratio.
let ratio_start = v(vfb)[0] / v(vout)[0]
if abs(ratio_start / 0.1 - 1) > 0.01 | v(pump)[0] < 0.5 * v(vdd)[0]
  echo "error: first operating point of the 9 V range is wrong"
  quit 1
end
let found[0] = ratio_start
let found[1] = v(vout)[0] / -i(VOUT)[0]
let half = 0.5 * v(vdd)[0]
meas tran up_vout find v(vout) when v(pump)=$&half fall=1
meas tran up_vfb  find v(vfb)  when v(pump)=$&half fall=1
meas tran down_vout find v(vout) when v(pump)=$&half rise=1
meas tran down_vfb  find v(vfb)  when v(pump)=$&half rise=1
let found[2] = up_vout
let found[3] = up_vfb
let found[4] = down_vout
let found[5] = down_vfb

* 6 V range: ratio at the first point, then a 0.2 V step well under the
* threshold, read 2 us and 20 us after it
alterparam rsel = 0
alterparam v0 = 5.6
alterparam v1 = 5.8
alterparam t2 = 1.001u
alterparam t3 = 1
reset
tran 20n 22u 0 20n
let ratio_start = v(vfb)[0] / v(vout)[0]
if abs(ratio_start / 0.15 - 1) > 0.01
  echo "error: first operating point of the 6 V range is wrong"
  quit 1
end
let found[6] = ratio_start
meas tran s6_before find v(vfb) at=0.99u
meas tran s6_early  find v(vfb) at=3u
meas tran s6_late   find v(vfb) at=21u
meas tran o6_before find v(vout) at=0.99u
meas tran o6_after  find v(vout) at=3u
let found[7] = (s6_early - s6_before) / (o6_after - o6_before) / ratio_start
let found[8] = (s6_late - s6_before) / (o6_after - o6_before) / ratio_start

* 9 V range, the same step
alterparam rsel = 1
alterparam v0 = 8.6
alterparam v1 = 8.8
reset
tran 20n 22u 0 20n
let ratio9 = found[0]
meas tran s9_before find v(vfb) at=0.99u
meas tran s9_early  find v(vfb) at=3u
meas tran s9_late   find v(vfb) at=21u
meas tran o9_before find v(vout) at=0.99u
meas tran o9_after  find v(vout) at=3u
let found[9] = (s9_early - s9_before) / (o9_after - o9_before) / ratio9
let found[10] = (s9_late - s9_before) / (o9_after - o9_before) / ratio9

* latency: a 65 mV step in 1 ns from 2 mV under the lower threshold, as
* the latency bench, then a step down by as much past it
let va = found[4] - 0.002
let vb = va + 0.065
alterparam v0 = $&va
alterparam v1 = $&vb
reset
tran 100p 1.6u 0 100p
let half = 0.5 * v(vdd)[0]
if v(pump)[0] < half
  echo "error: PUMP low before the latency step"
  quit 1
end
let stepmid = va + 0.0325
meas tran comp_fall trig v(vout) val=$&stepmid rise=1 targ v(pump) val=$&half fall=1
let found[11] = comp_fall

let va = found[2] + 0.002
let vb = va - 0.065
alterparam v0 = $&va
alterparam v1 = $&vb
reset
tran 100p 1.6u 0 100p
let half = 0.5 * v(vdd)[0]
if v(pump)[0] > half
  echo "error: PUMP high before the falling latency step"
  quit 1
end
let stepmid = va - 0.0325
meas tran comp_rise trig v(vout) val=$&stepmid fall=1 targ v(pump) val=$&half rise=1
let found[12] = comp_rise

let ratio9 = found[0]
let r_div = found[1]
let up9_v = found[2]
let comp_up_v = found[3]
let down9_v = found[4]
let comp_down_v = found[5]
let ratio6 = found[6]
let step6_early = found[7]
let step6_late = found[8]
let step9_early = found[9]
let step9_late = found[10]
let t_comp_fall = found[11]
let t_comp_rise = found[12]
print ratio9 r_div up9_v comp_up_v down9_v comp_down_v ratio6
print step6_early step6_late step9_early step9_late t_comp_fall t_comp_rise
.endc

.end
