=============================
Ledra design failures
=============================

Each entry gives the symptom, its cause, the fix and the run that showed it.
Runs named "block harness" are development decks of a single block with bench
sources around it; they were not kept in the project.

1. Model limits of the kit
==========================

1.1 No pfet_01v8_lvt model below 0.35 um
   Symptom: ngspice stopped with "could not find a valid modelname" on the
   bias pull-ups and on the latch PMOS.
   Cause: the kit bins pfet_01v8_lvt from L = 0.35 um only.
   Fix: the power-down pull-ups are standard pfet_01v8, and the latch PMOS and
   the op-amp devices use L >= 0.35 um.
   Run: block harness of ledra_bias, ledra_mirror and ledra_dac at tt, and
   block harness of ledra_osc at tt.

1.2 lvt pull-up leakage on a 37.5 nA line
   Symptom: the pedestal sourced 568 nA against 1486 nA of DAC current at
   code 32 (ff_hot).
   Cause: the off lvt PMOS that pulls the pedestal gate line to vdd leaked
   hundreds of nA at 105 C into a line fed with 0.3 uA.
   Fix: standard-Vt pull-ups and pull-downs, long ones on the DAC lines.
   Run: block harness of ledra_bias and ledra_dac at ff_hot.

1.3 Narrow-width shift of a 0.52 um PMOS
   Symptom: the DAC sank 2.6 uA at code 32 instead of 1.2 uA.
   Cause: the W = 1.2 um source meant for 0.3 uA carried twice that.
   Fix: the DAC reference source is now wide (W = 14.4 um), and its width
   was set at tt for a pedestal of 1.2 uA.
   Run: block harness of ledra_bias and ledra_dac at tt.

2. Mirror and DAC
=================

2.1 Mirror gain and nonlinearity
   Symptom: output-to-input ratio 1.073 at 0.5 V and 1.087 at 0.05 V on the
   capacitor node, and 0.5 % of full scale nonlinearity from 2 to 16 uA.
   Cause: the mirror devices ran at V_SD = 0.17 to 0.22 V, close to
   saturation, with L = 0.5 um cascodes.
   Fix: mirror devices 4 x 10/4, cascodes 4 x 10/1 and a weaker cascode bias
   diode (1/4), for V_SD of 0.28 V (ss_cold) to 0.41 V (ff_hot). The ratio
   is 1.043, and the nonlinearity 0.02 % at tt and 0.16 % at ff_hot.
   Run: block harness of ledra_bias, ledra_mirror and ledra_dac at tt,
   ss_cold, ss_hot and ff_hot.

2.2 DAC bias line settles in 10 us
   Symptom: channel A's full-scale period drifted from 1.51 MHz to 1.61 MHz and
   back over the first 9 us after en.
   Cause: a 0.3 uA reference charged about 5 pF of DAC and pedestal gates.
   Fix: the line is set by a quarter-length diode at four times the unit
   current (3.6 uA in all). The first period after start-up is now within
   0.3 % of the settled one.
   Run: signoff sim signoff/ledra.toml transfer --corner tt.

2.3 Pedestal against code 32
   Symptom: with a quarter-length PMOS diode for the pedestal line, code 32
   left a net sink of 230 nA at tt and 455 nA at ss_cold.
   Cause: the short-length copy tracks the long units differently in NMOS and
   PMOS.
   Fix: the pedestal is 32 NMOS DAC units turned round by a 1:1 PMOS mirror,
   so code 32 nets 7 nA at tt, 28 nA at ss_cold and 46 nA at ff_hot.
   Run: block harness of ledra_bias and ledra_dac at all four corners.

3. Op-amp and loop
==================

3.1 Pair drain headroom at fs, 105 C
   Symptom: 0.08 V across the input pair at 0.10 V input and a loop gain of
   33 dB.
   Cause: W = 20, L = 1 pairs on a W = 10, L = 2 load.
   Fix: W = 8, L = 3 pairs on a W = 20, L = 1 nfet_01v8_lvt load in weak
   inversion, for 0.27 V.
   Run: block harness of ledra_opamp and ledra_vi at fs, 1.62 V, 105 C.

3.2 No operating point for the stability testbench
   Symptom: every .ac operating point failed gmin and source stepping and fell
   back to a transient one (110 s at tt); at ss_cold one case stalled for over
   10 minutes.
   Cause: the running oscillator has no DC solution.
   Fix: the stability testbench parks vref at vdd, so the core rests with one
   capacitor held. The V-I loop ends at the mirror input and is unchanged.
   The testbench now takes 16 s at tt.
   Run: signoff sim signoff/ledra.toml stability --corner tt.

