=========================
Ledra design review table
=========================

The plan was reviewed before design work, and a second reading of it raised
two more cases (S1 and S2). The table below keeps each finding with its
failing case, severity, fix and the test or run that covers it. Parts that
the older entries name as "stage 2" or "stage 3" have since been built.

1. Findings
===========

The findings R1 to R7, S3-1, S3-2, S3-3, S3-10, S3-14, S3-15, S4-1 to S4-5,
S4-8 to S4-10, S5-1, S5-5, S5-7 and S5-8 are serious, S4-6, S4-7, S4-11,
S4-12, S5-2 to S5-4, S5-6 and S5-9 to S5-11 moderate, and the others minor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot, 0.45 V, en rising: five full-scale periods last 2.6 us while
       the loop and bias were allowed 3 us.
     - serious
     - Loop, bias, cascode and DAC lines sized to settle within 2 us at
       ff_hot. The DAC line is driven by a quarter-length diode at 3.6 uA.
     - startup row at every corner, including ff_hot and ss_hot; crossing
       run with low passives in stage 2.
   * - R2
     - ss_hot, 0.10 V, trimmed code: a comparator sized at the tt ramp takes
       about 19 ns and the loop 21 to 23 ns.
     - serious
     - Comparators designed for 14 ns at that case, latch and driver 2 ns;
       11.0 ns measured at ss_hot in CI.
     - loop_delay row at every corner (bench delay), ss_hot included.
   * - R3
     - tt, 0.45 V, clk running: the counter's current was in no deck.
     - serious
     - clk at 20 MHz, clock-gated code register, ledra_digital as kit-cell
       SPICE in the current deck, which is also the system deck.
     - supply_current row with ledra_digital clocked and counting, and the
       rows system_code, system_valid, system_overflow and
       system_clock_pull at tt in CI (bench current); make system-corners
       at ss_cold, ss_hot and ff_hot.
   * - R4
     - Model at 0.45 V, tt and ff_hot: the held capacitor starts at I R_on.
     - serious
     - Discharge switches of 20/0.15 um, 55 ohm at ss_hot (C R_on 0.62 ns,
       C dR_on 0.10 ns over the supply range).
     - supply_shift row at every corner and temperature; model_agreement row
       at every corner, where R_on is a model parameter (38 to 56 ohm).
   * - R5
     - Any corner, vref below the held capacitor for longer than a ramp: both
       comparators high lock up an ordinary SR latch.
     - serious
     - Set-dominant latch (an AOI211), switches driven by q and qb only.
     - startup row, cases with vref rising 2 us after en and with both
       capacitors preset to 1 V.
   * - R6
     - Match bench, 8 samples: a restart for each code costs 116 to 150
       core-minutes.
     - serious
     - One transient per channel in one libngspice session, halted to change
       the code, trials of two settling periods and one measured period.
     - match bench structure (ledra/match.py) and its CPU time in CI.
   * - R7
     - Counter pins run and code[19:0] shared names with control outputs.
     - serious
     - Internal nets are active/active_b and dac/dac_b.
     - net names in spice/ledra.spice, rtl/ledra_ctrl.sv and
       rtl/ledra_digital.sv; the current deck runs the channel with
       ledra_digital and run high, and the logic bench checks every code.
   * - R8
     - Input pair drain at 0.10 V: the worst skew is fast PMOS with slow NMOS
       at 105 C.
     - minor
     - The shared load is an nfet_01v8_lvt in weak inversion.
     - op-amp crossing run at fs and sf, 1.62 V, -40 C and 105 C (section 2).
   * - R9
     - A B to C change passes through sel = 3 and powered the channel down.
     - minor
     - en alone powers the channel down (the first fix, a 20 ns filter on
       code 3, was removed under S3-1). Code 3 selected channel C until
       channel D took it, and every code now selects a channel (S5-11).
     - select_settle row in CI; make mode-changes (Ledra mode changes).
   * - R10
     - Tester trim: a gate that spans a code write mixes two periods.
     - minor
     - The tester back end discards the first code after each write, and
       since S5-11 the first two.
     - tests/test_trim.py runs the counter RTL in Icarus with a 16 LSB step
       in mid-gate: the spanning code reads about 8 LSB off, and the tester
       back end returns the next code, within one count of the new one.
   * - R11
     - INL bow at ff_hot: 18 to 20 ns of delay bows the transfer 1.0 to
       1.1 %.
     - minor
     - Loop delay designed for 16 ns; 7.5 ns measured at ff_hot in CI, where
       the INL is 0.17 %.
     - inl and loop_delay rows at ff_hot.
   * - S1
     - Skewed crossings said to be named backwards, so the hard headroom case
       (fast PMOS, slow NMOS, 105 C) would never run.
     - minor
     - None needed. The kit's models were checked: at 105 C its fs corner
       raises nfet_01v8 V_GS by 31 mV and lowers pfet_01v8_lvt V_SG by
       141 mV against tt, so fs is fast PMOS with slow NMOS, as the plan
       takes it. All four skewed crossings were run all the same.
     - op-amp crossing run (section 2).
   * - S2
     - Equal levels on all three inputs hide a swapped channel decode and any
       pull of the unselected inputs on the selected channel.
     - minor
     - transfer, inl, match, supply, startup, delay and stability drive the
       three inputs from separate sources, with the unselected ones at two
       unequal levels away from the selected one. The transfer bench repeats
       channel C with the two unselected levels exchanged.
     - project row idle_input_shift (transfer.idle_shift_pct, at most 0.2 %)
       at every corner.
   * - S3-1
     - CPU budget: the benches took about 165 core-minutes and the later work
       adds about 80, against 200 on a 2-core machine.
     - serious
     - The code-3 power-down and its filter ring went (ledra_ctrl from 332 to
       144 transistors). Every testbench window is now a count of periods of
       the corner's own frequency, from a period measured early in the same
       run. Trim trials after a code change measure the first whole period.
     - per-testbench CPU time of the CI run, given with each landing.
   * - S3-2
     - Halving the step moves the trim decision, so a step test of the match
       bench would judge quantization.
     - serious
     - The match bench is judged at held codes (ledra/match.py --codes-file).
       At the default truncation-error tolerance the 2 ns step read full
       scale 0.5 % high and moved supply shift, INL and the spreads by more
       than a tenth of their limits against 1 ns. transfer, supply, inl and
       match now run at 2 ns with trtol=1, which a half-step run confirms.
     - make step-table (Ledra integration step).
   * - S3-3
     - A mended crossing kept as a CI row adds a whole corner to every row.
     - serious
     - Crossing cases stay in make crossings and in Ledra crossing runs and
       mode changes.
     - make crossings.
   * - S3-4
     - The long run and a one-sample match run share one output folder.
     - minor
     - make match-long writes into build/match-long.
     - make match-long.
   * - S3-5
     - A model C from the core alone misses the 40 fF loads on ich1 and ich2.
     - minor
     - The loads stay in spice/ledra.spice, and bench/core.sp carries them.
     - core testbench of signoff/ledra_osc.toml.
   * - S3-6
     - LVS and a C-only extraction cannot see a quad drawn C1 C1 over C2 C2.
     - minor
     - tests/test_layout.py checks on the built GDS that C1 and C2 share one
       centroid on the two diagonals and that the comparators are mirror
       images. The layout fault's build step rebuilds the GDS.
     - make test in CI, and the lvs fault of signoff/ledra_osc.toml (caught
       in .ci/run on commit bb3e803).
   * - S3-7
     - ledra_osc kept a vbn port that nothing inside it used.
     - minor
     - The port was removed from the subcircuit and from the top level.
     - lvs of signoff/ledra_osc.toml, and every channel testbench.
   * - S3-8
     - Crossing fs, 1.62 V, 105 C, 0.45 V input, code 63: the mirror input
       cascode sat in triode (margin -0.084 V).
     - minor
     - Cascodes widened to 60 and 63.6 um and the vbc diode to 2.2/4 um. The
       margin is 0.028 V there, short of the 0.05 V target, and at least
       0.065 V at every other crossing (Ledra design failures, 7.1).
     - vi_mirror of make crossings; crossing_mirror_cascode in
       signoff/pending.
   * - S3-9
     - Crossing ff, 1.62 V, -40 C, high passives: the DAC LSB was 0.277 % of
       full-scale current against the 0.275 % target.
     - minor
     - Not mended. The LSB follows the bench bias and full scale follows R1.
     - dac of make crossings; crossing_dac_lsb_share in signoff/pending.
   * - S3-10
     - The extracted core adds 129 fF to each timing capacitor and lowered
       full scale at tt to 1.471 MHz, at the 1.47 MHz limit.
     - serious
     - k_m raised from 1.032 to 1.06, and every channel row now simulates
       the extracted core.
     - full_scale_typ and the other channel rows in CI, on the extracted
       core.
   * - S3-11
     - Crossings ss, fs and sf at -40 C: with the wider vbc diode of S3-8 the
       fall of k_m over a ramp reached 0.26 % against a 0.2 % target.
     - minor
     - Not mended. The fall lengthens every period alike, a gain term common
       to the three channels (Ledra design failures, 7.1).
     - vi_mirror of make crossings; crossing_mirror_droop in
       signoff/pending.
   * - S3-12
     - Crossings ff, fs and ss at 105 C: the running extracted core kicks
       vbcmp by 1.2 %, so the bias start-up case reads 5.8 us against 3 us.
     - minor
     - Not mended. vbcmp settles within 2 us, and the comparator delay stays
       within its limit (Ledra design failures, 7.5).
     - bias of make crossings; crossing_bias_vbcmp_ripple in
       signoff/pending.
   * - S3-13
     - DAC unit mismatch at the 31 to 32 carry estimated at 0.25 LSB sigma,
       against 0.1 LSB in the plan.
     - minor
     - Decided by the long run: worst trimmed spread 0.231 % of 32 samples,
       under the 0.3 % at which the DAC would be mended. The binary units
       stay.
     - make match-long (Ledra channel match, long run).
   * - S3-14
     - Kit-cell ledra_digital in ngspice, gate of 213 clk cycles: the code
       register, clocked through the clock gate on the rising edge, raced
       the restarting count and read 17. The kit-cell netlist has no clock
       tree.
     - serious
     - The clock gate runs on the inverted clock, so the code register
       takes the count half a cycle before it changes; valid follows on the
       next rising edge (Ledra design failures, 9.2).
     - system_code row (bench current) on the kit-cell netlist; logic
       bench on the RTL with the kit's Verilog models; flow bench timing
       the falling-edge paths.
   * - S3-15
     - Model at 0.45 V, tt: C from the core alone read f 1.1 % of full
       scale high, because the mirror's output cascode adds 95 fF to each
       timing node.
     - serious
     - The model bench adds the mirror output capacitance, from an AC point
       of the mirror block, to C (Ledra design failures, 9.1).
     - model_agreement row at every corner.
   * - S3-16
     - CPU of the system deck: the kit-cell counter costs about a
       core-minute for each microsecond simulated at the 1 ns step it needs,
       so the deck at every corner would take some 80 of the 200
       core-minutes.
     - minor
     - The current deck is also the system deck, and its counter rows run at
       tt in CI. make system-corners runs it at the other three corners.
       Every run sets ngbehavior=hsa, which cut the netlist expansion from
       159 s to seconds (Ledra design failures, 9.3).
     - rows at tt in CI; make system-corners, recorded in the Ledra
       datasheet, section 3.
   * - S4-1
     - Flow bench under signoff with no TERM: synthesis hung at no CPU
       time in CI, which failed the three flow rows.
     - serious
     - flow/run.sh keeps TMPDIR short (mktemp under /tmp), since Yosys waits
       for a readline echo of each ABC command that never matches past 79
       columns with no TERM. The flow bench has minutes = 10 (Ledra design
       failures, 9.7).
     - flow rows of the CI run on a clean clone.
   * - S4-2
     - Counter code on the running channel: 218 for 213.4 at tt at a 1 ns
       step, and wrong codes or none at the other corners.
     - serious
     - Integration error, not the design. The kit-cell counter alone runs
       in CI at every corner over one 16-period gate with fout near 6.5 MHz
       off the breakpoints, at the step fixed by a halving test at every
       corner (0.25 ns). The whole-channel deck runs at tt at 0.25 ns, since
       it read 220 for 213.4 at 0.5 ns (Ledra design
       failures, 9.5).
     - system_code, system_valid and system_overflow (bench counter) at
       every corner; system_channel_code and system_clock_pull (bench
       current) at tt; make system-corners and make counter-gates; Ledra
       integration step, sections 5 to 7.
   * - S4-3
     - The simulated counter netlist had one nor2_1 driving 40 pins with a
       3.43 ns slew at ss_n40C_1v60, and the flow's slow corner was
       ss_100C_1v60.
     - serious
     - The build's own mapping is kept as the simulated netlist, with nets
       of more than 16 sinks split behind buf_2 cells, and make stops unless
       OpenSTA finds every slew and capacitance limit met at ss_n40C_1v60.
       The flow times ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 (Ledra
       design failures, 9.8).
     - make digital (drive_limits.log); tests/test_fanout_buffers.py; flow
       rows, with both slow corners in the flow's report.
   * - S4-4
     - Fresh machine with Debian's python3 and an empty HOME: make test
       stopped at a missing pytest, and the pip install of .ci/run was
       refused (PEP 668).
     - serious
     - make builds .venv from requirements.txt before every Python target,
       and make and .ci/run put .venv/bin first on PATH (Ledra design
       failures, 9.9).
     - make transfer and make test on a fresh clone with /usr/bin/python3,
       an empty HOME and no TERM; the CI run on a clean clone.
   * - S4-5
     - Datasheet: no pending item was said to be binding, the flow rows
       were given as met after failed CI runs, and the counter code was said
       to be right within one count.
     - serious
     - The datasheet says what each pending item blocks, gives each flow
       figure with its run, describes the counter as the runs show it, and
       includes signoff/pending itself.
     - Ledra datasheet, sections 3, 8 and 11.
   * - S4-6
     - One name for two delays: the model's t_d (20.1 ns at 0.10 V, tt)
       against loop_delay, crossing to latch (16.1 ns worst).
     - moderate
     - The delay testbench prints release_ns beside delay_ns, and the model
       carries a loop delay in 1/sqrt(S) and a switch charge term in 1/S,
       each from the core block runs. The worst model error over corners
       went from 0.569 % to 0.340 % of full scale.
     - model_agreement at every corner; release_ns of the delay bench;
       tests/test_model.py.
   * - S4-7
     - jitter_pct held cycle-to-cycle jitter over sqrt(2), which drops
       flicker and slow wander.
     - moderate
     - jitter_pct is the rms period jitter over a 1 s record with flicker.
       cycle_jitter_pct and code_noise_counts (1024-period gate) are
       printed under their own names, each an estimate.
     - jitter_estimate at every corner; tests/test_jitter.py.
   * - S4-8
     - A counter deck at the full-scale and 0.10 V rates at four corners
       would cost 70 to 90 core-minutes a corner.
     - serious
     - CI runs one 16-period gate a corner at 6.5 MHz. make counter-gates
       records the full-scale and 0.10 V gates.
     - counter rows in CI; make counter-gates, Ledra integration step,
       section 7.
   * - S4-9
     - The step had been halved at tt only.
     - serious
     - The counter's step was halved at all four corners, and the
       whole-channel deck compared at 0.5 and 0.25 ns at tt, on the netlist
       that is simulated. The counter's gates at 1.49 and 0.33 MHz showed
       that the step also depends on the fout rate, so 0.25 ns is used
       everywhere.
     - Ledra integration step, sections 5 to 7.
   * - S4-10
     - Step tests on a netlist that might change would be void.
     - serious
     - The netlist (build mapping with buffers) was chosen first, and every
       halving test was made on it.
     - Ledra integration step, sections 5 to 7.
   * - S4-11
     - Renaming jitter_pct would have starved the locked row
       jitter_estimate.
     - moderate
     - jitter_pct keeps its name and now holds the period jitter.
     - jitter_estimate row.
   * - S4-12
     - Benches that signoff starts with python3 ran on the system
       interpreter while make used the venv.
     - moderate
     - make and .ci/run put .venv/bin first on PATH for every signoff run.
     - the CI run on a clean clone with Debian's python3 first on PATH.
   * - S5-1
     - A tester trims once at 27 C and 1.8 V, while the LSB against full
       scale moves by 3.7 % over the corners and each pair's offset drifts
       on its own. No row read the spread with the codes held.
     - serious
     - The match bench holds the codes that it found at tt, 27 C and 1.8 V,
       and reads the spread again at -40 and 105 C, each at 1.62 and 1.98 V,
       on the same sample, one transient a condition with sel switched
       inside it. Process stays tt.
     - match_held row in CI, 8 samples.
   * - S5-2
     - Full scale under mismatch: over 32 samples at tt, 3 read outside 1.47
       to 1.53 MHz from a gain error common to every channel.
     - moderate
     - Channel A's full scale of each sample is printed from the match
       bench's own runs, and the datasheet gives the spread beside the
       nominal figure.
     - fs_mismatch stretch row in CI (pending while a sample is outside);
       make match-long.
   * - S5-3
     - The typical model parameters were typed in and stale, and the ramp
       slope was in V/us in the datasheet and V/s in the model.
     - moderate
     - ledra/typical.py is written by scripts/typical_model.py from the
       model bench's tt run record. The model takes the slope in V/us, and
       t_loop1 is the delay term at 1 V/us.
     - tests/test_typical.py regenerates the module from the stored record
       and compares; tests/test_model.py checks the slope unit.
   * - S5-4
     - The untrimmed spread of 0.4 % would need about 20 times the pair area
       and a load in strong inversion, which the fs corner's headroom does
       not allow.
     - moderate
     - None. The row stays printed and pending, and the trim is the design's
       answer.
     - match_untrimmed stretch row in CI.
   * - S5-5
     - CI took 43 to 51 minutes and 167 to 211 core-minutes with three
       channels, and channel D adds about a third to every per-channel
       bench.
     - serious
     - Windows cut by tests on the same records, edge-halted trim trials,
       one transient a sample for the trim, device bypass on the counter
       alone, and the whole-channel counter run cut to its rows.
     - Ledra integration step, sections 8 and 9; Ledra match testbench,
       trial runs; the run-time table of the README, section 3.
   * - S5-6
     - The DAC's gate line comes from a diode of w = 0.5, l = 5 with m = 32,
       one mismatch draw, which tracks the l = 20 units poorly over corners.
     - moderate
     - Open: the diode moves into ledra_dac, built of the units' own size,
       when ledra_dac is drawn.
     - make crossings (crossing_dac_lsb_share, pending).
   * - S5-7
     - The whole channel with the kit-cell counter cannot meet a 15-minute
       cap per simulation.
     - serious
     - It is the one run allowed up to 30 minutes. Its window now ends at the
       first code's valid strobe and one clock-off period.
     - the current bench's CPU time in the run-time table of the README,
       section 3.
   * - S5-8
     - The run-time estimate left out the rows that stages 4 and 5 add.
     - serious
     - The held reads share one transient a condition with sel switched
       inside it, and every added row was measured before CI.
     - the per-bench CPU table of the README, section 3.
   * - S5-9
     - Project rows in the locked copy would fail the lock check.
     - moderate
     - match_held, fs_mismatch and select_settle are in signoff/ledra.toml.
     - signoff's lock check in CI.
   * - S5-10
     - With C at 0.35 V in channel D's case, a decode that gives code 3 to
       C read 1.41 MHz at ff_hot, inside the full-scale range.
     - moderate
     - C sits at 0.10 V in channel D's transfer case, and each case runs to
       its own edges. The planted fault keeps the three-channel line that
       gave code 3 to C, so code 3 selects C as well as D. A decode that
       never selects D cannot be built, since the netlist writer refuses a
       port tied to a constant.
     - fault decode_sel3_as_c, caught by full_scale_range at every corner.
   * - S5-11
     - sel from B at 0.45 V to C at 0.10 V just before a spanning gate
       closes leaves the next gate 0.62 % high, and one discarded code does
       not cover the five periods of select_settle.
     - moderate
     - The tester back end discards the first two codes after every write of
       sel or of a trim code, or the tester pulses run at least five periods
       after it.
     - tests/test_trim.py runs the counter RTL with a change four clocks
       before a gate closes; select_settle row in CI.
   * - M1
     - tt, -40 C: supply shift at 0.3 V is 0.87 % FS at code 0, 1.07 %
       at code 63.
     - minor
     - No circuit change; datasheet names code 32 and the growth.
     - None: supply_shift runs code 32 only.

2. Crossing runs
================

The op-amp and follower were run once outside CI at the four skewed crossings
of the kit by `make crossings` (bench/opamp_block.sp with bench bias and a
PMOS diode in place of the mirror, on the corners of bench/crossings.toml).
The table gives the pair source-drain voltage at 0.10 V input, the headroom
of the tail source and switch at 0.45 V, and the follower drain-source voltage
at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pair V_SD at 0.10 V (V)
     - Tail and switch at 0.45 V (V)
     - Follower V_DS at 0.45 V (V)
   * - fs, 1.62 V, 105 C
     - 0.272
     - 0.644
     - 0.685
   * - fs, 1.62 V, -40 C
     - 0.341
     - 0.469
     - 0.488
   * - sf, 1.62 V, 105 C
     - 0.553
     - 0.431
     - 0.429
   * - sf, 1.62 V, -40 C
     - 0.626
     - 0.255
     - 0.229

The budgets are 0.2 V for the pair, 0.17 V for the tail and switch and 0.2 V
for the follower. The kit's skew naming was read from single-device DC sweeps
at 1 uA and 105 C, which were not kept. Every crossing and mode change is
given in Ledra crossing runs and mode changes.
