============================
boltbias design notes
============================

Each entry is a failure met while the first cut was designed, with its
cause and the change that removed it. Figures come from the schematic, on
the block benches named, at tt unless a corner is given.

1. Pump
=======

1.1 Wide switches made the output depend on clock slope
-------------------------------------------------------

With charge-transfer switches of W = 10 um, a scratch run at tt with a
2 Mohm load gave 9.369 V with 0.5 ns edges and 9.122 V with 4 ns edges, a
2.6% change. Reverse current flowed through the switch while the phase
edge was still moving. At W = 3 um the same run changed by 0.08%.

1.2 Floating stack middles broke the operating point
----------------------------------------------------

The middle plates of the series MIM stacks have no DC path. Gmin and
source stepping failed, and ngspice fell back to a transient operating
point without saying so. A shunt on every node converged but left the
middles at 0 V, so one half of a stack saw about 1.5 V more than the
other. Every bench that holds bb_pump now starts at power-up from all
nodes at 0 V (uic) with the supply ramped in 100 ns, which is how silicon
charges the stacks.

1.3 M_D's body on V(k-3) overstressed it
----------------------------------------

With the diode-connected NMOS that refills Vaux in a p-well on V(k-3),
its body-to-source voltage reached 5.66 V at VOUT = 9.2 V. M_D runs at a
few nA, so its body effect lowered Vaux by only about 0.6 V, not the
1.6 V expected. The p-well was moved to V(k-2), which gives 3.98 to
4.42 V at 9.27 V over the corners.

1.4 Switch gate above threshold at the CLK edge
-----------------------------------------------

With M_D at W = 1, L = 1 and the auxiliary PMOS at W = 4, the switch gate
stood 0.07 to 0.23 V above threshold when CLK moved, because M_D refilled
Vaux within t_d. A weaker M_D (W = 0.42, L = 4, and L = 8 in stage 1) and
an auxiliary PMOS of W = 16 bring every stage below threshold at every
corner. The cost is a forward-biased PMOS drain junction for a few ns of
every cycle (section 1 of the design review table).

1.5 An n-well above its rating
------------------------------

The stage 7 clamp first went to the boost node, which put an n-well at
VOUT + 1.8 V, 11.1 to 11.3 V at 9.27 V against the 11 V rating. The clamp
now goes to VPUMP, and the highest n-well is 10.4 to 10.6 V.

2. Clock generator and gating latch
===================================

2.1 Starving device at the rail
-------------------------------

With the starving device at VSS and the switch at the output, t_d fell to
2.7 ns on one edge and 0.6 ns on the other. The L = 4 device idles in
triode, and its channel charge jumps onto the few-fF output when the
switch closes. The starving device now sits next to the output.

2.2 One inverter starved on both rails
--------------------------------------

t_d grew to 29 to 35 ns. While one side pulls, the other side's starving
device keeps feeding the output from its floating source node. Two
NMOS-starved inverters in series replace it.

2.3 Kick on NBIAS
-----------------

Each starved stage's switch node steps by about 0.1 V at an edge and
kicked NBIAS down by about 12 mV through the starving devices' gate
capacitance, which cut the starving current during the delay itself. A
local 0.8 pF gate capacitor holds the dip to 6 to 8 mV.

2.4 Leakage with the clock stopped
----------------------------------

The gated current was 16.3 uA at ff_hot, because an off PMOS of
L = 0.15 um leaks about 180 nA/um there. Every PMOS of bb_clkgen is drawn
at L = 0.18 um, which gives 0.16 uA.

2.5 Bench step size
-------------------

A PUMP edge in the latch bench that started at the same instant as a CLK
edge stopped ngspice with "timestep too small". The sweep carries an odd
0.1 ns offset. A 20 ps step limit also made the runs five times slower
for the same figures within 0.02 ns.

3. Comparator and divider
=========================

3.1 Cross-coupled load too slow
-------------------------------

Diode loads with cross-coupled PMOS (ratio 1.06) took 540 ns to decide at
10 mV of overdrive, because the losing node rose to the rail and had to
come back about 1 V on a few hundred nA. Plain diode loads with the
hysteresis current steered by the output replace them.

3.2 Idle current at ff_hot
--------------------------

The comparator drew 8 to 9 uA at ff_hot while VFB sat in the hysteresis
band, because the second stage's output rests about 0.3 V inside the
rails and the following inverter conducted. That inverter is now starved
from PBIAS (0.5 uA) and NBIAS (0.25 uA).

3.3 Offset over budget
----------------------

The offset was 3.3 mV sigma, 1.1% at 3 sigma against the 1.0% budget.
The first stage's gain is only about 1.5, so the second-stage mirror
counted almost one for one. Its NMOS went from L = 2 to L = 4, which gives
2.6 mV.

3.4 Mux resistance near threshold
---------------------------------

At 0.9 V on a 1.62 V supply both halves of each transmission gate sit near
threshold, about 1.4 Mohm at ss_cold for W = 2 and 4 um. Gates of W = 10
and 16 um at L = 0.15 um bring it to 100 to 250 kohm, with about 20 pA of
off leakage at ff_hot.

3.5 Inverter threshold at ss_cold
---------------------------------

A high inverter threshold after the second stage failed at ss_cold, where
the PMOS threshold is 0.9 to 1.0 V. Moving the threshold onto the NMOS
side slowed ff_hot to 179 ns and was not kept.

3.6 Hysteresis source in the model's longest bin
------------------------------------------------

The 40 nA hysteresis source was two PMOS of W = 0.5, L = 17 um in series.
In the closed-loop run their shared node fell to -3.7 V during power-up,
though both devices were on, which no charge path explains. Lengths over
8 um fall in the model's longest bin. Four devices of L = 8 um in series
give the same current (hysteresis 3.39 mV at tt) and no such excursion.

4. Closed loop
==============

4.1 Charge spill in the starved inverters
-----------------------------------------

In the joined loop the two starved nodes of bb_clkgen rose 0.85 V above
VDD at every GCLK edge, because two W = 2, L = 4 starving devices per
stage spilled their channel charge onto a node of about 13 fF when the
switch below them closed. One W = 0.7, L = 1 device per stage carries
about the same current with a tenth of the channel. t_d is now 4.5 and
5.4 ns at tt and 3.1 to 7.7 ns over the corners.

4.2 Trapezoidal ringing on latch nodes
--------------------------------------

With the default trapezoidal integration, a stacked node of bb_icg went
to 3.0 V and stayed there while its neighbour rang point to point by
0.2 V. The closed-loop and slope benches integrate with Gear, which
removed it. The overshoot that is left is gate-drain coupling at the
latch's edges (section 3 of the design review table).

