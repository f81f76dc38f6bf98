# Ledra

Ledra is a four-channel voltage-to-frequency monitor macro for the
diagnostics block of an optical transceiver, in SKY130 on 1.8 V devices
(1.62 to 1.98 V, -40 to 105 C). It reads one of four sensor voltages from
0.10 V to 0.45 V and turns it into a pulse rate of about 3.33 MHz/V, 1.5 MHz
at full scale. Channels A to C read a temperature sensor, a scaled supply and
a laser-bias sense voltage, and channel D is a fourth input of the same kind.
Its main figure is channel-to-channel match after offset trim.

A multiple differential-input (MDI) op-amp has four PMOS input pairs on one
shared load and one common negative input, and its tail current is steered
to the selected pair. The op-amp closes a V-I loop through an NMOS follower
onto R1 (30 kOhm res_high_po). A low-voltage cascoded PMOS mirror copies the
follower current into a two-capacitor relaxation oscillator, and a 6-bit trim
DAC with a 32-unit pedestal adds a per-channel offset current at the mirror
input. The channels share everything except their input pair. A gated period
counter, clocked at 20 MHz by the tester, turns fout into a code.

```
 vin_a ─┐                        vdd
 vin_b ─┤  ┌──────────┐   vg   ┌──┴───────┐  ich1 ┌──────────────────────┐
 vin_c ─┤  │ ledra_   ├───────►│ ledra_   ├──────►│ ledra_osc            │
 vin_d ─┼─►│ opamp    │        │ mirror   ├──────►│ C1 C2 (10 pF MIM)    ├─► fout
        │  │ (MDI)    │◄──┐    └──┬───────┘  ich2 │ 2 comparators, SR    │
        │  └────▲─────┘   │ vfb   │ iin           │ latch, discharge NMOS│
        │       │ pair_on │    ┌──┴──────┐        └──────────▲───────────┘
 sel ──►│ ledra_digital ──┘    │ ledra_vi│ follower + R1     │ vref (0.5 V)
 en  ──►│ (kit cells) ──dac───►│ ledra_dac (6 bit + pedestal, sinks/sources at iin)
 trim_x►│ period counter ──► code[19:0], valid, overflow
 clk ──►│
 ibias ─► ledra_bias ──► every block
```

The macro has the pins in the table below. Digital pins are 1.8 V CMOS on
vdd.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin_a, vin_b, vin_c, vin_d | analog in | sensor inputs, 0.10 to 0.45 V |
| vref | analog in | 0.5 V comparator threshold from the tester, through 1 kOhm |
| ibias | analog in | 10 uA sourced into an NMOS diode |
| en | digital in | enable, active high; low powers the channel down and discharges both capacitors |
| sel[1:0] | digital in | channel select: 0 A, 1 B, 2 C, 3 D |
| trim_a[5:0] to trim_d[5:0] | digital in | DAC code of each channel, 32 is mid scale |
| fout | digital out | oscillator output, one pulse a period, about 50 % duty |
| clk | digital in | 20 MHz counter clock |
| rst_n, run, gate[1:0] | digital in | counter reset, run, gate length of 2^(4 + 2 gate) periods |
| code[19:0], valid, overflow | digital out | clk cycles per gate, new-code strobe, count overflow |

Every code of sel selects a channel, so a change from B to C whose bits are
skewed passes A or D for as long as the skew lasts. The channel settles
within a period after such a change (select_settle row), and a tester
discards the first two codes after any write of sel or of the selected trim
code. The vref_sel pin and the on-chip threshold reference are not built
yet.

## 1. Results

The table below gives every row with its worst figure over channels,
inputs and corners (tt, ss_cold, ss_hot, ff_hot). Every figure comes from
`.ci/run` on a clean clone of commit 49196a1, run with an empty HOME, no
TERM and Debian's python3 first on PATH, which ended in SIGNOFF PASS for
both configurations. "Extracted core" means the schematic blocks with the
extracted ledra_osc (capacitance only).

