====================================
Ledra four-channel V-F monitor macro
====================================

1. Description
==============

Ledra converts one of four sensor voltages (0.10 to 0.45 V) into a pulse
rate of about 3.33 MHz/V, 1.5 MHz at full scale. It serves the diagnostics
block of an optical transceiver, where channels A to C read a temperature
sensor, a scaled supply and a laser-bias sense voltage, and channel D a
fourth input of the same range, one at a time. It is built in SKY130 on
1.8 V devices for a supply of 1.62 to 1.98 V and -40 to 105 C. Its main
figure is the channel-to-channel match after offset trim.

A multiple differential-input (MDI) op-amp has four PMOS input pairs on one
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
    vin_c ─┤  │ ledra_   ├───────►│ ledra_   ├──────►│ ledra_osc            │
    vin_d ─┼─►│ opamp    │        │ mirror   ├──────►│ C1 C2 (10 pF MIM)    ├─► fout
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
that capacitor as it opens, which the ramp must make up. Section 10 gives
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
   * - vin_a, vin_b, vin_c, vin_d
     - analog in
     - sensor inputs, 0.10 to 0.45 V
   * - vref
     - analog in
     - 0.5 V comparator threshold from the tester, through 1 kOhm
   * - ibias
     - analog in
     - 10 uA sourced into an NMOS diode
   * - en
     - digital in
     - enable, active high; low powers the channel down and discharges both
       capacitors
   * - sel[1:0]
     - digital in
     - channel select: 0 A, 1 B, 2 C, 3 D
   * - trim_a[5:0], trim_b[5:0], trim_c[5:0], trim_d[5:0]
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

Every code of sel selects a channel, so a change from B (01) to C (10) with
skewed bits selects A or D for as long as the skew lasts (section 5). The
on-chip threshold reference and its vref_sel pin are not built, and vref
comes from the tester.

3. Electrical characteristics
=============================

The table below gives every row of the Ledra specification and of the
project with its limit and its worst figure over channels, inputs and
corners (tt, ss_cold, ss_hot, ff_hot). "Extracted core" means the schematic
blocks with the extracted ledra_osc (capacitance only). Every figure of the
table comes from ``.ci/run`` on a clean clone of commit 49196a1, with an
empty HOME, no TERM and Debian's python3 first on PATH, which ended in
SIGNOFF PASS for both configurations. The flow rows come from the flow
bench of that run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 12 14 14

   * - Row (bench)
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Full scale at 0.45 V, code 32, nominal (transfer)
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
   * - Full scale of channel A under mismatch, 8 samples (match)
     - 1.47 to 1.53 MHz, stretch
     - 1.472 to 1.556 MHz
     - tt, sample 5
     - extracted core
     - not met, reported
   * - Endpoint INL, 0.10 to 0.45 V (inl)
     - 1.5 % FS (stretch 0.5 %)
     - 0.224 % FS
     - ss_cold
     - extracted core
     - met
   * - Match at 0.3 V after trim, 8 samples (match)
     - 0.4 % FS
     - 0.194 % FS
     - tt, sample 8
     - extracted core
     - met
   * - Match at 0.3 V at code 32, 8 samples (match)
     - 0.4 % FS, stretch
     - 1.74 % FS
     - tt, sample 5
     - extracted core
     - not met, reported
   * - Match at 0.3 V with the tt codes held, -40 and 105 C at 1.62 and
       1.98 V, 8 samples (match)
     - 0.4 % FS, project
     - 0.257 % FS
     - sample 8, -40 C, 1.62 V
     - extracted core
     - met
   * - Supply shift at 0.3 V, 1.62 to 1.98 V, code 32 (supply)
     - 0.5 % FS
     - 0.187 % FS
     - ss, -40 C
     - extracted core
     - met
   * - V-I loop phase margin, four channels (stability)
     - at least 55 deg
     - 80.5 deg
     - ff_hot, 0.45 V
     - schematic
     - met
   * - Start-up, four cases (startup)
     - 5 periods
     - 1.85 periods
     - ss_cold
     - extracted core
     - met
   * - Select change from B to C through 5 ns of D (select)
     - 5 periods, project
     - 0.70 periods
     - tt
     - extracted core
     - met
   * - Supply current at 0.45 V, counter clocked (current)
     - 220 uA at tt
     - 116.7 uA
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
     - 2.033 ns
     - ss_n40C_1v60
     - routed ledra_digital
     - met
   * - Hold slack, three Liberty corners, 5 % derate (flow)
     - at least 0 ns
     - 0.111 ns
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
   * - Full-scale change, unselected inputs rotated, channels C and D
       (transfer)
     - 0.2 %, project
     - 0.003 %
     - tt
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
     - 0.59 counts
     - tt
     - extracted core, kit-cell counter
     - met
   * - Change of f(0.45 V) when the counter clock stops (current)
     - 0.25 %, project, tt
     - 0.0055 %
     - tt
     - extracted core, kit-cell counter
     - met