4.3 Static set point needs a settled divider
--------------------------------------------

The first static set point in the closed-loop bench ramped the replica's
VOUT 20 us after power-up and read 6.038 V on the 6 V range with 60 mV of
hysteresis, against 5.986 V and 25 mV on the trip bench. The ladder passes
about 94% of a step at once and the rest settles through the 30 Mohm
string, so VFB still lagged. The replica now waits 90 us and ramps at
under 5 mV/us.

4.4 Start-up overshoot from the divider's lag (open)
----------------------------------------------------

The ladder's capacitors pass about 94% of a fast VOUT change to VFB, the
rest being lost to the comparator's gate, the mux junctions and the
string's poly capacitance to substrate, and the remainder settles through
the 30 Mohm string with a time constant of about 30 us. During start-up
the loop therefore regulates VOUT high and then walks it down. In the
reg9 run at ss_cold VOUT peaks at 9.26 V at 45 us, and the mean still
falls by about 8 mV every 5 us in the window from 75 to 95 us. The rows
are met, but the window's mean is not yet a settled value. The fix is to
raise the ladder's upper capacitors by the parasitic load at TAP9 and
TAP6, so that a step divides at once as it does at DC. It is not made
yet.

5. Row stress, second attempt (1.8 V logic)
===========================================

Block figures below are the fine-step (10 ps) margins that the block
benches now print (icg, clkgen, comp and latency .stress_lv_margin_v),
schematic, at tt, ss_cold, ff_cold and ff_hot.

5.1 Floating stack nodes in bb_icg
----------------------------------

Every series pair of the first cut (the open NOR, the request NAND, the
tri-state latch input and keeper, the output NAND) left its shared node
cut off from both rails whenever the device at the rail turned off after
its partner, and its gate charge landed there: keep_p 0.43 V above VDD in
reg9. Each two-input gate now has one input on parallel devices at a rail
and the other on a single device whose far end is a full inverter output
that is the inverse of the first input (clk_b for the open NOR, en_b for
the request NAND, keep for the output NAND), and the latch is a
transmission-gate latch fed from inverter outputs. No node of the cell is
ever left without a conducting path to a driven node. The delay line is
minimum short-channel inverters into MOS capacitor pairs, not L = 1
inverters.

5.2 Sub-ns edges overshoot the rail at ff
-----------------------------------------

With 5.1 alone the icg bench gave +0.077, +0.219, -0.119 and -0.094 V:
every node switched in 40 to 80 ps at ff_cold, and each inverter output
overshot by its input's slew times a few ps of the holding device (keep
at 2.09 V when enable rose in 50 ps). A scratch chain of minimum
inverters at ff_cold overshoots 78, 31, 10 and 4.7 mV for input edges of
0.1, 0.3, 1 and 2 ns; a pair of W = L = 2 MOS capacitors on a node makes
0.4 to 0.7 ns edges and about 7 mV on the next node. Every node of
bb_icg but the request's now carries such a pair: +0.165, +0.306, -0.013
and -0.012 V. The cost is about 3.5 uA at tt in reg9 (idd 26.0 uA) and a
CLK to GCLK delay of 4.5 ns at tt (3.1 ns ff_cold, 6.6 ns ss_cold). No
edge can meet 0 V at ff, where VDD equals the rating: the 1 ns CLK edge
of the benches alone puts clk_b about 10 mV above VDD.

5.3 Starved stages of bb_clkgen
-------------------------------

The NMOS switch at VSS below each starving device left the node between
them floating (slow_b 0.21 V under VSS, clkgen bench -0.198 V at
ff_cold). The starving device's source now goes to a full inverter output
that is the inverse of the stage's input (gclk_b, and a new inverter
slow_x for the second stage), and each starved node carries a W = L = 1
MOS pair. With that load, devices of W = 2.1, L = 1 gave t_d of 7 to
10.5 ns and W = 4.2, L = 1 gave 4.9 to 7.2 ns but -0.137 V at ff_hot
(slow_b 2.12 V at the GCLK fall, through the wide device's gate
capacitance). W = 3.2, L = 0.5 keeps the gate small: t_d 5.4 and 6.3 ns
at tt, 4.7 to 8.4 ns over the corners, margins +0.121, +0.280, -0.054
and -0.066 V. What is left is the fan-out-of-5 driver chain (early_b at
ff_cold, 56 mV past the rail) and the starved nodes' fast rising edge at
ff_hot. PBIAS, unused, is no longer a port.

5.4 Hysteresis source of bb_comp
--------------------------------

The four L = 8 devices in series had three inner nodes held only through
channels of a few tens of nA (XMH2 drain to body 2.05 V in reg9). One
W = 0.42, L = 8 device on PBIAS gave 12.6 mV of hysteresis. An L = 8 copy
of NBIAS into a wider diode gave 7.2 and 6.4 mV for diodes of W = 1.26
and 2.1, and a W = 4.2 diode mirrored only 1.8 to 1 onto the W = 0.42
source (narrow-width shift). Five unit diodes onto two units gave 3.9 mV
at tt but 5.0 mV at ff_hot, and the latency bench's step then passed the
upper threshold by too little: 150.5 ns at tt, 191 ns at ff_hot. The
source is now a chain of minimum units from PBIAS (one unit into four NMOS
diode units, one NMOS unit into a PMOS diode unit, one PMOS unit out):
hysteresis 3.44, 3.53, 3.37 and 3.31 mV, offset -0.91, +0.02, -1.00 and
-2.72 mV, latency 128.7, 145.2, 117.7 and 101.9 ns (first cut 126.4,
136.3, 104.6 and 108.5 ns).

5.5 Block benches and the stress files
--------------------------------------

