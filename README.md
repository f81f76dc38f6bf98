# Ledra

Ledra is a three-channel voltage-to-frequency monitor macro for the
diagnostics block of an optical transceiver, in SKY130 on 1.8 V devices
(1.62 to 1.98 V, -40 to 105 C). It reads one of three sensor voltages
(temperature, a scaled supply, laser bias) from 0.10 V to 0.45 V and turns it
into a pulse rate of about 3.33 MHz/V, 1.5 MHz at full scale. Its main figure
is channel-to-channel match after offset trim.

A multiple differential-input (MDI) op-amp has three PMOS input pairs on one
shared load and one common negative input, and its tail current is steered to
the selected pair. The op-amp closes a V-I loop through an NMOS follower onto
R1 (30 kOhm res_high_po). A low-voltage cascoded PMOS mirror copies the
follower current into a two-capacitor relaxation oscillator, and a 6-bit trim
DAC with a 32-unit pedestal adds a per-channel offset current at the mirror
input. The channels share everything except their input pair.

```
 vin_a ─┐                        vdd
 vin_b ─┤  ┌──────────┐   vg   ┌──┴───────┐  ich1 ┌──────────────────────┐
 vin_c ─┼─►│ ledra_   ├───────►│ ledra_   ├──────►│ ledra_osc            │
        │  │ opamp    │        │ mirror   ├──────►│ C1 C2 (10 pF MIM)    ├─► fout
        │  │ (MDI)    │◄──┐    └──┬───────┘  ich2 │ 2 comparators, SR    │
        │  └────▲─────┘   │ vfb   │ iin           │ latch, discharge NMOS│
        │       │ pair_on │    ┌──┴──────┐        └──────────▲───────────┘
 sel ──►│ ledra_ctrl ─────┘    │ ledra_vi│ follower + R1     │ vref (0.5 V)
 en  ──►│ (kit cells) ──dac───►│ ledra_dac (6 bit + pedestal, sinks/sources at iin)
 trim_x►│                      └─────────┘
 ibias ─► ledra_bias ──► every block
```

## 1. Results

The datasheet (doc/datasheet.rst, Ledra three-channel V-F monitor macro)
gives the pins, every row with its worst figure, the typical curves, the
trim procedure, the period counter, the layout and the model. The table
below keeps its worst figures over channels, inputs and corners (tt,
ss_cold, ss_hot, ff_hot). They come from `.ci/run` on a clean clone of
commit 777eaa3, run with an empty HOME, no TERM and Debian's python3 first
on PATH, which ended in SIGNOFF PASS for both configurations. "Extracted
core" means the schematic blocks with the extracted ledra_osc (capacitance
only).

| Figure (bench) | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Full scale at 0.45 V, code 32 (transfer), MHz | 1.47 to 1.53 at tt | 1.4928 to 1.4929 | tt | extracted core | met |
| Full scale over corners (transfer), MHz | 1.0 to 2.2 | 1.163 to 1.813 | ss_hot, ff_hot | extracted core | met |
| Endpoint INL, 0.10 to 0.45 V (inl), % FS | 1.5 (stretch 0.5) | 0.223 | ss_cold | extracted core | met |
| Match at 0.3 V after trim, 8 samples (match), % FS | 0.4 | 0.180 | tt | extracted core | met |
| Match at 0.3 V at code 32 (match), % FS | 0.4, stretch | 1.68 | tt | extracted core | not met (stretch) |
| Supply shift at 0.3 V (supply), % FS | 0.5 | 0.185 | ss, -40 C | extracted core | met |
| V-I loop phase margin (stability), deg | at least 55 | 80.7 | ff_hot | schematic (no core in the loop) | met |
| Start-up, four cases (startup), periods | 5 | 1.85 | ss_cold | extracted core | met |
| Supply current at 0.45 V, counter clocked (current), uA | 220 at tt | 116.8 | tt | extracted core, kit-cell counter | met |
| Loop delay, crossing to latch (delay), ns | 20 | 16.1 | ss_cold | extracted core | met |
| Model against transistors, five inputs (model), % FS | 1 | 0.340 | ff_hot | model against extracted core | met |
| Period jitter at 0.10 V, 1 s record (jitter), % rms | 0.1, stretch | 0.0791 | ss_hot | estimate from .noise | met |
| Counter testbench failures and unknowns after reset (logic) | 0 and 0 | 0 and 0 | RTL | Icarus | met |
| Setup and hold slack, three Liberty corners, 5 % derate (flow), ns | at least 0 | 2.047 and 0.156 | ss_n40C_1v60, ff_n40C_1v95 | routed ledra_digital | met |
| Route DRC and antenna violations (flow) | 0 | 0 | | routed ledra_digital | met |
| Comparator delay of the core alone (core), ns | 20 | 15.7 | ss_cold | extracted core | met |
| Full-scale change with unselected inputs exchanged (transfer), % | 0.2, project row | 0.004 | ss_cold | extracted core | met |
| First code against 16 periods x 20 MHz, fout near 6.5 MHz (counter), counts | 1, project row | 0.23 | ss_hot | kit-cell counter alone | met |
| First valid strobe after the opening edge (counter), periods | 17.5, project row | 16.83 | ff_hot | kit-cell counter alone | met |
| Overflow with the first code (counter) | 0, project row | 0 | every corner | kit-cell counter alone | met |
| First code at 0.45 V on the running channel (current), counts | 1, project row, tt | 0.58 | tt | extracted core, kit-cell counter | met |
| f(0.45 V) change when the counter clock stops (current), % | 0.25, project row, tt | 0.0008 | tt | extracted core, kit-cell counter | met |

