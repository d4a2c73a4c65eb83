====================================================
boltbias: regulated MEMS microphone bias, 9 V or 6 V
====================================================

1. Description
==============

boltbias is a regulated charge pump on SKY130 that biases a capacitive
MEMS microphone at 9.0 V or 6.0 V from a 1.8 V supply. The static RANGE
pin selects the output, so one macro serves two microphone sensitivities.

The pump is a seven-stage switched Dickson with reverse-current
suppression, after "Improved Charge Pump with Reduced Reverse Current"
(sections III and IV). Each stage's charge-transfer switch is a
g5v0d10v5 NMOS in its own p-well over a deep n-well tied to that p-well.
Its gate is driven by a small auxiliary inverter whose supply node is
refilled by a weak diode-connected NMOS and kicked down by a small
capacitor on an early clock phase. The switch is therefore off before the
main clock edge moves, and the output hardly depends on the clock's edge
time. The pump charges a 20 pF output capacitor made of two MIM halves in
series, whose middle plate is held at VOUT/2 by the divider's mid tap.

Regulation is by pulse skipping. A 30 Mohm res_xhigh_po divider with a
capacitor ladder feeds VFB to a hysteretic comparator, which compares it
with the 0.9 V reference. While VFB is below the reference, the comparator
asserts PUMP, and a clock-gating latch passes whole periods of the 5 MHz
clock to a four-phase generator. The generator delays CLK behind the early
phase CLKE by current-starved stages biased from IBIAS.

Every node that switches rail to rail is on g5v0d10v5 devices: the
gating latch and the clock generator throughout, the comparator's second
stage and output, and the divider's range inverter. The 1.8 V devices are
rated at the supply's top, so they are kept to nodes that stay inside the
rails (the comparator's input stage, the bias mirrors and the divider's
tap switches). The exception is bb_ready, the start-up watch, which is
synthesised into sky130hd standard cells of 1.8 V devices (section 6).

2. Block diagram
================

The blocks and their signals are shown below.

::

   CLK ──►┌────────┐ GCLK ┌───────────┐ CLK CLKB CLKE CLKEB ┌─────────┐ VPUMP ┌─────────┐
   EN  ──►│ bb_icg │─────►│ bb_clkgen │════════════════════►│ bb_pump │──────►│ bb_cout │──► VOUT
          └────────┘      └───────────┘                     └─────────┘       └─────────┘
              ▲ PUMP            ▲ NBIASH                                           │ VMID
          ┌───┴─────┐     ┌─────┴───┐                       ┌──────────┐           │
          │ bb_comp │◄────│ bb_bias │◄── IBIAS 1 uA         │  bb_div  │◄──────────┘
          │         │◄─VFB──────────────────────────────────┤          │◄── RANGE
          │         │◄─VREF 0.9 V                           └──────────┘
          └────┬────┘
               │ PUMP
          ┌────┴─────┐
   CLK ──►│ bb_ready │──► READY, TIMEOUT
   EN  ──►│          │
          └──────────┘

3. Ports
========

The ports of the top cell boltbias are listed below. READY and TIMEOUT
come from bb_ready, the logic inside it that watches the loop.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. VSS is the substrate.
   * - CLK
     - input
     - 5 MHz clock, running whether EN is high or not.
   * - EN
     - input
     - High regulates. Low holds the pump clock stopped, and VOUT then
       decays through the divider and the load. Only EN low resets
       bb_ready, so EN must be low for a moment once VDD is within its
       range.
   * - RANGE
     - input, static
     - High selects 9.0 V, low selects 6.0 V.
   * - VREF
     - input
     - 0.9 V reference.
   * - IBIAS
     - input
     - 1.0 uA into the pin. Every bias current inside is mirrored from it.
   * - VOUT
     - output
     - Microphone bias.
   * - READY
     - output
     - High while the output is at or above its set point, as bb_ready
       reads PUMP on CLK edges (section 11). Low while EN is low.
   * - TIMEOUT
     - output
     - High once PUMP has been high on 512 CLK edges in a row (102.4 us
       at 5 MHz), held until EN falls. Low while EN is low.

4. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below, which
are those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V (1.80 V typical)
   * - Temperature
     - -40 to 125 C
   * - CLK
     - 5 MHz, 1 ns edges, through 100 ohm
   * - VREF
     - 0.9 V through 10 kohm
   * - IBIAS
     - 1.0 uA (0.75 and 1.25 uA at the crossings)
   * - Load
     - 2 pF and a 1 uA sink (microphone model)
   * - Supply source
     - VDD through 0.5 ohm, VSS at ground, no series inductance. The IP
       holds no decoupling, and a supply with series inductance, such as
       a bond wire, is not covered.

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C),
ff_cold (1.98 V, -40 C, low R and C) and ff_hot (1.98 V, 125 C, low R and
C). The other crossings of the ranges are run outside CI and kept in the
crossings table.

5. Electrical characteristics
=============================

The table below is typed out by `make datasheet-table` from the figures of
the final CI run on commit 5675c25, in which bb_pump was simulated as its
extracted netlist (capacitance only) and every other block as its
schematic. The View column names what each row's bench simulated. Mismatch
gives the spread of the 30 fixed-seed samples at each of the four corners
of the trip bench, which holds the divider, the comparator and their bias.
Limits are the specification's, except for the rows reg9_shift,
reg6_shift, reg9_peak, reg6_peak, cout_midplate, pump_midplate,
ladder_step9, ladder_step6, reg9_ready_vout, ready_stress_lv, loadreg9_2ua
and noise9, which are the project's own. Row noise9 is an estimate
(section 8).

.. electrical table begin

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
     - Mismatch
     - View
   * - Output voltage, 9 V range
     - reg9
     - >= 8.73, <= 9.27 V
     - 8.999
     - 9
     - 9.002
     - 8.999
     - 8.92 to 9.061 (120 samples), schematic
     - extracted bb_pump
   * - Output voltage, 6 V range
     - reg6
     - >= 5.82, <= 6.18 V
     - 6.016
     - 6.011
     - 6.02
     - 6.013
     - 5.95 to 6.036 (120 samples), schematic
     - extracted bb_pump
   * - Mean against static set point, 9 V range
     - reg9_shift
     - >= -1.2, <= 1.2 %
     - 0.1131
     - 0.0779
     - 0.1613
     - 0.1863
     - none
     - extracted bb_pump
   * - Mean against static set point, 6 V range
     - reg6_shift
     - >= -1.2, <= 1.2 %
     - 0.3574
     - 0.2248
     - 0.4373
     - 0.3468
     - none
     - extracted bb_pump
   * - Ripple, 9 V range
     - ripple9
     - <= 200 mV
     - 85.98
     - 75.57
     - 112.7
     - 114.4
     - none
     - extracted bb_pump
   * - Ripple, 6 V range
     - ripple6
     - <= 200 mV
     - 94.81
     - 73.4
     - 113.3
     - 103.8
     - none
     - extracted bb_pump
   * - Start-up peak, 9 V range
     - reg9_peak
     - <= 9.27 V
     - 9.042
     - 9.039
     - 9.063
     - 9.052
     - none
     - extracted bb_pump
   * - Start-up peak, 6 V range
     - reg6_peak
     - <= 6.18 V
     - 6.062
     - 6.045
     - 6.074
     - 6.064
     - none
     - extracted bb_pump
   * - Start-up time to 8.82 V
     - start
     - <= 60 us
     - 25.21
     - 47.02
     - 21.01
     - 19.21
     - none
     - extracted bb_pump
   * - READY after EN, 9 V range
     - reg9_ready
     - <= 60 us
     - 27.2
     - 51
     - 22.8
     - 20.8
     - none
     - extracted bb_pump
   * - TIMEOUT during start-up, 9 V range (1 = high)
     - reg9_timeout
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - none
     - extracted bb_pump
   * - Output voltage as READY rises, 9 V range
     - reg9_ready_vout
     - >= 8.82 V
     - 8.975
     - 8.979
     - 8.984
     - 8.957
     - none
     - extracted bb_pump
   * - Supply current, 9 V range
     - idd
     - <= 80 uA
     - 33.74
     - not judged
     - not judged
     - not judged
     - none
     - extracted bb_pump
   * - Divider current
     - idiv
     - <= 0.5 uA
     - 0.301
     - 0.2618
     - 0.3541
     - 0.354
     - none
     - extracted bb_pump
   * - Output change, 0.5 to 4 ns phase edges
     - slope
     - <= 3 %
     - 0.1582
     - 0.7716
     - 0.003195
     - 0.003932
     - none
     - extracted bb_pump
   * - Least voltage rating margin
     - stress
     - >= 0 V
     - 0.1644
     - 0.1645
     - -0.01298
     - -0.004855
     - none
     - extracted bb_pump
   * - bb_ready's cells, least 1.8 V rating margin
     - ready_stress_lv
     - >= 0 V
     - not judged
     - not judged
     - -0.433
     - -0.3034
     - none
     - synthesised bb_ready, sky130hd transistor netlists
   * - Output stack, largest half
     - cout_midplate
     - <= 5.0 V
     - 4.641
     - 4.641
     - 4.641
     - 4.641
     - none
     - extracted bb_pump
   * - Pump stacks, largest part
     - pump_midplate
     - <= 5.0 V
     - 4.555
     - 4.797
     - 4.493
     - 4.412
     - none
     - extracted bb_pump
   * - Divider step error, 9 V range
     - ladder_step9
     - >= -1.0, <= 1.0 %
     - 0.3248
     - 0.497
     - 0.154
     - 0.2814
     - none
     - schematic
   * - Divider step error, 6 V range
     - ladder_step6
     - >= -1.0, <= 1.0 %
     - -0.6211
     - -0.4618
     - -0.7949
     - -0.6002
     - none
     - schematic
   * - Output voltage with a 2 uA sink, 9 V range
     - loadreg9_2ua
     - >= 8.73, <= 9.27 V
     - 8.986
     - 8.982
     - 8.982
     - 8.973
     - none
     - extracted bb_pump
   * - Output noise, 20 Hz to 20 kHz, pump idle (estimate)
     - noise9
     - <= 25 uV
     - 12.94
     - 10.75
     - not judged
     - 19.73
     - none
     - extracted bb_pump

