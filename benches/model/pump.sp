model pump: extracted pump core clocked by bb_clkgen, output held at @VHOLD@ V
* ==========================================================================
* pump.sp   pump output current at a held output, and the phase delays
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields. The model takes its phase delays and clock swing from
* here, and the bench prints the held current beside them.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.options method=gear

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* The stage nodes start on a straight line from VDD to the held output
* plus a guessed output drop, half a kick apart by phase. The chain
* still takes about 8 us to settle at ss_cold. Tie plates start on their
* tie nodes and aux nodes one stage up less a threshold.
.param vhold = @VHOLD@
.param step  = {(vhold + 1 - vdd) / 7}
.param kick  = {0.45 * vdd}

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

VSUP   vdd_s   0      {vdd}
RSUP   vdd_s   vdd    1
IBIAS  vdd     ibias  1u
VGCLK  gclk_s  0      PULSE(0 {vdd} 0.2u 1n 1n 99n 200n)
RGCLK  gclk_s  gclk   500
VHOLD  hold    0      {vhold}
RHOLD  vpump   hold   10

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XBIAS  ibias nbias pbias nbiash vdd 0 bb_bias
XCLK   gclk nbiash phi phib phie phieb vdd 0 bb_clkgen
XPUMP  phi phib phie phieb vpump vdd 0 bb_pump

* phase wiring along the pump row, as in the top cell
CW_PHI   phi   0 30f
CW_PHIB  phib  0 30f
CW_PHIE  phie  0 30f
CW_PHIEB phieb 0 30f

.ic v(xpump.v1)={vdd + 1 * step - kick} v(xpump.v2)={vdd + 2 * step + kick}
+   v(xpump.v3)={vdd + 3 * step - kick} v(xpump.v4)={vdd + 4 * step + kick}
+   v(xpump.v5)={vdd + 5 * step - kick} v(xpump.v6)={vdd + 6 * step + kick}
+   v(xpump.v7)={vdd + 7 * step - kick} v(xpump.vboost)={vdd + 7 * step + vdd}
.ic v(xpump.vaux1)={vdd + 1 * step} v(xpump.vaux2)={vdd + 2 * step}
+   v(xpump.vaux3)={vdd + 3 * step} v(xpump.vaux4)={vdd + 4 * step}
+   v(xpump.vaux5)={vdd + 5 * step} v(xpump.vaux6)={vdd + 6 * step}
+   v(xpump.vaux7)={vdd + 7 * step}
.ic v(xpump.vam3)={vdd + 2 * step} v(xpump.vm4)={vdd + 2 * step}
+   v(xpump.vam4)={vdd + 1 * step} v(xpump.vm5)={vdd + 3 * step}
+   v(xpump.vam5)={vdd + 2 * step} v(xpump.vm6)={vdd + 2 * step}
+   v(xpump.vam6)={vdd + 3 * step} v(xpump.vm7)={vdd + 3 * step}
+   v(xpump.vam7a)={vdd + 2 * step} v(xpump.vam7b)={vdd + 4 * step}
+   v(xpump.vbma)={vdd + 2 * step} v(xpump.vbmb)={vdd + 4 * step}

.save v(vdd) v(gclk) v(phi) v(phie) i(VHOLD)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1
tran 0.5n 12.2u 0 1n uic

* current into the held output over ten periods, and over the ten before
* as a check that the chain has settled
meas tran held avg i(VHOLD) from=10.2u to=12.2u
meas tran held_early avg i(VHOLD) from=8.2u to=10.2u
let i_held = held
let i_held_early = held_early
print i_held i_held_early

* phase delays at the pump's own load, and the swing of CLK halfway
* through each half period, past its edge's overshoot
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran buf_rise trig v(gclk) val=$&half rise=1 td=11.1u  targ v(phie) val=$&half rise=1 td=11.1u
meas tran buf_fall trig v(gclk) val=$&half fall=1 td=11.15u targ v(phie) val=$&half fall=1 td=11.15u
meas tran d_rise   trig v(phie) val=$&half rise=1 td=11.1u  targ v(phi)  val=$&half rise=1 td=11.1u
meas tran d_fall   trig v(phie) val=$&half fall=1 td=11.15u targ v(phi)  val=$&half fall=1 td=11.15u
meas tran phi_top find v(phi) at=11.255u
meas tran phi_low find v(phi) at=11.355u
let t_buf_rise = buf_rise
let t_buf_fall = buf_fall
let t_d_rise = d_rise
let t_d_fall = d_fall
let swing = phi_top - phi_low
print t_buf_rise t_buf_fall t_d_rise t_d_fall swing
.endc

.end