The flow's setup slack at ss_100C_1v60 is 2.576 ns. `make system-corners`
gave the whole-channel code within 0.16 counts at ss_cold, ss_hot and
ff_hot (Ledra datasheet, section 3).

The oscillator core is drawn by layout/ledra_osc.py (doc/ledra_osc_layout.png)
and signed off on its own in signoff/ledra_osc.toml: clean in Magic's and
KLayout's DRC, matched in netgen LVS, 17678 um2, 524 fF of extracted wiring
capacitance. The items still open, the crossing design targets and the
untrimmed stretch row, are listed in signoff/pending with their reasons.

## 2. Use

Two commands cover normal work. The first runs the main job, the transfer of
all three channels at tt, and prints it as a table and draws
doc/transfer_tt.png. The second runs the tests.

```
make transfer
make test
```

`make all` builds the control logic and the period counter (Yosys onto
sky130_fd_sc_hd, with data nets of more than 16 sinks split behind buffers and
checked in OpenSTA against every slew and capacitance limit at
ss_n40C_1v60, written as kit-cell SPICE), the core's GDS (build/gds) and the
sizing tables, and checks the generated DAC netlist. Every Python target
first builds a virtual environment in .venv from requirements.txt with the
system python3, and make puts .venv/bin first on PATH, so the benches that
`signoff` starts use it too. `.ci/run` builds everything from source, runs
the tests and runs `signoff run` on each configuration in signoff/. The runs
kept outside CI are make targets, each recorded in doc/, as the table below
lists (JOBS=N sets the parallel runs).

| Target | Run | Record |
|---|---|---|
| `make model-report` | model bench at the four corners, model records over them | doc/model.rst, doc/model_transfer.png |
| `make datasheet-plots` | inl and supply at the four corners, startup at tt | doc/inl_corners.png, doc/supply_shift.png, doc/startup_tt.png |
| `make system-corners` | whole-channel current deck with the kit-cell counter at ss_cold, ss_hot, ff_hot | Ledra datasheet, section 3 |
| `make counter-gates` | kit-cell counter alone, one gate at the full-scale and 0.10 V rates at each corner | doc/step_table.rst |
| `make match-long` | match at tt, 32 samples | doc/match_long.rst, doc/match_long.png |
| `make crossings` | block testbenches at the crossings and mode changes | doc/crossings.rst |
| `make step-table` | transfer, supply, inl and match at half the step | doc/step_table.rst |
| `make trim-settle` | periods after each trim code and input change | Ledra design failures |
| `make logic`, `make jitter`, `make flow` | the logic, jitter and flow benches on their own | build/ |

## 3. Tools

The project needs ngspice with libngspice, Yosys with read_slang, the
sky130A PDK under $PDK_ROOT, Magic, netgen and KLayout for the core's
sign-off, Icarus Verilog for the counter testbench (.ci/run installs it from
apt when it is missing), OpenROAD with the OpenROAD flow scripts at
$FLOW_HOME for the flow bench, OpenSTA (`sta`) for the counter netlist's
drive limits, Python 3.11 or later with its venv module (numpy, scipy,
pytest, matplotlib and gdstk from requirements.txt go into .venv), and the
sign-off command `signoff`.
The testbenches, the model and the trim procedure are the project's own, and `signoff` judges
them against signoff/ledra.limits.toml. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

## 4. Files

The layout of the tree is given in the table below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, ledra.spice wires them |
| spice/ledra_dac.spice | generated by scripts/dac_netlist.py |
| rtl/ | ledra_ctrl.sv (control logic), ledra_counter.sv (period counter) and ledra_digital.sv (both), synthesised at build time |
| bench/ | ngspice testbenches; current.sp is also the system deck, counter.sp runs the kit-cell counter alone, system.toml configures the runs outside CI |
| flow/ | OpenROAD flow of ledra_digital (sky130hd, ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95) |
| ledra/ | measurement code, the model (model.py) and its bench, the trim procedure (trim.py), the logic, jitter and flow benches |
| scripts/ | gm/ID and delay tables, netlist writers, the counter netlist's fanout buffers and drive check, plots |
| layout/ | ledra_osc.py, the gdstk script of the oscillator core |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, records of the runs outside CI, plots |
| tests/ | pytest tests, with test inputs in tests/cases/, the counter testbenches in tests/logic/ and the planted faults in tests/faults/ |
