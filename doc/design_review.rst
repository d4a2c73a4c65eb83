==========================
boltbias design review
==========================

1. Findings on the plan
=======================

The plan was broken by reading and hand calculation before any circuit
existed, and fixed. The table below keeps each finding with its failing
case, its severity, the fix now in the circuit, and the bench or row that
covers it. Present results are from the schematic: row figures from the
run in the README's results table, and block figures from `signoff sim`
runs of the bench named (tt unless a corner is given).

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 14 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - DR1
     - After EN falls the chain drains behind VOUT while Vaux only leaks,
       so a switch gate and its auxiliary PMOS see about 6.4 V against
       5.5 V.
     - Blocks the product
     - Three diode-connected PMOS from each Vaux to V(k+1) (stage 7 to
       VPUMP), off in operation.
     - reg9 runs on with EN low until VOUT is under 2 V; row stress over
       the whole run.
     - High-voltage margin +0.13 V at tt and +0.04 V at ff_cold (least:
       M_D of stage 5, gate to body). Row stress misses on the 1.8 V
       devices, see section 3.
   * - DR2
     - From all nodes at 0 V the first stages rise before the later
       ones, so a deep n-well tied to a later node is forward biased and
       a vertical PNP drains pump charge.
     - Blocks the product
     - Every deep n-well is tied to its own p-well, with the kit's
       well-to-substrate diode of the drawn area in the schematic.
     - Row stress counts each well junction, forward bias past 0.3 V as
       a negative margin. LVS of the drawn core is not built yet.
     - No well junction is forward biased by more than 1 mV at any
       corner.
   * - DR3
     - M_D refills Vaux from V(k+1) during t_d, so the switch is still on
       when CLK moves and reverse current flows.
     - Costs the technique
     - M_D weakened (W = 0.42, L = 4) in its own p-well. The p-well moved
       from V(k-3) to V(k-2), because at the nA that M_D carries its body
       effect lowers Vaux by only 0.6 V while its body-source voltage
       reached 5.66 V.
     - Row slope; the pump bench prints each switch's gate overdrive at
       the CLK edge.
     - Every switch below threshold at the edge at every corner (worst
       -0.06 V at ff_cold, pump bench). slope 0.03% to 0.59% over the
       corners.
   * - DR4
     - One starved inverter delays one clock edge only.
     - Costs the technique
     - Two NMOS-starved inverters in series delay both edges.
     - The clkgen bench prints t_d for each edge; slope measures t_d at
       its corner and uses it.
     - t_d 4.5 and 5.4 ns at tt, 3.1 to 7.7 ns over the corners.
   * - DR5
     - res_xhigh_po loses its temperature coefficient in ngspice, so a
       24 Mohm string would draw 0.56 uA at 125 C while simulating
       0.44 uA.
     - Costs row idiv in silicon
     - A 30 Mohm string, 0.457 uA at 9.27 V, low resistance and 125 C by
       hand with the kit's coefficient (in the cell).
     - Row idiv, and the hand sum in bb_div.
     - 0.30 uA at tt in reg9 (the simulation leaves the coefficient out).
   * - DR6
     - With a latency of one clock period the 6 V range's ripple reaches
       220 to 250 mV.
     - Costs row ripple6
     - Latency from a VOUT step to PUMP under 150 ns.
     - Row ripple6; the latency bench.
     - Latency 136 ns at ss_cold (9 V range, latency bench). ripple6 70
       to 93 mV over the corners.
   * - DR7
     - C_aux of stage 3 sees about 5.6 V.
     - Costs row stress
     - C_aux is two MIMs in series from stage 3, C_u from stage 4.
     - Row stress.
     - Least MIM margin +0.28 V at ff_cold (boost capacitor stack).
   * - DR8
     - CTS_7's gate is charged from the DC node VPUMP and has about 0 V
       of drive at ss_cold, so start-up takes 45 us, not 29 us.
     - Halves the margin of row start
     - A boost node, charged from V7 and kicked on CLKB, swings above
       VPUMP and feeds M_D of stage 7.
     - Rows start and model.
     - t_start 27.2 us at tt and 37.6 us at ss_cold. The model is not
       built yet.
   * - DR9
     - 0.35 um segments give 1.1% of ratio error at 3 sigma.
     - Minor
     - 0.69 um segments.
     - Rows reg9_mismatch, reg6_mismatch, and the project's
       reg9_setpoint_budget and reg6_setpoint_budget.
     - See the README's results table.
   * - DR10
     - About 8 pF on CLK behind 1 kohm gives 18 ns edges, so the slope
       row cannot fail.
     - Costs the row's meaning
     - The phases are driven through 10 ohm and the edges are measured
       at the pump pins.
     - slope prints edge_fast_ns and edge_slow_ns.
     - 0.49 to 0.50 ns and 4.04 to 4.05 ns at every corner.

