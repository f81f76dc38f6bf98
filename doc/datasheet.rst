=====================================
Ledra three-channel V-F monitor macro
=====================================

1. Description
==============

Ledra converts one of three sensor voltages (0.10 to 0.45 V) into a pulse
rate of about 3.33 MHz/V, 1.5 MHz at full scale. It serves the diagnostics
block of an optical transceiver, where it reads a temperature sensor, a
scaled supply and a laser-bias sense voltage one at a time. It is built in
SKY130 on 1.8 V devices for a supply of 1.62 to 1.98 V and -40 to 105 C. Its
main figure is the channel-to-channel match after offset trim.

A multiple differential-input (MDI) op-amp has three PMOS input pairs on one
shared load and one common negative input, and its tail current is steered
to the selected pair. The op-amp closes a V-I loop through an NMOS follower
onto R1 (30 kOhm res_high_po), so the follower carries V_in / R1. A
low-voltage cascoded PMOS mirror copies this current into a relaxation
oscillator with two 10 pF MIM capacitors, two continuous-time comparators
and a set-dominant SR latch. A 6-bit trim DAC with a 32-unit pedestal adds a
per-channel offset current at the mirror input. Every channel shares
everything except its input pair, so one trim code a channel removes the
pair's offset. A gated period counter, clocked at 20 MHz by the tester,
turns fout into a code.

::

    vin_a ─┐                        vdd
    vin_b ─┤  ┌──────────┐   vg   ┌──┴───────┐  ich1 ┌──────────────────────┐
    vin_c ─┼─►│ ledra_   ├───────►│ ledra_   ├──────►│ ledra_osc            │
           │  │ opamp    │        │ mirror   ├──────►│ C1 C2 (10 pF MIM)    ├─► fout
           │  │ (MDI)    │◄──┐    └──┬───────┘  ich2 │ 2 comparators, SR    │   │
           │  └────▲─────┘   │ vfb   │ iin           │ latch, discharge NMOS│   │
           │       │ pair_on │    ┌──┴──────┐        └──────────▲───────────┘   │
    sel ──►│ ledra_digital ──┘    │ ledra_vi│ follower + R1     │ vref (0.5 V)  │
    en  ──►│ (kit cells) ──dac───►│ ledra_dac (6 bit + pedestal at iin)         │
    trim_x►│  period counter ◄────┴─────────────────────────────────────────────┘
    clk ──►│   ──► code[19:0], valid, overflow
    ibias ─► ledra_bias ──► every block

With the trim code D of the selected channel x, the output frequency is

::

    I_ch = k_m ((V_x - V_os,x) / R1 + D I_LSB - I_pedestal)
    f    = 1 / (2 (C (V_ref - I_ch R_on) / I_ch + t_loop + q_inj / I_ch))

where the held capacitor starts each ramp at I_ch R_on. The loop delay
t_loop runs from a threshold crossing to the release of the other
capacitor, and q_inj is the charge that the discharge switch takes from
that capacitor as it opens, which the ramp must make up. Section 8 gives
the parameters at each corner.

2. Pins
=======

The macro has the pins in the table below. Digital pins are 1.8 V CMOS on
vdd.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin_a, vin_b, vin_c
     - analog in
     - sensor inputs, 0.10 to 0.45 V
   * - vref
     - analog in
     - 0.5 V comparator threshold from the tester
   * - ibias
     - analog in
     - 10 uA sourced into an NMOS diode
   * - en
     - digital in
     - enable, active high; low powers the channel down and discharges both
       capacitors
   * - sel[1:0]
     - digital in
     - channel select: 0 A, 1 B, 2 C, 3 C (kept for a fourth channel)
   * - trim_a[5:0], trim_b[5:0], trim_c[5:0]
     - digital in
     - DAC code of each channel, 32 is mid scale
   * - fout
     - digital out
     - oscillator output, one pulse a period, about 50 % duty
   * - clk
     - digital in
     - 20 MHz counter clock
   * - rst_n
     - digital in
     - counter reset, active low, asynchronous
   * - run
     - digital in
     - counter run; low stops and clears the count
   * - gate[1:0]
     - digital in
     - gate length, 2^(4 + 2 gate) fout periods (16, 64, 256, 1024)
   * - code[19:0]
     - digital out
     - clk cycles over the last gate
   * - valid
     - digital out
     - one clk cycle high with each new code
   * - overflow
     - digital out
     - set with a code of all ones when the count saturated

3. Electrical characteristics
=============================

