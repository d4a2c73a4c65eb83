* ==========================================================================
* bb_cout.spice   20 pF output capacitor, two MIMs in series
* ==========================================================================

.subckt bb_cout VOUT VMID VSS

* Each half is 22 units of 30 x 30 um (1.82 pF each, the generator's
* largest), 40 pF a half. VOUT is split evenly, so a half sees 4.6 V at
* the 9.27 V top of the 9 V range against the 5.0 V rating.
* VMID, the common top plate, gets its DC level from the divider's mid
* tap. Only top plates touch VMID, so its parasitic to substrate stays small
* and the capacitive split keeps the divider's 1/2 ratio.

* upper half, bottom plates on VOUT
XCU1  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU2  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU3  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU4  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU5  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU6  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU7  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU8  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU9  VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU10 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU11 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU12 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU13 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU14 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU15 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU16 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU17 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU18 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU19 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU20 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU21 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCU22 VMID VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* lower half, bottom plates on VSS
XCL1  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL2  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL3  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL4  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL5  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL6  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL7  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL8  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL9  VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL10 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL11 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL12 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL13 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL14 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL15 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL16 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL17 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL18 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL19 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL20 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL21 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL22 VMID VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wire load estimates
* Bottom plate (metal 3) to substrate on the upper half is on VOUT.
CW_VOUT VOUT VSS 400f
CW_VMID VMID VSS 20f

.ends bb_cout
