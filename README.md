# boltbias

boltbias is a regulated charge pump that biases a capacitive MEMS
microphone at 9.0 V or 6.0 V from a 1.8 V supply, for an industrial
acoustic sensor chip on SKY130. The RANGE pin selects the output. A
seven-stage switched Dickson pump with reverse-current suppression (after
"Improved Charge Pump with Reduced Reverse Current", Gwak, Lee and Ryu,
section III) charges a 20 pF output capacitor. A hysteretic comparator
watches a 30 Mohm divider against a 0.9 V reference and, through a
clock-gating latch, passes whole 5 MHz clock periods to a four-phase clock
generator while the output is low (pulse skipping).

```
 CLK ──►┌────────┐ GCLK ┌───────────┐ CLK CLKB CLKE CLKEB ┌─────────┐ VPUMP ┌─────────┐
 EN  ──►│ bb_icg │─────►│ bb_clkgen │════════════════════►│ bb_pump │──────►│ bb_cout │──► VOUT ─► mic
        └────────┘      └───────────┘                     └─────────┘       └─────────┘   (2 pF, 1 uA)
            ▲ PUMP            ▲ NBIASH                                           │ VMID
        ┌───┴─────┐     ┌─────┴───┐                       ┌──────────┐           │
        │ bb_comp │◄────│ bb_bias │◄── IBIAS 1 uA         │  bb_div  │◄──────────┘
        │         │◄─VFB──────────────────────────────────┤          │◄── RANGE
        │         │◄─VREF 0.9 V                           └──────────┘
        └─────────┘
```

Each stage's charge-transfer switch (g5v0d10v5) sits in its own p-well
over a deep n-well tied to that p-well. Its gate is driven by an auxiliary
inverter whose supply node is refilled by a weak diode-connected NMOS and
kicked down by a small capacitor on the early clock phase, so the switch
is off before the main clock edge moves. The middle plate of the output
capacitor's series MIM stack is held at VOUT/2 by the divider's mid tap.

## 1. Results