The table below gives every row of the Ledra specification and of the
project with its limit and its worst figure over channels, inputs and
corners (tt, ss_cold, ss_hot, ff_hot). "Extracted core" means the schematic
blocks with the extracted ledra_osc (capacitance only). Every figure of the
table comes from ``.ci/run`` on a clean clone of commit 777eaa3, with an empty HOME, no
TERM and Debian's python3 first on PATH, which ended in SIGNOFF PASS for
both configurations. The flow rows come from the flow bench of that run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 12 14 14

   * - Row (bench)
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Full scale at 0.45 V, code 32 (transfer)
     - 1.47 to 1.53 MHz at tt
     - 1.4928 to 1.4929 MHz
     - tt
     - extracted core
     - met
   * - Full scale over corners (transfer)
     - 1.0 to 2.2 MHz
     - 1.163 to 1.813 MHz
     - ss_hot, ff_hot
     - extracted core
     - met
   * - Endpoint INL, 0.10 to 0.45 V (inl)
     - 1.5 % FS (stretch 0.5 %)
     - 0.223 % FS
     - ss_cold
     - extracted core
     - met
   * - Match at 0.3 V after trim, 8 samples (match)
     - 0.4 % FS
     - 0.180 % FS
     - tt
     - extracted core
     - met
   * - Match at 0.3 V at code 32, 8 samples (match)
     - 0.4 % FS, stretch
     - 1.68 % FS
     - tt
     - extracted core
     - not met, reported
   * - Supply shift at 0.3 V, 1.62 to 1.98 V (supply)
     - 0.5 % FS
     - 0.185 % FS
     - ss, -40 C
     - extracted core
     - met
   * - V-I loop phase margin (stability)
     - at least 55 deg
     - 80.7 deg
     - ff_hot
     - schematic
     - met
   * - Start-up, four cases (startup)
     - 5 periods
     - 1.85 periods
     - ss_cold
     - extracted core
     - met
   * - Supply current at 0.45 V, counter clocked (current)
     - 220 uA at tt
     - 116.8 uA
     - tt
     - extracted core, kit-cell counter
     - met
   * - Loop delay, crossing to latch (delay)
     - 20 ns
     - 16.1 ns
     - ss_cold
     - extracted core
     - met
   * - Model against transistors, five inputs (model)
     - 1 % FS
     - 0.340 % FS
     - ff_hot
     - model, extracted core
     - met
   * - Period jitter at 0.10 V, 1 s record (jitter)
     - 0.1 % rms, stretch
     - 0.0791 % rms
     - ss_hot
     - estimate from .noise, extracted core
     - met
   * - Counter testbench failures (logic)
     - 0
     - 0
     - RTL
     - Icarus
     - met
   * - Unknown outputs after reset (logic)
     - 0
     - 0
     - RTL
     - Icarus
     - met
   * - Setup slack, three Liberty corners, 5 % derate (flow)
     - at least 0 ns
     - 2.047 ns
     - ss_n40C_1v60
     - routed ledra_digital
     - met
   * - Hold slack, three Liberty corners, 5 % derate (flow)
     - at least 0 ns
     - 0.156 ns
     - ff_n40C_1v95
     - routed ledra_digital
     - met
   * - Route DRC and antenna violations (flow)
     - 0
     - 0
     -
     - routed ledra_digital
     - met
   * - Comparator delay of the core alone (core)
     - 20 ns
     - 15.7 ns
     - ss_cold
     - extracted core
     - met
   * - Full-scale change, unselected inputs exchanged (transfer)
     - 0.2 %, project
     - 0.004 %
     - ss_cold
     - extracted core
     - met
   * - First code against 16 periods times 20 MHz, fout near 6.5 MHz (counter)
     - 1 count, project
     - 0.23 counts
     - ss_hot
     - kit-cell counter alone
     - met
   * - First valid strobe after the gate's opening edge (counter)
     - 17.5 periods, project
     - 16.83 periods
     - ff_hot
     - kit-cell counter alone
     - met
   * - Overflow with the first code (counter)
     - 0, project
     - 0
     - every corner
     - kit-cell counter alone
     - met
   * - First code at 0.45 V on the running channel (current)
     - 1 count, project, tt
     - 0.58 counts
     - tt
     - extracted core, kit-cell counter
     - met
   * - Change of f(0.45 V) when the counter clock stops (current)
     - 0.25 %, project, tt
     - 0.0008 %
     - tt
     - extracted core, kit-cell counter
     - met

