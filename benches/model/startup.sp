model startup: boltbias from EN with VOUT discharged, to 2% under 9 V
* ==========================================================================
* startup.sp   transistor start-up of the whole IP on the 9 V range
* ==========================================================================

* Written into the run folder by scripts/model.tcl, which fills in the
* @...@ fields. Supplies, clock, EN and load are those of reg9, without
* its set-point copy, and the run stops once VOUT passes @STOP@ V.

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boltbias.spice
.include @ROOT@/cells/bb_ready.spice
.include @ROOT@/benches/closed_loop.inc

* --------------------------------------------------------------------------
* parameters
* --------------------------------------------------------------------------

* EN stays high to the end of the run
.param range_level = 1
.param t_en        = @TEN@
.param t_off       = 1

* --------------------------------------------------------------------------
* probe
* --------------------------------------------------------------------------

.save v(vout) v(xdut.gclk) v(en_pin)
+ v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.v3) v(xdut.xpump.v4)
+ v(xdut.xpump.v5) v(xdut.xpump.v6) v(xdut.xpump.v7) v(xdut.xpump.vboost)
+ v(xdut.xpump.vaux1) v(xdut.xpump.vaux2) v(xdut.xpump.vaux3) v(xdut.xpump.vaux4)
+ v(xdut.xpump.vaux5) v(xdut.xpump.vaux6) v(xdut.xpump.vaux7)
+ v(xdut.xpump.vg1) v(xdut.xpump.vg2) v(xdut.xpump.vg3) v(xdut.xpump.vg4)
+ v(xdut.xpump.vg5) v(xdut.xpump.vg6) v(xdut.xpump.vg7)

* --------------------------------------------------------------------------
* control
* --------------------------------------------------------------------------

.control
set num_threads=1

* bb_ready for d_cosim, built from the RTL into this folder, with
* ngspice's default trtol kept as in reg9
set xtrtol=7
shell iverilog -g2012 -o bb_ready.vvp -s bb_ready_cosim @ROOT@/rtl/bb_ready.sv @ROOT@/benches/cosim/bb_ready_cosim.sv

stop when v(vout) > @STOP@
tran 1n @TSTOP@ 0 1n uic
let vout = v(vout)
let gclk = v(xdut.gclk)
let en = v(en_pin)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout gclk en
let last_vout = vout[length(vout) - 1]
let last_time = time[length(time) - 1]
print last_vout last_time

* the pump's state when EN rises, where the model starts
foreach k 1 2 3 4 5 6 7
  meas tran init_v$k find v(xdut.xpump.v$k) at=@TEN@
  meas tran init_aux$k find v(xdut.xpump.vaux$k) at=@TEN@
  meas tran init_gate$k find v(xdut.xpump.vg$k) at=@TEN@
end
meas tran init_boost find v(xdut.xpump.vboost) at=@TEN@
meas tran init_vout find v(vout) at=@TEN@
.endc

.end
