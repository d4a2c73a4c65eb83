* ==========================================================================
* static_setpoint.inc   set point of the loop's blocks, ramped open loop
* ==========================================================================

* --------------------------------------------------------------------------
* static set point at this corner
* --------------------------------------------------------------------------

* A copy of bb_bias, bb_div and bb_comp, with supplies of its own, ramps
* its VOUT 1.5% across the set point and back, 20 us each way. The mean of
* the two thresholds is the set point from which the loop's mean is judged.
* The comparator's delay moves each threshold by under 1 mV and cancels in
* the mean.
VSTATIC      STATIC_VDD 0       {vdd}
ISTATIC      STATIC_VDD STATIC_IBIAS {ibias}
VSTATICREF   STATIC_VREF_SOURCE 0 {vref}
RSTATICREF   STATIC_VREF_SOURCE STATIC_VREF 10k
VSTATICOUT   STATIC_OUT_SOURCE 0 PWL(0 {0.985 * setpoint} 45u {0.985 * setpoint}
+                                    65u {1.015 * setpoint} 85u {0.985 * setpoint})
RSTATICOUT   STATIC_OUT_SOURCE STATIC_OUT 1k

* The copy's string starts at its DC division, and the ramp waits 45 us
* for the comparator's power-up kick on VFB to leave the ladder. A step
* from 0 V would take about 100 us to settle through the 30 Mohm string.
.ic v(static_out)={0.985 * setpoint}
+   v(xstaticdiv.s1)={0.985 * setpoint * 1 / 20}
+   v(xstaticdiv.tap9)={0.985 * setpoint * 2 / 20}
+   v(xstaticdiv.tap6)={0.985 * setpoint * 3 / 20}
+   v(xstaticdiv.s4)={0.985 * setpoint * 4 / 20}
+   v(xstaticdiv.s5)={0.985 * setpoint * 5 / 20}
+   v(xstaticdiv.s6)={0.985 * setpoint * 6 / 20}
+   v(xstaticdiv.s7)={0.985 * setpoint * 7 / 20}
+   v(xstaticdiv.s8)={0.985 * setpoint * 8 / 20}
+   v(xstaticdiv.s9)={0.985 * setpoint * 9 / 20}
+   v(static_mid)={0.985 * setpoint * 10 / 20}
+   v(xstaticdiv.s11)={0.985 * setpoint * 11 / 20}
+   v(xstaticdiv.s12)={0.985 * setpoint * 12 / 20}
+   v(xstaticdiv.s13)={0.985 * setpoint * 13 / 20}
+   v(xstaticdiv.s14)={0.985 * setpoint * 14 / 20}
+   v(xstaticdiv.s15)={0.985 * setpoint * 15 / 20}
+   v(xstaticdiv.s16)={0.985 * setpoint * 16 / 20}
+   v(xstaticdiv.s17)={0.985 * setpoint * 17 / 20}
+   v(xstaticdiv.s18)={0.985 * setpoint * 18 / 20}
+   v(xstaticdiv.s19)={0.985 * setpoint * 19 / 20}
+   v(static_fb)={0.985 * 0.9}
XSTATICBIAS  STATIC_IBIAS STATIC_NBIAS STATIC_PBIAS STATIC_NBIASH STATIC_VDD 0 bb_bias
XSTATICDIV   STATIC_OUT STATIC_MID RANGE_PIN STATIC_FB STATIC_VDD 0 bb_div
XSTATICCOMP  STATIC_FB STATIC_VREF STATIC_NBIAS STATIC_PBIAS STATIC_PUMP STATIC_VDD 0 bb_comp
XSTATICCOUT  STATIC_OUT STATIC_MID 0 bb_cout