4. Oscillator core
==================

4.1 Lost set pulse
   Symptom: C1 was discharged only part of the way and the frequency doubled
   (0.73 MHz at 3.3 uA, ff_hot).
   Cause: q was driven from state_b, so C1 discharged and cmp1 fell before
   the latch feedback had closed.
   Fix: q is taken from state, after the feedback.
   Run: block harness of ledra_osc at ff_hot.

4.2 Latch left half set at ff_hot and 1.62 V
   Symptom: one period in thirteen was 20 % long, and the supply testbench
   read a shift of 3.4 % at ff_hot, 105 C.
   Cause: the cmp1 pulse lasted under 1 ns, because q turned the C1 switch on
   as soon as state passed its threshold. C1 fell below vref before the latch
   had regenerated, state stayed near 0.9 V for 0.6 us and held qb half on,
   which slowed the C2 ramp.
   Fix: the q and qb drivers pull up through a weak 0.42/1 PMOS, so each
   capacitor is discharged some 4 ns after its latch edge while the release
   edges stay fast. The cmp1 pulse is now about 3 ns long.
   Run: supply testbench at 1.62 V, ff_hot (a copy saving the core's nodes).

5. Control logic
================

5.1 Select filter shorter than its Liberty figure
   Symptom: a 19 ns sel = 3 pulse powered the channel down at ff_hot.
   Cause: a 58-cell dlygate4sd3_1 chain, sized as 20.6 ns from the
   ff_100C_1v95 Liberty, was 35 % faster in ngspice.
   Fix: the filter is a gated ring of six clkdlybuf4s50_1 cells and a 4-bit
   counter, checked in ngspice (27.1 ns at ff_hot).
   Run: control logic deck at ff_hot.

5.2 Delay chain too costly to simulate
   Symptom: 746 transistors and 7 ms of CPU for each time point.
   Fix: the ring and counter, mapped for area onto drive-1 cells, for 332
   transistors.
   Run: control logic deck at tt.

5.3 dlygate4sd3_1 leakage in the ss models
   Symptom: 508 nA in one cell at ss_hot, 3 uA for the block.
   Fix: clkdlybuf4s50_1, which draws 0.01 nA.
   Run: control logic leakage deck at ss_hot.

6. Simulation
=============

6.1 Time step and the latch
   Symptom: with a 10 ns maximum step the full-scale frequency read 15 to 30 %
   high; with 2 ns trapezoidal steps the supply testbench at 105 C and 1.98 V
   skipped a ramp now and then and read a 9 % shift.
   Cause: trapezoidal ringing on the latch nodes undid a set, and coarse
   steps shorten the loop delay.
   Fix: frequency testbenches use Gear integration with a 2 ns maximum step,
   which reads within 0.3 % of a 1 ns trapezoidal run. The delay testbench
   keeps 1 ns steps.
   Run: signoff sim of supply at tt (105 C) and of transfer at tt, each with
   1, 2, 3, 5 and 10 ns steps.

6.2 Whole-channel run time, still open
   Symptom: 46 s of CPU for 10 us of the whole channel at tt with 1 ns steps,
   against 20 s.
   Cause: about 560 MOSFETs (332 of them in ledra_ctrl) at every step.
   Attempts: 2 ns trapezoidal steps with KLU took 19 s but skipped ramps
   (6.1); 2 ns Gear steps with KLU, the setting kept, take about 35 s (58 s
   for the 16 us current testbench, run alone).
   Run: signoff sim of transfer and of current at tt.

6.3 Staircase inputs wrong at ff_hot
   Symptom: every channel ran at 4.5 MHz at ff_hot from the first 0.10 V step,
   and two stopped later.
   Cause: the inputs were B-sources with parameter braces in their
   expressions, which put 1.1 V and 1.0 V on the inputs at that corner.
   Fix: plain PWL sources whose levels follow the select parameters.
   Run: signoff run signoff/ledra.toml (inl at ff_hot), then a copy of the
   inl testbench saving the inputs.

6.4 Trim search read stale periods
   Symptom: every channel trimmed to code 3 and the trimmed spread at 0.3 V
   came out 11 % below the untrimmed one.
   Cause: after a change of code or input the search counted edges from the
   last measured edge, while the transient had already run past it, so a
   trial could be answered with periods of the previous setting. A second
   channel's breakpoints also lay before the paused time of the first.
   Fix: edges are counted from the time simulated when the change was made,
   and each channel's transient starts after a reset.
   Run: signoff sim signoff/ledra.toml match --corner tt.

6.5 First trim trial read before the input had settled
   Symptom: sample 19 of the 32-sample long run trimmed channel C to code 32
   and reached a spread of 0.736 % at 0.3 V. Its code-32 trial at 0.10 V read
   0.3314 MHz, about 4 LSB above the line through its codes 28, 30 and 31.
   Cause: every trial had been cut to the first whole period after the change
   (no settling periods), because the trim settling run at tt showed code
   steps settled within the ramp they land in. The first trial of each
   channel follows the input change from 0.30 V to 0.10 V as well, which did
   not settle so fast in that sample.
   Fix: the first measure after an input change lets two periods settle
   again. Trials after code changes keep none. The long run has not been
   repeated with the fix.
   Run: make match-long (build/match-long, sample 19).

6.6 Control-language string compare in a testbench
   Symptom: the first inl testbench with windows in periods stopped with
   "vector a is not available".
   Cause: ngspice's if statement reads its operands as vectors, so a
   comparison of a loop variable with a channel letter looked up a vector of
   that name.
   Fix: strcmp sets a variable, and the if statement tests it.
   Run: signoff sim signoff/ledra.toml inl --corner tt.

6.7 Start-up window cut short by early vref toggles
   Symptom: the start-up testbench at ss_cold stopped with 4 edges where 9
   were needed in the case with vref rising 2 us after en.
   Cause: the window was sized from the period between the second and third
   fout edges, and while vref is low fout toggles fast, so the period read
   short and the run ended early.
   Fix: the period is taken from edges after the case's origin (vref rising).
   Run: .ci/run on a clean clone (startup at ss_cold).

6.8 Delay probe shorter than two slow periods
   Symptom: the loop delay testbench gave no value at ss_cold and ss_hot.
   Cause: the probe that measures the period from the first two C1
   crossings was sized for 1.5 periods, and the second crossing can come two
   periods after en.
   Fix: both probes hold 2.5 periods of the slowest corner.
   Run: .ci/run on a clean clone, then signoff sim of delay at four corners.

6.9 Full scale read 0.5 % high at 2 ns steps
   Symptom: at tt on the extracted core, transfer read full scale 1.5009 to
   1.5022 MHz at 2 ns steps and 1.4933 to 1.4938 MHz at 1 ns. The supply
   shift moved from 0.113 to 0.213 %, a sample's trimmed spread at held
   codes by 0.076 %, and the single-period trim trials scattered.
   Cause: the truncation-error tolerance (trtol, 7 by default) let the
   steps through the comparator and latch edges grow too long. A 2 ns run
   with trtol=1 read 1.4928 MHz, a 0.5 ns run 1.4929 to 1.4931 MHz, and a
   4 ns run with trtol=1 scattered again, so the step ceiling matters
   only above 2 ns.
   Fix: transfer, supply, inl and match keep 2 ns steps with trtol=1, at
   about 1.1 to 1.4 times the CPU time of the old setting (the two step
   tables, each run with eight simulations on eight cores). trtol=2 at 2 ns
   and trtol=1 at 3 ns were tried and read up to 0.3 and 0.6 % high at
   ff_hot.
   The long match run at the default tolerance read a worst trimmed spread
   of 0.322 % (sample 8), and 0.231 % over the same 32 seeds with trtol=1.
   Run: make step-table, make match-long before and after, and copies of the
   transfer testbench at tt, ss_cold and ff_hot with each setting.

7. Crossing runs
================

7.1 Mirror input cascode in triode with fast PMOS, hot
   Symptom: at 0.45 V input and code 63 the input cascode xci1 had 0.10 V
   across it against a V_DSsat of 0.19 V at fs_hot, and 0.16 V against
   0.17 V at ff_hot_1v62. At 0.10 V input it sat at 13 mV (fs_hot) and
   20 mV (ff_hot, a CI corner). k_m fell from 1.049 at 0.10 V to 1.038 at
   0.45 V at fs_hot, against 1.033 at every input at tt and ss_cold.
   Cause: the cascode gate line is one lvt diode (xpvc, 1/4 at 2 uA), so
   vdd - vbc follows one threshold (0.82 V at fs_hot, 1.10 V at ss_cold)
   while the room in the input branch is V_SG of the mirror device (0.33 V
   at 0.10 V input, 0.50 V at 0.45 V, at fs_hot). The mirror device takes
   0.31 to 0.39 V of it and leaves the cascode almost nothing. The output
   cascodes keep 0.48 V of margin and the follower 0.59 V, so only k_m moves.
   The points of k_m over the input give an INL share of about 0.04 % of
   full scale, and no row of the specification is missed.
   Fix: the margin left at fs_hot is the sum of both devices' margins, about
   0.1 V at 0.45 V input, so a fixed vbc can split it but not enlarge it.
   Single changes were run on copies of the two blocks: a wider vbc diode
   (2/4, 4/4) moves the shortfall onto the mirror devices, half-width mirror
   devices leave less for both, and a two-device replica stack for vbc (lvt
   40/4 over 40/1) works cold but starves the mirror devices hot. Wider
   cascodes lower their V_DSsat and enlarge the sum. The cascodes are now
   W = 60 um (xci) and 63.6 um (xca, xcb), and xpvc is W = 2.2 um, L = 4 um.
   At 0.45 V and code 63 the worst margins are then 0.028 V for the input
   cascode (fs_hot, still short of the 0.05 V target) and 0.065 V for the
   mirror devices (ss_hot_rc_low and fs_cold). Every other crossing keeps
   0.075 V or more, and ff_hot keeps 0.084 and 0.099 V. The wider vbc diode
   took 0.025 V from the output mirror devices cold, and the fall of k_m
   from C1 at 0.05 V to 0.55 V rose from 0.14 to 0.25 % at ss_cold and
   0.26 % at sf_cold, against a 0.2 % design target. Every ramp spans the
   same voltage, so this fall lengthens every period by the same fraction
   and acts as a gain term common to all channels. It is left, and stands
   in signoff/pending.
   Run: vi_mirror of make crossings at every crossing and at the four CI
   corners, on copies with the cascode and xpvc widths swept.

7.2 Trim LSB share with high resistors
   Symptom: the DAC LSB was 0.277 % of the full-scale current at
   ff_cold_rc_high against the 0.275 % design target, and 0.195 % at
   ss_hot_rc_low.
   Cause: the LSB follows the 10 uA bench bias (36.3 and 34.0 nA there),
   while the full-scale current is 0.45 V over R1, which moves by about
   14 % with the resistor corner (13.1 and 17.4 uA). The ratio therefore
   moves with R1 alone.
   Fix: none in this work. A unit current taken from a res_high_po replica
   of R1 would make the share track, at the cost of a reference of its
   own. The match row is judged at tt, where the share is 0.252 %.
   Run: make crossings (dac at ff_cold_rc_high and ss_hot_rc_low).

7.3 Core harness started at -50 V on the mirror input
   Symptom: with both capacitors preset to 1 V and the core enabled from
   time zero, the period was 907 ns at 15 uA and tt against 664 ns.
   Cause: the operating point held the bench current source at 15 uA into
   the mirror input and found a solution with iin at -49.5 V, which the
   channel's follower cannot reach.
   Fix: the bench current rises from zero over the first 10 ns, so the
   operating point carries none.
   Run: signoff sim of the osc crossing testbench at tt.

7.4 Period scatter hides the code-3 shift
   Symptom: the frequency over the two periods that code 3 spans read
   0.21 % off the four periods before it at tt, with no change in circuit.
   Cause: 2 ns Gear steps scatter single periods by about 0.3 %.
   Fix: the code-3 testbench runs with 1 ns steps, and reads 0.008 %.
   Run: signoff sim of the hold testbench at tt with 2 and 1 ns steps.

7.5 Comparator bias line kicked by the running core
   Symptom: with the extracted core in the channel, the bias start-up case
   read 5.7 to 5.8 us at ff_hot_1v62, fs_hot and ss_hot_rc_low against
   1.3 to 1.5 us on the schematic core. vbcmp settled within 2 us but its
   distance from the final value kept rising to 1.2 % (3.9 mV of a 0.32 V
   V_SG) in the last microsecond, at 2 ns steps with trtol=7 and with
   trtol=1 alike.
   Cause: the extraction couples vbcmp to the switching nets of the core
   (1.8 fF to active, 0.1 to 0.3 fF each to the latch, comparator and
   capacitor nets), and on a hot, fast line of 0.32 V the kicks exceed the
   1 % window. The case reads the last 1 % crossing, so a steady ripple
   shows as late settling.
   Fix: none in this work. The comparator delay on the extraction stays
   within its limit at every crossing (15.7 ns at most). A decoupling MIM
   capacitor of about 2 pF from vbcmp to vdd in ledra_bias would cut the
   kicks some sevenfold.
   Run: make crossings (bias), and a copy of the bias testbench printing
   the largest error of each line over its last microsecond at ff_hot_1v62.

8. Oscillator core layout
=========================

8.1 Bar contacts outside li1
   Symptom: KLayout reported 46 ct.4 errors (mcon not covered by li1) on
   the fingered devices.
   Cause: each li1 strip was sized from its licon column, and on wide
   fingers the source and drain bar contacts, 0.2 um inside the diffusion
   edge, reached 10 nm past it.
   Fix: every li1 strip reaches to within 0.115 um of both diffusion edges.
   Run: signoff run signoff/ledra_osc.toml --only drc,lvs,pex.

8.2 Colliding track vias
   Symptom: via.1a_b and via.2 errors on the state, state_b and reset_b
   tracks.
   Cause: stubs of one net from the PMOS and the NMOS row landed on their
   track 0.05 to 0.25 um apart, each with its own via.
   Fix: a stub that lands within 0.45 um of a via of its own net joins it
   on metal 2.
   Run: as 8.1.

8.3 Open MIM unit and a lost load gate
   Symptom: LVS found four MIM units against two merged pairs, and each
   comparator's diode net short of one NMOS gate.
   Cause: the top-left unit's metal-4 strap stopped 1 um short of its
   plate, and xload1, whose drain and gate are both on diode, kept only its
   drain stub because terminals were grouped by net.
   Fix: the strap overlaps the plate by 1 um, and gate contacts are grouped
   apart from diffusion strips.
   Run: as 8.1.

8.4 Comparator delay doubled by wiring coupling
   Symptom: comparator_delay read 19.62 ns at ss_cold on the extracted
   core, against 11.21 ns on the schematic and a limit of 20 ns.
   Cause: the gain and stage tracks of each comparator ran side by side,
   and the gate and drain stubs of xgain, xoutp and xoutn ran 0.24 um
   apart. This put 1.64 fF from gain to stage and 1.32 fF from the
   comparator output to gain, both multiplied by the gain of the stage they
   bridge. With only these two capacitors removed from the extracted deck
   the delay read 13.0 ns, and with no wiring capacitance 9.6 ns.
   Fix: the gain track lies between the static vbcmp and active tracks,
   and the gate contacts of the three devices sit 2 um beyond their drains.
   The two couplings fell to 0.43 and 0.45 fF and the delay to 15.76 ns at
   ss_cold.
   Run: signoff sim signoff/ledra_osc.toml core --corner ss_cold, on the
   extraction and with --schematic, and copies of the extracted deck with
   chosen capacitors removed.

8.5 Top-plate metal extracted as bottom-plate capacitance
   Symptom: the extraction put 485 fF from each of c1 and c2 to vss, 4.8 %
   of the 10 pF timing capacitor.
   Cause: a solid metal-4 plate over each unit is extracted as capacitance
   to the metal-3 bottom plate, although capm lies between them. Each
   further 50 um stripe added about 9 fF, most of it fringe.
   Fix: the top plate is reached by three metal-4 stripes and two edge
   bars a unit, which leaves 129 fF on each net.
   Run: signoff extract signoff/ledra_osc.toml ledra_osc with 13, 7 and 3
   stripes a unit.

8.6 Full scale at the lower limit on the extracted core
   Symptom: with the channel simulating the extracted ledra_osc, full scale
   at tt read 1.4714 to 1.4728 MHz against 1.503 to 1.505 MHz on the
   schematic, within 0.1 % of the 1.47 MHz limit.
   Cause: the extraction adds 129 fF of wiring to each timing capacitor
   (1.3 %), and the wiring of the comparator inputs, switches and latch
   lengthens each half period further.
   Fix: k_m was raised from 1.032 to 1.06 (output devices W = 10.6 um), which
   also covers the drain junctions of the wider output cascodes of 7.1. Full
   scale then read 1.5009 to 1.5022 MHz at tt at the default tolerance, and
   1.4928 MHz once the step error of 6.9 was removed, 0.5 % under the
   1.5 MHz centre and within the 1.47 to 1.53 MHz limit.
   Run: signoff sim signoff/ledra.toml transfer --corner tt, on the extracted
   core before and after the change.

9. Model, counter and system
============================

9.1 Model 1.1 % of full scale high
   Symptom: the first model run at tt read 1.5097 MHz at 0.45 V against
   1.4929 MHz on transistors, an error that grew in proportion to the input.
   Cause: C came from the core alone, driven by bench current sources. In
   the channel the timing node also carries the drain junctions and overlap
   of the mirror's output cascode (4 × 63.6 um), 95 fF at tt.
   Fix: the model bench takes the mirror output capacitance from an AC point
   of the mirror block at five output levels and adds it to C. The error
   fell to 0.21 % at tt and 0.57 % at ff_hot.
   Run: signoff sim signoff/ledra.toml model --corner tt, before and after.

9.2 Code register race in the kit-cell netlist
   Symptom: the kit-cell netlist of ledra_digital in ngspice gave code 17
   for a gate of 213 clock cycles. The RTL and the gate-level netlist in
   Icarus gave 213.
   Cause: the code register took the count on the rising edge of its gated
   clock, which lags clk by the clock gate and its load of 21 flops. The
   counter restarts on the same clk edge, so some bits took the new count.
   The netlist has no clock tree to balance the two.
   Fix: the clock gate runs on the inverted clock, so the code register
   takes the count on the falling edge, half a cycle away from any change
   of it. valid follows on the next rising edge.
   Run: ngspice deck of the kit-cell netlist alone with a 1.5 MHz fout, and
   Icarus on the Yosys netlist with the kit's Verilog models.

9.3 Kit-cell netlist expansion takes minutes
   Symptom: a deck holding ledra_digital (2692 transistors) spent 159 s in
   ngspice's subcircuit and parameter expansion before its first time step.
   Cause: each kit transistor is a subcircuit that carries 48 binned models,
   and the expansion grew with the square of the number of instances (8 s
   for 600 transistors, 137 s for 2400).
   Fix: every run of the channel's sign-off configuration sets
   ngbehavior=hsa in ngspice's start-up, which took the 2400-transistor case to
   7 s. The transfer figures at tt were unchanged to the last digit.
   Run: ngspice decks of 300 and 1200 kit inverters with and without the
   setting, and signoff sim signoff/ledra.toml transfer --corner tt with it.

9.4 Kit-cell counter at a 2 ns step
   Symptom: the current deck with the kit-cell counter gave code 0 at tt
   and codes some 35 counts high at ss_cold and ss_hot, and at ff_hot no
   valid strobe came within 17.5 periods. The same netlist alone, driven at
   a 1 ns step, gave the expected codes.
   Cause: at the 2 ns step of the channel testbenches the counter missed
   its loads: a deck of the counter alone at 2 ns gave no load in 16
   periods, and one at 1 ns loaded on time, with or without a halt and
   resume in between. The operating point of the kit-cell netlist also
   falls back from gmin stepping, so the flops start from the transient
   that follows.
   Fix: the current deck runs at a 1 ns step. Every flop has an
   asynchronous reset held low at the start, so the counter starts from a
   defined state.
   Run: ngspice decks of ledra_digital alone with a 150 ns fout at 1 ns and
   2 ns steps, with and without a halt, and signoff sim signoff/ledra.toml
   current at the four corners before and after.

9.5 First code off by 4.65 counts on the running channel
   Symptom: with the 1 ns step of 9.4 the current deck gave code 218 at tt
   for a gate of 213.3 clk periods, with valid 16.1 periods after the first
   fout edge. ss_hot gave 287 for 274.9 and ss_cold 371 for 253.9, and at
   ff_hot no valid came within 17.5 periods.
   Cause: integration error of the transient, not the design. A flop of
   the fout synchroniser that samples an edge close to a clk edge resolves
   over a few hundred picoseconds, and a long step lets it lose or double a
   fout pulse, or lets the code register take a mix of two counts. The
   counter alone with fout near 6.5 MHz loses pulses at 0.5 ns at ss_cold
   and ff_hot and is exact at 0.25 ns at every corner, and at tt 1 ns
   serves at 6.5 MHz but closes its gate a period early at 1.49 MHz. The
   whole channel at tt read 220 for 213.4 at 0.5 ns.
   Fix: the counter rows run on the counter alone at every corner at
   0.25 ns (bench/counter.sp), and the whole-channel deck runs at tt at the
   step of its own halving test. Every step and code is in Ledra
   integration step, section 5.
   Run: signoff sim bench/system.toml counter and current at each corner
   and step, make counter-gates and make system-corners.

9.6 Overflow figure missing from the current deck
   Symptom: the first run of the current deck with the counter printed no
   "overflow = number" line, and system_overflow was not measured.
   Cause: in ngspice's control language "let flag = a > b" redirects the
   output of let into a file named b, so flag took the value of a. The
   vector name also clashed with the saved node v(overflow).
   Fix: "let overflow_flag = overflow_level gt vh". An if statement takes
   ">" as a comparison, which a two-line deck confirmed.
   Run: signoff sim signoff/ledra.toml current --corner tt, and the CI run
   on 1a582e4, which printed overflow = 0.

9.7 Flow synthesis hung in CI
   Symptom: in the CI runs on 1a582e4 and ee04bc6 the flow bench's yosys
   and its yosys-abc child sat in pipe waits with no CPU time for 21 and
   over 7 minutes. Two runs from a shell passed.
   Cause: flow/run.sh set TMPDIR inside the signoff run folder, over 50
   characters. Yosys drives a long-lived yosys-abc over pipes and waits for
   the echo of each "source TMPDIR/yosys-abc-XXXXXX/abc.script" command.
   With no TERM, readline wraps an echo longer than 79 columns, the echo
   never matches, and both processes wait on each other. CI runs with no
   TERM, the shell runs had one.
   Fix: run.sh keeps TMPDIR short, a folder made by mktemp under /tmp and
   removed on exit. The flow bench has minutes = 10 in signoff/ledra.toml,
   so a hang fails its rows through signoff's own time-out.
   Run: signoff sim signoff/ledra.toml flow with TERM unset, before the fix
   (hung) and after it (about 4 minutes).

9.8 Counter select net with a 3.43 ns slew
   Symptom: OpenSTA with the ss_n40C_1v60 Liberty found one nor2_1 of the
   build's kit-cell netlist driving 40 pins with a 3.43 ns slew, against the
   library's 1.5 ns limit. The flow's own netlist buffers such nets, so the
   netlist that the testbenches simulated was not one that the flow would
   build.
   Cause: Yosys maps onto drive-1 cells and inserts no buffers.
   Fix: scripts/fanout_buffers.py splits every net of more than 16 sinks
   that feeds no clock pin over buf_2 cells of at most 16 sinks each (9
   buffers, 303 cells), and make stops unless OpenSTA reports no slew or
   capacitance violation at ss_n40C_1v60 (scripts/drive_limits.tcl). The
   clock nets stay as mapped, and the same check covers their slew. This is the
   netlist that every transistor-level deck simulates.
   Run: make digital, and tests/test_fanout_buffers.py, which checks an
   unbuffered 40-sink case fails the limits and the buffered one meets them.

9.9 Tests refused on Debian's system Python
   Symptom: on a fresh machine with an empty HOME, make test stopped at "No
   module named pytest", and the pip install of .ci/run was refused as an
   externally managed environment (PEP 668).
   Cause: Debian's python3 takes no packages outside a virtual environment,
   and the project installed into the system interpreter.
   Fix: make builds .venv from requirements.txt as the prerequisite of every
   Python target, and make and .ci/run put .venv/bin first on PATH, so the
   post and command benches that signoff starts use it too.
   Run: make transfer and make test on a fresh clone with /usr/bin/python3,
   an empty HOME and no TERM.

9.10 Whole-channel runs killed for memory
   Symptom: four whole-channel runs of the current deck ended with
   "ngspice: exit code -9" after some 27 minutes, with no figures.
   Cause: every ngspice run that holds the kit-cell counter keeps about
   1.7 to 1.8 GB resident, and twelve such runs at once filled the 24 GB
   of the machine, so the kernel's out-of-memory killer stopped the
   largest.
   Fix: no more such runs at once than the memory holds (eleven on 24 GB
   with the rest of the machine idle). A CI run holds five of them (the
   counter deck at four corners and the current deck).
   Run: the first make system-corners run at 0.25 ns, and the kernel log.

9.11 Current deck stopped at signoff's time limit
   Symptom: the CI run on a5eb7b7 ended in SIGNOFF FAIL with no value for
   supply_current, system_channel_code and system_clock_pull, because
   ngspice had not finished the current deck at tt after 30 minutes.
   Cause: at the 0.25 ns step that the kit-cell counter needs, the deck
   takes about 40 CPU minutes, and signoff stops a deck after 30 minutes
   unless its bench sets a longer limit.
   Fix: the current bench has minutes = 90 in signoff/ledra.toml.
   Run: the CI runs on a5eb7b7 and 777eaa3.

9.12 Core block run of the model without a defined start
   Symptom: the model bench's core deck began with C2 at 24.5 V at t = 0.
   Cause: each timing capacitor is fed by an ideal bench current, and with
   its discharge switch open the operating point has no finite solution.
   The figures come from the third period, but with a defined start t_loop0
   at tt moved from 4.49 to 4.23 ns and the model error at tt from 0.138
   to 0.204 % of full scale, so the delay fit carries a scatter of some
   0.25 ns.
   Fix: the deck sets both capacitors to 0 V with .ic. The 0.204 % stands
   in the records.
   Run: signoff sim signoff/ledra.toml model --corner tt without and with
   the initial condition.

10. Channel D and the run-time budget
=====================================

10.1 Decode fault that cannot be built
   Symptom: the first patch of the planted decode fault, which gave sel
   code 3 to channel C alone, stopped the fault's build with "port
   pair_on3 is tied to constant 0".
   Cause: a decode that never selects D leaves pair_on[3] a constant, and
   scripts/ctrl_spice.py refuses a port tied to a constant, since no cell
   would drive it. signoff counts a failed build as no catch.
   Fix: the fault keeps the three-channel line that gave code 3 to C and
   adds D's, so code 3 selects C and D together. Both pairs then share the
   tail and the loop follows the lower input, and channel D's transfer case
   reads 0.43 to 0.73 MHz at the four corners, below the 1.0 MHz of
   full_scale_range.
   Run: signoff sim signoff/ledra.toml transfer at the four corners on a
   patched copy with its control netlist rebuilt.

10.2 Device bypass on the whole channel
   Symptom: with bypass=1 the current deck read full scale 1.47489 MHz
   against 1.49266 MHz and a clock pull of 0.038 % against 0.002 %, and the
   transfer deck spread its channels by 0.035 %.
   Cause: bypass skips a device whose terminal voltages moved less than the
   tolerances, and the mirror and comparators move slowly along each ramp,
   so their currents lag. The kit-cell counter alone, whose devices sit
   still between clock edges, gave the same codes and edges with it.
   Fix: only bench/counter.sp uses bypass=1.
   Run: signoff sim of copies of the current, transfer and counter decks at
   tt, and of the counter at ss_cold, ss_hot and ff_hot (Ledra integration
   step, section 9).

10.3 Search trial read on the period that starts at the change
   Symptom: a copy of the match bench that changed the code at a rising
   edge of fout and measured the period starting there read 0.31 % off
   (0.26 LSB) after a step from code 32 to 16, and took code 24 for channel
   D of sample 3 where the earlier method took 23.
   Cause: the mirror input settles within the first half period after a
   code, input or select change, which lies inside that period.
   Fix: the measured period starts on the next edge, half a period after
   the change, where every later half period lay within 0.005 %. A trial
   costs one and a half periods.
   Run: the match bench on sample 1 and on the eight CI samples (Ledra
   match testbench, trial runs).

10.4 Comparison run that simulated other code
   Symptom: a first run of the earlier match method over eight samples gave
   figures that were neither the earlier nor the later method's.
   Cause: signoff starts the command with python3 -m from the project's
   root, and python3 -m puts the working folder ahead of PYTHONPATH, so the
   copied earlier code was loaded only for the first sample and the
   project's own code for the rest.
   Fix: the comparison ran its copy with PYTHONSAFEPATH=1, and the mixed
   run was discarded.
   Run: the old-method runs of Ledra match testbench, trial runs.

10.5 Input edges inside a step after a PWL change
   Symptom: in the select deck a sel edge that was added to a PWL source
   while the run was halted landed inside a 2 ns step, not on its own
   breakpoint.
   Cause: ngspice 45 sets no breakpoints for the corners of a PWL source
   that alter changes during a run.
   Fix: the mode-change decks give each pin that changes a spare corner
   before the change, so the edge lands on the step. The transfer and inl
   decks still alter their sources without one between cases. There an
   input edge spread over a 2 ns step moves no figure, since each case
   skips its first periods.
   Run: the waveforms of the select deck at tt.

10.6 Transfer case searched with a measure that fails
   Symptom: the transfer bench under the decode fault gave no figures:
   "the measure t_third found nothing, and other figures rest on it".
   Cause: each case looks chunk by chunk for its third edge, and the meas
   that finds it fails until the edge is there. signoff voids a run whose
   failed measure is used later unless the bench lists it.
   Fix: the transfer bench lists t_third in may_fail, and the current bench
   t_last, which its clock-off window looks for the same way. The current
   bench of bench/system.toml, which make system-corners runs, first lacked
   the entry, and its runs were stopped and started again with it.
   Run: signoff sim signoff/ledra.toml transfer on the patched copy.
