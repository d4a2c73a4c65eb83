pump_core: bb_pump open loop under the full load, settled output
* ==========================================================================
* pump_core.sp   open-loop output of the pump core under the full load
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/bb_pump.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* t_d is the bb_clkgen delay that slope.sp starts from. The load is the
* microphone's 1 uA with the divider's 0.36 uA at most, rounded up.
.param td     = 5n
.param tedge  = 1n
.param tstart = 0.2u
.param iload  = 1.4u
.param cout   = 20p
.param cmic   = 2p
.param vstart = 9

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------

VSUP   vdd_s   0 PWL(0 0 100n {vdd})
RSUP   vdd_s   VDD 1

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

* Early phases lead CLK and CLKB by td on both edges.
VCLKE  clke_s  0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {100e-9 - tedge} 200n)
VCLKEB clkeb_s 0 PULSE({vdd} 0 {tstart} {tedge} {tedge} {100e-9 - tedge} 200n)
VCLK   clk_s   0 PULSE(0 {vdd} {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n)
VCLKB  clkb_s  0 PULSE({vdd} 0 {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n)
RCLKE  clke_s  CLKE  10
RCLKEB clkeb_s CLKEB 10
RCLK   clk_s   CLK   10
RCLKB  clkb_s  CLKB  10

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XPUMP  CLK CLKB CLKE CLKEB VOUT VDD 0 bb_pump

* --------------------------------------------------------------------------
* load
* --------------------------------------------------------------------------

* The output capacitor and the microphone as one capacitor, and the load
* current as a sink.
COUT   VOUT 0 {cout + cmic}
ILOAD  VOUT 0 {iload}

* The output starts from vstart and every other node from 0 V, which is how
* the stacks charge in silicon (their middle plates have no DC path).
.ic v(VOUT)={vstart}

.save v(VOUT) v(VDD)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* The output moves as one exponential, by a ratio of about 0.6 every 10 us
* at tt (a time constant of 20 us). Three windows from 1.5 time constants
* on give the settled value by extrapolation, so the run lasts three time
* constants instead of the ten that settling to 1 mV would take.
tran 0.5n 60u 0 1n uic
meas tran w1 avg v(VOUT) from=30u to=40u
meas tran w2 avg v(VOUT) from=40u to=50u
meas tran w3 avg v(VOUT) from=50u to=60u
let step1 = w2 - w1
let step2 = w3 - w2
let settle_ratio = step2 / step1
let vlast_v = w3
print vlast_v settle_ratio

* A ratio outside 0 to 0.9 is no settling exponential, and no figure is
* printed then.
if settle_ratio > 0
  if settle_ratio < 0.9
    let vopen_v = w3 + step2 * settle_ratio / (1 - settle_ratio)
    print vopen_v
  end
end
.endc

.end