The block benches integrate with Gear, as the closed-loop benches do, and
source their own stress control files, which `make stress` types out
under build/stress/ (comp judges XCOMP and XSTEP, latency judges XCOMP
over the 9 V range's step). A run of reg9 that sources a control file
made from other cells than it simulates gets a blank for every pair on a
node that its netlist lacks, and the reader refuses the file: make stress
must not run while a bench is running.

6. Middle plates, ladder and start-up
=====================================

6.1 Two stacks with no safe tie node
------------------------------------

A tie pins its middle plate's mean to its node's mean, so the part below
the plate carries that node's own pump-cap voltage. For the boost stack
(about 9.4 V) and stage 7's aux stack (about 8.3 V) no pump node of their
phase kept both halves under 5.0 V at 9.27 V (the upper half of the boost
stack saw 6.4 V on V2, the lower 5.2 V on V4). Both are now three MIMs in
series with ties on V2 and V4. The midplate bench gives 4.71 V at tt and
4.81 V at ss_cold for the worst part (C_u6 and C_u7 upper halves).

6.2 Divider shared the pump's ramped supply
-------------------------------------------

The first middle-plate bench gave 5.10 V on bb_cout (split 45%), because
the divider shared the ramped supply, its operating point had VDD = 0 and
the mux junctions pulled the string down. The divider now has its own
steady supply in that bench.

6.3 Ladder 9 to 10% low
-----------------------

The string's own poly capacitance (about 32 fF a node) draws its charge
from the taps through the string after a step, so two microseconds after
a fast VOUT step the taps were 9 to 10% below the DC ratio. XC1, XC2 and
XC3 were raised to 1.13, 1.18 and 7.30 pF. The ladder bench gives +0.41 to
+0.65% on TAP9 and -0.21 to -0.48% on TAP6 over the four corners, and
reg9's peak after start-up fell from 9.299 V to 9.033 V at tt (schematic).

6.4 Set-point copy in the closed-loop runs
------------------------------------------

With the ladder compensated, the copy of the divider and comparator that
gives the static set point starts at its DC division (.ic on every string
node) and ramps 1.5% each way in 20 us after a 45 us wait. In a run of the
copy alone at tt it read 8.979 V and 5.988 V, within 0.09% of the trip
bench (8.971 V and 5.986 V). reg6 now ends at 90 us (230 us before), and at
ss_cold it gave 6.009 V, ripple 72.8 mV, peak 6.044 V and shift 0.27%
(signoff sim, schematic of every block).

6.5 Wiring of the drawn core costs start-up
-------------------------------------------

The extracted core carries 53 to 95 fF from each pump node to the
substrate (tracks, tie tracks and pocket rings) and about 25 fF on each
aux node, against 15 fF and 8 fF in the schematic's estimates. At ss_cold
the pump bench's open-loop output fell from 10.89 V to 9.57 V and the
first arrival at 8.82 V moved from 34.6 us to 75.0 us, with the switches
of stages 6 and 7 at 0.63 V and 0.34 V of gate drive. Moving the channel
tracks from 1 to 2 um pitch gave 86 mV back. A trial on the same
extraction with every aux and boost cap 1.5 times larger reached 8.82 V at
54.8 us, but the larger MIMs did not yet fit the column (DRC and LVS
failed at the third MIM row), so the change was taken back at first. In
the closed loop (reg9, extracted core) the output then first reached
8.82 V at 59.6 us at ss_cold, which met row start by 0.4 us only. Section
7.1 gives the fix.

6.6 Aux PMOS drain forward on its n-well
----------------------------------------

XMP1's drain sits 0.82 V forward on its n-well at tt in steady state,
0.89 V at ss_cold and ff_cold and 0.63 V at ff_hot. From the model's
drain-well diode current, integrated over 75 periods at 9.27 V, the charge
is 0.51 fC a cycle at tt, 0.03 fC at ss_cold and ff_cold and 2.55 fC
(about 13 nA) at ff_hot. A stronger refill diode (L = 6 and 5 instead of
8) gave only 0.80 and 0.78 V. Moving the n-well to V2 would remove the
forward bias but raise VG1's floor and leave CTS1 on at the CLK edge, so
it was not made.

6.7 Discharge after EN falls
----------------------------

reg9 must run on until VOUT is below 2 V, so that stress covers the chain
draining behind VOUT. With the window ending at 110 us and the run at
270 us, VOUT was still at 2.68 V at tt and 3.26 V at ss_cold, falling
about 30 mV/us (extracted core). The run now ends at 340 us.

7. Crossings, larger aux caps and row stress, third attempt
===========================================================

7.1 Aux and boost caps 1.5 times larger
---------------------------------------

The failed fit of 6.5 put the third MIM row's capm on top of the join
from the second row to the third (via3 at 134.4 to 135.8 um). The third
row now sits at 137.5 um, about 2 um above that join, and the column
pitch stays at 97 um, because stage 7's 27.2 um stack only reaches into
the empty space of column 8 above the phase buses. Every aux cap and the
boost cap is 0.50 pF (0.33 pF before), with MIM sides of 15.62, 22.17
and 27.2 um, and the area grew from 1.236e5 to 1.328e5 um2. No tie moved.
With signoff sim on the extracted core, the pump bench at ss_cold reached
8.82 V at 55.6 us (75.0 us before) with 1.01 V and 0.53 V of gate drive
on stages 6 and 7, and reg9 started in 50.4 us at ss_cold and 28.0 us at
tt. ripple9 rose by about 2 mV at ff_cold (101.95 mV) and the 1.8 V
stress margin at tt fell from +0.063 to +0.031 V, both from the heavier
early phases.

7.2 Pump at slow, cold and low capacitors
-----------------------------------------

make crossings ran the pump core's bench at ss, 1.62 V, -40 C with low
resistors and capacitors. With the 0.33 pF aux caps the output settled at
7.79 V under the full load, far under 9.27 V. The kit's low MIM corner
gives 1.778 fF/um2 and 0.03 fF/um of edge against 2.231 and 0.35 at the
high corner that ss_cold uses, so each aux cap lost about a quarter
against its fixed wiring, and the switches of the last stages no longer
turned on. With the caps of 7.1 the same case gives 9.29 V (signoff sim
of pump_core, extracted core), and it is kept as the corner ss_cold_lowc
of row pump_open in the core's own sign-off. The margin there is 20 mV
only.

7.3 Phase lines pushed past the rails
-------------------------------------

In reg9 at ff_hot (extracted core) CLK went 0.144 V above VDD at 2.7 us,
during start-up. CLKB began to rise about 0.4 ns before CLK left VDD,
while CLK's PMOS still held the line, and with the pump's nodes close
together and its switches on, CLKB's edge drove charge through the
flying caps and switches into CLK. CLKB, CLKEB and CLKE were pushed past
their rails by 29 to 59 mV the same way. Skewing the predrivers so that
the held line lets go first only moved the excursion to the other rail
(CLK 0.147 V under VSS), because at start-up the two lines move each
other's edges by 0.1 to 0.4 ns from one period to the next. The CLK and
CLKB output pairs are now g5v0d10v5 devices, which take such an excursion
within their rating, driven by three 1.8 V stages each. In reg9 at
ff_hot the least margin went from -0.164 V (CLK driver) to -0.075 V (the
CLKEB driver), at ff_cold it stayed at -0.048 V (the starved node
slow_b), and idd at ff_hot rose from 33.1 to 38.7 uA (signoff sim, before
the caps of 7.1). The starved and fan-out nodes of bb_clkgen pass the
rail by 48 to 65 mV from their own edges, with no pump involved, while VDD
equals the 1.98 V rating at ff, so the row stays on the pending list.


8. Start-up watch, datasheet benches
====================================

8.1 d_cosim cut the time step tolerance
---------------------------------------

With bb_ready co-simulated in reg9, ngspice printed "Reducing trtol to 1
for xspice 'A' devices", and the first 15 us of reg9 at tt took 317 s of
CPU against 196 s without bb_ready. The decks set the control variable
xtrtol to 7, ngspice's default that every other bench runs with, and the
same 15 us then took 169 s. reg9 at tt with bb_ready (signoff sim,
extracted core) gave READY at 29.8 us after EN, 2.0 us after VOUT first
reached 8.82 V, with TIMEOUT low and both outputs low again after EN fell.

8.2 Reset with no event on EN
-----------------------------

In the reset test, EN given 0 at its declaration left READY and TIMEOUT
unknown until the first CLK edge, because bb_ready's reset is edge
triggered and a constant 0 makes no edge. The reset test drives EN from
time 0 as a pin does, and in reg9 both outputs read 0 V from the start of
the run through the bridges.

8.3 The divider made no noise in .noise
---------------------------------------

The kit models each res_xhigh_po segment's body as a behavioural
resistor, which ngspice leaves silent in .noise. The first estimate gave
0.33 uV from the contact heads and devices alone. The noise bench adds
each segment's thermal noise by reciprocity from an AC run (4kT/R times
the squared transfer from that segment to VOUT), which gives 12.9 uV at
tt, close to the kT/C limit of the output capacitor. At ff_cold two fully
on g5v0d10v5 clock drivers return a nan noise share, so that corner has
no figure.

