loadreg: boltbias closed loop on the 9 V range against the load current
* ==========================================================================
* loadreg.sp   regulated output at a set load, 9 V range
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/boltbias.spice
.include cells/bb_ready.spice

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* load current of the microphone model; signoff sim --at iload=0,1u,2u,3u
.param iload       = 1u
.param ibias       = 1u
.param t_en        = 1u

* run length; the mean is taken over its last 20 us
.param t_run       = 40u

* --------------------------------------------------------------------------
* options
* --------------------------------------------------------------------------

.options method=gear

* --------------------------------------------------------------------------
* supplies, references and stimulus as in the closed-loop benches
* --------------------------------------------------------------------------

VSUPPLY  VDD_SOURCE 0          {vdd}
RSUPPLY  VDD_SOURCE VDD        0.5
IBIAS    VDD        IBIAS_PIN  {ibias}
VREFSRC  VREF_SOURCE 0         {vref}
RREF     VREF_SOURCE VREF_PIN  10k
VCLK     CLK_SOURCE 0   PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK     CLK_SOURCE CLK_PIN    100
VEN      EN_SOURCE 0    PWL(0 0 {t_en} 0 {t_en + 1n} {vdd})
REN      EN_SOURCE  EN_PIN     1k
VRANGE   RANGE_SOURCE 0        {vdd}
RRANGE   RANGE_SOURCE RANGE_PIN 1k

* --------------------------------------------------------------------------
* DUT and microphone
* --------------------------------------------------------------------------

XDUT VDD 0 CLK_PIN EN_PIN RANGE_PIN VREF_PIN IBIAS_PIN VOUT READY TIMEOUT boltbias

* 2 pF and the swept sink, folded back below 0.3 V as in the closed loop
CMIC     VOUT 0 2p
BMIC     VOUT 0 I = {iload} * tanh(max(v(vout), 0) / 0.1)

* --------------------------------------------------------------------------
* initial state
* --------------------------------------------------------------------------

* The run starts from an operating point with VOUT held at 9.0 V by .ic,
* to save the 30 to 50 us of start-up. The supply is on from the start.
* A power-up from 0 V (uic) with VOUT and the string preset pulled VFB
* 0.33 V low within 0.5 us, and the loop then overshot to 9.6 V.
.ic v(vout)=9.0

* --------------------------------------------------------------------------
* probe
* --------------------------------------------------------------------------

.save v(vout) v(xdut.gclk) v(en_pin) i(vsupply) @r.xdut.xdiv.xr20.rend1[i] @bmic[i]

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

* The window is the last 20 us of the run. The drift figure of the post
* script shows whether the mean has settled there.
.tran 1n {t_run} 0 1n

.control
set num_threads=1

* bb_ready for d_cosim, built from the RTL into this run's folder, with
* ngspice's default trtol kept as in reg9
set xtrtol=7
shell iverilog -g2012 -o bb_ready.vvp -s bb_ready_cosim $ROOT/rtl/bb_ready.sv $ROOT/benches/cosim/bb_ready_cosim.sv

run
let t_end  = time[length(time) - 1]
let t_from = t_end - 20e-6

let vout    = v(vout)
let gclk    = v(xdut.gclk)
let en      = v(en_pin)
let isupply = i(vsupply)
let idiv    = @r.xdut.xdiv.xr20.rend1[i]
set wr_singlescale
set wr_vecnames
wrdata regulation.dat vout gclk en isupply idiv

meas tran iload_mean avg @bmic[i] from=$&t_from to=$&t_end
let iload_ua = iload_mean * 1e6
print iload_ua
echo "setpoint 9.0"      > regulation.par
echo "t_en 1e-6"         >> regulation.par
echo "window_end $&t_end" >> regulation.par
echo "window 20e-6"      >> regulation.par
echo "period 200e-9"     >> regulation.par
echo "settle 10e-6"      >> regulation.par
.endc

.end