The whole-channel rows with the counter run at tt in CI, because the deck
takes 30 to 47 CPU minutes a corner at the 0.25 ns step that the kit-cell
counter needs. ``make system-corners`` ran the same deck at the other
corners at 0.25 ns, and the table below gives all four.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Code, expected
     - Code error (counts)
     - Valid after (periods)
     - Clock pull (%)
     - Supply current (uA)
   * - tt (CI run)
     - 214, 213.42
     - 0.58
     - 16.14
     - 0.0008
     - 116.8
   * - ss_cold
     - 254, 254.06
     - 0.06
     - 16.02
     - 0.0010
     - 102.6
   * - ss_hot
     - 275, 275.04
     - 0.04
     - 16.15
     - 0.0015
     - 105.4
   * - ff_hot
     - 176, 176.16
     - 0.16
     - 16.20
     - 0.0072
     - 140.7

The counter alone (``make counter-gates``) gave codes within one count of
the gate's length at the full-scale and 0.10 V rates at every corner at
0.25 ns (Ledra integration step, section 7).

The jitter bench gives three estimates at 0.10 V, all from .noise of the V-I
loop, mirror and comparator at the operating point, since ngspice has no
periodic noise analysis. The period jitter is the rms deviation of one
period from the mean over a 1 s record, flicker included, and reads 0.0591
to 0.0791 % over the corners (ss_hot worst). The cycle-to-cycle jitter over
sqrt(2), in which slow flicker cancels, reads 0.0517 to 0.0725 %. The code
noise of the 1024-period gate at 20 MHz, flicker included and the count
quantisation not, is estimated at 11.6 to 17.2 counts rms (ss_hot worst), or
about 0.02 % of a code of some 77000 counts.

The delay bench also gives the delay from a crossing to the release of the
other capacitor (its switch gate through mid-supply), which reads 6.24 to
16.02 ns over the corners, within 0.41 ns of the loop delay row at every
point. The long match run (``make match-long``, 32 samples at tt) gave a
worst trimmed spread of 0.231 % and an untrimmed spread up to 2.03 %.

4. Typical curves
=================

Each curve below is drawn by a make target from the runs it names.

.. figure:: model_transfer.png

   Transfer of channel A at code 32 over corners, from the model (lines) and
   the whole channel on transistors with the extracted core (dots), from
   ``make model-report``.

.. figure:: transfer_tt.png

   Transfer of the three channels at tt, extracted core, from the inl
   testbench's staircase in ``make transfer``.

.. figure:: inl_corners.png

   Deviation from the endpoint line of channel A at the four corners,
   extracted core, from the inl runs of ``make datasheet-plots``.

.. figure:: match_long.png

   Spread of the three channels at 0.3 V over 32 mismatch samples at tt,
   trimmed and at code 32, extracted core, from ``make match-long``.

.. figure:: startup_tt.png

   Each period after en rises against the final period, at 0.10 and 0.45 V,
   tt, extracted core, from the startup run of ``make datasheet-plots``.

.. figure:: supply_shift.png

   Change of f(0.3 V) from 1.62 to 1.98 V at each temperature, over full
   scale, extracted core, from the supply runs of ``make datasheet-plots``.
   The supply testbench holds the corner's process and sweeps the
   temperature itself, so ss_cold and ss_hot give the same curve.

5. Trim procedure
=================

Each channel gets one code, found at 0.10 V input. Channel A is measured at
0.45 V and 0.10 V with code 32, which gives its gain G = (f(0.45 V) -
f(0.10 V)) / 0.35 V, and the target at 0.10 V is G x 0.10 V, the frequency of
an offset-free channel. A gain given by the caller replaces channel A's. For
each channel the code is then searched MSB first at 0.10 V (a trial code is
kept when its frequency does not exceed the target), and the final code and
its two neighbours are compared. The nearest of the three wins, and of two
codes equally near the lower one. ledra/trim.py holds the procedure with
three back ends, which the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Back end
     - Frequencies from
   * - tester
     - the counter's codes, f = 2^(4 + 2 gate) x 20 MHz / code. The first
       code after each trim write or input change is discarded, because its
       gate can span the change (a 16 LSB step read 8 LSB off in the RTL
       test). A missing, garbled or overflowed code stops the trim with an
       error.
   * - model
     - the transfer model of section 8, one parameter set a channel
   * - simulator
     - one transient of the whole channel in libngspice for each channel,
       halted to change the code or the input; the match testbench uses it

A trial lets two periods settle after an input change and none after a code
change, and measures one period. The final figures at 0.3 V let two periods
settle and average four.

6. Period counter
=================