The figures below come from one run of `.ci/run` on a fresh clone of
commit 5675c25 (the CI command, `make test`, took 2608 s on 8 cores),
which ran `signoff run` on signoff/bb_pump.toml (SIGNOFF PASS) and
signoff/boltbias.toml (SIGNOFF OPEN). bb_pump is drawn, and every bench
that holds it simulates its extracted netlist (capacitance only), marked
"extracted bb_pump" below. The other analog blocks are schematics, and
bb_ready runs as RTL beside them. Each row is judged at every corner
named in its limit, and samples are mismatch runs with fixed seeds. The
pending list (signoff/pending) names every row that misses. The table is
typed out by `make results` from the run's spec/values.csv, and its
netlist column from the cells that each row's bench simulated in the
same run. The datasheet (doc/datasheet.rst) describes the IP
as built. A release run, `signoff run signoff/boltbias.toml --release`
on a fresh clone of commit ef38641, ended SIGNOFF FAIL (spec 43 of 45),
because the release bars allow no open row and rows stress and
ready_stress_lv still miss with the same figures.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| main_tt | >= 1 | 1 | not judged | not judged | not judged | extracted bb_pump |
| main | >= 1 | 1 | 1 | 1 | 1 | extracted bb_pump |
| reg9 | >= 8.73, <= 9.27 V | 8.999 | 9 | 9.002 | 8.999 | extracted bb_pump |
| reg6 | >= 5.82, <= 6.18 V | 6.016 | 6.011 | 6.02 | 6.013 | extracted bb_pump |
| reg9_mismatch | >= 8.73, <= 9.27 V | 8.931 to 9.056 (30 samples) | 8.935 to 9.061 (30 samples) | 8.927 to 9.054 (30 samples) | 8.92 to 9.05 (30 samples) | schematic |
| reg6_mismatch | >= 5.82, <= 6.18 V | 5.955 to 6.031 (30 samples) | 5.959 to 6.036 (30 samples) | 5.953 to 6.03 (30 samples) | 5.95 to 6.03 (30 samples) | schematic |
| ripple9 | <= 200 mV | 85.98 | 75.57 | 112.7 | 114.4 | extracted bb_pump |
| ripple6 | <= 200 mV | 94.81 | 73.4 | 113.3 | 103.8 | extracted bb_pump |
| start | <= 60 us | 25.21 | 47.02 | 21.01 | 19.21 | extracted bb_pump |
| idd | <= 80 uA | 33.74 | not judged | not judged | not judged | extracted bb_pump |
| idiv | <= 0.5 uA | 0.301 | 0.2618 | 0.3541 | 0.354 | extracted bb_pump |
| stress | >= 0 V | 0.1644 | 0.1645 | -0.01298 | -0.004855 | extracted bb_pump |
| slope | <= 3 % | 0.1582 | 0.7716 | 0.003195 | 0.003932 | extracted bb_pump |
| model | <= 10 % | 0.3682 | 0.5968 | 2.353 | 3.605 | model against transistors, extracted bb_pump |
| logic_bench | <= 0 | 0 | not judged | not judged | not judged | RTL and synthesised gates in Icarus |
| logic_reset | <= 0 | 0 | not judged | not judged | not judged | RTL and synthesised gates in Icarus |
| flow_setup | >= 0 ns | 157.8 | not judged | not judged | not judged | routed bb_ready |
| flow_hold | >= 0 ns | 0.09894 | not judged | not judged | not judged | routed bb_ready |
| flow_routed | <= 0 | 0 | not judged | not judged | not judged | routed bb_ready |
| idd_stretch | <= 40 uA (stretch) | 33.74 | not judged | not judged | not judged | extracted bb_pump |
| ripple9_stretch | <= 100 mV (stretch) | 85.98 | 75.57 | 112.7 | 114.4 | extracted bb_pump |
| reg9_setpoint_budget | >= 8.838, <= 9.162 V | 8.931 to 9.056 (30 samples) | 8.935 to 9.061 (30 samples) | 8.927 to 9.054 (30 samples) | 8.92 to 9.05 (30 samples) | schematic |
| reg9_shift | >= -1.2, <= 1.2 % | 0.1131 | 0.0779 | 0.1613 | 0.1863 | extracted bb_pump |
| reg6_setpoint_budget | >= 5.892, <= 6.108 V | 5.955 to 6.031 (30 samples) | 5.959 to 6.036 (30 samples) | 5.953 to 6.03 (30 samples) | 5.95 to 6.03 (30 samples) | schematic |
| reg6_shift | >= -1.2, <= 1.2 % | 0.3574 | 0.2248 | 0.4373 | 0.3468 | extracted bb_pump |
| cout_midplate | <= 5.0 V | 4.641 | 4.641 | 4.641 | 4.641 | extracted bb_pump |
| pump_midplate | <= 5.0 V | 4.555 | 4.797 | 4.493 | 4.412 | extracted bb_pump |
| ladder_step9 | >= -1.0, <= 1.0 % | 0.3248 | 0.497 | 0.154 | 0.2814 | schematic |
| ladder_step6 | >= -1.0, <= 1.0 % | -0.6211 | -0.4618 | -0.7949 | -0.6002 | schematic |
| reg9_peak | <= 9.27 V | 9.042 | 9.039 | 9.063 | 9.052 | extracted bb_pump |
| reg6_peak | <= 6.18 V | 6.062 | 6.045 | 6.074 | 6.064 | extracted bb_pump |
| reg9_ready | <= 60 us | 27.2 | 51 | 22.8 | 20.8 | extracted bb_pump |
| reg9_timeout | <= 0 | 0 | 0 | 0 | 0 | extracted bb_pump |
| reg9_ready_cleared | >= 1 | 1 | 1 | 1 | 1 | extracted bb_pump |
| reg9_ready_vout | >= 8.82 V | 8.975 | 8.979 | 8.984 | 8.957 | extracted bb_pump |
| loadreg9_2ua | >= 8.73, <= 9.27 V | 8.986 | 8.982 | 8.982 | 8.973 | extracted bb_pump |
| loadreg9_burst_2ua | <= 31 pulses | 3 | 7 | 2 | 3 | extracted bb_pump |
| noise9 | <= 25 uV | 12.94 | 10.75 | not judged | 19.73 | extracted bb_pump |
| icg_stress_hv | >= 0 V | 2.1 | 1.92 | 2.28 | 2.28 | schematic |
| clkgen_stress_lv | >= 0 V | 1.057 | 0.9464 | 1.034 | 1.204 | schematic |
| clkgen_stress_hv | >= 0 V | 2.087 | 1.913 | 2.259 | 2.262 | schematic |
| comp_stress_lv | >= 0 V | 0.7805 | 0.6967 | 0.6255 | 0.5079 | schematic |
| comp_stress_hv | >= 0 V | 1.008 | 1.22 | 1.037 | 1.262 | schematic |
| latency_stress_lv | >= 0 V | 0.7806 | 0.6974 | 0.6256 | 0.5079 | schematic |
| latency_stress_hv | >= 0 V | 1.057 | 1.275 | 1.101 | 1.294 | schematic |
| loop_latency | <= 150 ns | 98.48 | 99.48 | 98.38 | 128.7 | schematic |
| ready_stress_lv | >= 0 V | not judged | not judged | -0.433 | -0.3034 | synthesised bb_ready, sky130hd transistor netlists |

