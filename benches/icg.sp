bb_icg testbench: PUMP edges swept across both CLK edges, runt count

* ==========================================================================
* icg.sp   clock-gating latch, runt sweep and idle current
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------
.include cells/bb_icg.spice
.include build/stress/icg_save.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------
* CLK rises through half supply at 1.0005 us + n x 200 ns.
* Each PUMP pulse lasts one period and its period is 400.5 ns, so both of
* its edges move 0.5 ns later against CLK from one pulse to the next. 13
* pulses step the edges from 2.9 ns before to 3.1 ns after the CLK rise
* (periods 2 to 27), then the CLK fall (periods 30 to 55). The odd 0.1 ns
* keeps PUMP and CLK breakpoints apart, which ngspice cannot step across.
.param period     = 200n
.param step       = 0.5n
.param sweep      = 13
.param rise_start = 1.3971u
.param fall_start = 7.0971u
.param en_off     = 14.05u

* --------------------------------------------------------------------------
* options
* --------------------------------------------------------------------------
* Gear integration, as in the closed-loop benches: the trapezoidal rule
* rings point to point on femtofarad nodes, which the stress figure reads.
.options method=gear

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------
VSUP   vdd_src 0   {vdd}
RSUP   vdd_src vdd 1

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------
VCLK   clk_src   0 pulse(0 {vdd} 1u 1n 1n {period/2-1n} {period})
RCLK   clk_src   clk 500

VEN    en_src    0 pwl(0 0 0.5u 0 0.501u {vdd} {en_off} {vdd} {en_off+1n} 0)
REN    en_src    en 500

* three pulse trains in series, never high together
VPRISE pump_src  pump_a pulse(0 {vdd} {rise_start} 1n 1n {period-1n} {2*period+step} {sweep})
VPFALL pump_a    pump_b pulse(0 {vdd} {fall_start} 1n 1n {period-1n} {2*period+step} {sweep})
VPENLO pump_b    0      pulse(0 {vdd} {en_off+70n} 1n 1n 800n 2u 1)
RPUMP  pump_src  pump 500

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------
XICG   clk en pump gclk vdd 0 bb_icg

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------
* bb_clkgen's GCLK pin: two gates and its own 5 fF wire estimate
CGCLK  gclk 0 10f

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------
.save v(clk) v(gclk) v(pump) v(en) v(vdd) v(xicg.enable) i(VSUP)

.control
set num_threads=1

* operating point, CLK and EN low
op
let op_gclk_v   = v(gclk)
let op_enable_v = v(xicg.enable)
print op_gclk_v op_enable_v
let supply = v(vdd)
let mid    = supply/2
let low    = supply*0.1
set half   = $&mid
set low10  = $&low

* 10 ps steps at most, so that the stress figure sees every edge's
* overshoot on the latch's small nodes.
tran 10p 15u 0 10p

* CLK high time at the pin
meas tran clk_width trig v(clk) val=$half rise=3 targ v(clk) val=$half fall=3
let clk_width_ns = clk_width*1e9
print clk_width_ns

* GCLK pulses, counted at half supply and at 10%
let high_50 = v(gclk) gt $half
let high_10 = v(gclk) gt $low10
let last    = length(high_50) - 1
let prev    = last - 1
let up_50   = high_50[1,$&last] - high_50[0,$&prev]
let up_10   = high_10[1,$&last] - high_10[0,$&prev]
let pulses    = floor(mean(up_50 gt 0)*length(up_50) + 0.5)
let pulses_10 = floor(mean(up_10 gt 0)*length(up_10) + 0.5)
let gclk_pulses = pulses
print gclk_pulses

* width of every pulse
* A pulse under 90% of the CLK high time is a runt, and so is an
* excursion that passes 10% but never half supply. With no pulse at all
* shortest stays undefined and the run fails.
let short = 0
let k     = 1
while k le pulses
  unlet width
  meas tran width trig v(gclk) val=$half rise=$&k targ v(gclk) val=$half fall=$&k
  if k eq 1
    let shortest = width
  end
  if width lt shortest
    let shortest = width
  end
  if width lt 0.9*clk_width
    let short = short + 1
  end
  let k = k + 1
end
let gclk_shortest_ns = shortest*1e9
let runts = short + pulses_10 - pulses
print gclk_shortest_ns runts

* CLK to GCLK, first pulse
meas tran gclk_up   when v(gclk)=$half rise=1
meas tran gclk_down when v(gclk)=$half fall=1
let up_from   = gclk_up - 150n
let down_from = gclk_down - 150n
meas tran clk_up    when v(clk)=$half rise=1 td=$&up_from
meas tran clk_down  when v(clk)=$half fall=1 td=$&down_from
let td_clk_gclk_rise_ns = (gclk_up - clk_up)*1e9
let td_clk_gclk_fall_ns = (gclk_down - clk_down)*1e9
print td_clk_gclk_rise_ns td_clk_gclk_fall_ns

* EN high and PUMP low: clock gated, input path running, periods 58 to 64
meas tran igated avg i(VSUP) from=12.6u to=14.0u
let idd_gated_ua = -igated*1e6
print idd_gated_ua

* EN low with PUMP high: no pulse may pass
let en_window = time gt 14.05u
let en_high   = high_50 * en_window
let en_up     = en_high[1,$&last] - en_high[0,$&prev]
let pulses_en_low = floor(mean(en_up gt 0)*length(en_up) + 0.5)
print pulses_en_low

* rating margin of every device over the whole run, read by the post script
source $ROOT/build/stress/icg_stress.ctl
.endc

.end