ledra_counter (rtl/ledra_counter.sv) counts clk cycles over 2^(4 + 2 gate)
periods of fout. fout passes a two-flop synchroniser and a rising-edge
detector. When run is high, the first detected edge opens a gate, and the
edge that ends it opens the next one, so consecutive codes share their
boundary edge and lose no period. The gate length is taken when a gate
opens. In the logic bench on the RTL every code lies within one count of
the gate's length times 20 MHz. The 20-bit count saturates after 52 ms, which gives a code of all
ones with overflow set, after which the counter waits for a fresh edge. The
registers of the counter are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Register
     - Bits
     - Clocking
   * - fout synchroniser and edge detector
     - 3
     - clk rising
   * - gate state, gate length, period count
     - 13
     - clk rising
   * - cycle count
     - 20
     - clk rising
   * - code, overflow
     - 21
     - clk falling, through the kit clock gate, only on a load
   * - valid
     - 1
     - clk rising, one cycle after the code changes

The code register takes the count on the falling clk edge, half a cycle
before the count restarts, and valid rises on the next rising edge. A code
therefore appears two and a half to three and a half clk cycles after the
fout edge that ends its gate, and is stable while valid is high. Only the 37 flops outside the code
register are clocked every cycle.

ledra_digital holds the counter and ledra_ctrl (enable gating, channel
decode and trim mux). Two netlists are made from the same RTL. The
transistor-level decks simulate the build's own: Yosys maps ledra_digital
onto drive-1 sky130_fd_sc_hd cells, every net of more than 16 sinks is
split behind buf_2 cells except the clock (37 flops) and the gated code
clock (21 flops), which have no tree, and OpenSTA must find every Liberty slew and
capacitance limit met at ss_n40C_1v60 (303 cells, 2746 transistors). The
flow bench synthesises its own netlist in the kit's stock OpenROAD flow and
places and routes it with its clock, port and hold buffers (379 cells). The
system runs therefore simulate the same logic as the routed block but not
its cells or wiring.

The flow times the routed block at 20 MHz with a 5 % derate at three
Liberty corners, and the table below gives its slacks from the CI run on
777eaa3 named in section 3.

=======================  ================  ===============
Liberty corner           Setup slack (ns)  Hold slack (ns)
=======================  ================  ===============
ss_n40C_1v60 (slow)      2.047             0.372
ss_100C_1v60 (slow_hot)  2.576             0.531
ff_n40C_1v95 (fast)      4.177             0.156
=======================  ================  ===============

The worst setup path is the 5 ns bound on the combinational control paths
(sel to dac), and the worst hold path is the fout synchroniser at the fast
corner.

On transistors the counter was run alone (bench/counter.sp) with fout from
a sine squared by a kit buffer, so that its edges fall between the
simulator's breakpoints, and with the whole channel (bench/current.sp). Its
codes come out right only at a short enough time step. A synchroniser flop
that samples an edge near a clk edge resolves over a few hundred
picoseconds, and at a longer step the simulation loses or doubles fout
pulses. At 0.25 ns the counter alone gives 49 for 49.23 clk periods at
every corner (one 16-period gate with fout near 6.5 MHz), and the whole
channel at 0.45 V gives the codes in section 3. The steps and codes of
every run are in Ledra integration step, section 5.

7. Layout
=========

The oscillator core ledra_osc is drawn by layout/ledra_osc.py (gdstk). Its
four 5 pF MIM units form a 2 x 2 common-centroid quad, with the comparators
on either side and the latch between them. It measures 17678 um2, is clean
in Magic's and KLayout's DRC, matches its schematic in netgen LVS and
carries 524 fF of extracted wiring capacitance (about 129 fF on each timing
capacitor). ledra_digital is placed and routed by the flow bench on a
90.31 x 90.31 um die at 40 % utilisation (379 cells with port, clock and
hold buffers, in the CI run on 777eaa3). The other analog blocks are not drawn.

.. figure:: ledra_osc_layout.png

   ledra_osc as drawn by layout/ledra_osc.py.

8. Model
========

ledra/model.py writes the equations of section 1 with t_loop = t_loop0 +
t_loop1 / sqrt(S), where S = I_ch / C is the ramp slope in V/us, and a
charge term q_inj / I_ch, which scales as 1/S. The model bench takes every
parameter from block runs at the same corner: R1 and V_os from the V-I loop
(op-amp and follower) at five inputs, k_m from the mirror with its output
swept over a ramp, I_LSB and the pedestal from the DAC at codes 0, 32 and
63, and C, R_on, t_loop and q_inj from the extracted core fed by bench
currents of 3.3 to 16.5 uA, with the wire loads of the top level. t_loop is
read from each crossing to the fall of the other capacitor's switch gate
through mid-supply, and q_inj from the charge that the ramp lacks after
release. C also holds the mirror's output capacitance (95 fF at tt), taken
from the mirror block. Nothing is fitted to the whole channel that the model
is compared with. The parameters of each corner are given in the table
below, from the runs of ``make model-report`` on the schematic blocks with
the extracted core.

