reg6: boltbias closed loop on the 6 V range
* ==========================================================================
* reg6.sp   start and regulation, 6 V range
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/boltbias.spice
.include benches/closed_loop.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* EN stays high to the end of the run. The control block sets t_en and
* t_off again, with the values that it also hands to the measure.
.param range_level = 0
.param t_en        = 1u
.param t_off       = 71u

* --------------------------------------------------------------------------
* probe
* --------------------------------------------------------------------------

.save v(vout) v(xdut.gclk) v(en_pin) i(vsupply) @r.xdut.xdiv.xr20.rend1[i]

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* timing, one place for the deck and the measure
set t_en   = 1e-6
set t_off  = 70e-6
set t_stop = 70e-6
alterparam t_en = $t_en
alterparam t_off = 71e-6
reset
tran 1n $t_stop 0 1n uic

let vout    = v(vout)
let gclk    = v(xdut.gclk)
let en      = v(en_pin)
let isupply = i(vsupply)
let idiv    = @r.xdut.xdiv.xr20.rend1[i]
set wr_singlescale
set wr_vecnames
wrdata regulation.dat vout gclk en isupply idiv

echo "setpoint 6.0"    > regulation.par
echo "t_en $t_en"      >> regulation.par
echo "window_end $t_off" >> regulation.par
echo "window 20e-6"    >> regulation.par
echo "period 200e-9"   >> regulation.par
echo "settle 10e-6"    >> regulation.par
.endc

.end
