* ==========================================================================
* closed_loop.inc   supplies, stimulus and load of reg9 and reg6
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

* The run starts at power-up from all nodes at 0 V (uic), which is what
* silicon sees. The pump's middle plates then follow their ties.
VSUPPLY  VDD_SOURCE 0          PWL(0 0 100n {vdd})
RSUPPLY  VDD_SOURCE VDD        0.5
IBIAS    VDD        IBIAS_PIN  1u
VREFSRC  VREF_SOURCE 0         {vref}
RREF     VREF_SOURCE VREF_PIN  10k

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

VCLK     CLK_SOURCE 0   PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK     CLK_SOURCE CLK_PIN    100
VEN      EN_SOURCE 0    PWL(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
REN      EN_SOURCE  EN_PIN     1k
VRANGE   RANGE_SOURCE 0        {range_level * vdd}
RRANGE   RANGE_SOURCE RANGE_PIN 1k

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XDUT VDD 0 CLK_PIN EN_PIN RANGE_PIN VREF_PIN IBIAS_PIN VOUT boltbias

* --------------------------------------------------------------------------
* static set point at this corner
* --------------------------------------------------------------------------

* A copy of bb_bias, bb_div and bb_comp, with supplies of its own, sees
* its VOUT rise from 0 V as the loop's does and wait 90 us, because the
* divider's ladder passes only about 94% of a step at once and the rest
* settles through the 30 Mohm string. VOUT then ramps 1.5% across the set
* point and back, 60 us each way, where the comparator's delay moves each
* threshold by under 1 mV. The mean of the two thresholds is the set point
* from which the loop's mean is judged.
VSTATIC      STATIC_VDD 0       {vdd}
ISTATIC      STATIC_VDD STATIC_IBIAS 1u
VSTATICREF   STATIC_VREF_SOURCE 0 {vref}
RSTATICREF   STATIC_VREF_SOURCE STATIC_VREF 10k
VSTATICOUT   STATIC_OUT_SOURCE 0 PWL(0 0 10u {0.985 * setpoint} 100u {0.985 * setpoint}
+                                    160u {1.015 * setpoint} 220u {0.985 * setpoint})
RSTATICOUT   STATIC_OUT_SOURCE STATIC_OUT 1k
XSTATICBIAS  STATIC_IBIAS STATIC_NBIAS STATIC_PBIAS STATIC_VDD 0 bb_bias
XSTATICDIV   STATIC_OUT STATIC_MID RANGE_PIN STATIC_FB STATIC_VDD 0 bb_div
XSTATICCOMP  STATIC_FB STATIC_VREF STATIC_NBIAS STATIC_PBIAS STATIC_PUMP STATIC_VDD 0 bb_comp
XSTATICCOUT  STATIC_OUT STATIC_MID 0 bb_cout

* --------------------------------------------------------------------------
* microphone
* --------------------------------------------------------------------------

* 2 pF and a 1 uA sink. The sink folds back below 0.3 V so that the
* discharged output rests at 0 V instead of being driven negative.
CMIC     VOUT 0 2p
BMIC     VOUT 0 I = {1u} * tanh(max(v(vout), 0) / 0.1)