The whole-channel rows with the counter run at tt in CI, because the deck
takes about 30 CPU minutes a corner at the 0.25 ns step that the kit-cell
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
     - 214, 213.41
     - 0.59
     - 16.14
     - 0.0055
     - 116.7
   * - ss_cold
     - 254, 254.05
     - 0.05
     - 16.02
     - 0.0088
     - 102.6
   * - ss_hot
     - 275, 275.03
     - 0.03
     - 16.15
     - 0.0012
     - 105.4
   * - ff_hot
     - 176, 176.16
     - 0.16
     - 16.20
     - 0.0025
     - 140.7

The other three corners come from ``make system-corners`` on 2026-12-25
with the deck and netlists of the CI run, and took 100 CPU minutes for the
three, the two ss corners, whose gates are longest, taking the most.

The counter alone (``make counter-gates``, three-channel netlist without
device bypass) gave codes within one count of the gate's length at the
full-scale and 0.10 V rates at every corner at 0.25 ns (Ledra integration
step, section 7).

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
other capacitor (its switch gate through mid-supply), which reads 7.19 to
16.02 ns over the corners, within 0.41 ns of the loop delay row at every
point. The phase margin reads 81.0 deg at 0.10 V and 80.5 deg at 0.45 V on
every channel at ff_hot, and 85.1 and 84.9 deg at ss_cold.

4. Match and trim over temperature and supply
=============================================

A tester trims each channel once, at 27 C and 1.8 V. The match bench
repeats that trim on each mismatch sample at tt and then holds the four
codes while it reads the spread again at -40 and 105 C, each at 1.62 and
1.98 V, in one transient a condition with sel switched inside it. Each
spread is over channel A's full scale at the same condition. Process stays
tt, since a die is trimmed at its own process. The table below gives the
eight CI samples from the CI run named in section 3.

======  =====================  ==========  ==========  ==========  ==========  ===================
Sample  Trimmed, 27 C, 1.8 V   -40 C       -40 C       105 C       105 C       Full scale of A
        (% FS)                 1.62 V      1.98 V      1.62 V      1.98 V      (MHz)
======  =====================  ==========  ==========  ==========  ==========  ===================
1       0.151                  0.178       0.230       0.153       0.221       1.5115
2       0.068                  0.084       0.088       0.074       0.092       1.4986
3       0.153                  0.176       0.185       0.159       0.187       1.5160
4       0.076                  0.039       0.123       0.059       0.132       1.4803
5       0.064                  0.139       0.121       0.085       0.123       1.5559
6       0.141                  0.202       0.139       0.142       0.148       1.4943
7       0.105                  0.139       0.166       0.126       0.140       1.4915
8       0.194                  0.257       0.183       0.197       0.183       1.4723
======  =====================  ==========  ==========  ==========  ==========  ===================

The worst held spread is 0.257 % (sample 8 at -40 C and 1.62 V) against
0.194 % for the worst trimmed spread at 27 C and 1.8 V, within the 0.4 % of
the match_held row. Holding the codes widens the spread because the DAC
step against full scale moves with temperature and each pair's offset
drifts on its own. Over the 32 samples of ``make match-long`` the worst
held spread is 0.324 % (sample 12, -40 C and 1.62 V) against 0.290 % for the
worst trimmed spread at 27 C and 1.8 V, and the coldest condition at 1.62 V
reads worst in 13 of them (Ledra channel match, long run).

The supply shift of section 3 is measured at code 32. The DAC's net current
(D - 32) I_LSB follows the supply, so the shift grows with a trim code's
distance from 32, and at tt it exceeds the 0.5 % of the supply_shift row at
codes 0 and 63 at -40, 27 and 105 C and at code 45 at -40 C (whole-channel
runs on the extracted core with channel A's code changed, outside CI and with
no make target).

