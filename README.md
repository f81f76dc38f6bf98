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

The figures below are the worst over channels, inputs and corners (tt,
ss_cold, ss_hot, ff_hot). They come from `.ci/run` on a clean clone of
commit e8ce88c. Every channel row simulates the schematic blocks with the
extracted ledra_osc (capacitance only), so the netlist column reads
"extracted core" for them.

| Figure (bench) | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Full scale at 0.45 V, code 32 (transfer), MHz | 1.47 to 1.53 at tt | 1.4928 to 1.4929 | tt | extracted core | met |
| Full scale over corners (transfer), MHz | 1.0 to 2.2 | 1.163 to 1.813 | ss_hot, ff_hot | extracted core | met |
| Endpoint INL, 0.10 to 0.45 V (inl), % FS | 1.5 (stretch 0.5) | 0.223 | ss_cold | extracted core | met |
| Match at 0.3 V after trim, 8 samples (match), % FS | 0.4 | 0.179 | tt sample 2 | extracted core | met |
| Match at 0.3 V at code 32 (match), % FS | 0.4, stretch | 1.68 | tt sample 8 | extracted core | not met (stretch) |
| Supply shift at 0.3 V (supply), % FS | 0.5 | 0.185 | ss_cold, -40 C | extracted core | met |
| V-I loop phase margin (stability), deg | at least 55 | 80.7 | ff_hot | schematic (no core in the loop) | met |
| Start-up, four cases (startup), periods | 5 | 1.85 | ss_cold | extracted core | met |
| Supply current at 0.45 V (current), uA | 220 at tt | 106.3 | tt | extracted core | met |
| Loop delay, crossing to latch (delay), ns | 20 | 16.1 | ss_cold | extracted core | met |
| Comparator delay of the core alone (core), ns | 20 | 15.7 | ss_cold | extracted core | met |
| Full-scale change with unselected inputs exchanged (transfer), % | 0.2, project row | 0.004 | ss_cold | extracted core | met |

The oscillator core is drawn by layout/ledra_osc.py (doc/ledra_osc_layout.png)
and signed off on its own in signoff/ledra_osc.toml: clean in Magic's and
KLayout's DRC, matched in netgen LVS, 17678 um2, 524 fF of extracted wiring
capacitance (about 129 fF on each timing capacitor).

The integration step, the 32-sample long match run, the crossing runs and the
mode changes are reported in Ledra integration step, Ledra channel match,
long run, and Ledra crossing runs and mode changes (doc/). The rows that are
not met, and the parts not built yet, are listed in signoff/pending with
their reasons.

## 2. Use

Two commands cover normal work. The first runs the main job, the transfer of
all three channels at tt, and prints it as a table and draws
doc/transfer_tt.png. The second runs the tests.

```
make transfer
make test
```

`make all` builds the control logic (Yosys onto sky130_fd_sc_hd, written as
kit-cell SPICE) and the core's GDS (build/gds), and checks the generated DAC
netlist. `make crossings`, `make match-long`, `make step-table` and
`make trim-settle` are the runs kept outside CI (JOBS=N sets the parallel
runs of the first and third). `.ci/run` builds
everything from source, runs the tests and runs `signoff run` on each
configuration in signoff/.

## 3. Tools

The project needs ngspice with libngspice, Yosys with read_slang, the
sky130A PDK under $PDK_ROOT, Magic, netgen and KLayout for the core's
sign-off, Python 3.11 with numpy, scipy, pytest, matplotlib and gdstk
(requirements.txt), and the sign-off command `signoff`. The
testbenches and the trim search are the project's own, and `signoff` judges
them against signoff/ledra.limits.toml. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on
the pending list.

## 4. Files

The layout of the tree is given in the table below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, ledra.spice wires them |
| spice/ledra_dac.spice | generated by scripts/dac_netlist.py |
| rtl/ledra_ctrl.sv | control logic, synthesised at build time |
| bench/ | ngspice testbenches, one for each row of the limits file |
| ledra/ | measurement code, post-processing and the trim search |
| scripts/ | gm/ID and delay tables, netlist writers, plots |
| layout/ | ledra_osc.py, the gdstk script of the oscillator core |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review table, design failures, plots |
| tests/ | pytest tests, with test inputs in tests/cases/ |