| Figure (bench) | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Full scale at 0.45 V, code 32, nominal (transfer), MHz | 1.47 to 1.53 at tt | 1.4928 to 1.4929 | tt | extracted core | met |
| Full scale over corners (transfer), MHz | 1.0 to 2.2 | 1.163 to 1.813 | ss_hot, ff_hot | extracted core | met |
| Full scale of channel A under mismatch, 8 samples (match), MHz | 1.47 to 1.53, stretch | 1.472 to 1.556 | tt, sample 5 | extracted core | not met (stretch) |
| Endpoint INL, 0.10 to 0.45 V (inl), % FS | 1.5 (stretch 0.5) | 0.224 | ss_cold | extracted core | met |
| Match at 0.3 V after trim, 8 samples (match), % FS | 0.4 | 0.194 | tt, sample 8 | extracted core | met |
| Match at 0.3 V at code 32 (match), % FS | 0.4, stretch | 1.74 | tt, sample 5 | extracted core | not met (stretch) |
| Match with the tt codes held at -40 and 105 C, 1.62 and 1.98 V (match), % FS | 0.4, project row | 0.257 | sample 8, -40 C, 1.62 V | extracted core | met |
| Supply shift at 0.3 V, 1.62 to 1.98 V, code 32 (supply), % FS | 0.5 | 0.187 | ss, -40 C | extracted core | met |
| V-I loop phase margin, four channels (stability), deg | at least 55 | 80.5 | ff_hot, 0.45 V | schematic (no core in the loop) | met |
| Start-up, four cases (startup), periods | 5 | 1.85 | ss_cold | extracted core | met |
| Select change from B to C through 5 ns of D (select), periods | 5, project row | 0.70 | tt | extracted core | met |
| Supply current at 0.45 V, counter clocked (current), uA | 220 at tt | 116.7 | tt | extracted core, kit-cell counter | met |
| Loop delay, crossing to latch (delay), ns | 20 | 16.1 | ss_cold | extracted core | met |
| Model against transistors, five inputs (model), % FS | 1 | 0.340 | ff_hot | model against extracted core | met |
| Period jitter at 0.10 V, 1 s record (jitter), % rms | 0.1, stretch | 0.0791 | ss_hot | estimate from .noise | met |
| Counter testbench failures and unknowns after reset (logic) | 0 and 0 | 0 and 0 | RTL | Icarus | met |
| Setup and hold slack, three Liberty corners, 5 % derate (flow), ns | at least 0 | 2.033 and 0.111 | ss_n40C_1v60, ff_n40C_1v95 | routed ledra_digital | met |
| Route DRC and antenna violations (flow) | 0 | 0 | | routed ledra_digital | met |
| Comparator delay of the core alone (core), ns | 20 | 15.7 | ss_cold | extracted core | met |
| Full-scale change with the unselected inputs rotated, C and D (transfer), % | 0.2, project row | 0.003 | tt | extracted core | met |
| First code against 16 periods x 20 MHz, fout near 6.5 MHz (counter), counts | 1, project row | 0.23 | ss_hot | kit-cell counter alone | met |
| First valid strobe after the opening edge (counter), periods | 17.5, project row | 16.83 | ff_hot | kit-cell counter alone | met |
| Overflow with the first code (counter) | 0, project row | 0 | every corner | kit-cell counter alone | met |
| First code at 0.45 V on the running channel (current), counts | 1, project row, tt | 0.59 | tt | extracted core, kit-cell counter | met |
| f(0.45 V) change when the counter clock stops (current), % | 0.25, project row, tt | 0.0055 | tt | extracted core, kit-cell counter | met |

The first row gives full scale at the nominal point, with no mismatch, and
the third gives it under mismatch. Channel A's full scale spreads from
1.472 to 1.556 MHz over the eight CI samples (fs_mismatch, a stretch row),
and from 1.427 to 1.587 MHz over the 32 samples of `make match-long`,
because the offset trim leaves a gain error common to the four channels.

The oscillator core is drawn by layout/ledra_osc.py
(doc/ledra_osc_layout.png) and signed off on its own in
signoff/ledra_osc.toml: clean in Magic's and KLayout's DRC, matched in
netgen LVS, 17678 um2, 524 fF of extracted wiring capacitance. The items
still open are listed in signoff/pending with their reasons.

## 2. Use

