reg9: boltbias closed loop on the 9 V range, EN on then off
* ==========================================================================
* reg9.sp   start, regulation and EN-off discharge, 9 V range
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/boltbias.spice
.include cells/bb_ready.spice
.include benches/closed_loop.inc
.include benches/static_setpoint.inc
.include build/stress/reg9_save.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* EN falls after the regulation window and the run goes on until VOUT is
* below 2 V, so that stress also covers the chain draining behind VOUT.
* The control block sets t_en and t_off again, with the values that it
* also hands to the measure.
.param setpoint    = 9.0
.param range_level = 1
.param t_en        = 1u
.param t_off       = 110u
.param i_drain     = 10u

* --------------------------------------------------------------------------
* discharge sink
* --------------------------------------------------------------------------

* A sink of ten times the microphone's ramps in over 1 us after EN falls.
* VOUT then falls in about 20 us instead of 200 us, and the aux nodes lag
* further behind the draining chain, so the clamps' case is harder than
* with the microphone alone. It folds back below 0.3 V as BMIC does.
BDRAIN   VOUT 0 I = {i_drain} * min(max((time - {t_off}) / 1u, 0), 1) * tanh(max(v(vout), 0) / 0.1)

* --------------------------------------------------------------------------
* probe
* --------------------------------------------------------------------------

.save v(vout) v(xdut.gclk) v(en_pin) i(vsupply) @r.xdut.xdiv.xr20.rend1[i]
.save v(ready) v(timeout)
.save v(static_out) v(static_pump) v(static_vdd)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* bb_ready for d_cosim, built from the RTL into this run's folder. XSPICE
* devices cut trtol to 1, which runs 1.6 times slower, so xtrtol puts back
* ngspice's default of 7 that every other bench runs with.
set xtrtol=7
shell iverilog -g2012 -o bb_ready.vvp -s bb_ready_cosim $ROOT/rtl/bb_ready.sv $ROOT/benches/cosim/bb_ready_cosim.sv

* timing, one place for the deck and the measure
set t_en   = 1e-6
set t_off  = 110e-6
set t_stop = 140e-6
alterparam t_en = $t_en
alterparam t_off = $t_off
reset
tran 1n $t_stop 0 1n uic

let vout    = v(vout)
let gclk    = v(xdut.gclk)
let en      = v(en_pin)
let isupply = i(vsupply)
let idiv    = @r.xdut.xdiv.xr20.rend1[i]
set wr_singlescale
set wr_vecnames
let ready   = v(ready)
let timeout = v(timeout)
wrdata regulation.dat vout gclk en isupply idiv ready timeout

echo "setpoint 9.0"   > regulation.par
echo "t_en $t_en"     >> regulation.par
echo "window_end $t_off" >> regulation.par
echo "window 20e-6"  >> regulation.par
echo "period 200e-9" >> regulation.par
let level = 0.5 * v(static_vdd)[length(v(static_vdd)) - 1]
meas tran static_up   find v(static_out) when v(static_pump)=$&level fall=1 td=45u
meas tran static_down find v(static_out) when v(static_pump)=$&level rise=1 td=65u
let static_setpoint = (static_up + static_down) / 2
echo "static_setpoint $&static_setpoint" >> regulation.par
echo "settle 10e-6"  >> regulation.par
echo "ready 1"        >> regulation.par
echo "stress 1"      >> regulation.par

source $ROOT/build/stress/reg9_stress.ctl
.endc

.end