2. Second review of the plan
============================

A second reading of the plan and the specification found three more
cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - R1
     - The set point with mismatch and the nominal mean over the ripple
       are judged in separate rows, so a part can pass both and still
       regulate outside 3%.
     - Costs rows reg9 and reg6 in silicon
     - Two project rows per range split the 3% as budgeted. Every
       mismatch sample's set point must lie within 1.8% of the range
       (reg9_setpoint_budget, reg6_setpoint_budget), which holds the
       random lines and the drift. The nominal mean over the ripple must
       lie within 1.2% of the static set point at the same corner
       (reg9_shift, reg6_shift). Together they bound every part.
     - Every sample within 8.877 to 9.072 V and 5.924 to 6.042 V, and
       the shift within 0.10% to 0.28%, so every row is met.
   * - R2
     - A floating middle plate of a series MIM stack settles where
       leakage puts it, and at 2 to 1 leakage one half sees 6 V.
     - Costs row stress in silicon
     - bb_cout's middle plate is tied to the divider's mid tap, which
       sets it through 7.5 Mohm and matches the capacitive split. The
       pump's own stacks have no DC path yet: a res_xhigh_po balancing
       pair would need about 4 Gohm a half, and off MOS devices cannot be
       shown to dominate a leakage that the kit does not model.
     - Project row cout_midplate (bench midplate, 4 to 1 leakage):
       4.64 V against 5.0 V. The pump stacks are on the pending list.
   * - R3
     - The plan's fallback for ripple6 takes the output from V4, which
       cannot reach 5.82 V at ss_cold and delivers charge on the other
       clock phase.
     - Would fail late
     - The fallback is not needed: ripple6 is 70 to 93 mV at every
       corner with seven stages. Should it ever be built, its output
       must come from V5 (about 7 V at ss_cold, charge on V7's phase).
     - Row ripple6.

3. Open after the first cut
===========================

Row stress misses on 1.8 V devices. The plan rates them at 1.98 V, the
supply's top, so any overshoot of a logic node past the rail counts
against them. The clock-gating latch's internal nodes overshoot by up to
0.45 V at tt through gate-drain coupling (least margin -0.27 V at tt,
-0.49 V at ff_cold). The high-voltage devices and wells keep a positive
margin at every corner, the least being +0.04 V at ff_cold between the
gate and body of stage 5's M_D. The
auxiliary PMOS's drain junction to its n-well is forward biased by up to
1.0 V for a few ns of each cycle while C_aux pulls the switch gate down.
The stress row judges a MOS junction in reverse only, so this is not in
its figure. Its vertical PNP injects a few fC a cycle into the
substrate.

4. Repairs after the first cut
==============================

The first cut was read again against its own runs. The table below keeps
each case with its fix and the run that covers it. Figures are from
`signoff sim` runs of the bench named, schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - S1
     - Floating stack nodes in bb_icg, bb_clkgen's starved stages and
       bb_comp's series hysteresis source pass the 1.98 V rating.
     - Costs row stress
     - No floating stack node in any of the three blocks, MOS-loaded
       edges in bb_icg and bb_clkgen, a unit-mirror hysteresis source.
     - Row stress, and each block bench's stress_lv_margin_v at a 10 ps
       step. reg9 at ff_cold -0.069 V (was -0.485 V), tt +0.107 V. Block
       benches meet it at tt and ss_cold and miss by 3 to 54 mV at ff.
       Open after two attempts (pending list).
   * - S2
     - The pump's MIM stacks have no DC path for their middle plates.
     - Costs row stress in silicon
     - 1 Mohm res_xhigh_po ties to a pump node of the same phase; three
       MIMs for the boost and stage 7 aux stacks (DR11).
     - Project row pump_midplate: 4.71 V tt, 4.81 V ss_cold, 4.69 V
       ff_cold, 4.56 V ff_hot against 5.0 V. Open-loop output at tt
       11.81 V (11.85 V before the ties).
   * - S3
     - The ladder passes 90 to 94% of a step, so VOUT peaks at 9.299 V
       after start-up and walks down for about 30 us.
     - Costs the margin of reg9
     - Ladder capacitors raised for the taps' load.
     - Project rows ladder_step9 and ladder_step6 (within 1%): +0.41 to
       +0.65% and -0.21 to -0.48%. Rows reg9_peak and reg6_peak: 9.033 V
       at tt, 9.032 V at ss_cold, 6.044 V at ss_cold.
   * - S4
     - XMP1's drain sits 0.82 V forward on its n-well.
     - Minor
     - Estimated only (design notes 6.6), 0.03 to 2.55 fC a cycle. Not
       brought under 0.6 V, because the n-well on VAUX1 is what turns
       CTS1 off in time.
     - The pump bench's vfwd_mp_hold_max_v and qfwd_mp1_fc (signoff sim
       --schematic).
   * - S5
     - Review table named rows that do not exist; comments out of date;
       unused PBIAS port; trip.sp without banner.
     - Minor
     - Mended.
     - Section 2 of this table, the slope bench's comment (12.69 V behind
       680 kohm), bb_clkgen's ports.
   * - S6
     - CI at 2433 s on a busy machine.
     - Minor
     - See DR15.
     - CI time in the closing figures of the run.

