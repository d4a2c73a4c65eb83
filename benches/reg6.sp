reg6: boltbias closed loop on the 6 V range
* ==========================================================================
* reg6.sp   start and regulation, 6 V range
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/boltbias.spice
.include cells/bb_ready.spice
.include benches/closed_loop.inc
.include benches/static_setpoint.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* EN stays high to the end of the run. The control block sets t_en and
* t_off again, with the values that it also hands to the measure.
.param setpoint    = 6.0
.param range_level = 0
.param t_en        = 1u
.param t_off       = 91u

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
set window_end = 90e-6
set t_stop     = 90e-6
alterparam t_en = $t_en
alterparam t_off = 91e-6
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

echo "setpoint 6.0"    > regulation.par
echo "t_en $t_en"      >> regulation.par
echo "window_end $window_end" >> regulation.par
echo "window 20e-6"    >> regulation.par
echo "period 200e-9"   >> regulation.par
let level = 0.5 * v(static_vdd)[length(v(static_vdd)) - 1]
meas tran static_up   find v(static_out) when v(static_pump)=$&level fall=1 td=45u
meas tran static_down find v(static_out) when v(static_pump)=$&level rise=1 td=65u
let static_setpoint = (static_up + static_down) / 2
echo "static_setpoint $&static_setpoint" >> regulation.par
echo "settle 10e-6"    >> regulation.par
echo "ready 1"        >> regulation.par
.endc

.end