8.4 Load-regulation runs from a preset state overshot
-----------------------------------------------------

Starting the load-regulation bench with only VOUT preset and every other
node at 0 V pulled VFB 0.33 V low within 0.5 us, and the loop overshot to
9.6 V. The bench now starts from an operating point with the supply on
and presets VOUT only, and VFB then tracks within 1 mV.

8.5 The model starts up early at ss_cold
----------------------------------------

The model bench's first cut started 20.8% early at ss_cold. Its switch
resistance came from the nodes' settling, but the pump's output
resistance between its two held outputs was 694 kohm at ss_cold against
599 kohm for the ladder with fully settled switches. The switch
resistance is now raised to the measured output resistance where that is
the larger, and the model then meets the pump's current at 6.5 V. The
error fell to 14.8% (model 39.91 us, transistors 46.82 us), and tt,
ff_cold and ff_hot are within 4.3%. A comparison one volt at a time shows
the model exact up to 2 V and the transistors 1.1 to 1.4 times slower per
volt from there on. With the output rising at 0.2 V/us and averaged from
4.5 to 5.5 V, the extracted pump core gives 5.71 uA at ss_cold against
7.69 uA from the model's ladder, while at tt the two agree (9.59 and
9.49 uA). The switches of stages 2, 3 and 7 have 0.9 to 1.0 V of gate
drive at ss_cold, near threshold, and the aux nodes, refilled by weak
diodes, fall about 0.12 V behind while the output rises, so the switches
slow from 4.5 to 8 ns to as much as 59 ns. A switch resistance fitted to
the rising current needed 56 kohm with a -0.63 V output drop and broke
the held current, so it was not adopted. The row stays open at ss_cold.
A model that carries each stage's aux level and a switch resistance that
depends on gate drive would be the next step.

8.6 Benches left on the old top-cell ports
------------------------------------------

READY and TIMEOUT were added to the top cell while the model, load
regulation and noise benches were written in parallel against the old
eight ports. The model bench's start-up deck failed on the port count in
a CI run and was mended before the final one. loadreg.sp and noise.sp
run in no row, so CI did not see them fail. loadreg.sp now holds
bb_ready as reg9 does, and signoff sim of loadreg at tt with 1 uA gave
8.9755 V (8.9761 V before the new ports, extracted core).

