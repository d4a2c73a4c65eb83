* pump.sp   bb_pump with bb_cout, open loop, start-up to stop

* ==========================================================================
* include
* ==========================================================================

.include cells/bb_pump.spice
.include cells/bb_cout.spice

* ==========================================================================
* parameters
* ==========================================================================

* The aux PMOS body-diode currents are read from device names, which the
* extracted core renumbers, so this bench runs with signoff sim
* --schematic. Its figures then hold the schematic core.

* Light load is the microphone's 1 uA plus the divider's 0.3 uA. From
* thold a shunt holds VOUT at vhold, the top of the 9 V range. The clock
* runs from tstart to tstop, and after that the drain load empties VOUT as
* the divider and microphone would, only faster. The windows in the control
* block are written for these times.
.param td     = 5n
.param tedge  = 1n
.param tstart = 1u
.param thold  = 141u
.param tstop  = 161u
.param vhold  = 9.27
.param ilight = 1.3
.param idrain = 10
.param npulse = {floor((tstop - tstart) / 200e-9 + 0.5)}

* ==========================================================================
* supplies
* ==========================================================================

VSUP   vdd_s   0 PWL(0 0 100n {vdd})
RSUP   vdd_s   VDD 1

* ==========================================================================
* stimulus
* ==========================================================================