=======  =========  =========  ======  ==========  =============  ======  ==========  ==================  ==================  ==========
Corner   R1 (kOhm)  V_os (mV)  k_m     I_LSB (nA)  pedestal (uA)  C (pF)  R_on (Ohm)  t_loop 0.10 V (ns)  t_loop 0.45 V (ns)  q_inj (fC)
=======  =========  =========  ======  ==========  =============  ======  ==========  ==================  ==================  ==========
tt       29.996     0.064      1.0625  37.88       1.2057         10.365  38.0        11.91               7.86                28.1
ss_cold  32.114     0.034      1.0631  37.98       1.2095         11.567  37.8        15.72               10.15               21.9
ss_hot   34.549     0.055      1.0626  33.99       1.0781         11.580  55.7        14.68               9.66                23.5
ff_hot   27.681     0.095      1.0648  39.54       1.2706         9.223   49.1        9.45                6.96                31.9
=======  =========  =========  ======  ==========  =============  ======  ==========  ==================  ==================  ==========

The loop delay of the model agrees with the release delay of the delay
testbench on the whole channel (11.8 to 11.9 ns at 0.10 V and 7.2 to 8.3 ns
at 0.45 V at tt in the CI run). At 0.10 V the charge term adds 6.6 to 8.3 ns to each half
period. Before the split, one delay term in 1/sqrt(S) held both, and the
model's worst error over corners was 0.569 % of full scale (ff_hot, CI run
on 1a582e4). With the split it is 0.340 % (ff_hot), and 0.204 % at tt, in
the CI run on 777eaa3 and in make model-report.

The model's records over corners (full linearity in 1 mV steps, all 64
codes, the three channels) are in Ledra transfer model, records over
corners. The model's INL (0.24 to 0.30 %) reads above the transistors' (0.11
to 0.22 % in the inl runs), because the charge term bends the transfer at
low inputs more than the transistors do. The 1/sqrt(S) fit of the loop
delay leaves residuals of about 0.2 ns over the four bench currents.

9. Verification status
======================

Every row in section 3 is judged by ``signoff run signoff/ledra.toml`` and
``signoff run signoff/ledra_osc.toml`` in CI. The planted faults and their
catches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Fault
     - Slip
     - Caught by
   * - dac_bit5_gates_swapped
     - DAC bit 5 steering gates exchanged
     - full_scale_typ
   * - comparator_bias_quarter
     - comparator bias line at a quarter of its current, which moves the loop delay
     - loop_delay (30.6 ns at ss_cold in a run of the patched copy)
   * - logic_both_edges
     - edge detector fires on both edges of fout
     - logic_bench (114 failures in a run of the patched copy)
   * - layout_c2_unit_on_c1
     - one C2 unit wired to C1 in the layout
     - LVS of ledra_osc

The open items are the rows of signoff/pending, which CI prints before its
sign-off runs. The list below is that file, included as it stands.

.. literalinclude:: ../signoff/pending
   :language: none

Four of them are design targets of the crossing runs outside CI, which no
row of the specification holds, and one is the stretch row match_untrimmed,
which signoff reports and does not fail. What each one leaves open is given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - What it leaves open
   * - crossing_mirror_cascode
     - The design margin of the mirror input cascode at the fs crossing, 105
       C, full scale and code 63 (0.028 V against 0.05 V). No row runs at the
       crossings, so a deeper triode entry there would go unseen by CI.
   * - crossing_dac_lsb_share
     - The trim step at ff, -40 C with high passives (0.277 % against
       0.275 % of full scale). A larger step widens the worst trimmed match
       by up to half of the difference.
   * - crossing_mirror_droop
     - The mirror gain change over the ramp at the cold ss, sf and fs
       corners (0.23 to 0.26 % against 0.2 %). It is common to the three
       channels and moves INL, not match.
   * - crossing_bias_vbcmp_ripple
     - The bias start-up case at three crossings (5.7 to 5.8 us against 3
       us), because the running core kicks the comparator bias line. The
       startup row, which runs at the four corners, is met.
   * - row_match_untrimmed
     - The stretch goal for the untrimmed spread (1.68 % in CI, 2.03 % in
       the 32-sample run, against 0.4 %). The macro is specified and used
       after trim, so it blocks no use.