With bb_ready on the ports, noise.sp printed no figure. A d_cosim
instance runs its vvp once, and the bench's op, ac and noise analyses
found it spent ("This VVP simulation has already run and can not be
reused", then "mismatched input counts 3/0"). bb_ready takes no part in
the small-signal path, so the noise bench now defines its own bb_ready
that holds READY and TIMEOUT low through 1 Mohm, as the logic does with
the clock stopped before the first arrival. signoff sim of noise at tt,
ss_cold and ff_hot then gave 12.94, 10.75 and 19.75 uV, the figures of
commit e7c531b to four digits (extracted core).

Both benches now have rows (loadreg9_2ua and noise9), so that CI runs
them and a change of ports or a broken measure fails the run. A bench
that no row uses is never run by the sign-off.

The start-up deck of the model bench had a copy of the closed-loop
stimulus, which is how it missed the port change at first. The static
set-point copy now has its own file, and the start-up deck includes the
closed-loop stimulus itself. Since that split, the microphone's lines
come before the set-point copy in reg9 and reg6. reg6 at tt (signoff sim)
gave ripple 88.94 mV, mean 6.0080 V and idd 26.51 uA, against 90.42 mV,
6.0079 V and 26.68 uA from the same bench on the commit before, which
repeats the earlier CI run to the last digit. The circuit is the same,
so about 1.5 mV of ripple is the spread that the order of the netlist
alone gives the loop's burst phasing. The model bench at tt gave the
same start-up times as before (27.81 us transistors, 28.10 us model).

9. Thick-oxide logic, core straps and row stress, fourth attempt
================================================================

Three attempts showed that sizes cannot hold a 1.8 V node that switches
rail to rail inside the 1.98 V rating while the supply sits at 1.98 V. The
clock path and the comparator's output side were therefore rebuilt from
g5v0d10v5 devices. Block figures below are from signoff sim of the bench
named at a 10 ps step, schematic.

9.1 Gating latch from static gates
----------------------------------

At ss_cold the thick devices' Vtn + abs(Vtp) (0.97 + 1.14 V) is above the
1.62 V supply, so the transmission-gate latch of bb_icg could not be kept.
The latch is now a cross-coupled NAND pair, written through set_b =
NAND(open, want) and reset_b = NAND(open, want_b). While the latch is shut
both are high, so nothing in the holding path switches. Each gate keeps
the old rule: its second input is a single device whose far end is the
inverse of the first input, so no stack node floats. The delay line is
six minimum inverters with W = L = 1 MOS pairs, and the edge-rate pairs
that only served the 1.8 V ratings are gone. The icg bench gives no runt
and no pulse with EN low at every corner, CLK to GCLK 3.25 ns at tt
(4.94 ns ss_cold, 2.13 ns ff_cold), and a gated current of 0.66 uA at tt
against 3.43 uA before.

9.2 Starved stages on NBIASH
----------------------------

The thick starving NMOS need about 1.0 to 1.1 V of gate, which the 0.7 V
NBIAS line cannot give at ss_cold. bb_bias now has a g5v0d10v5 diode
(W = L = 1) on a 1:1 copy of IBIAS, NBIASH, 1.03 V at ss_cold. A starving
NMOS of W = 2, L = 1 into W = L = 1.5 MOS pairs gave a t_d of 15.8 ns at
tt, and wider devices at L = 1 did not help (7.2 ns at W = 10), because
most of a starved node's 20 fF is the thick devices' own drain and overlap
capacitance. Starving devices of W = 5, L = 0.5 with W = L = 1 pairs give
t_d of 4.6 and 5.9 ns at tt, 6.1 and 8.5 ns at ss_cold, 3.3 and 4.1 ns at
ff_cold and 4.0 and 4.8 ns at ff_hot (clkgen bench, 2 to 15 ns asked). A
1.8 V MOS capacitor of W = 20, L = 10 on NBIASH holds the edges' kick to
about 4 mV, and its gate sits near 1 V, well inside its rating.

9.3 Current cost of the thick clock path
----------------------------------------

At the same drive, thick devices at L = 0.5 carry about three times the
gate area of the 1.8 V ones. bb_clkgen's own current while clocking rose
from 25.8 to 31.2 uA at tt (clkgen bench), while bb_icg's fell by 2.8 uA,
which it saves all the time. NBIASH adds 1 uA. In reg9 at tt idd went
from 35.44 to 34.89 uA with the clock path alone (extracted core of the
time, other blocks schematic), under the 40 uA stretch limit.

9.4 Comparator output side
--------------------------

bb_comp keeps its 1.8 V input stage, since a thick pair has no headroom at
0.9 V and 1.62 V. STAGE2, PUMPB and PUMP now sit on g5v0d10v5 devices,
and XM8 and XM10 reach STAGE2 through g5v0d10v5 cascodes. With the PMOS
cascodes' gates on VSS, HIGH2 followed STAGE2 down to the thick PMOS
threshold and latency9 was 231 ns at ff_hot. On PBIAS, HIGH2 stays 0.14 V
(ss_cold) to 0.31 V (ff_hot) under VDD and latency9 is 128.5 ns at ff_hot
(latency bench). The hysteresis switches are g5v0d10v5 PMOS with their
gates on PUMPB and PUMP and their n-well on HYST, which rises to the on
switch's VSG, about 1.0 V at ss_cold. As thick NMOS from a HYST near
0.45 V they would have kept only about 1.16 V of gate drive against 0.97 V
plus body effect.

At power-up STAGE2 sits at VDD with XMC10 off while XM10 turns on, and the
channel charge that XM10 draws lifted LOW2 to 2.20 V in reg9 at ff_cold.
XMCL, a g5v0d10v5 PMOS from LOW2 to VSS with its gate on PBIAS, holds LOW2
under about 1.6 V and is off in operation.

9.5 Comparator nodes past the rails at power-up
-----------------------------------------------

With the output side thick, reg9 at ff_cold still read -12.9 mV on XMHN,
-1.5 mV on XMHP and -0.5 mV on the input device XM1. A power-up deck of
bb_bias and bb_comp alone at ff_cold (a scratch deck, not committed)
showed PHYST 13 mV past VDD at 0.66 us and NHYST 1.7 mV under VSS. The
L = 8 devices' channel charge lands on these nodes while the bias comes
up, when each is held only by a diode at no current. LOADA and LOADB,
held the same way while their side is off, were kicked past VDD in the
loop by the hysteresis switches' gates.

g5v0d10v5 cascodes with their gates on VDD now keep the input pair's
drains a threshold under the rail (XMKA, XMKB), and XM1 reads +0.595 V in
reg9 at tt. The same cascodes were tried on the hysteresis mirror's 1.8 V
drains and removed again. The node between a cascode and its L = 8
device floats while the bias is off, and the channel charge of the long
device, partitioned onto that small node, drove it to 2.77 V (NMOS side)
and -0.73 V (PMOS side) in the same deck at tt. reg9 then read -0.79 V at
tt on XMHN. PHYST and NHYST are therefore as before, and their power-up
kicks remain a miss of row stress at ff (section 9.15).

9.6 Hysteresis over mismatch
----------------------------

The trip bench now prints the hysteresis at VFB and the hysteresis current
of every sample. In the CI run on commit 9e8d42b the 30 samples spread
from 2.56 to 4.11 mV at tt, 2.60 to 4.26 mV at ss_cold, 2.58 to 4.36 mV
at ff_cold and 3.09 to 4.60 mV at ff_hot, against 3 to 4 mV in the plan.
The source's minimum units mismatch by about 8% sigma, and the current
rises about 16% from tt to ff_hot. The comp bench, without mismatch and
with a ramp that reads about 0.5 mV high, gives 3.76, 3.88, 3.85 and
4.37 mV. Every sample keeps its set point inside the budget rows, and the
ripple rows, which the hysteresis feeds, are met. Holding every sample
inside 3 to 4 mV would need larger repeated units in the source chain and
a current with a steeper negative temperature coefficient, which was not
done.

9.7 Divider range switch at the rating
--------------------------------------

Once the clock path and the comparator were thick, reg9 at ff_cold showed
bb_div's RANGE inverter and tap switches 0.2 to 2.7 mV past the 1.98 V
rating. RANGE sat at the supply's top from t = 0 while VDD was still
ramping, and a 1.8 V switch with its gate at one rail and its body on the
other has no margin at all when the supply equals the rating, so any kick
from the taps counts. RANGE now ramps with the supply in the benches, as
logic on the same supply does. The RANGE inverter is g5v0d10v5, since its
output swings rail to rail when RANGE changes. Each tap switch has its
body on one of its own terminals, the NMOS in p-wells over deep n-well and
the PMOS in n-wells of their own, choosing the terminal that is lower
(NMOS) or higher (PMOS) while the switch is off. TAP9 sits below VFB on
the 6 V range and TAP6 above it on the 9 V range, so no junction is
forward. The wells' estimated capacitance is in the schematic. The ladder
rows at ss_cold read +0.50% and -0.46% (+0.65% and -0.21% before), and
the set points stay inside the budget rows (trip at ss_cold and ff_hot).

9.8 MIM top plates and the strap check
--------------------------------------

Magic's sky130A tech file keeps the MIM on a plane of its own, so metal 4
over a MIM's bottom plate was extracted as 84 aF/um2 across the cap, 4 to
5% of every pump and aux cap on top of the MIM model's own value. Each top
plate is now contacted by one column of via 3 down the capm's centre
line, and only 2.2 um of it is kept at each end. The via 4 lands at the
capm's edge, and the metal 5 rises beside the unit, so no metal 4 or 5 of
the top plate lies over its own plate. `make layout` sums the extracted
capacitance between the two plate nets of every MIM group and fails above
0.5% of the MIM's value. The largest share is 0.39% (stage 7's aux stack,
where two tie climbs run side by side). A full-plate strap reads 4.36%,
and a planted fault of that kind is refused.