* Early phases lead CLK and CLKB by td on both edges. After npulse periods
* every source rests at CLK = CLKE = 0 and CLKB = CLKEB = 1.
VCLKE  clke_s  0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLKEB clkeb_s 0 PULSE({vdd} 0 {tstart} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLK   clk_s   0 PULSE(0 {vdd} {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLKB  clkb_s  0 PULSE({vdd} 0 {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
RCLKE  clke_s  CLKE  10
RCLKEB clkeb_s CLKEB 10
RCLK   clk_s   CLK   10
RCLKB  clkb_s  CLKB  10

* load current in uA, and the window of the shunt
VLOAD  iload 0 PWL(0 {ilight} {tstop} {ilight} {tstop + 0.1u} {idrain})
VHOLD  hold  0 PWL(0 0 {thold} 0 {thold + 0.1u} 1 {tstop} 1 {tstop + 0.1u} 0)

* ==========================================================================
* DUT
* ==========================================================================

XPUMP  CLK CLKB CLKE CLKEB VOUT VDD 0 bb_pump
XCOUT  VOUT VMID 0 bb_cout

* switch replica for the threshold, Id = 0.1 uA x W/L at Vds = 0.1 V, its
* gate ramped slowly over the run
XREP   rep_d rep_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+      ad=1.5 as=1.5 pd=7 ps=7
VREPD  rep_d 0 0.1
VREPG  rep_g 0 PWL(0 0 200u 2)

* ==========================================================================
* load
* ==========================================================================

* VMID held at VOUT/2 through the divider's source resistance
EHALF  vhalf 0 VOUT 0 0.5
RMID   VMID vhalf 15Meg

* microphone, with its sink fading out below 0.1 V so that VOUT rests at 0,
* and the shunt (1 kOhm above vhold)
CMIC   VOUT 0 2p
VMEAS  VOUT vsink 0
BMIC   vsink 0 I = 1e-6 * V(iload) * tanh(max(V(vsink), 0) / 0.05)
BHOLD  vsink 0 I = V(hold) * max(V(vsink) - {vhold}, 0) / 1k

* ==========================================================================
* control
* ==========================================================================

.options method=gear

.save v(VOUT) v(VMID) v(VDD) v(CLK) v(CLKB) v(CLKE) v(CLKEB) v(rep_g)
+ i(VREPD) i(VMEAS) i(VSUP) i(VCLK) i(VCLKB) i(VCLKE) i(VCLKEB)
+ v(xpump.v1) v(xpump.v2) v(xpump.v3) v(xpump.v4) v(xpump.v5) v(xpump.v6)
+ v(xpump.v7) v(xpump.vboost)
+ v(xpump.vg1) v(xpump.vg2) v(xpump.vg3) v(xpump.vg4) v(xpump.vg5)
+ v(xpump.vg6) v(xpump.vg7)
+ v(xpump.vaux1) v(xpump.vaux2) v(xpump.vaux3) v(xpump.vaux4)
+ v(xpump.vaux5) v(xpump.vaux6) v(xpump.vaux7)
+ v(xpump.vm4) v(xpump.vm5) v(xpump.vm6) v(xpump.vm7)
+ v(xpump.vam3) v(xpump.vam4) v(xpump.vam5) v(xpump.vam6)
+ v(xpump.vam7a) v(xpump.vam7b) v(xpump.vbma) v(xpump.vbmb) v(xpump.vcba)
+ @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp3.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp5.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp6.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xpump.xmp7.msky130_fd_pr__pfet_g5v0d10v5[ibd]

.control
set num_threads=1

* No operating point: the run starts from power-up with every capacitor
* discharged (uic), which is how silicon charges the stacks. Each middle
* plate then follows its tie node within a few microseconds.
tran 0.5n 201u 0 1n uic

* threshold of the switch replica
meas tran vth_rep find v(rep_g) when i(VREPD) = -0.6u td=10u
let vth_cts_v = vth_rep
print vth_cts_v

* start-up from VOUT at 0
meas tran t_hit when v(VOUT) = 8.82 rise=1
let t_start_us = (t_hit - 1u) * 1e6
print t_start_us

* open-loop output at the light load, and its drift over the last 10 us
meas tran vout_light avg v(VOUT) from=136u to=141u
meas tran vout_early avg v(VOUT) from=126u to=131u
let vopen_v = vout_light
let vopen_drift_mv = (vout_light - vout_early) * 1e3
print vopen_v vopen_drift_mv

* output current at the top of the 9 V range, and the output resistance
* from the two load points
meas tran iout_light avg i(VMEAS) from=136u to=141u
meas tran iout_hold avg i(VMEAS) from=156u to=161u
meas tran vout_hold avg v(VOUT) from=156u to=161u
let vout_hold_v = vout_hold
let iout_hold_ua = iout_hold * 1e6
let rout_kohm = (vout_light - vout_hold) / (iout_hold - iout_light) / 1e3
print vout_hold_v iout_hold_ua rout_kohm

* supply: mean current from VDD, and the part of each phase current that a
* driver draws from its supply (the current flowing out of the pin)
let ip_clk   = -i(VCLK)   * (-i(VCLK)   gt 0)
let ip_clkb  = -i(VCLKB)  * (-i(VCLKB)  gt 0)
let ip_clke  = -i(VCLKE)  * (-i(VCLKE)  gt 0)
let ip_clkeb = -i(VCLKEB) * (-i(VCLKEB) gt 0)
meas tran idd_avg   avg i(VSUP) from=136u to=141u
meas tran iclk_avg   avg ip_clk   from=136u to=141u
meas tran iclkb_avg  avg ip_clkb  from=136u to=141u
meas tran iclke_avg  avg ip_clke  from=136u to=141u
meas tran iclkeb_avg avg ip_clkeb from=136u to=141u
let idd_ua    = -idd_avg * 1e6
let iclk_ua   = iclk_avg * 1e6
let iclkb_ua  = iclkb_avg * 1e6
let iclke_ua  = iclke_avg * 1e6
let iclkeb_ua = iclkeb_avg * 1e6
let iin_total_ua = idd_ua + iclk_ua + iclkb_ua + iclke_ua + iclkeb_ua
print idd_ua iclk_ua iclkb_ua iclke_ua iclkeb_ua iin_total_ua

* charge drawn by each phase in the 10 ns after its rising edge, over vdd
meas tran t_clk   when v(CLK)   = 0.18 rise=1 td=136u
meas tran t_clkb  when v(CLKB)  = 0.18 rise=1 td=136u
meas tran t_clke  when v(CLKE)  = 0.18 rise=1 td=136u
meas tran t_clkeb when v(CLKEB) = 0.18 rise=1 td=136u
meas tran vdd_v avg v(VDD) from=136u to=141u
let t0 = t_clk - 1n
let t1 = t_clk + 10n
meas tran q_clk integ ip_clk from=$&t0 to=$&t1
let t0 = t_clkb - 1n
let t1 = t_clkb + 10n
meas tran q_clkb integ ip_clkb from=$&t0 to=$&t1
let t0 = t_clke - 1n
let t1 = t_clke + 10n
meas tran q_clke integ ip_clke from=$&t0 to=$&t1
let t0 = t_clkeb - 1n
let t1 = t_clkeb + 10n
meas tran q_clkeb integ ip_clkeb from=$&t0 to=$&t1
let cclk_pf   = q_clk / vdd_v * 1e12
let cclkb_pf  = q_clkb / vdd_v * 1e12
let cclke_pf  = q_clke / vdd_v * 1e12
let cclkeb_pf = q_clkeb / vdd_v * 1e12
print cclk_pf cclkb_pf cclke_pf cclkeb_pf

* switch gate drive at the start of its own pump edge (CLK for odd stages,
* CLKB for even), against V(k-1)
let vgs1 = v(xpump.vg1) - v(VDD)
let vgs2 = v(xpump.vg2) - v(xpump.v1)
let vgs3 = v(xpump.vg3) - v(xpump.v2)
let vgs4 = v(xpump.vg4) - v(xpump.v3)
let vgs5 = v(xpump.vg5) - v(xpump.v4)
let vgs6 = v(xpump.vg6) - v(xpump.v5)
let vgs7 = v(xpump.vg7) - v(xpump.v6)
meas tran vgs_edge1 find vgs1 at=$&t_clk
meas tran vgs_edge2 find vgs2 at=$&t_clkb
meas tran vgs_edge3 find vgs3 at=$&t_clk
meas tran vgs_edge4 find vgs4 at=$&t_clkb
meas tran vgs_edge5 find vgs5 at=$&t_clk
meas tran vgs_edge6 find vgs6 at=$&t_clkb
meas tran vgs_edge7 find vgs7 at=$&t_clk
let vgs_edge1_v = vgs_edge1
let vgs_edge2_v = vgs_edge2
let vgs_edge3_v = vgs_edge3
let vgs_edge4_v = vgs_edge4
let vgs_edge5_v = vgs_edge5
let vgs_edge6_v = vgs_edge6
let vgs_edge7_v = vgs_edge7
print vgs_edge1_v vgs_edge2_v vgs_edge3_v vgs_edge4_v
print vgs_edge5_v vgs_edge6_v vgs_edge7_v
let edge_all = vector(7)
let edge_all[0] = vgs_edge1
let edge_all[1] = vgs_edge2
let edge_all[2] = vgs_edge3
let edge_all[3] = vgs_edge4
let edge_all[4] = vgs_edge5
let edge_all[5] = vgs_edge6
let edge_all[6] = vgs_edge7
let ov_edge_max_v = vecmax(edge_all) - vth_rep
print ov_edge_max_v

* gate drive in the middle of the conducting half period
let t_on = t_clk - 50n
meas tran vgs_on1 find vgs1 at=$&t_on
meas tran vgs_on3 find vgs3 at=$&t_on
meas tran vgs_on5 find vgs5 at=$&t_on
meas tran vgs_on7 find vgs7 at=$&t_on
let t_on = t_clkb - 50n
meas tran vgs_on2 find vgs2 at=$&t_on
meas tran vgs_on4 find vgs4 at=$&t_on
meas tran vgs_on6 find vgs6 at=$&t_on
let on_all = vector(7)
let on_all[0] = vgs_on1
let on_all[1] = vgs_on2
let on_all[2] = vgs_on3
let on_all[3] = vgs_on4
let on_all[4] = vgs_on5
let on_all[5] = vgs_on6
let on_all[6] = vgs_on7
let vgs_on_min_v = vecmin(on_all)
print vgs_on_min_v

* largest gate voltage of each switch over the whole run, against V(k-1)
* and against Vk (the source once the chain drains after the clock stops)
let vgs_max1_v = vecmax(abs(vgs1))
let vgs_max2_v = vecmax(abs(vgs2))
let vgs_max3_v = vecmax(abs(vgs3))
let vgs_max4_v = vecmax(abs(vgs4))
let vgs_max5_v = vecmax(abs(vgs5))
let vgs_max6_v = vecmax(abs(vgs6))
let vgs_max7_v = vecmax(abs(vgs7))
print vgs_max1_v vgs_max2_v vgs_max3_v vgs_max4_v
print vgs_max5_v vgs_max6_v vgs_max7_v
let gd = vector(7)
let gd[0] = vecmax(abs(v(xpump.vg1) - v(xpump.v1)))
let gd[1] = vecmax(abs(v(xpump.vg2) - v(xpump.v2)))
let gd[2] = vecmax(abs(v(xpump.vg3) - v(xpump.v3)))
let gd[3] = vecmax(abs(v(xpump.vg4) - v(xpump.v4)))
let gd[4] = vecmax(abs(v(xpump.vg5) - v(xpump.v5)))
let gd[5] = vecmax(abs(v(xpump.vg6) - v(xpump.v6)))
let gd[6] = vecmax(abs(v(xpump.vg7) - v(xpump.v7)))
let vgd_max_v = vecmax(gd)
print vgd_max_v

* aux diode body to source (bodies on VSS, VDD, V1 to V5), and the forward
* bias of each aux PMOS drain on its n-well, over the whole run and at vhold
let md_bs_1 = v(xpump.vaux1)
let md_bs_2 = v(xpump.vaux2) - v(VDD)
let md_bs_3 = v(xpump.vaux3) - v(xpump.v1)
let md_bs_4 = v(xpump.vaux4) - v(xpump.v2)
let md_bs_5 = v(xpump.vaux5) - v(xpump.v3)
let md_bs_6 = v(xpump.vaux6) - v(xpump.v4)
let md_bs_7 = v(xpump.vaux7) - v(xpump.v5)
let bs_all = vector(7)
let bs_hold = vector(7)
let k = 0
foreach name md_bs_1 md_bs_2 md_bs_3 md_bs_4 md_bs_5 md_bs_6 md_bs_7
  let bs_all[k] = vecmax($name)
  meas tran bs_window max $name from=146u to=161u
  let bs_hold[k] = bs_window
  let k = k + 1
end
let vbs_md_max_v = vecmax(bs_all)
let vbs_md_hold_max_v = vecmax(bs_hold)
print vbs_md_max_v vbs_md_hold_max_v
let fwd = vector(7)
let fwd_hold = vector(7)
let k = 0
foreach stage 1 2 3 4 5 6 7
  let fwd_now = v(xpump.vg$stage) - v(xpump.vaux$stage)
  let fwd[k] = vecmax(fwd_now)
  meas tran fwd_window max fwd_now from=146u to=161u
  let fwd_hold[k] = fwd_window
  let k = k + 1
end
let vfwd_mp_max_v = vecmax(fwd)
let vfwd_mp_hold_max_v = vecmax(fwd_hold)
print vfwd_mp_max_v vfwd_mp_hold_max_v

* charge through each aux PMOS drain junction per period at vhold, as the
* model's bulk-drain diode current gives it (75 periods in the window)
let ibd1 = @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd2 = @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd3 = @m.xpump.xmp3.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd4 = @m.xpump.xmp4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd5 = @m.xpump.xmp5.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd6 = @m.xpump.xmp6.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let ibd7 = @m.xpump.xmp7.msky130_fd_pr__pfet_g5v0d10v5[ibd]
meas tran qbd1 integ ibd1 from=146u to=161u
meas tran qbd2 integ ibd2 from=146u to=161u
meas tran qbd3 integ ibd3 from=146u to=161u
meas tran qbd4 integ ibd4 from=146u to=161u
meas tran qbd5 integ ibd5 from=146u to=161u
meas tran qbd6 integ ibd6 from=146u to=161u
meas tran qbd7 integ ibd7 from=146u to=161u
let qfwd_mp1_fc = qbd1 / 75 * 1e15
let qfwd_mp_fc = max(max(max(qbd1, qbd2), max(qbd3, qbd4)), max(max(qbd5, qbd6), qbd7)) / 75 * 1e15
print qfwd_mp1_fc qfwd_mp_fc

* largest voltage across any MIM, over the whole run and at vhold
let mim_pump_1  = abs(v(xpump.v1) - v(CLK))
let mim_pump_2  = abs(v(xpump.v2) - v(CLKB))
let mim_pump_3  = abs(v(xpump.v3) - v(CLK))
let mim_pump_4a = abs(v(xpump.vm4) - v(CLKB))
let mim_pump_4b = abs(v(xpump.v4) - v(xpump.vm4))
let mim_pump_5a = abs(v(xpump.vm5) - v(CLK))
let mim_pump_5b = abs(v(xpump.v5) - v(xpump.vm5))
let mim_pump_6a = abs(v(xpump.vm6) - v(CLKB))
let mim_pump_6b = abs(v(xpump.v6) - v(xpump.vm6))
let mim_pump_7a = abs(v(xpump.vm7) - v(CLK))
let mim_pump_7b = abs(v(xpump.v7) - v(xpump.vm7))
let mim_aux_1   = abs(v(xpump.vaux1) - v(CLKEB))
let mim_aux_2   = abs(v(xpump.vaux2) - v(CLKE))
let mim_aux_3a  = abs(v(xpump.vam3) - v(CLKEB))
let mim_aux_3b  = abs(v(xpump.vaux3) - v(xpump.vam3))
let mim_aux_4a  = abs(v(xpump.vam4) - v(CLKE))
let mim_aux_4b  = abs(v(xpump.vaux4) - v(xpump.vam4))
let mim_aux_5a  = abs(v(xpump.vam5) - v(CLKEB))
let mim_aux_5b  = abs(v(xpump.vaux5) - v(xpump.vam5))
let mim_aux_6a  = abs(v(xpump.vam6) - v(CLKE))
let mim_aux_6b  = abs(v(xpump.vaux6) - v(xpump.vam6))
let mim_aux_7a  = abs(v(xpump.vam7a) - v(CLKEB))
let mim_aux_7b  = abs(v(xpump.vam7b) - v(xpump.vam7a))
let mim_aux_7c  = abs(v(xpump.vaux7) - v(xpump.vam7b))
let mim_boost_a = abs(v(xpump.vbma) - v(CLKB))
let mim_boost_b = abs(v(xpump.vbmb) - v(xpump.vbma))
let mim_boost_c = abs(v(xpump.vboost) - v(xpump.vbmb))
let mim_cout_u  = abs(v(VOUT) - v(VMID))
let mim_cout_l  = abs(v(VMID))
let mim_all = vector(29)
let mim_hold = vector(29)
let k = 0
foreach name mim_pump_1 mim_pump_2 mim_pump_3 mim_pump_4a mim_pump_4b mim_pump_5a mim_pump_5b mim_pump_6a mim_pump_6b mim_pump_7a mim_pump_7b mim_aux_1 mim_aux_2 mim_aux_3a mim_aux_3b mim_aux_4a mim_aux_4b mim_aux_5a mim_aux_5b mim_aux_6a mim_aux_6b mim_aux_7a mim_aux_7b mim_aux_7c mim_boost_a mim_boost_b mim_boost_c mim_cout_u mim_cout_l
  let mim_all[k] = vecmax($name)
  meas tran mim_window max $name from=146u to=161u
  let mim_hold[k] = mim_window
  let k = k + 1
end
let vmim_max_v = vecmax(mim_all)
let vmim_hold_max_v = vecmax(mim_hold)
print vmim_max_v vmim_hold_max_v

* highest wells to substrate at vhold: the n-wells of the stage 7 aux
* PMOS (VAUX7) and of the boost clamp (VCBA), and the deep n-well of the
* output pocket (V7)
meas tran vaux7_hold max v(xpump.vaux7) from=146u to=161u
meas tran vcba_hold max v(xpump.vcba) from=146u to=161u
meas tran v7_hold max v(xpump.v7) from=146u to=161u
let nwell = vector(2)
let nwell[0] = vaux7_hold
let nwell[1] = vcba_hold
let vnwell_hold_max_v = vecmax(nwell)
let vdnw_hold_max_v = v7_hold
print vnwell_hold_max_v vdnw_hold_max_v

* after the clock stops
meas tran vout_end find v(VOUT) at=201u
let vout_end_v = vout_end
print vout_end_v
.endc

.end