5. Review of the plan for the drawn core
=======================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - DR11
     - The boost and stage 7 aux stacks have no tie node that keeps both
       halves under 5.0 V.
     - Costs row stress
     - Three MIMs in series with ties on V2 and V4.
     - Row pump_midplate, as S2.
   * - DR12
     - Tie resistors load the low pump nodes and cost open-loop output.
     - Costs rows start and main at ss_cold
     - 1 Mohm at 0.35 um, spread over V1 to V4, edge capacitance in the
       schematic.
     - Pump bench at ss_cold: 10.55 V open loop and 39.0 us start with
       the ties (10.59 V and 37.8 us before). On the extracted core the
       pump bench reaches 8.82 V at 75.0 us, mostly from the wiring
       (design notes 6.5). Row start in reg9 on the extracted core:
       59.6 us at ss_cold, a margin of 0.4 us, and 46.8 us with the
       larger aux caps of X1 (CI run).
   * - DR13
     - LVS cannot see a pocket ring strapped to the wrong node.
     - Blocks the product
     - The layout build labels each ring and p-well tap and its pocket
       check fails when they extract to different nets. The stress check
       rates every pocket from cells/bb_pump.pockets.
     - make layout on every CI run; the planted fault (stage 3's ring on
       V3) is caught with "pocket3: ring and p-well on different nets".
   * - DR14
     - Driving the latch's nodes alone does not clear row stress.
     - Costs row stress
     - The same rule in bb_clkgen and bb_comp, and block benches at a
       10 ps step.
     - As S1. At ff the supply equals the rating, and a 1 ns input edge
       alone puts an inverter output about 10 mV past the rail.
   * - DR15
     - CI at about twice its aim once the core is extracted.
     - Minor
     - The set-point copy starts at its DC division, so reg6 ends at
       90 us (was 230 us). reg9 runs to 340 us (was 300 us), because
       the extracted core starts later at ss_cold and the discharge
       after EN falls must reach 2 V.
     - reg6 at ss_cold took 8 minutes of CPU.

6. Crossings, start-up margin and the third stress attempt
==========================================================

