noise: boltbias output noise in the audio band, pump idle, 9 V range
* ==========================================================================
* noise.sp   output noise estimate with the clock stopped
* ==========================================================================

* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the pump's switching noise and the
* loop's bursts are not in it. What it gives is the small-signal noise at
* VOUT between bursts: the divider string, the output stack, the idle pump
* core and the comparator's load on the taps, with the clock stopped and
* the output held at 9.0 V.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/boltbias.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

.param ibias    = 1u
.param vhold    = 9.0

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------

VSUPPLY  VDD_SOURCE 0          {vdd}
RSUPPLY  VDD_SOURCE VDD        0.5
IBIAS    VDD        IBIAS_PIN  {ibias}
VREFSRC  VREF_SOURCE 0         {vref}
RREF     VREF_SOURCE VREF_PIN  10k

* --------------------------------------------------------------------------
* stimulus: clock stopped low, loop enabled
* --------------------------------------------------------------------------

VCLK     CLK_SOURCE 0          0
RCLK     CLK_SOURCE CLK_PIN    100
VEN      EN_SOURCE 0           {vdd}
REN      EN_SOURCE  EN_PIN     1k
VRANGE   RANGE_SOURCE 0        {vdd}
RRANGE   RANGE_SOURCE RANGE_PIN 1k

* --------------------------------------------------------------------------
* DUT and microphone
* --------------------------------------------------------------------------

XDUT VDD 0 CLK_PIN EN_PIN RANGE_PIN VREF_PIN IBIAS_PIN VOUT READY TIMEOUT boltbias

CMIC     VOUT 0 2p
BMIC     VOUT 0 I = {1u} * tanh(max(v(vout), 0) / 0.1)

* --------------------------------------------------------------------------
* start-up watch held in reset
* --------------------------------------------------------------------------

* bb_ready is logic and takes no part in the small-signal path. Its
* co-simulation cannot serve this deck, because a d_cosim instance runs
* once and refuses the op, ac and noise analyses that follow it ("can not
* be reused"). This stand-in loads PUMP, EN and CLK as the bridges do (not
* at all) and holds READY and TIMEOUT low, which is what bb_ready drives
* with the clock stopped before the loop's first arrival.
.subckt bb_ready CLK EN PUMP READY TIMEOUT VDD VSS
RREADY   READY   VSS 1meg
RTIMEOUT TIMEOUT VSS 1meg
.ends bb_ready

* --------------------------------------------------------------------------
* operating point of the held output
* --------------------------------------------------------------------------

* In silicon the output stack's charge holds VOUT between bursts, and
* .noise needs that as a DC operating point. A source on VOUT would short
* the node and hide the divider's noise, so the 9.0 V reaches VOUT through
* 10 GH. It is a short at DC and at least 1.2e12 Ohm at 20 Hz, against
* about 30 MOhm at VOUT, so it neither loads the node nor adds noise.
VHOLD    HOLD_SOURCE 0         {vhold}
LHOLD    HOLD_SOURCE VOUT      10G

* A unit AC current into VOUT, at 0 A DC, for the string's own noise (below)
IPROBE   0 VOUT                dc 0 ac 1

* the simulator's temperature, for kT
BTEMP    TEMP_PROBE 0          V = temper
RTEMP    TEMP_PROBE 0          1k

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

* The body of every res_xhigh_po segment is a behavioural resistor, which
* ngspice leaves silent in .noise (only its two contact heads make noise).
* The string's thermal noise is therefore added from an AC run. By
* reciprocity, a noise current across segment k reaches VOUT through the
* same impedance as the voltage that a unit current into VOUT puts across
* that segment's body, so the body adds 4 k T / R_k |V_k|^2 to the density
* at VOUT. The post script sums the two densities and integrates them.
.control
set num_threads=1

* KLU breaks .noise, so the deck uses Sparse.
option sparse

* operating point and each segment's body resistance
op
let vout_op_v = v(vout)
let vfb_op_v  = v(xdut.vfb)
let temp_k    = v(temp_probe) + 273.15
print vout_op_v vfb_op_v
set op_plot = $curplot
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let body = (v(xdut.xdiv.xr{$k}.t1) - v(xdut.xdiv.xr{$k}.t2)) / @r.xdut.xdiv.xr{$k}.rend1[i]
  let weight{$k} = 4 * 1.380649e-23 * temp_k / body
end
let top_segment_mohm = body / 1e6
print temp_k top_segment_mohm

* string body noise at VOUT, V^2/Hz
ac dec 40 20 20k
let string_psd = 0 * mag(v(vout))
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let string_psd = string_psd + {$op_plot}.weight{$k} * mag(v(xdut.xdiv.xr{$k}.t1) - v(xdut.xdiv.xr{$k}.t2))^2
end
let string_density = sqrt(string_psd)
let zout_mohm = mag(v(vout)) / 1e6
set wr_singlescale
set wr_vecnames
wrdata noise_string.dat string_density zout_mohm

* every other device, V/sqrt(Hz), with each device's share totalled
noise v(vout) iprobe dec 40 20 20k 1
setplot noise1
wrdata noise_devices.dat onoise_spectrum
setplot noise2
print all > noise_shares.txt
.endc

.end
