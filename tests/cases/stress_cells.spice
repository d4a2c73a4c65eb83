* ==========================================================================
* stress_cells.spice   cells for the stress pair tests
* ==========================================================================

.subckt inner p n
XC1 p n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 n p sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
.ends inner

.subckt outer hi lo gnd
XMN1 hi mid lo well sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 ; continued line
XMP1 mid hi lo nw sky130_fd_pr__pfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 hi mid gnd sky130_fd_pr__res_xhigh_po W=0.69 L=10
X1 mid gnd inner
CW_MID mid gnd 5f
.ends outer
