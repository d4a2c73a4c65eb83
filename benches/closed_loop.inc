* ==========================================================================
* closed_loop.inc   supplies, stimulus, DUT and load of the closed loop
* ==========================================================================

* --------------------------------------------------------------------------
* options
* --------------------------------------------------------------------------

* Gear integration. The trapezoidal rule rings point to point on the
* latches' femtofarad internal nodes and drove one of them to 3 V.
.options method=gear

* --------------------------------------------------------------------------
* supplies and references
* --------------------------------------------------------------------------

* bias current into IBIAS, 1 uA nominal; make crossings sets 0.75u and 1.25u
.param ibias = 1u

* The run starts at power-up from all nodes at 0 V (uic), which is what
* silicon sees. The pump's middle plates then follow their ties.
VSUPPLY  VDD_SOURCE 0          PWL(0 0 100n {vdd})
RSUPPLY  VDD_SOURCE VDD        0.5
IBIAS    VDD        IBIAS_PIN  {ibias}
VREFSRC  VREF_SOURCE 0         {vref}
RREF     VREF_SOURCE VREF_PIN  10k

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

VCLK     CLK_SOURCE 0   PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK     CLK_SOURCE CLK_PIN    100
VEN      EN_SOURCE 0    PWL(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
REN      EN_SOURCE  EN_PIN     1k
* RANGE comes from logic on the same supply, so it ramps with VDD.
VRANGE   RANGE_SOURCE 0        PWL(0 0 100n {range_level * vdd})
RRANGE   RANGE_SOURCE RANGE_PIN 1k

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XDUT VDD 0 CLK_PIN EN_PIN RANGE_PIN VREF_PIN IBIAS_PIN VOUT READY TIMEOUT boltbias

* --------------------------------------------------------------------------
* microphone
* --------------------------------------------------------------------------

* 2 pF and a 1 uA sink. The sink folds back below 0.3 V so that the
* discharged output rests at 0 V instead of being driven negative.
CMIC     VOUT 0 2p
BMIC     VOUT 0 I = {1u} * tanh(max(v(vout), 0) / 0.1)