The nominal full scale of section 3 has no mismatch. Under mismatch channel
A's full scale at 0.45 V and code 32 spreads as the table above shows, and
from 1.427 to 1.587 MHz (sigma 2.3 %) over the 32 long-run samples, with 10
of them outside 1.47 to 1.53 MHz. The trimmed f(0.3 V) of every channel
spreads by the same amount, so the spread is a gain common to the four
channels (R1, the timing capacitors and the mirror), which the offset trim
does not touch. It is the stretch row fs_mismatch, which stays open in
signoff/pending.

5. Channel select and mode changes
==================================

A change of sel with skewed bits steers the tail current to the passed pair
and the trim mux to the passed code for as long as the skew lasts, and the
loop starts to slew toward the passed input. en alone powers the channel
down. The select_settle row changes sel from B at 0.20 V to C at 0.30 V with
the bits 5 ns apart in the order that passes D, with D at 0.50 V, and counts
the periods from the first edge until every period is within 1 % of the
final one. It reads 0.47 to 0.70 periods over the four corners in the CI
run of section 3, against 5 periods.

``make mode-changes`` runs the full set at the four corners: both skew
orders with the passed input at 0.05 and 0.50 V, C to D, D to A, and a write
of the selected channel's trim code from 0 to 63. The table below gives the
worst figure of each case over the corners, from the run recorded in Ledra
mode changes (schematic blocks with the extracted core, 2 ns steps).

==========================================  =============== ======
Case                                        Worst (periods) Corner
==========================================  =============== ======
B to C through D, D at 0.50 V               0.70            tt
B to C through D, D at 0.05 V               0.70            tt
B to C through A, A at 0.50 V               0.70            tt
B to C through A, A at 0.05 V               0.70            tt
C to D                                      0.73            tt
D to A, both bits together                  0.62            tt
Trim write of channel C from 0 to 63        0.85            tt
==========================================  =============== ======

In every case the first whole period after the change lies within 0.41 %
of the final one, so each figure is the time to the next fout edge. A 5 ns
pass through another channel moves the loop too little to show in a
period. The tester discards the first two codes after any write of sel or
of the selected trim code, or pulses run at least five periods after it
(section 7).

6. Typical curves
=================

Each curve below is drawn by a make target from the runs it names, on the
schematic blocks with the extracted core.

.. figure:: model_transfer.png

   Transfer of channel A at code 32 over corners, from the model (lines) and
   the whole channel on transistors (dots), from ``make model-report``.

.. figure:: transfer_tt.png

   Transfer of the four channels at tt, from the inl testbench's staircase
   in ``make transfer``.

.. figure:: inl_corners.png

   Deviation from the endpoint line of channels A and D at the four
   corners, from the inl runs of ``make datasheet-plots``.

.. figure:: match_long.png

   Spread of the four channels at 0.3 V over 32 mismatch samples at tt,
   trimmed, at code 32, and with the codes held at the worst of the four
   temperature and supply conditions, from ``make match-long``.

.. figure:: startup_tt.png

   Each period against the final one at tt, from en on channel A at 0.10
   and 0.45 V and from both capacitors preset to 1 V on channel D, from the
   startup run of ``make datasheet-plots``.

.. figure:: supply_shift.png

   Change of f(0.3 V) of channel A at code 32 from 1.62 to 1.98 V at each
   temperature, over full scale, from the supply runs of ``make
   datasheet-plots``. The supply testbench holds the corner's process and
   sweeps the temperature itself, so ss_cold and ss_hot give the same curve.

7. Trim procedure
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
       two codes after every write of sel or of a trim code are discarded,
       because the first gate can span the change and the second can open
       before the loop has settled (a change four clocks before a gate
       closed left the second code 5.6 counts, 0.6 %, off in the RTL test). A tester
       that pulses run low at least five periods after the change keeps its
       first code instead. A missing, garbled or overflowed code stops the
       trim with an error.
   * - model
     - the transfer model of section 10, one parameter set a channel
   * - simulator
     - one transient of the whole channel in libngspice for each sample,
       halted just past each fout edge, where every change of code, input
       or select is made; the match testbench uses it

On the simulator a measure starts on the first edge after the change, half
a period later, because the first half period after a code, input or select
change holds the mirror's settling. A trial measures one period, and the
figures at 0.3 V average two. A new transient lets two periods go by after
en. The codes are those of the earlier method, which gave each channel a
transient of its own, on all eight CI samples (Ledra match testbench, trial
runs).

8. Period counter
=================