The stress row's figure is the least margin over every device. The reg9
post script also prints it apart for the high-voltage devices, MIMs,
resistors and wells (stress_hv_margin_v) and for the 1.8 V devices
(stress_lv_margin_v). In the same run these are given below.

| Corner | stress_hv_margin_v | where | stress_lv_margin_v | where |
|---|---|---|---|---|
| tt | +0.278 V | stage 5 aux clamp XMC5C well and pocket 7, forward | +0.164 V | bb_comp XMHN (hysteresis mirror), drain to source |
| ss_cold | +0.165 V | stage 5 aux clamp XMC5C well and pocket 7, forward | +0.300 V | bb_div XMP6 well, forward (limit 0.3 V) |
| ff_cold | +0.300 V | aux clamp wells, forward (limit 0.3 V) | -0.013 V | bb_comp XMHN, drain to source |
| ff_hot | +0.300 V | aux clamp wells, forward (limit 0.3 V) | -0.005 V | bb_comp XMHN, drain to source |

The 1.8 V devices are rated at 1.98 V, the supply's top. At ff the supply
equals the rating, so any overshoot of a node past a rail counts. Every
node that switches rail to rail is therefore on g5v0d10v5 devices: the
gating latch and clock generator, the comparator's output side and the
divider's range inverter (design notes, section 9). Each block's own bench
rates its devices at a 10 ps step, and those rows are met at every
corner. Row stress is met at tt and ss_cold and misses at ff by 13 and
5 mV on the comparator's hysteresis mirror, whose nodes are kicked past
the rails while the bias comes up at power-up. It stays on the pending
list with the fourth attempt's figures. bb_ready's sky130hd cells, 1.8 V
devices that switch rail to rail, miss their rating by 0.433 V at ff_cold
and 0.303 V at ff_hot in their own 10 ps bench (row ready_stress_lv), and
stay on the pending list too. Row model is met at every corner, at most
3.60% (ff_hot), now that the model carries each stage's aux node and
switch gate and a switch law continuous through threshold. The drawn pump core (bb_pump.area_um2 = 1.405e+05,
about 806 x 174 um with its substrate ring) passes DRC in both decks and
LVS in the same run. Its top plates are strapped so that the extraction
counts under 0.5% of any MIM twice, and `make layout` checks that. Its own
row, the open-loop output under 1.4 uA, is judged on the extracted netlist
at four corners, one of them the crossing of slow, cold and low
capacitors that make crossings found (see below).

| Corner of bb_pump.toml | pump_open (>= 9.27 V) |
|---|---|
| tt | 11.44 V |
| ss_cold | 10.00 V |
| ss_cold_lowc (ss, 1.62 V, -40 C, low R and C) | 9.35 V |
| ff_hot | 12.62 V |

The crossings of the ranges that the CI corners leave out are run by
`make crossings` and typed out in doc/crossings.rst, misses included.
Five faults are planted in copies of the tree and caught in the same
run, as the table below gives.

| Fault | Planted | Caught by |
|---|---|---|
| pocket3_ring_on_v3 | stage 3's pocket ring strapped to V3 | the pocket check of `make layout` |
| mim_full_strap | every MIM's top plate under metal 4 over its whole area | the strap check of `make layout` |
| pump_cap_small | stage 3's pump cap 25 x 25 um in schematic and layout | row pump_open, 9.223 V at ss_cold_lowc |
| comp_mirror_short_l | the comparator mirror XM10 drawn at L = 3 | row reg9_setpoint_budget, 8.758 V at ff_hot, 29 of 120 samples out |
| ready_timeout_one_late | bb_ready's TIMEOUT one CLK edge late (the registered run compared instead of the next one) | row logic_bench, 7 failed checks |