Two commands cover normal work. The first runs the main job, the transfer of
all four channels at tt, and prints it as a table and draws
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
| `make mode-changes` | select, trim and channel changes of the running channel at the four corners | doc/mode_changes.rst |
| `make system-corners` | whole-channel current deck with the kit-cell counter at ss_cold, ss_hot, ff_hot | Ledra datasheet, section 3 |
| `make counter-gates` | kit-cell counter alone, one gate at the full-scale and 0.10 V rates at each corner | doc/step_table.rst |
| `make match-long` | match at tt, 32 samples, with the held-code reads and full scale | doc/match_long.rst, doc/match_long.png |
| `make crossings` | block testbenches at the crossings, and the enable, range and trim changes | doc/crossings.rst |
| `make step-table` | transfer, supply, inl and match at half the step | doc/step_table.rst |
| `make trim-settle` | periods after each trim code and input change | Ledra design failures |
| `make logic`, `make jitter`, `make flow` | the logic, jitter and flow benches on their own | build/ |

## 3. Run time

CI must finish within 120 minutes on whatever machine runs it, which may
have only two cores, so the whole of `.ci/run` is held to 200 core-minutes
and every simulation to 15 minutes of one core, except the whole channel
with the kit-cell counter, which is held to 30. The CI run on 49196a1 named in section 1 took 44.0
minutes of wall time on eight cores and 167.1 core-minutes, the user and
system time of the whole `.ci/run`. The table below gives each bench's
share, read by polling the run's processes, and its longest single run. The
longest simulation is the whole channel with the kit-cell counter at 29.2
CPU minutes, and the next an inl run at 7.5.

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| match, with held reads and full scale | 8 samples at tt | 40.6 | 5.7 |
| current, whole channel with the kit-cell counter | tt | 29.2 | 29.2 |
| inl | 4 corners | 27.0 | 7.5 |
| counter, kit-cell counter alone | 4 corners | 21.5 | 5.6 |
| model | 4 corners | 8.8 | 2.2 on average |
| supply | 4 corners, 3 temperatures | 7.5 | 0.7 |
| startup | 4 corners | 7.3 | 2.0 |
| transfer | 4 corners | 4.7 | 1.3 |
| delay | 4 corners | 2.6 | 0.7 |
| select | 4 corners | 1.8 | 0.5 |
| flow, stability, jitter, logic | | 2.6 | 0.7 |
| planted faults (decode 5.6, comparator bias 2.7, DAC bit 5 1.0, logic 0.1) | 10 runs | 9.4 | 1.5 |
| ledra_osc configuration | 4 corners | 0.6 | 0.2 |
| build, tests and processes that the poller missed | | 3.5 | |
| whole .ci/run | | 167.1 | |

signoff starts a configuration's runs in the order of its rows, the locked
rows first, so the whole-channel run with the kit-cell counter starts after
the runs of the nine rows before supply_current and sets the wall time. No
setting of signoff starts it first, and this stands in signoff/pending. Each
run that holds the kit-cell counter keeps about 1.8 GB resident (1.89 GB at
most in the CI run), and CI holds at most five of them at once (the current
deck and the counter at four corners), well within the 24 GB of the
machine.

## 4. Tools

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

## 5. Files

The layout of the tree is given in the table below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, ledra.spice wires them |
| spice/ledra_dac.spice | generated by scripts/dac_netlist.py |
| rtl/ | ledra_ctrl.sv (control logic), ledra_counter.sv (period counter) and ledra_digital.sv (both), synthesised at build time |
| bench/ | ngspice testbenches; current.sp is also the system deck, counter.sp runs the kit-cell counter alone, select.sp the change of sel; system.toml, modes.toml and crossings.toml configure the runs outside CI |
| flow/ | OpenROAD flow of ledra_digital (sky130hd, ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95) |
| ledra/ | measurement code, the model (model.py, with typical.py generated from the model bench) and its bench, the trim procedure (trim.py), the match, logic, jitter and flow benches |
| scripts/ | gm/ID and delay tables, netlist writers, the counter netlist's fanout buffers and drive check, the typical model writer, plots and records |
| layout/ | ledra_osc.py, the gdstk script of the oscillator core |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, records of the runs outside CI, plots |
| tests/ | pytest tests, with test inputs in tests/cases/, the counter testbenches in tests/logic/ and the planted faults in tests/faults/ |
