midplate: DC split of every MIM stack with unequal dielectric leakage
* ==========================================================================
* midplate.sp   settled middle-plate levels at 9.27 V
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/bb_div.spice
.include cells/bb_cout.spice
.include cells/bb_pump.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* The pump runs clocked and open loop into a shunt that holds its output
* at vhold, so every stack sees the ripple and the mean node voltages of
* the top of the 9 V range. Driving the stacks from sources would only
* repeat the pump bench's node voltages at one corner. The plates take
* about 7 us through their ties, and the output reaches vhold by 45 us at
* every corner, so the last 10 us of the run are settled.
.param td     = 5n
.param tedge  = 1n
.param tstart = 1u
.param tstop  = 100u
.param vhold  = 9.27
.param ilight = 1.3
.param npulse = {floor((tstop - tstart) / 200e-9 + 0.5)}

* --------------------------------------------------------------------------
* supplies and output
* --------------------------------------------------------------------------

* The divider's supply is steady for the operating point. The pump's own
* supply ramps at power-up, as in the pump bench.
VSUPPLY  VDD 0 {vdd}
VPSUPPLY VPDD_SOURCE 0 PWL(0 0 100n {vdd})
RPSUPPLY VPDD_SOURCE VPDD 1
VOUTSRC  VOUT_SOURCE 0 9.27
ROUTSRC  VOUT_SOURCE VOUT 1k
VRANGE   RANGE 0 {vdd}

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------