The picture below is made by `make layout-png`.

![bb_pump layout](doc/bb_pump_layout.png)


## 2. Commands

The commands below run the design and its checks.

| Command | What it does |
|---|---|
| `make sim` | reg9 at tt through `signoff sim`, printing its figures |
| `make layout` | draws bb_pump into build/layout/ and checks every pocket's ring against its p-well |
| `make test` | the tcltest suite, the layout, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, typed into doc/crossings.rst (`CROSSINGS="ss_cold_rc"` runs only those named) |
| `make model-params` | runs the model bench at tt and writes the logic bench's parameter file tb/model_params_tt.txt |
| `make model-record` | runs the real-number model for 50 ms on each range at tt, outside CI (about an hour), and plots its output and ripple spectrum into doc/ |
| `make plots` | the datasheet's start-up, ripple, slope and load-regulation plots from given run folders, outside CI |
| `make datasheet-table` | the datasheet's electrical table, typed out from a run's figures |
| `make datasheet-ratings` | the datasheet's voltage ratings table, typed out from a run's reg9 folders |

`make test` fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it
uses, checks that every tool is present and runs `make test`.

## 3. Tools

The project needs `signoff`, the sign-off command. Its last line is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. The benches need ngspice 45
and the SKY130 PDK (sky130A) under `$PDK_ROOT`. The measurement scripts
and their tests need tclsh 8.6 with tcltest, and the flow needs GNU make.
The pump core's layout needs Magic with the sky130A technology files, and
its picture needs KLayout's Python module ($PYTHON_EXE). The model, the
logic benches and the co-simulation of bb_ready in reg9 and reg6 need
Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng bridge). bb_ready's
flow needs the stock OpenROAD flow scripts under `$FLOW_HOME` with Yosys,
OpenROAD and KLayout. The plots outside CI need gnuplot, which `make plots`
and `make model-record` install from Debian's packages when it is missing.

## 4. Files

The tree holds the folders below.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top cell boltbias, and bb_ready's co-simulation wrapper |
| rtl/ | bb_ready, the start-up watch, in synthesisable SystemVerilog |
| model/ | the timed real-number SystemVerilog model of the whole IP and its start-up testbench |
| tb/ | bb_ready's self-checking testbench around the model, its reset test, and the model's tt parameters (generated by make model-params) |
| flow/ | the script and settings that run the stock OpenROAD flow on bb_ready |
| benches/ | ngspice decks: reg9, reg6, slope and trip for the specification's rows, block benches clkgen, icg, comp, latency, pump, pump_core, ladder, midplate and ready_stress (bb_ready's library cells), the model bench's decks (benches/model/), the datasheet's noise and load-regulation benches, bb_ready's d_cosim shell, and the crossings' corners |
| layout/ | the Magic script that draws bb_pump, and the script of its picture |
| scripts/ | Tcl measurement code: regulation figures, device stress pairs, the pocket check, the crossings table, the model bench, the logic bench, the cell stress bench of bb_ready, noise and load regulation, plots and tables |
| tests/ | tcltest cases on synthetic waveforms and netlists (tests/cases/), planted faults (tests/faults/) |
| signoff/ | the configurations of the IP and of the drawn pump core, the project's copy of the locked limits, the pending list |
| doc/ | the datasheet, the design review table, the design notes, the crossings table (generated by make crossings), the plots and the layout picture |

## 5. Ports

The top cell's ports are listed below.

| Port | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V. VSS is the substrate |
| CLK | input | 5 MHz clock |
| EN | input | 1 regulates. 0 holds GCLK low, and VOUT decays through divider and load |
| RANGE | input, static | 1 selects 9.0 V, 0 selects 6.0 V |
| VREF | input | 0.9 V reference |
| IBIAS | input | 1.0 uA into the pin |
| VOUT | output | microphone bias |
| READY | output, logic | 1 while the output is at or above its set point: set on the loop's arrival or on 16 CLK edges of PUMP low, cleared on 64 edges of PUMP high and by EN low |
| TIMEOUT | output, logic | 1 once PUMP has been high on 512 CLK edges in a row, held until EN falls |