ledra_counter (rtl/ledra_counter.sv) counts clk cycles over 2^(4 + 2 gate)
periods of fout. fout passes a two-flop synchroniser and a rising-edge
detector. When run is high, the first detected edge opens a gate, and the
edge that ends it opens the next one, so consecutive codes share their
boundary edge and lose no period. The gate length is taken when a gate
opens. In the logic bench on the RTL every code lies within one count of
the gate's length times 20 MHz. The 20-bit count saturates after 52 ms,
which gives a code of all ones with overflow set, after which the counter
waits for a fresh edge. The registers of the counter are listed in the
table below.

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
fout edge that ends its gate, and is stable while valid is high. Only the
37 flops outside the code register are clocked every cycle.

ledra_digital holds the counter and ledra_ctrl (enable gating, channel
decode and trim mux). Two netlists are made from the same RTL. The
transistor-level decks simulate the build's own: Yosys maps ledra_digital
onto drive-1 sky130_fd_sc_hd cells, every net of more than 16 sinks is split
behind buf_2 cells except the clock (37 flops) and the gated code clock (21
flops), which have no tree, and OpenSTA must find every Liberty slew and
capacitance limit met at ss_n40C_1v60 (320 cells, 2812 transistors). The
flow bench synthesises its own netlist in the kit's stock OpenROAD flow and
places and routes it with its clock, port and hold buffers (409
cells). The system runs therefore simulate the same logic as the routed
block but not its cells or wiring.

The flow times the routed block at 20 MHz with a 5 % derate at three
Liberty corners, and the table below gives its slacks from the CI run named
in section 3.

=======================  ================  ===============
Liberty corner           Setup slack (ns)  Hold slack (ns)
=======================  ================  ===============
ss_n40C_1v60 (slow)      2.033             0.321
ss_100C_1v60 (slow_hot)  2.469             0.437
ff_n40C_1v95 (fast)      4.136             0.111
=======================  ================  ===============

The worst setup path is the 5 ns bound on the combinational control paths
(sel to dac), and the worst hold path is at the fast corner.

On transistors the counter was run alone (bench/counter.sp) with fout from
a sine squared by a kit buffer, so that its edges fall between the
simulator's breakpoints, and with the whole channel (bench/current.sp). Its
codes come out right only at a short enough time step. A synchroniser flop
that samples an edge near a clk edge resolves over a few hundred
picoseconds, and at a longer step the simulation loses or doubles fout
pulses. At 0.25 ns the counter alone gives 49 for 49.23 clk periods at
every corner (one 16-period gate with fout near 6.5 MHz), with and without
device bypass, and the whole channel at 0.45 V gives the codes in section
3. The steps and codes of every run are in Ledra integration step, sections
5 to 7 and 9.

9. Layout
=========

The oscillator core ledra_osc is drawn by layout/ledra_osc.py (gdstk). Its
four 5 pF MIM units form a 2 x 2 common-centroid quad, with the comparators
on either side and the latch between them. It measures 17678 um2, is clean
in Magic's and KLayout's DRC, matches its schematic in netgen LVS and
carries 524 fF of extracted wiring capacitance (about 129 fF on each timing
capacitor). ledra_digital is placed and routed by the flow bench on a
93.28 x 93.28 um die (409 cells with port, clock and hold buffers, in the CI
run of section 3). The other analog blocks are not drawn.

.. figure:: ledra_osc_layout.png

   ledra_osc as drawn by layout/ledra_osc.py.

10. Model
=========

ledra/model.py writes the equations of section 1 with t_loop = t_loop0 +
t_loop1 / sqrt(S), where S = I_ch / C is the ramp slope in V/us and t_loop1
is the delay term at 1 V/us, and a charge term q_inj / I_ch, which scales
as 1/S. The model bench takes every parameter from block runs at the same
corner: R1 and V_os from the V-I loop (op-amp and follower) at five inputs,
with V_os of each of the four pairs, k_m from the mirror with its output
swept over a ramp, I_LSB and the pedestal from the DAC at codes 0, 32 and
63, and C, R_on, t_loop and q_inj from the extracted core fed by bench
currents of 3.3 to 16.5 uA, with the wire loads of the top level. t_loop is
read from each crossing to the fall of the other capacitor's switch gate
through mid-supply, and q_inj from the charge that the ramp lacks after
release. C also holds the mirror's output capacitance (95 fF at tt), taken
from the mirror block. Nothing is fitted to the whole channel that the model
is compared with. The parameters of each corner are given in the table
below, from the runs of ``make model-report``.

