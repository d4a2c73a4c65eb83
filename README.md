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
            ▲ PUMP            ▲ NBIAS                                            │ VMID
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

The figures below come from one run of `signoff run signoff/boltbias.toml`
(the CI command), on the schematic of every block. Nothing is drawn or
extracted yet. Each row is judged at every corner named in its limit, and
samples are mismatch runs with fixed seeds. The pending list
(signoff/pending) names every row that misses and every part not built
yet. The table is typed out by `make results` from the run's
spec/values.csv.

| Row | Limit | tt | ss_cold | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| main_tt | >= 1 | 1 | not judged | not judged | not judged | schematic |
| main | >= 1 | 1 | 1 | 1 | 1 | schematic |
| reg9 | >= 8.73, <= 9.27 V | 9.022 | 9.041 | 9.029 | 9.004 | schematic |
| reg6 | >= 5.82, <= 6.18 V | 6.019 | 6.025 | 6.021 | 6.004 | schematic |
| reg9_mismatch | >= 8.73, <= 9.27 V | 8.902 to 9.063 (30 samples) | 8.912 to 9.072 (30 samples) | 8.9 to 9.062 (30 samples) | 8.877 to 9.049 (30 samples) | schematic |
| reg6_mismatch | >= 5.82, <= 6.18 V | 5.941 to 6.036 (30 samples) | 5.948 to 6.042 (30 samples) | 5.94 to 6.035 (30 samples) | 5.924 to 6.026 (30 samples) | schematic |
| ripple9 | <= 200 mV | 83.67 | 82.31 | 98.2 | 102.9 | schematic |
| ripple6 | <= 200 mV | 83.83 | 70.23 | 92.75 | 90.34 | schematic |
| start | <= 60 us | 27.21 | 37.61 | 23.41 | 21.04 | schematic |
| idd | <= 80 uA | 22.47 | not judged | not judged | not judged | schematic |
| idiv | <= 0.5 uA | 0.3029 | 0.2639 | 0.3565 | 0.3554 | schematic |
| stress | >= 0 V | -0.2681 | -0.08694 | -0.4854 | -0.373 | schematic |
| slope | <= 3 % | 0.3034 | 0.3467 | 0.5928 | 0.03418 | schematic |
| model | <= 10 % | not run | not run | not run | not run | |
| logic_bench | <= 0 | not run | not run | not run | not run | |
| logic_reset | <= 0 | not run | not run | not run | not run | |
| flow_setup | >= 0 ns | not run | not run | not run | not run | |
| flow_hold | >= 0 ns | not run | not run | not run | not run | |
| flow_routed | <= 0 | not run | not run | not run | not run | |
| idd_stretch | <= 40 uA (stretch) | 22.47 | not judged | not judged | not judged | schematic |
| ripple9_stretch | <= 100 mV (stretch) | 83.67 | 82.31 | 98.2 | 102.9 | schematic |
| reg9_setpoint_budget | >= 8.838, <= 9.162 V | 8.902 to 9.063 (30 samples) | 8.912 to 9.072 (30 samples) | 8.9 to 9.062 (30 samples) | 8.877 to 9.049 (30 samples) | schematic |
| reg9_shift | >= -1.2, <= 1.2 % | 0.1283 | 0.1886 | 0.2809 | 0.1938 | schematic |
| reg6_setpoint_budget | >= 5.892, <= 6.108 V | 5.941 to 6.036 (30 samples) | 5.948 to 6.042 (30 samples) | 5.94 to 6.035 (30 samples) | 5.924 to 6.026 (30 samples) | schematic |
| reg6_shift | >= -1.2, <= 1.2 % | 0.1549 | 0.09684 | 0.2543 | 0.1685 | schematic |
| cout_midplate | <= 5.0 V | 4.641 | 4.641 | 4.641 | 4.641 | schematic |

The stress row's figure is the least margin over every device. The reg9
post script also prints it apart for the high-voltage devices, MIMs,
resistors and wells (stress_hv_margin_v) and for the 1.8 V devices
(stress_lv_margin_v). In the same run these are given below.

| Corner | stress_hv_margin_v | where | stress_lv_margin_v | where |
|---|---|---|---|---|
| tt | +0.131 V | M_D of stage 5, gate to body | -0.268 V | bb_icg keeper PMOS, drain to source |
| ss_cold | +0.153 V | M_D of stage 5, gate to body | -0.087 V | bb_icg latch PMOS, drain to source |
| ff_cold | +0.043 V | M_D of stage 5, gate to body | -0.485 V | bb_icg keeper PMOS, drain to source |
| ff_hot | +0.299 V | boost capacitor stack | -0.373 V | bb_icg delay-line PMOS, drain to source |

The 1.8 V devices are rated at 1.98 V, the supply's top, so the gate-drain
overshoot of the latch's internal nodes at each clock edge counts against
them. Row stress is on the pending list with these figures. `.ci/run` on a
fresh clone took 28 minutes on 8 cores and gave the same table.


## 2. Commands

The two commands below run the design and its checks.

| Command | What it does |
|---|---|
| `make sim` | reg9 at tt through `signoff sim`, printing its figures |
| `make layout` | draws bb_pump into build/layout/ and checks every pocket's ring against its p-well |
| `make test` | the tcltest suite, the layout, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, typed into doc/crossings.rst |

`make test` fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it
uses, checks that every tool is present and runs `make test`.

## 3. Tools

The project needs `signoff`, the sign-off command. Its last line is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. The benches need ngspice 45
and the SKY130 PDK (sky130A) under `$PDK_ROOT`. The measurement scripts
and their tests need tclsh 8.6 with tcltest, and the flow needs GNU make. The pump core's layout needs Magic with the sky130A technology files, and
its picture needs KLayout's Python module ($PYTHON_EXE).

## 4. Files

The tree holds the folders below.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top cell boltbias |
| benches/ | ngspice decks: reg9, reg6, slope and trip for the specification's rows, block benches clkgen, icg, comp, latency, pump, pump_core, ladder and midplate, and the crossings' corners |
| layout/ | the Magic script that draws bb_pump, and the script of its picture |
| scripts/ | Tcl measurement code: regulation figures, device stress pairs, the pocket check, the crossings table |
| tests/ | tcltest cases on synthetic waveforms and netlists (tests/cases/), planted faults (tests/faults/) |
| signoff/ | the configurations of the IP and of the drawn pump core, the project's copy of the locked limits, the pending list |
| doc/ | the design review table, the design notes and the layout picture |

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