.. electrical table end

The stress row misses at ff_cold and ff_hot on the comparator's hysteresis
mirror by 13 and 5 mV, and stays open with its figures (section 6), as
does the rating margin of bb_ready's library cells (row ready_stress_lv).
Every other row is met at every corner, row model and the rows of bb_ready
included (sections 11 and 14). The stretch limit of 100 mV on the 9 V
range's ripple is missed at ff_cold and ff_hot (112.7 and 114.4 mV), where
the larger caps of stages 1 and 2 push more charge a cycle.

6. Voltage ratings
==================

The ratings assumed for each device type are those of the kit's device
documentation ("SKY130 device details"). The reg9 bench judges every
terminal pair of every device over the whole run, EN-off discharge
included. The table below gives the highest voltage found against each
rating over the four corners of the final CI run on commit 5675c25
(extracted bb_pump, other blocks schematic). It is typed out by
`make datasheet-ratings` from the reg9 runs of a sign-off run.

.. ratings table begin

.. typed out by make datasheet-ratings (scripts/ratings.tcl)

.. list-table::
   :header-rows: 1
   :widths: 22 24 16 38

   * - Device
     - Rating
     - Highest seen
     - Where (corner)
   * - cap_mim_m3_1
     - 5.0 V across the plates
     - 4.68 V
     - xdut.xpump.xcu3 plates (ff_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V gate to source
     - 3.44 V
     - xdut.xpump.xmn2 gs (ff_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V gate to body
     - 5.13 V
     - xdut.xpump.xmd4 gb (ss_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 5.5 V body to source, reverse
     - 4.07 V
     - xdut.xpump.xmd4 bs (ff_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V gate to drain
     - 3.44 V
     - xdut.xpump.xmcts2 gd (ff_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V drain to source
     - 3.44 V
     - xdut.xpump.xmcts2 ds (ff_cold)
   * - g5v0d10v5 NMOS and PMOS
     - 10.5 V body to drain, reverse
     - 5.13 V
     - xdut.xpump.xmd4 bd (ss_cold)
   * - res_xhigh_po
     - 5.0 V across one segment
     - 1.85 V
     - xdut.xpump.xrt4 body (ff_cold)
   * - n-well and deep n-well to substrate
     - 11 V reverse
     - 10.31 V
     - xdut.xpump.xmcba well_reverse (ff_cold)
   * - well junctions
     - 0.3 V forward
     - 0.14 V
     - xdut.xpump.xmc5c well_forward (ss_cold)
   * - nfet_01v8, pfet_01v8
     - 1.98 V on every pair
     - 1.99 V
     - xdut.xcomp.xmhn ds (ff_cold)

.. ratings table end

The 1.8 V devices are rated at 1.98 V, the supply's top, which the kit's
model range (to 1.95 V) does not reach, so this is an assumption. At ff the
supply equals the rating, so any overshoot of a node past a rail counts
against it. Every node that switches rail to rail is therefore on
g5v0d10v5 devices, and each block's bench rates its devices again at a
10 ps step (rows icg_stress_hv to latency_stress_hv, met at every corner
with at least 0.51 V). In the closed loop the least 1.8 V margin is in
bb_comp's hysteresis mirror, whose PHYST node passes VDD while the bias
comes up at power-up: -0.013 V at ff_cold and -0.005 V at ff_hot (XMHN
drain to source), +0.164 V at tt. Row stress stays open there after four
attempts. The high-voltage devices, MIMs, resistors and wells keep a
margin of at least 0.16 V at every corner. The MIM figure is the clocked
closed loop. With the parts' leakage split 4 to 1, the midplate bench
puts up to 4.80 V across one part of a pump stack (row pump_midplate).

bb_ready's sky130hd cells are 1.8 V devices switching rail to rail, and in
the closed loop bb_ready runs as RTL between ideal bridges, so row stress
does not hold them. The ready_stress bench synthesises bb_ready within its
run by the flow's synthesis step, with its counts cut to 2, 3 and 4 so
that both outputs move within ten CLK periods, and simulates the gates
from the library's transistor netlists at 10 ps steps. The cells' least
1.8 V margin is -0.433 V at ff_cold and -0.303 V at ff_hot (row
ready_stress_lv, the CI run on commit 5675c25), on a node inside the PMOS
stack of an o41ai_1 cell that the reset kicks above VDD as EN falls, with
the flip-flops' internal stack nodes next. Like the 1.8 V clock path
before it was made thick, a 1.8 V cell that switches rail to rail keeps no
margin while VDD equals its rating, and the kit installed here holds no
standard-cell library of g5v0d10v5 devices. The row stays on the pending
list with these figures.

7. Divider current at 125 C
===========================

ngspice drops the temperature coefficient of the res_xhigh_po body,
because the kit models the body as a behavioural resistor. The idiv
figure of the reg9 bench therefore reads the same at -40 and 125 C
(0.354 and 0.353 uA at ff_cold and ff_hot, final CI run), and the current
at 125 C is worked out by hand below.

The kit's model for the body gives tc1 = -1.47e-3 - 5e-7 x rs per kelvin
and tc2 = 2.7e-6 per kelvin squared, with tnom = 25 C, where rs is the
sheet resistance. At the low resistance corner rs = 2000 - 300 = 1700
ohm/sq. The contact heads (tc1 = -4.3e-4, tc2 = -1.3e-5) add about 3 kohm
to the string and are left out. The steps are given in the table below,
for one of the 20 segments (W = 0.69 um, L = 475.6 um) and for the string.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Value
   * - Body of one segment at 25 C, 1700 x (475.6 - 0.06) / (0.69 - 0.056)
     - 1.275 Mohm
   * - String at 25 C, with the model's substrate term at 9 V
     - 25.44 Mohm
   * - String from the bench, 8.976 V / 0.3531 uA (ff_hot)
     - 25.42 Mohm
   * - tc1 at 1700 ohm/sq
     - -2.32e-3 /K
   * - Factor at 125 C, 1 - 2.32e-3 x 100 + 2.7e-6 x 100^2
     - 0.795
   * - String at 125 C
     - 20.23 Mohm
   * - Current at the bench's 8.976 V
     - 0.444 uA
   * - Current at 9.27 V, the top of the 9 V range
     - 0.458 uA

The current in silicon at ff_hot is therefore about 26% above the
bench's figure, and it stays 0.042 uA under the 0.5 uA limit at the top
of the range. At ss_cold (rs = 2300 ohm/sq, -40 C) the same sum gives a
string of about 40.7 Mohm and 0.22 uA at 9.0 V.

8. Output noise
===============

The output noise with the pump idle is given below as an estimate from
the noise bench in the final CI run on commit 5675c25 (extracted
bb_pump, other blocks schematic).
Row noise9 holds the integrated figure under 25 uV at tt, ss_cold and
ff_hot. bb_ready is held in reset in this bench, because its
co-simulation cannot serve several analyses in one run. It is an
estimate for three reasons.
ngspice has no periodic noise analysis and its devices are silent in
transient, so the pump's switching and the loop's bursts are not in it.
The clock is stopped and VOUT is held at 9.0 V by a 10 GH feed, which is a
short at DC and far above the output impedance in the audio band, in
place of the output stack's charge between bursts. The body of every
res_xhigh_po segment is a behavioural resistor that ngspice leaves silent
in its noise analysis, so the string's thermal noise is added from an AC
run by reciprocity (4 k T / R for each segment, through the impedance
that a unit current into VOUT sees across that segment).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, 20 Hz to 20 kHz
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - Integrated output noise (uV rms)
     - 12.94
     - 10.75
     - no figure
     - 19.75
   * - Spot noise at 1 kHz (nV/sqrt(Hz))
     - 157.5
     - 117.8
     - no figure
     - 248.4
   * - Divider string alone (uV rms)
     - 12.93
     - 10.74
     - no figure
     - 15.69
   * - Every other device (uV rms)
     - 0.33
     - 0.12
     - no figure
     - 12.0

The divider string dominates at tt and ss_cold. Its noise is close to the
k T / C limit of the 30 Mohm string against the 22 pF at VOUT, whose corner
lies near 240 Hz. Of the other devices, the output diode of bb_pump (XMOUT,
a diode-connected g5v0d10v5 NMOS, off while the clock is stopped) gives
most of the rest, and at ff_hot its leakage noise (12.0 uV) is close to the
string's own. The comparator's noise does not reach VOUT while the pump is
idle.

The kit gives a fully-on g5v0d10v5 NMOS negative thermal noise, and the
post script fails the run when any device's share is negative or not a
number. At ff_cold the 23 fully-on g5v0d10v5 NMOS of the idle logic
(bb_icg, bb_clkgen, the comparator's output and the divider's range
inverter) give such a share, so that corner has no figure. Their path to
VOUT runs through the pump's capacitors and off switches, or through the
comparator, but the total cannot be trusted without them.

The ripple (section 5) is deterministic, and its cycle at tt (12 cycles in
the 20 us window of reg9) lies far above the audio band.

9. Load regulation
==================

The loadreg bench runs the closed loop on the 9 V range with the
microphone's sink set to 0, 1, 2 and 3 uA. It starts from an operating
point with VOUT at 9.0 V and takes the mean over whole ripple cycles in
the last 20 us of a 40 us run. The figures come from `signoff sim
signoff/boltbias.toml loadreg --corner CORNER --at iload=0,1u,2u,3u` at
tt and ss_cold on commit 9e8d42b (extracted bb_pump, other blocks
schematic, bb_ready as RTL). Drift is the mean of the window's second
half less that of its first. Row loadreg9_2ua holds the mean with a
2 uA sink within the 9 V range's 3% at every corner in CI (section 5).

The table below gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Load (uA)
     - Mean VOUT (V)
     - Ripple (mV pp)
     - Drift (mV)
     - Cycles
     - IDD (uA)
   * - tt
     - 0
     - 8.999
     - 83.0
     - +6.3
     - 2
     - 15.1
   * - tt
     - 1
     - 8.989
     - 87.7
     - -0.6
     - 10
     - 33.9
   * - tt
     - 2
     - 8.986
     - 98.4
     - +0.9
     - 15
     - 52.9
   * - tt
     - 3
     - 8.977
     - 115.7
     - +5.0
     - 18
     - 72.5
   * - ss_cold
     - 0
     - 8.997
     - 64.8
     - +4.4
     - 2
     - 15.8
   * - ss_cold
     - 1
     - 8.989
     - 77.6
     - +1.1
     - 9
     - 39.4
   * - ss_cold
     - 2
     - 8.982
     - 83.3
     - +2.4
     - 7
     - 64.5

The output falls by about 7.5 mV per uA of load at tt and ss_cold, so every
load up to 3 uA at tt stays far inside the 9 V range's 3%. With no load
the ripple cycle is 5 to 6 us long and the window holds only two whole
cycles, so its drift is the largest. At 1 uA the mean lies 10 mV under
the reg9 bench's at tt, which starts from 0 V, and the window's drift
shows that neither run has settled to the millivolt.

At ss_cold with 3 uA the output does not regulate within the run, and
the post script fails it (no whole ripple cycle in the window). On commit
c747c07, before the larger caps of stages 1 and 2, an 80 us run (--at
iload=3u --at t_run=80u) passed 8.96 V at 59.4 us and peaked at 9.002 V
at 75.2 us, with fewer than two whole ripple cycles in the last 20 us.
That longer run was not repeated on commit 9e8d42b. About 3 uA is
therefore the most that the 9 V range can carry at that corner. The
plot below holds the runs of the table, so its ss_cold curve stops at
2 uA.

.. image:: plot_loadreg.png

10. Start-up
============

From EN rising with VOUT at 0 V, the output first reaches 8.82 V (2% below
9.0 V) in 25.2 us at tt and 47.0 us at ss_cold, the slowest corner,
against the 60 us limit, in the final CI run on commit 5675c25. The
highest output after start-up is 9.042 V at tt and 9.063 V at most over
the corners (row reg9_peak). The plot below shows VOUT and EN of the reg9
and reg6 benches at tt, and READY from bb_ready, which runs beside the
transistors in the same reg9 run.

.. image:: plot_startup.png

The regulation window of the same runs is shown below.

.. image:: plot_ripple.png

11. Start-up watch
==================

bb_ready is synthesisable logic clocked by CLK, which runs whether EN is
high or not. It counts runs of equal PUMP samples, one sample a CLK edge,
after a two-flop synchroniser. READY means that the output is at or above
its set point, and TIMEOUT that a start never arrived. The rules are given
in the table below, with every count in CLK edges (200 ns at 5 MHz).

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Output
     - Rises
     - Falls
   * - READY
     - On the loop's arrival: PUMP seen high once the first 16 edges
       after release are past, then low on two edges in a row. Also on
       16 edges of PUMP low in a row, which is an output already charged
       when EN rose.
     - On 64 edges of PUMP high in a row (12.8 us), which is a loss of
       regulation. It rises again on the next arrival. It is held low
       while TIMEOUT is high, and cleared by EN low.
   * - TIMEOUT
     - On 512 edges of PUMP high in a row (102.4 us, against the 60 us
       start-up limit).
     - Only when EN falls.

EN acts as an asynchronous reset. EN low clears both outputs at once,
without a clock edge, and a pulse of any length (0.1 ns included) does
so. Nothing else resets the watch. With EN tied to VDD, or rising together
with it, the flops keep their power-up state, so READY and TIMEOUT are
unknown, and TIMEOUT can come up high and hold READY low while the loop
regulates. The watch is released on the second CLK edge after EN rose,
and READY then returns on the next arrival or after 16 edges of PUMP low.
The synchroniser is not reset, so the first samples after release are
real.

Both outputs are synchronous to CLK and hold their state while CLK is
stopped. TIMEOUT cannot rise without CLK, and READY cannot report a
collapse of the output while CLK is stopped. The pump stops with CLK, so
VOUT then decays through the divider and the load while READY stays
high. Once CLK runs again, a collapse is reported 64 edges later. READY
must therefore be treated as stale while CLK is stopped and for 64 edges
after it restarts. An unknown PUMP gives unknown outputs in simulation of
the RTL, as it does in the gates.

The counts were sized from transistor runs of the schematic with the
extracted pump core at commit faaa27a (design notes, section 10). With EN
rising together with the supply, PUMP rose, fell and settled high within
1.06 us at every corner, so the arrival is not armed in the first 16 edges
(3.2 us), and 16 edges of PUMP low are far fewer than the 60 to 300 us
that PUMP stays low on an output left charged (an EN toggle, or RANGE moved
from 9 V to 6 V while EN was low). The load-regulation bench on a 1 uA
grid gave the longest bursts of GCLK below, at the largest load that the
pump holds at each corner. The drop count of 64 is three times the longest
(21 pulses), and row loadreg9_burst_2ua holds the bursts at 2 uA under
half of it in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - Largest load held
     - 4 uA
     - 2 uA
     - 5 uA
     - 6 uA
   * - Longest burst there (GCLK pulses)
     - 8
     - 7
     - 9
     - 21
   * - Longest burst at 2 uA, the CI run on commit 5675c25
     - 3
     - 7
     - 2
     - 3

In reg9 and reg6, bb_ready runs in Icarus through ngspice's d_cosim, with
bridges that switch at VDD/2 and drive the corner's rails. The figures in
the table below come from the CI run on commit 5675c25 (extracted bb_pump,
other blocks schematic, bb_ready as RTL).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - READY after EN, 9 V range (us, limit 60)
     - 27.2
     - 51.0
     - 22.8
     - 20.8
   * - VOUT as READY rises, 9 V range (V, at least 8.82)
     - 8.975
     - 8.979
     - 8.984
     - 8.957
   * - Start-up to 8.82 V, 9 V range (us)
     - 25.2
     - 47.0
     - 21.0
     - 19.2
   * - READY after EN, 6 V range (us)
     - 13.2
     - 21.0
     - 11.6
     - 10.6
   * - TIMEOUT during start-up, 9 V range
     - 0
     - 0
     - 0
     - 0

The logic bench (Icarus, around the real-number model at its tt
parameters) holds the cases below. The testbench's 54 checks and the reset
test's three, once on the RTL and once on the gates that the flow's
synthesis step makes within the run, passed with no unknown output after
reset in the CI run on commit 5675c25.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Behaviour
   * - Normal start, either range
     - READY on the third edge after PUMP's run of lows began, that is
       the fourth edge after PUMP first fell.
   * - EN rising just after the supply, having been low while VDD was up
     - PUMP's rise and fall while the comparator's bias settles arm
       nothing, and READY comes on the real arrival.
   * - Output already charged (EN toggled, RANGE moved to 6 V with EN
       low, with no load and with 0.4 uA)
     - READY after 16 edges of PUMP low. No TIMEOUT while VOUT decays to
       the 6 V set point and the loop takes over.
   * - Load beyond the pump after READY
     - READY falls on the 64th edge of PUMP high, and TIMEOUT rises on
       the 512th.
   * - CLK stopped, before or after READY
     - Both outputs hold. After a collapse with CLK stopped, READY falls
       64 edges after CLK restarts and returns on the next arrival.
   * - EN low for 0.1 ns between two edges
     - Both outputs clear at once, and READY returns on the next arrival
       or after 16 edges of PUMP low.
   * - PUMP unknown on three edges
     - The outputs go unknown in the RTL, as in the gates, instead of a
       clean decision.

bb_ready is placed and routed on sky130hd by the stock OpenROAD flow
(flow/), with the slow (1.60 V, 100 C) and fast (1.95 V, -40 C) libraries
and a 5% derate. In the CI run on commit 5675c25 the worst setup slack was
157.8 ns, the worst hold slack 0.099 ns and the routed layout had 0
violations.

12. Clock-edge insensitivity
============================

With regulation held off and a fixed load that holds the output near 9 V
at tt, the slope bench drives the four phases into the extracted pump core
with 0.5 and 4 ns edges. The output changes by at most 0.77% over the
corners (row slope in section 5), against 3%. The bench has only these two
edge times, so the plot below joins two points a corner.

.. image:: plot_slope.png

13. Layout
==========

The pump core bb_pump is drawn by a Magic script from the kit's device
generators. It measures about 806 x 174 um (140,520 um2) inside its
substrate ring and passed DRC and LVS in the final CI run on commit
5675c25. Its extracted netlist is what the closed-loop, slope and model
benches simulate, and its own open-loop output under 1.4 uA was 9.35 V at
the slow, cold, low-capacitor corner against 9.27 V (row pump_open of the
core's configuration).

Each stage is one column with its deep n-well pocket. The transistors of
every column are the same drawing, except that stage 3's M_D sits in
pocket 3 above stage 4's, with its body on V2, and pocket 3 is 1.3 um
taller. The caps are not alike: stages 1 and 2 have a 30 um and a
22.17 um unit, stage 3 one 30 um unit, and stages 4 to 7 a two-by-two
stack of 30 um units. The aux caps come in three forms (one 15.62 um
unit, two stacked 22.17 um units, three stacked 27.2 um units). Each MIM's
top plate is strapped by one via 3 column at its ends only, and
`make layout` fails if the extraction counts more than 0.5% of any MIM
twice through metal 4 over its bottom plate (the largest share is 0.39%).
A p+ ring on VSS surrounds the core, with taps between the columns, and
every deep n-well sits at least 6.4 um inside it, so the well spacings
hold whatever is placed beside the macro.

bb_ready is placed and routed by the stock flow on a die of 5825 um2,
1345 um2 of it standard cells other than fill (section 11), in the final
CI run on commit 5675c25. The other
analog blocks are not drawn yet, so the area of the whole IP is not known.
The picture below is made by `make layout-png`.

.. image:: bb_pump_layout.png

14. Model
=========

model/boltbias_model.sv is a timed real-number SystemVerilog model of the
whole IP, run in Icarus. The pump is a ladder of seven stage nodes, each
with its pump capacitance and parasitic, and every stage also carries its
aux node and its switch gate as states, with VBOOST and VOUT beside them.
The clock edges kick the stage and aux nodes through their caps. The aux
inverter's PMOS pulls the switch gate to the aux node, and its NMOS pulls
it to V(k-1). Each aux node is refilled through M_D and lifted by the
junction of M_D's p-well. Each device conducts through a law continuous
from weak to strong inversion,

   I = i0 (F((Vg - Vs - Vt) / s) - F((Vg - Vd - Vt) / s)) / (1 + theta Vov),
   F(x) = ln^2(1 + exp(x / 2)),

with the source the lower terminal and the switch's threshold falling
with its drop, because its p-well sits on V(k-1). Every switch has its
body diode in parallel, exponential up to a knee and a straight line
above it, as the kit's junction is. The output device and the boost diode
follow the same law tied as a diode. The divider has its ratio and its
ladder's step ratio on each range, the comparator two thresholds and a
delay on each edge, the latch passes whole CLK periods, and the clock
generator adds its t_d.

The model bench (`model` in the sign-off) runs short block decks at each
corner through the same netlists as the benches, with the pump core
extracted. A sweep deck gives every law at the corner: the switch's gate
drive at drops of 0.1 and 0.4 V, the aux diode at two body biases, the
aux PMOS, the switch tied as a diode, and the body junction to 1.5 V.
The bench then runs a transistor start-up of the whole IP from EN to
8.82 V, starts the model from the node voltages that the transistors
hold when EN rises (VOUT sits at 0.33 V at ff_hot), and compares the two
start-up times. It also prints the worst error over the one-volt steps
of the start-up (the time from each whole volt to the next, read on
VOUT's mean over each clock period, up to 8.82 V), and the model's own
ripple on the 9 V range over the last 20 us of a 150 us run, which the
table puts beside reg9's. The table below gives the CI run on commit 5675c25.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - Start-up, model (us)
     - 25.30
     - 47.30
     - 21.50
     - 19.90
   * - Start-up, transistors (us)
     - 25.21
     - 47.02
     - 21.01
     - 19.21
   * - Error (%, limit 10, row model)
     - 0.37
     - 0.60
     - 2.35
     - 3.60
   * - Worst one-volt step error (%)
     - 8.96 (1 to 2 V)
     - 15.15 (4 to 5 V)
     - 11.20 (1 to 2 V)
     - 21.88 (1 to 2 V)
   * - Ripple, 9 V range, model (mV)
     - 85.0
     - 64.1
     - 69.9
     - 125.0
   * - Ripple, 9 V range, reg9 (mV)
     - 85.98
     - 75.57
     - 112.7
     - 114.4

Row model is met at every corner. The steps keep a smaller form of the
shape that the fixed-resistance model had: at ss_cold the model is 3 to
15% slow on each volt from 1 to 7 V and fast on the two steps above
7 V, and the two nearly cancel in the start-up time. The worst step is the
first volt at ff_hot, where the transistors climb faster than the model
for the first 1.5 us after EN (design notes, section 11.6).

The model also gives what transistor runs cannot reach: a 50 ms record at
tt on each range (`make model-record`). Its output and burst pattern are
shown below, and then the spectrum of the ripple from 20 Hz to 20 kHz,
both from `make model-record` with the model of commit 20fb870 and the tt
parameters of tb/model_params_tt.txt.

.. image:: model_record.png

.. image:: model_spectrum.png

bb_ready's self-checking testbench (tb/) runs around the model with its tt
parameters (tb/model_params_tt.txt, written by `make model-params`).

15. Bias and stability
======================

No block is self-biased. IBIAS comes from outside the IP, and bb_bias only
mirrors it to bb_clkgen and bb_comp, so no start-up circuit is needed.
bb_clkgen's thick-oxide starved stages take their gate from a g5v0d10v5
diode on a 1:1 copy of IBIAS (NBIASH, about 1.0 V). No amplifier closes a
linear loop. The comparator is hysteretic and the loop regulates by
passing or skipping whole clock periods, so no stability row applies, and
the only start-up is the loop's own, given in section 10.