=======  =========  =========  ======  ==========  =============  ======  ==========  ============  ============  ==========
Corner   R1 (kOhm)  V_os (mV)  k_m     I_LSB (nA)  pedestal (uA)  C (pF)  R_on (Ohm)  t_loop0 (ns)  t_loop1 (ns)  q_inj (fC)
=======  =========  =========  ======  ==========  =============  ======  ==========  ============  ============  ==========
tt       29.996     0.064      1.0625  37.88       1.2057         10.365  38.0        4.235         4.491         28.1
ss_cold  32.114     0.034      1.0631  37.98       1.2095         11.567  37.8        5.179         5.643         21.9
ss_hot   34.549     0.054      1.0626  33.99       1.0781         11.580  55.7        5.165         4.910         23.5
ff_hot   27.681     0.095      1.0648  39.54       1.2706         9.223   49.1        4.746         3.033         31.9
=======  =========  =========  ======  ==========  =============  ======  ==========  ============  ============  ==========

At tt the ramp slope is 0.34 V/us at 0.10 V and 1.54 V/us at 0.45 V, where
t_loop reads 11.91 and 7.86 ns. At 0.10 V the charge term adds 6.6 to 8.3
ns to each half period. The typical parameters that the counter testbench
and the tests use are written into ledra/typical.py by
scripts/typical_model.py from the model bench's tt record, and a test
regenerates them from the stored record. The model's worst error over the
five inputs is 0.340 % of full scale at ff_hot and 0.210 % at tt, in the CI run of section 3 and in make model-report.

The model's records over corners (full linearity in 1 mV steps, all 64
codes, the four channels) are in Ledra transfer model, records over
corners. The model's INL (0.24 to 0.30 %) reads above the transistors' (0.11
to 0.22 % in the inl runs), because the charge term bends the transfer at
low inputs more than the transistors do. The 1/sqrt(S) fit of the loop
delay leaves residuals of about 0.2 ns over the four bench currents.

11. Verification status
=======================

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
     - comparator bias line at a quarter of its current, which moves the
       loop delay
     - loop_delay
   * - logic_both_edges
     - edge detector fires on both edges of fout
     - logic_bench
   * - decode_sel3_as_c
     - the three-channel line that gave code 3 to C is kept beside D's, so
       code 3 selects C and D together
     - full_scale_range (channel D's case reads 0.43 to 0.73 MHz at the
       four corners in runs of the patched copy)
   * - layout_c2_unit_on_c1
     - one C2 unit wired to C1 in the layout
     - LVS of ledra_osc

In the CI run of section 3 the patched copies read a full scale of
1.374 MHz at tt (dac_bit5_gates_swapped), a loop delay of 30.7 ns at ss_cold
(comparator_bias_quarter), 114 failures in the logic bench
(logic_both_edges), and a full scale of 0.426 MHz at ss_cold in channel D's
case (decode_sel3_as_c).

The open items are the rows of signoff/pending, which CI prints before its
sign-off runs. The list below is that file, included as it stands.

.. literalinclude:: ../signoff/pending
   :language: none

Four of them are design targets of the crossing runs outside CI, which no
row of the specification holds, two are stretch rows, which signoff reports
and does not fail, one is a block that the specification names as later
work, and one is a limit of signoff itself. What each one leaves open is
given in the table below.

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
       by up to half of the difference. The DAC's unit reference moves into
       ledra_dac when that block is drawn.
   * - crossing_mirror_droop
     - The mirror gain change over the ramp at the cold ss, sf and fs
       corners (0.23 to 0.26 % against 0.2 %). It is common to the four
       channels and moves INL, not match.
   * - crossing_bias_vbcmp_ripple
     - The bias start-up case at three crossings (5.7 to 6.0 us against 3
       us), because the running core kicks the comparator bias line. The
       startup row, which runs at the four corners, is met.
   * - row_match_untrimmed
     - The stretch goal for the untrimmed spread (1.74 % in CI, 2.94 %
       in the 32-sample run, against 0.4 %). The macro is specified and used
       after trim, so it blocks no use.
   * - row_fs_mismatch
     - The stretch goal for full scale under mismatch (1.427 to 1.587 MHz
       over 32 samples against 1.47 to 1.53 MHz). A system that needs an
       absolute scale calibrates the gain, which the offset trim does not.
   * - ledra_ref
     - The on-chip threshold reference and vref_sel. Until it is built the
       tester supplies vref, and full scale follows R1's temperature
       coefficient (about 7 % from -40 to 105 C).
   * - ci_run_order
     - CI's wall time only. Every row still runs; the whole-channel run with
       the counter starts late and sets the end of the run.