With the overlap gone, pump_open at ss_cold_lowc fell from 9.29 V to
9.13 V. A 1.0 pF unit (22.17 um, the aux halves' cell) in the free slot of
columns 1 and 2 (XCU1X, XCU2X) brings it back to 9.34 V. Real pump
capacitance rises from 12.76 to 14.76 pF, and CLK and CLKB each carry
1 pF more. Trial units of 19 and 20.5 um gave 9.297 and 9.318 V.

9.9 Substrate ring
------------------

A p+ ring on VSS in metal 1 now closes around the core, with tap bars
between the columns that stop below the channel, so that no tap metal
lies under a pump-node track. Every deep n-well sits at least 6.4 um
inside the ring's outer edge, so the 6.3 um and 4.5 um spacings hold
whatever is placed beside the cell. The middle-plate ties' guard rings are
strapped to VSS as well, which cost 1.4 mV of pump_open at ss_cold_lowc.
The core is now 140,515 um2 (806 x 174 um outside the ring).

9.10 Stage 7 pushed under VSS at power-up
-----------------------------------------

In reg9 on the extracted core at ff, 1.62 V and 125 C (outside the
corners), stage 6's aux clamp XMC6C and pocket 8 kept only 0.025 V, later
0.053 V, of margin against 0.3 V forward. Saved nodes showed the old
bb_clkgen resting with PHI high and PHIB low until its 1.8 V starved
stages got their bias at 0.79 us, and PHI then fell about 1 ns before
PHIB rose, which drove V7 to -0.27 V. The clamp's body cannot fix that,
since pocket 8's deep n-well is on the same node, so the fix belongs to
the clock path. With the thick clock path the phases rest with PHI low
and PHIB high from power-up on. A run of the first 4 us of reg9 with the
pump nodes saved (signoff sim of a scratch configuration that adds the
corner, not committed) keeps PHI under 0.2 mV and V7 at or above 0 V at
ff_hot and at ff, 1.62 V, 125 C. The whole reg9 run at that condition is
given in the design review.

9.11 Phase loads and bus resistance
-----------------------------------

With the straps, the extracted wiring on CLK, CLKB, CLKE and CLKEB is 269,
288, 175 and 183 fF. Most of the old 709 and 712 fF on CLK and CLKB was
the metal 4 overlap across the caps. What remains is the larger pump
plates' metal 3 to substrate. The early phases only need to lead by t_d,
so they were not loaded to match. Each phase bus is about 100 ohm end to
end (801 um of 1 um metal 2), and the extraction holds no resistance. An
upper bound of the far end's Elmore delay, counting every MIM on the
phase as load, is 0.54 ns on CLK and 0.08 ns on CLKE. In an edge the
phase sees the pump nodes' parasitics in series with C_u, so 0.05 to
0.1 ns is closer, small against the 2 to 15 ns of t_d.

The transistors of every column are one drawing: pocket k with XMCTSk,
XMNk and XMD(k+1), the well of XMPk and the three-device clamp. The caps
are not: stages 1 and 2 have a 30 um and a 22.17 um unit, stage 3 one
30 um unit and stages 4 to 7 a two-by-two stack of 30 um units, and the
aux caps come in three forms (one 15.62 um unit, two stacked 22.17 um
units, three stacked 27.2 um units).

9.12 Shorter discharge run
--------------------------

reg9 ran to 340 us so that VOUT, drained by the microphone's 1 uA alone,
fell below 2 V after EN. That tail was about two thirds of the run. A sink
of 10 uA that ramps in over 1 us after EN falls now brings VOUT under 2 V
at 129.3 us at tt, and the run ends at 140 us (1017 s against 1590 s).
The faster drain is the harder case for the switches' gates, since the
aux nodes lag further behind the draining chain: the gate-to-source
margins of CTS4 to CTS6 fell by 0.21 to 0.33 V (3.80 to 3.47 V at stage
4), while the least high-voltage margin of the run stayed 0.215 V at
XMD3's gate to body.

9.13 Bench files left on the old bias ports
-------------------------------------------

When bb_bias gained NBIASH, the model bench's own block decks
(benches/model) were left calling it with five pins, and a model run
would have failed. They were found while the clock path was rewired and
mended before any run of that bench. The stress files under build/
were also regenerated once while closed-loop runs of the older netlist
were still going in the same tree, which made those runs' rating figures
void. Such runs are now started from a clone of their own.

9.14 Coupling capacitance in Magic
----------------------------------

In Magic, `extract no all` followed by `extract do capacitance` and
`extract do coupling` gave coupling capacitors about 270 times too large.
The flat extraction of the layout build uses `extract no resistance`.

9.15 Stage 3's M_D past its gate rating at ff_cold
--------------------------------------------------

Once stages 1 and 2 had their larger caps (section 9.8), reg9 at ff_cold
put 5.533 V between the gate and body of XMD3 (V4 against V1), against
5.5 V. That span is four stage swings less three switch drops, and each
swing grew about 50 mV with the larger caps, so no size could win it back
without giving up the open-loop output. XMD3 now sits in pocket 3 with its
body on V2, above XMD4, and pocket 3 is 1.3 um taller. It is the one M_D
whose body is on V(k-1) rather than V(k-2). In reg9 at ff_cold its margin
is +3.13 V, and the least high-voltage margin of the run is 0.30 V.
pump_open at ss_cold_lowc is 9.355 V.

9.16 Row stress after the fourth attempt
----------------------------------------

With the clock path, the comparator's output side and the divider's range
inverter thick, and the pump's M_D of stage 3 moved, every block keeps a
positive margin in its own bench at 10 ps, and reg9 meets row stress at tt
and ss_cold. At ff it still misses by a few millivolts on bb_comp's
hysteresis mirror, whose PHYST and NHYST are kicked past the rails while
the bias comes up (section 9.5). The row stays on the pending list with
this attempt's figures. A source chain that holds no high-impedance node
near a rail while the bias starts, for example a thick-oxide mirror from
NBIASH into the PMOS diode, is the next step.

10. Start-up watch reads the loop
=================================

bb_ready now decides on runs of equal PUMP samples, counted in CLK edges
after its two-flop synchroniser, as Architecture, section 5.2 gives it.
READY rises on the loop's arrival (PUMP seen high once the first 16 edges
after release are past, then low on two edges in a row) or on 16 edges of
PUMP low in a row. It falls on 64 edges of PUMP high in a row and rises
again on the next arrival. TIMEOUT rises on 512 edges of PUMP high in a
row and holds until EN falls, and READY stays low while it is high. EN
low clears both at once. The counts and the runs they come from are
below, and the logic bench holds cases for entries 10.1 to 10.5. The
transistor runs were made at commit faaa27a, on the schematic
with the extracted pump core.