The cases below were found by make crossings and by the runs of the
drawn core. Figures are from signoff sim runs of the bench named, on the
extracted core where the bench holds bb_pump.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - X1
     - At ss, 1.62 V, -40 C with low capacitors the pump core settles at
       7.79 V under the full load, because the aux caps lose a quarter of
       their value against fixed wiring (design notes, section 7.2).
     - Blocks the product at that crossing
     - Aux and boost caps 1.5 times larger (0.50 pF), which also gives
       row start its margin at ss_cold.
     - Row pump_open at the core's corner ss_cold_lowc: 9.29 V against
       9.27 V, a margin of 20 mV only. Row start at ss_cold: 46.8 us
       in the CI run (was 59.6 us).
   * - X2
     - The other crossings (ss and ff at 1.62 V and 125 C, ff at 1.98 V
       and -40 C with high passives, IBIAS at 0.75 and 1.25 uA).
     - None found
     - No change.
     - The crossings table (boltbias at the crossings): every block
       figure within its bounds.
   * - X3
     - CLK and CLKB are pushed past a rail while held, by the other
       phase's edge through the pump's caps and switches at start-up.
     - Costs row stress
     - CLK and CLKB output pairs of g5v0d10v5 devices (third attempt).
     - Row stress in the CI run: +0.113 V tt, +0.153 V ss_cold,
       -0.048 V ff_cold, -0.077 V ff_hot (was -0.164 V). The CLKEB driver
       and the starved nodes of bb_clkgen still pass the rail at ff.
       Open after three attempts (pending list).
   * - F1
     - A mirror slip in the comparator (XM10 at L = 3) moves both set
       points about 1.2% low at tt. The loop still regulates, so only the
       set-point rows can see it.
     - Planted fault
     - tests/faults/comp_mirror_short_l.patch.
     - Row reg9_setpoint_budget fails with it: 8.732 V at ff_hot sample
       17, 33 of 120 samples outside 8.838 V.


7. Start-up watch, model and last faults
========================================

The cases below came up while bb_ready, the real-number model and the
datasheet benches were built. Figures are from signoff sim runs of the
bench named, on the extracted core where the bench holds bb_pump, and
from the final CI run (`.ci/run` on commit e74b5ff) where it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - L1
     - A PUMP glitch as EN rises, or PUMP low when EN rises, could set
       READY before the loop has arrived.
     - Would give a false READY
     - READY needs PUMP seen high (armed) and then low on two CLK edges
       in a row. The synchroniser stays in reset through the second edge
       after EN rose.
     - The logic bench's unit cases: a one-sample low at power-up and at
       EN's rise is ignored, and PUMP low at EN's rise is never armed, so
       TIMEOUT rises on exactly the 512th edge.
   * - L2
     - d_cosim cuts ngspice's trtol to 1, which made reg9 1.6 times
       slower (design notes, section 8.1).
     - Costs CI time
     - The closed-loop decks set xtrtol to 7.
     - Final CI run (commit e74b5ff): READY 29.8, 50.4, 24.8 and 22.4 us
       after EN at tt, ss_cold, ff_cold and ff_hot, TIMEOUT low and both
       outputs low after EN fell (rows reg9_ready, reg9_timeout and
       reg9_ready_cleared). make test took 2403 s.
   * - M1
     - The model starts up early at ss_cold, because its fixed switch
       resistance cannot follow switches near threshold whose aux nodes
       lag while the output rises (design notes, section 8.5).
     - Costs row model at ss_cold
     - Three attempts: first cut (-20.8%), switch resistance raised to
       the measured output resistance (-14.8%), switch resistance fitted
       to the rising-output current (not physical, not adopted).
     - Row model in the final CI run: 14.76% at ss_cold against 10%,
       met at tt (1.04%), ff_cold (0.47%) and ff_hot (4.24%). Open
       (pending list).
   * - F2
     - TIMEOUT compared one edge late (the count before the edge loads
       it).
     - Planted fault
     - tests/faults/ready_timeout_one_late.patch.
     - Row logic_bench fails with it in the final CI run: 4 failed
       checks (by hand: unit_never_armed, unit_stuck_high,
       unit_count_after_short_en, model_overload_timeout).
   * - F3
     - Stage 3's pump cap drawn 25 x 25 um instead of 30 x 30 um in both
       schematic and layout, so LVS still matches.
     - Planted fault
     - tests/faults/pump_cap_small.patch.
     - Row pump_open of the core's sign-off fails with it in the final
       CI run: 9.175 V at ss_cold_lowc against 9.27 V. The model bench at tt reads
       c_u3 = 1.374 pF (1.949 pF clean) and start-up moves from 27.81 to
       29.81 us (transistors) and 28.10 to 30.30 us (model).
   * - D1
     - The divider's res_xhigh_po bodies make no noise in ngspice's
       .noise (design notes, section 8.3).
     - Would understate the noise estimate
     - The noise bench adds each segment's thermal noise by reciprocity.
     - Row noise9 in the final CI run: 12.94, 10.75 and 19.75 uV from
       20 Hz to 20 kHz at tt, ss_cold and ff_hot. No figure at ff_cold,
       where two fully on clock drivers give a nan noise share.
   * - D2
     - At ss_cold the 9 V range does not regulate with 3 uA of load
       within 40 us.
     - Limit of the design, outside the specification's 1 uA
     - None. The datasheet gives about 3 uA as the most that the 9 V
       range carries at ss_cold.
     - Load-regulation bench at ss_cold on commit c747c07: 8.983 V at
       1 uA, 8.978 V at 2 uA, and at 3 uA a peak of 9.002 V at 75 us of
       an 80 us run. Row loadreg9_2ua holds 2 uA at every corner.
   * - D3
     - The noise and load-regulation benches kept the top cell's old
       ports when READY and TIMEOUT were added, and no CI run saw it,
       because the sign-off runs no bench that no row uses (design
       notes, section 8.6).
     - Would leave datasheet figures with no bench behind them
     - Both benches mended. The noise bench holds bb_ready in reset,
       since a d_cosim instance cannot serve its op, ac and noise
       analyses. Rows loadreg9_2ua (2 uA sink, every corner) and noise9
       (at most 25 uV, tt, ss_cold and ff_hot) make CI run both. The
       start-up deck of the model bench now includes the closed-loop
       stimulus instead of a copy of it.
     - Rows loadreg9_2ua and noise9 in the final CI run: 8.972, 8.978,
       8.972 and 8.950 V with 2 uA at tt, ss_cold, ff_cold and ff_hot,
       and the noise of D1.

