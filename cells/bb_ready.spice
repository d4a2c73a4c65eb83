* ==========================================================================
* bb_ready.spice   bb_ready co-simulated beside the transistors
* ==========================================================================

* The logic itself is rtl/bb_ready.sv. Here it runs in Icarus through
* ngspice's d_cosim, between bridges. The deck compiles bb_ready.vvp into
* its own run folder before the transient (d_cosim opens it then).
*
* Bridges switch at VDD/2 and drive the rails of the corner. The input
* bridge's 0.5 ns and the output's 1 ns edges stand in for the cells'
* clock-to-output delay.
* The ideal bridges load no pin and draw no supply, so bb_ready's own
* current and its devices' ratings are not in the closed-loop figures.

.model bb_ready_in  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2}
+                              rise_delay = 0.5n fall_delay = 0.5n)
.model bb_ready_out dac_bridge(out_low = 0 out_high = {vdd}
+                              t_rise = 1n t_fall = 1n)
.model bb_ready_logic d_cosim(simulation = "ivlng" sim_args = ["bb_ready.vvp"])

.subckt bb_ready CLK EN PUMP READY TIMEOUT VDD VSS

* vectors in bb_ready_cosim's bit order, highest bit first
AIN    [PUMP EN CLK] [pump_d en_d clk_d]      bb_ready_in
ALOGIC [pump_d en_d clk_d] [timeout_d ready_d] bb_ready_logic
AOUT   [timeout_d ready_d] [TIMEOUT READY]    bb_ready_out

.ends bb_ready