10.1 A charged output read as a failed start
--------------------------------------------

With RANGE moved from 9 V to 6 V while EN was low and no microphone load,
PUMP stayed low for about 300 us while VOUT decayed, and the first cut
raised TIMEOUT on the 512th edge after EN with VOUT at 7.73 V. TIMEOUT
then held after the loop had settled at 6.01 V. The same happened at
0.4 uA and whenever EN rose on an output above its set point, because
TIMEOUT counted edges since EN and READY waited for a PUMP fall that
never came. READY now also rises on 16 edges of PUMP low in a row, and
TIMEOUT counts only edges of PUMP high in a row. In the logic bench, lane
range (no load) and lane range_load (0.4 uA) give READY on edge 18 after
EN, the 16th edge of PUMP low seen through the synchroniser's two flops,
and no TIMEOUT once the loop regulates at 6 V.

10.2 READY could not see a collapse
-----------------------------------

Once set, READY held until EN fell. With CLK stopped for 100 us after
READY, VOUT fell from 8.97 V to 4.32 V with READY high, and PUMP stayed
high for the whole recovery once CLK ran again. READY now falls on
64 edges of PUMP high in a row. The count is three times the longest
burst in regulation at the largest load that the loop holds at each
corner, from the load regulation bench on a 1 uA grid. The longest burst
is the most GCLK pulses no more than 1.5 periods apart in the last 20 us
of the run (figure burst_pulses_max).

The longest bursts at each corner are listed below, with the first load
at which the loop no longer regulates.

========  ==========  ================  ==================
Corner    Load held   Longest burst     Not regulating at
========  ==========  ================  ==================
tt        2, 3, 4 uA  3, 4, 8 pulses    5 uA
ss_cold   2 uA        7 pulses          3 uA
ff_cold   2 to 5 uA   2, 3, 4, 9        6 uA
ff_hot    2 to 6 uA   3, 3, 5, 7, 21    7 uA
========  ==========  ================  ==================

Bursts grow quickly near the limit (21 pulses at ff_hot and 6 uA against
7 at 5 uA). The project row loadreg9_burst_2ua holds the burst at 2 uA
under 32 pulses, half the drop count, so that a pump that weakens is
seen before READY can fall in regulation.

10.3 The comparator's power-up kick arms the watch
--------------------------------------------------

A scratch copy of reg9 with EN ramped with the supply (0 to VDD in 100 ns,
15 us run, four corners) shows PUMP rising before the comparator's bias
has settled, falling again and settling high for the start. PUMP rose at
72 to 214 ns, fell at 343 to 510 ns and settled high at 867 to 1057 ns
(ss_cold the latest). On the watch's edges that is PUMP high on one or two
edges and then low on two or three, which a watch armed by any high
sample takes for the loop's arrival. The first cut escaped only because
its synchroniser was held in reset with the rest and missed the first two
edges. The synchroniser now runs outside the reset, so that the watch's
first samples are real, and no sample arms the watch in the first
16 edges (3.2 us) after release, three times the latest settling. The
same 16 edges set the low run for a charged output, which stays low for
60 to 300 us. Lanes powerup_tt and powerup_ss replay the tt and ss_cold
patterns before the model's start.

10.4 An unknown PUMP gave a clean decision
------------------------------------------

The first cut's if statements took an unknown PUMP as low, so the RTL
gave a clean READY where the gates give an unknown. The decisions are
now ternaries and comparisons, which carry the unknown to the outputs.
Case unit_unknown_pump drives PUMP unknown on three edges after arming
and requires an unknown output, and EN low clears it. The reset test now
also runs on the gates that the flow's synthesis makes, with the
library's Verilog models, and both read known outputs at every checked
edge.

10.5 Outputs with CLK stopped
-----------------------------

Both outputs are registers on CLK, so they hold while CLK is stopped and
TIMEOUT cannot rise without CLK edges. A collapse with CLK stopped shows
only once CLK runs again, after 64 edges of PUMP high. EN low for 0.1 ns
between two edges clears both outputs at once, and READY returns on the
next arrival or after 16 edges of PUMP low. Lane stop and the EN cases of
lane start9 check this behaviour, which the first cut shares.

10.6 Stress of the library cells
--------------------------------

bb_ready's cells are sky130hd 1.8 V devices that switch rail to rail, and
the closed loop runs bb_ready as RTL between ideal bridges. The
ready_stress bench synthesises bb_ready in its own run with the flow's
synthesis step, with the counts cut to 2, 3 and 4 so that both outputs
move within nine CLK periods at 5 MHz, and simulates the gates from the
library's transistor netlists at 10 ps steps. The library's netlists give
no junction areas, and without them a node inside a series stack held
only its gates' overlap. The bench gives each device the project's own
0.29 um of diffusion per side, which moved the figure by 30 mV only.

The least 1.8 V margin is -0.433 V at ff_cold and -0.303 V at ff_hot
(ready_stress bench, commit b4b679f). Both sit on a node inside the PMOS
stack of an o41ai_1 cell, whose output was kicked 0.32 V above VDD as EN
fell and the reset moved several of its inputs at once, and which then
held 0.43 V above VDD with the stack off. The flip-flops' internal stack
nodes come next, at -0.35 to -0.28 V. A 2 fF wire estimate on every net
moved the figure by 14 mV. Like row stress before the thick-oxide logic,
1.8 V devices that switch rail to rail keep no margin while VDD equals
their rating, so row ready_stress_lv stays on the pending list.