8. Thick-oxide logic, the drawn core's straps and CI time
=========================================================

A review of the drawn core and of three stress attempts found the cases
below (DR16 to DR18 among them). Figures are from the CI run on commit
9e8d42b (extracted bb_pump, other blocks schematic) unless a run of
signoff sim is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - DR16
     - Magic extracts metal 4 over a MIM's bottom plate as capacitance
       across the cap, which the top plate screens in silicon, so 4 to 5%
       of every pump and aux cap was counted twice (design notes, section
       9.8).
     - Costs row pump_open in silicon
     - Top plates strapped by one via 3 column cut to 2.2 um at each end,
       `make layout` fails above 0.5% of any MIM's value, and a 1.0 pF
       unit beside C_u of stages 1 and 2.
     - Largest share 0.388% (stage 7's aux stack). Row pump_open at
       ss_cold_lowc: 9.355 V against 9.27 V. The planted full-plate
       strap (fault mim_full_strap) is refused at 5.24%.
   * - DR17
     - Narrowed straps and a thick-oxide clock path use up the start-up
       margin at ss_cold.
     - Costs row start
     - 15.7% more real pump capacitance (12.76 to 14.76 pF), taps kept
       off the pump-node tracks.
     - Row start at ss_cold: 47.02 us (46.8 us before).
   * - DR18
     - A 1.8 V node that switches rail to rail passes the rail at every
       edge while the supply equals the 1.98 V rating.
     - Costs row stress
     - bb_icg and bb_clkgen of g5v0d10v5 devices with static gates and a
       thick diode line NBIASH, bb_comp's output side and hysteresis
       switches thick, bb_div's range inverter thick (design notes,
       sections 9.1 to 9.7).
     - Block rows at 10 ps (icg_stress_hv, clkgen_stress_lv and _hv,
       comp_stress_lv and _hv, latency_stress_lv and _hv) met at every
       corner, least +0.508 V (bb_comp at ff_hot). Row stress: +0.164 V tt, +0.165 V ss_cold, -0.013 V ff_cold and -0.005 V ff_hot, the misses at bb_comp XMHN drain to source (case S2). Open (pending
       list, attempt 4).
   * - L1
     - The core had one tap strapped to VSS, no ring, and its pockets on
       the cell's edge, so the well spacings fell to the integrator.
     - Risk in silicon
     - A p+ ring on VSS around the core with taps between the columns,
       every deep n-well 6.4 um inside the ring (section 9.9).
     - The core's sign-off: DRC and LVS pass, bb_pump.area_um2
       1.405e+05 um2, PASS.
   * - L2
     - Stage 6's aux clamp well and pocket 8 were 0.275 V forward at ff,
       1.62 V, 125 C, because the old clock generator flipped its phases
       when its bias came up (section 9.10).
     - Risk in silicon
     - The thick clock path rests with PHI low from power-up on. The
       clamps were not changed.
     - reg9 at ff, 1.62 V, 125 C, low R and C (signoff sim with a
       scratch configuration adding that corner, commit 6a7c817, not in
       CI): least high-voltage margin +0.300 V, the wells' 0.3 V forward
       limit not approached. Its 1.8 V figure is void for bb_comp,
       whose hysteresis cascodes of that commit were later removed.
   * - L3
     - Phase loads unbalanced, bus resistance not extracted, and "every
       column is the same drawing" said of the caps too.
     - Remark
     - Loads now 269, 288, 175 and 183 fF. Bus RC at most 0.54 ns,
       about 0.1 ns in an edge, against 2 to 15 ns of t_d. The
       datasheet says which parts of a column are alike (section 9.11).
     - Row slope: at most 0.77% (ss_cold) against 3%.
   * - T1
     - make test took 53 minutes, most of it reg9's EN-off tail to
       340 us.
     - Costs CI's time
     - A 10 uA sink after EN falls ends reg9 at 140 us, and the faster
       drain is the harder case for the switches' gates (section 9.12).
     - make test took 2822 s on 8 cores (47.0 minutes) in that run.
       reg9 took 888, 1027, 868 and 817 s a corner (1590 to 1888 s
       before). The new block rows added about 3,690 CPU-s (icg alone
       1,697 s over four corners), and the faults took 471 s. With the
       two configurations signed off side by side, a second CI run on
       commit be629a5 took 2683 s (44.7 minutes), under the 45 minutes
       asked by 17 s only.
   * - S1
     - Once stages 1 and 2 had their larger caps, XMD3's gate to body
       reached 5.533 V at ff_cold.
     - Costs row stress
     - XMD3 moved to pocket 3, body on V2 (section 9.15).
     - reg9 at ff_cold: XMD3 gate to body +3.13 V at ff_cold (3.08 to 3.19 V over the corners) .
   * - S2
     - bb_comp's hysteresis mirror nodes pass the rails at power-up while
       the bias comes up (PHYST 13 mV past VDD at ff_cold).
     - Costs row stress at ff
     - Cascodes tried and removed, their middle nodes floated (section
       9.5). A source that holds no such node is the next step.
     - Row stress at ff_cold and ff_hot (above). Open.
   * - S3
     - The hysteresis of a mismatch sample leaves 3 to 4 mV (2.69 to
       4.64 mV over the corners).
     - Minor
     - None. The set points and ripple that it feeds are met (section
       9.6).
     - trip prints hyst_vfb9_mv and ihyst_na for every sample: 2.56 to 4.60 mV over the corners, ihyst in the same run.
   * - S4
     - bb_div's range switches had their gate at a rail and body at the
       other, with no margin at ff, and RANGE sat at the supply's top
       before VDD had ramped.
     - Costs row stress at ff
     - Range inverter thick, switch bodies on their own terminals, RANGE
       ramped with the supply in the benches (section 9.7).
     - Rows ladder_step9 and ladder_step6: +0.15 to +0.50% and -0.46 to -0.79%.
   * - S5
     - The model bench's block decks kept bb_bias's old pins, and the
       stress files were regenerated under running runs (section 9.13).
     - Minor
     - Decks mended before any model run, verification runs from clones.
     - Row model at tt: 0.44 %.