VCLKE  clke_s  0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLKEB clkeb_s 0 PULSE({vdd} 0 {tstart} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLK   clk_s   0 PULSE(0 {vdd} {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
VCLKB  clkb_s  0 PULSE({vdd} 0 {tstart + td} {tedge} {tedge} {100e-9 - tedge} 200n {npulse})
RCLKE  clke_s  CLKE  10
RCLKEB clkeb_s CLKEB 10
RCLK   clk_s   CLK   10
RCLKB  clkb_s  CLKB  10

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XDIV     VOUT VMID RANGE VFB VDD 0 bb_div
XCOUT    VOUT VMID 0 bb_cout
XPUMP    CLK CLKB CLKE CLKEB VPUMP VPDD 0 bb_pump
XPCOUT   VPUMP VPMID 0 bb_cout

* --------------------------------------------------------------------------
* pump load
* --------------------------------------------------------------------------

* As in the pump bench: VPMID held at VPUMP/2 through the divider's source
* resistance, the microphone's sink, and a shunt of 1 kOhm above vhold.
EHALF    vphalf 0 VPUMP 0 0.5
RPMID    VPMID vphalf 15Meg
CMIC     VPUMP 0 2p
BMIC     VPUMP 0 I = {ilight * 1e-6} * tanh(max(V(VPUMP), 0) / 0.05)
BHOLD    VPUMP 0 I = max(V(VPUMP) - {vhold}, 0) / 1k

* --------------------------------------------------------------------------
* leakage
* --------------------------------------------------------------------------

* After minutes at 9.27 V only DC paths set a middle plate. The dielectric
* leakage of the two halves of every stack is taken as 4 to 1 (1 and
* 4 TOhm), far above what a MIM of this size leaks. The pump's plates are
* reached by their flattened names.
RLEAKU   VOUT VMID 1T
RLEAKL   VMID 0    4T
.param rup = 1T
.param rdn = 4T
RLU4     xpump.v4     xpump.vm4   {rup}
RLL4     xpump.vm4    CLKB        {rdn}
RLU5     xpump.v5     xpump.vm5   {rup}
RLL5     xpump.vm5    CLK         {rdn}
RLU6     xpump.v6     xpump.vm6   {rup}
RLL6     xpump.vm6    CLKB        {rdn}
RLU7     xpump.v7     xpump.vm7   {rup}
RLL7     xpump.vm7    CLK         {rdn}
RLAU3    xpump.vaux3  xpump.vam3  {rup}
RLAL3    xpump.vam3   CLKEB       {rdn}
RLAU4    xpump.vaux4  xpump.vam4  {rup}
RLAL4    xpump.vam4   CLKE        {rdn}
RLAU5    xpump.vaux5  xpump.vam5  {rup}
RLAL5    xpump.vam5   CLKEB       {rdn}
RLAU6    xpump.vaux6  xpump.vam6  {rup}
RLAL6    xpump.vam6   CLKE        {rdn}
RLAU7    xpump.vaux7  xpump.vam7b {rup}
RLAM7    xpump.vam7b  xpump.vam7a {rup}
RLAL7    xpump.vam7a  CLKEB       {rdn}
RLBU     xpump.vboost xpump.vbmb  {rup}
RLBM     xpump.vbmb   xpump.vbma  {rup}
RLBL     xpump.vbma   CLKB        {rdn}

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.options method=gear

.save v(VOUT) v(VMID) v(VPUMP) v(CLK) v(CLKB) v(CLKE) v(CLKEB)
+ v(xpump.v4) v(xpump.v5) v(xpump.v6) v(xpump.v7) v(xpump.vboost)
+ v(xpump.vaux3) v(xpump.vaux4) v(xpump.vaux5) v(xpump.vaux6) v(xpump.vaux7)
+ v(xpump.vm4) v(xpump.vm5) v(xpump.vm6) v(xpump.vm7)
+ v(xpump.vam3) v(xpump.vam4) v(xpump.vam5) v(xpump.vam6)
+ v(xpump.vam7a) v(xpump.vam7b) v(xpump.vbma) v(xpump.vbmb)

.control
set num_threads=1

* output stack: the divider's mid tap against the leakage, at DC
op
let vmid_v          = v(vmid)
let upper_half_v    = v(vout) - v(vmid)
let lower_half_v    = v(vmid)
let cout_half_max_v = max(upper_half_v, lower_half_v)
let split_pct       = 100 * v(vmid) / v(vout)
print vmid_v upper_half_v lower_half_v cout_half_max_v split_pct

* pump stacks: from power-up, as the pump bench
tran 0.5n 100u 0 1n uic
meas tran vpump_end avg v(VPUMP) from=90u to=100u
let vpump_v = vpump_end
print vpump_v

let w_cu4_l  = abs(v(xpump.vm4) - v(CLKB))
let w_cu4_u  = abs(v(xpump.v4) - v(xpump.vm4))
let w_cu5_l  = abs(v(xpump.vm5) - v(CLK))
let w_cu5_u  = abs(v(xpump.v5) - v(xpump.vm5))
let w_cu6_l  = abs(v(xpump.vm6) - v(CLKB))
let w_cu6_u  = abs(v(xpump.v6) - v(xpump.vm6))
let w_cu7_l  = abs(v(xpump.vm7) - v(CLK))
let w_cu7_u  = abs(v(xpump.v7) - v(xpump.vm7))
let w_ca3_l  = abs(v(xpump.vam3) - v(CLKEB))
let w_ca3_u  = abs(v(xpump.vaux3) - v(xpump.vam3))
let w_ca4_l  = abs(v(xpump.vam4) - v(CLKE))
let w_ca4_u  = abs(v(xpump.vaux4) - v(xpump.vam4))
let w_ca5_l  = abs(v(xpump.vam5) - v(CLKEB))
let w_ca5_u  = abs(v(xpump.vaux5) - v(xpump.vam5))
let w_ca6_l  = abs(v(xpump.vam6) - v(CLKE))
let w_ca6_u  = abs(v(xpump.vaux6) - v(xpump.vam6))
let w_ca7_l  = abs(v(xpump.vam7a) - v(CLKEB))
let w_ca7_m  = abs(v(xpump.vam7b) - v(xpump.vam7a))
let w_ca7_u  = abs(v(xpump.vaux7) - v(xpump.vam7b))
let w_cb_l   = abs(v(xpump.vbma) - v(CLKB))
let w_cb_m   = abs(v(xpump.vbmb) - v(xpump.vbma))
let w_cb_u   = abs(v(xpump.vboost) - v(xpump.vbmb))

* largest voltage across each part over the last 10 us, and the worst
let parts = vector(22)
let k = 0
foreach part cu4_l cu4_u cu5_l cu5_u cu6_l cu6_u cu7_l cu7_u ca3_l ca3_u ca4_l ca4_u ca5_l ca5_u ca6_l ca6_u ca7_l ca7_m ca7_u cb_l cb_m cb_u
  meas tran v_$part max w_$part from=90u to=100u
  let parts[k] = v_$part
  let k = k + 1
end
let pump_half_max_v = vecmax(parts)
print pump_half_max_v
.endc

.end