10.7 A wait shorter than the model's regulation cycle
-----------------------------------------------------

Once the model with gate-drive switches and its new tt parameters were
joined with this testbench, case model_ready_after_en_glitch failed with
READY still low 26 edges after a 0.1 ns EN pulse. The case waited only
SETTLE + 10 edges, but the new model's regulation cycle at 1 uA is longer
than that, and the rule it checks allows READY on the next arrival. The
wait now ends when READY rises or at edge 200, and the check itself (READY
three edges after its run of PUMP low began, or SETTLE + 1 edges after)
is unchanged. The logic bench then passed its 60 checks (scripts/logic.tcl,
run by hand on the merge of both changes).

11. Model with gate-drive switches
==================================

The model now carries each stage's aux level, its switch gate and VBOOST
as states. The gate is pulled to the aux node by the aux inverter's PMOS
and to V(k-1) by its NMOS, the switch conducts through a law continuous
from weak to strong inversion in parallel with its body diode, and each
aux node is refilled through M_D and lifted by the junction of M_D's
p-well. Every law is fitted per corner from the sweep deck of the model
bench (switch.sp) on the drawn devices, and the model starts from the
transistors' state when EN rises. The switch's p-well sits on V(k-1),
which is its drain while it passes charge forward, so the drop biases the
well forward, and the gate is swept at drops of 0.1 and 0.4 V for a
threshold that falls with the drop. The entries below are the failures met
on the way, each against the model bench's transistor start-up of the
extracted core at ss_cold (46.92 us to 8.82 V) unless a corner is given.
Until the result of 11.3 the model variants were run by hand against that
start-up and its block decks, and none of them was committed.

11.1 Aux levels with nothing to drain them
------------------------------------------

The first version kept the aux levels as states, refilled through M_D,
with each switch gate standing on its aux node. It started up 18.8% early
(38.10 us) with the old shape, slow below 4 V and fast above. With the
pump held at 8.82 V it gave 4.54 uA against 3.73 uA from pump.sp, and
VAUX7 stayed at its start value, 10.42 V against 9.21 V, because nothing
drew charge from it. Every switch gate takes charge from its aux node once
a period, which section 11.2 adds.

11.2 Gate charge shared and never returned
------------------------------------------

Sharing the gate node (31 fF from switch.sp: the switch's gate, the
inverter's drains and the extracted wiring on VG7) with the aux node as
each window opened made the model 112% late, and 20 fF 17% late. The wide
PMOS keeps the gate on the aux node through the early kick down, so most
of that charge comes back before the NMOS pulls the gate to V(k-1). The
gate is now a node of its own, driven by laws for the inverter's PMOS and
NMOS. The transistors show why the PMOS needs its own law: at ss_cold and
30 us VAUX7 stands only 1.1 V above V7 against a PMOS threshold of
1.13 V, and VG7 rises over 10 ns and stays 70 mV under VAUX7.

11.3 Aux levels too low early in the start-up
---------------------------------------------

With the gate as a node the model was 7.6% late at ss_cold (6.7% at tt),
and 33 to 46% slow over the first volts. Early in the start-up the
transistors' aux nodes stand above what M_D can give (VAUX6 rests at
2.12 V at 5.2 us, about 0.8 V above the level M_D alone leaves). M_D's
p-well sits on V(k-2), which peaks while the aux node rests low, and its
junction to the aux node lifts it. An exponential junction clamps the aux node at once, but
the kit's junction turns into a straight line past about 0.9 V (17 mS on
the switch's source at ss_cold). Every body diode in the model now
follows its exponential up to that knee and the line above it, fitted
from a body diode sweep to 1.5 V, with M_D's junction scaled by its area.
The model bench then gave 1.96% at ss_cold, 0.36% at tt, 1.41% at ff_cold
and 3.60% at ff_hot (commit 2c9045f).

11.4 Step times in whole periods
--------------------------------

VOUT climbs once a period, so one-volt steps read from VOUT itself came
in whole periods, and the step from 1 to 2 V at ff_hot read 33% (8
periods against 6). The steps are now taken on VOUT's mean over each
clock period. VOUT then has to pass the target well before the runs end,
so both start-ups run to 8.92 V.

11.5 Model time in the logic bench
----------------------------------

With gate nodes and short steps after every clock edge the logic bench
took 6 minutes against 2 s before. The step now restarts at 0.25 ns only
after a phase edge and doubles up to 100 ns while none comes, so a
stopped clock costs one step a CLK edge. The logic bench takes about
2 minutes with its 30 checks passing. Against commit 2c9045f the model
bench's error moved from 0.36 to 0.37% at tt, 1.96 to 0.60% at ss_cold,
1.41 to 2.35% at ff_cold and stayed at 3.60% at ff_hot (commit e149c00).

11.6 Row model after this attempt
---------------------------------

Row model is met at every corner. The table below gives the model bench
(signoff sim of bench model, extracted pump core, commit 9efd338). The
step error is the worst over the one-volt steps from 1 V to 8.82 V, each
read on VOUT's mean over a clock period, and the ripple is the model's
own on the 9 V range over the last 20 us of a 150 us run.

========  ============  =========  ==========  ===============  ============
Corner    Transistors   Model      tstart err  Worst step err   Model ripple
========  ============  =========  ==========  ===============  ============
tt        25.21 us      25.30 us   0.37%       9.0% (1 to 2 V)  85.0 mV
ss_cold   47.02 us      47.30 us   0.60%       15.2% (4 to 5 V) 64.1 mV
ff_cold   21.01 us      21.50 us   2.35%       11.2% (1 to 2 V) 69.9 mV
ff_hot    19.21 us      19.90 us   3.60%       21.9% (1 to 2 V) 125.0 mV
========  ============  =========  ==========  ===============  ============

The steps still show the old shape at a smaller size, read from the same
runs' waveforms with the bench's own step procedure. At ss_cold the model
is 3 to 15% slow on each step from 1 to 7 V and 5 and 14% fast on the two
steps from 7 V to 8.82 V, and the two nearly cancel. At tt, ff_cold and
ff_hot it is 1 to 7% slow from 2 to 6 V and 2 to 6% fast from 7 V up.
The largest step error is the first volt at ff_hot, where VOUT starts at
0.33 V and the transistors climb 0.15 to 0.23 V a period over the first
1.5 us after EN against the model's 0.11 to 0.13 V, a gap that closes by
about 3 us.
