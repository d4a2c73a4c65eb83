* ==========================================================================
* boltbias.spice   regulated MEMS microphone bias pump, top level
* ==========================================================================

.subckt boltbias VDD VSS CLK EN RANGE VREF IBIAS VOUT READY TIMEOUT

* --------------------------------------------------------------------------
* bias and regulation loop
* --------------------------------------------------------------------------

XBIAS  IBIAS NBIAS PBIAS NBIASH VDD VSS       bb_bias
XDIV   VOUT VMID RANGE VFB VDD VSS            bb_div
XCOMP  VFB VREF NBIAS PBIAS PUMP VDD VSS      bb_comp
XICG   CLK EN PUMP GCLK VDD VSS               bb_icg

* --------------------------------------------------------------------------
* four-phase clock and pump
* --------------------------------------------------------------------------

XCLK   GCLK NBIASH PHI PHIB PHIE PHIEB VDD VSS       bb_clkgen
XPUMP  PHI PHIB PHIE PHIEB VOUT VDD VSS       bb_pump

* VMID is the middle plate of the output stack. The divider's mid tap
* holds its DC level, so leakage cannot walk it off VOUT/2.
XCOUT  VOUT VMID VSS                          bb_cout

* --------------------------------------------------------------------------
* start-up watch
* --------------------------------------------------------------------------

* bb_ready is logic on the pin's CLK, so it runs while GCLK is stopped
XREADY CLK EN PUMP READY TIMEOUT VDD VSS      bb_ready

* --------------------------------------------------------------------------
* wire load estimates
* --------------------------------------------------------------------------

* phases run about 150 um from the drivers along the pump row
CW_PHI   PHI   VSS 30f
CW_PHIB  PHIB  VSS 30f
CW_PHIE  PHIE  VSS 30f
CW_PHIEB PHIEB VSS 30f
CW_VFB   VFB   VSS 10f
CW_PUMP  PUMP  VSS 10f
CW_GCLK  GCLK  VSS 10f
CW_VOUT  VOUT  VSS 40f

.ends boltbias