9. Start-up watch, model switches and sign-off
==============================================

A review of bb_ready in cases that its own bench did not hold, and of the
model's shape volt by volt, found the cases below (DR19 to DR21 among
them). Figures are from the CI run on commit 5675c25 (extracted bb_pump,
other blocks schematic, bb_ready as RTL in the closed loop) unless a run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by and present result
   * - DR19
     - bb_ready's sky130hd cells are 1.8 V devices switching rail to
       rail, characterised only to 1.95 V, and run in the closed loop as
       RTL between ideal bridges, outside the stress figure.
     - Stated, not hidden
     - The ready_stress bench synthesises bb_ready in its run and
       simulates the library's transistor netlists at 10 ps steps at
       ff_cold and ff_hot (design notes, section 10.6).
     - Row ready_stress_lv: -0.433 V at ff_cold and -0.303 V at
       ff_hot, inside an o41ai_1 cell's PMOS stack as the reset moves
       several inputs. Open (pending list), stated in the datasheet
       beside row stress.
   * - DR20
     - A healthy part reported a failed start (RANGE moved to 6 V with
       EN low, TIMEOUT on edge 512 and held after the loop settled), and
       READY stayed high through a collapse of the output.
     - Fault
     - READY also on 16 edges of PUMP low, falling on 64 edges of PUMP
       high (three times the longest burst, 21 pulses at ff_hot with
       6 uA), TIMEOUT on 512 edges of PUMP high in a row (design notes,
       sections 10.1 and 10.2).
     - Logic bench: 17 of its checks failed against the first cut's
       RTL (a run of the new testbench on the old RTL, made while the
       change was built), and all 60 pass now with no unknown output.
       Rows reg9_ready 20.8 to 51.0 us, reg9_ready_vout 8.957 to
       8.984 V, loadreg9_burst_2ua 2 to 7 pulses over the corners.
   * - DR21
     - One switch resistance fitted with the output held gives no
       current near threshold, where the ss_cold switches work, and the
       model started up 18.55% early there.
     - Costs row model
     - Aux levels and switch gates as states, a law continuous through
       threshold in parallel with each body diode, every law fitted from
       a sweep at the corner, and the start from the transistors' state
       at EN (design notes, section 11).
     - Row model: 0.37, 0.60, 2.35 and 3.60% at tt, ss_cold, ff_cold
       and ff_hot, met. Worst one-volt step 21.88% (ff_hot, 1 to
       2 V).
   * - W1
     - With EN rising with the supply, PUMP rises, falls for two or three
       edges and settles high within 1.06 us, which a watch that arms on
       its first high reads as an arrival.
     - Fault
     - The arrival is not armed in the first 16 edges after release, and
       the synchroniser is left out of the reset (section 10.3).
     - Cases model_powerup_tt and model_powerup_ss, and row
       reg9_ready_vout at every corner.
   * - W2
     - The RTL treated an unknown PUMP as low, where the gates give an
       unknown.
     - Remark
     - Ternaries instead of if statements on PUMP (section 10.4).
     - Case unit_unknown_pump.
   * - W3
     - With CLK stopped the outputs hold, so READY cannot report a
       collapse and TIMEOUT cannot rise.
     - Remark
     - Kept and stated in the datasheet, with READY stale for 64 edges
       after CLK restarts (section 10.5).
     - Cases model_stop_ready_held, model_stop_ready_falls and
       model_stop_ready_again.
   * - W4
     - The model with gate nodes and short steps made the logic bench
       six minutes long, and the record of 50 ms on each range about an
       hour.
     - Costs CI's time
     - Steps restart short only after a phase edge and double while none
       comes (section 11.5).
     - Logic bench took 322 s in the CI run on commit 5675c25, and
       make test 2608 s in all, with the ready_stress bench at about
       320 s a corner. make model-record is run outside CI.
   * - W5
     - EN tied to VDD never resets bb_ready, and a bond-wire supply lies
       outside the benches.
     - Stated, not hidden
     - Datasheet sections 3, 4 and 11 state both.
     - None. Every bench drives EN low once VDD is up.
