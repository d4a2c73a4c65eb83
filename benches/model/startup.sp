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

* Gear integration, as in the closed-loop benches
.options method=gear

* --------------------------------------------------------------------------
* supplies and stimulus
* --------------------------------------------------------------------------

.param t_en = @TEN@

VSUPPLY  VDD_SOURCE   0          PWL(0 0 100n {vdd})
RSUPPLY  VDD_SOURCE   VDD        0.5
IBIAS    VDD          IBIAS_PIN  1u
VREFSRC  VREF_SOURCE  0          {vref}
RREF     VREF_SOURCE  VREF_PIN   10k
VCLK     CLK_SOURCE   0          PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK     CLK_SOURCE   CLK_PIN    100
VEN      EN_SOURCE    0          PWL(0 0 {t_en} 0 {t_en + 1n} {vdd})
REN      EN_SOURCE    EN_PIN     1k
VRANGE   RANGE_SOURCE 0          {vdd}
RRANGE   RANGE_SOURCE RANGE_PIN  1k

* --------------------------------------------------------------------------
* DUT and microphone
* --------------------------------------------------------------------------

XDUT VDD 0 CLK_PIN EN_PIN RANGE_PIN VREF_PIN IBIAS_PIN VOUT READY TIMEOUT boltbias

* 2 pF and a 1 uA sink that folds back below 0.3 V, as in reg9
CMIC     VOUT 0 2p
BMIC     VOUT 0 I = {1u} * tanh(max(v(vout), 0) / 0.1)

.save v(vout) v(xdut.gclk) v(en_pin)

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
.endc

.end
