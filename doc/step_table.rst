==========================
Ledra integration step
==========================

1. Setting
==========

The transfer, supply, inl and match testbenches integrate with Gear at a
2 ns step ceiling and a truncation-error tolerance of trtol=1. The default
tolerance (trtol=7) let the steps through the comparator and latch edges grow
long enough to read full scale 0.5 % high, so it was tightened, while the
2 ns ceiling was kept because the ramps between the edges are linear. The
startup and current testbenches keep the default tolerance, since a period
count and a supply current do not move with a 0.5 % period error. The delay
testbench runs at 1 ns.

Every figure below is from `make step-table` (scripts/step_table.py) at tt,
on the schematic blocks with the extracted ledra_osc, with mismatch samples
1 and 2 for the match testbench. The script runs each testbench at its
committed step and at half of it, with all other options unchanged. The
match testbench is compared at held codes (the codes that the committed step
found, passed by --codes-file), so that the trim search does not turn a small
change into a whole code. A figure whose largest change exceeds a tenth of
its limit keeps the finer step. For full scale, which sits in a window, the
tenth is taken of the half-width. CPU times are user and system time of each
signoff sim, measured with eight simulations sharing eight cores, and read
about 1.6 times the times of a run alone.

2. Committed setting against half step
======================================

The table below compares 2 ns with trtol=1 against 1 ns with trtol=1. It was
written by `make step-table` on 2026-12-24 with the decks and ledra/match.py
as committed. The held codes (seed, a, b, c) were 1, 34, 36, 38 and 2, 29,
32, 30. No figure moves by a tenth of its limit, so 2 ns is kept.

===========================================  =======  ==========  =========  ==============  ==============  ================================  =========  =================  ============
Figure                                       Steps    Committed   Half       Largest change  Tenth of limit  Limit                             Step kept  CPU committed (s)  CPU half (s)
===========================================  =======  ==========  =========  ==============  ==============  ================================  =========  =================  ============
Full scale, each channel (transfer)          2n / 1n  1.4928      1.4925     0.00035 MHz     0.003 MHz       full_scale_typ, 1.47 to 1.53 MHz  2n         81                 106
Idle-input shift (transfer)                  2n / 1n  0.00058611  0.0015025  0.000916 %      0.02 %          idle_input_shift, 0.2 %           2n         81                 106
Supply shift (supply)                        2n / 1n  0.17        0.17093    0.00147 %       0.05 %          supply_shift, 0.5 %               2n         208                284
INL, each channel (inl)                      2n / 1n  0.21254     0.21649    0.00468 %       0.05 %          inl_stretch, 0.5 % (inl 1.5 %)    2n         449                665
f(0.3 V) of a channel at held codes (match)  2n / 1n                         0.00853 %       0.04 %          match_trimmed, 0.4 %              2n         517                706
Trimmed spread at held codes (match)         2n / 1n  0.1795      0.1802     0.0007 %        0.04 %          match_trimmed, 0.4 %              2n         517                706
Untrimmed spread (match)                     2n / 1n  0.9437      0.9424     0.0013 %        0.04 %          match_untrimmed, 0.4 %            2n         517                706
===========================================  =======  ==========  =========  ==============  ==============  ================================  =========  =================  ============

3. Default tolerance against half step
======================================

The table below is the same comparison at the default tolerance, written by
`make step-table` earlier on 2026-12-24, before trtol=1 was set. Every figure
except the idle-input shift moved by more than a tenth of its limit. The
held codes were 1, 34, 37, 38 and 2, 29, 33, 30, so at the default tolerance
sample 1's channel B took a different code.

===========================================  =======  =========  =========  ==============  ==============  ================================  =========  =================  ============
Figure                                       Steps    Committed  Half       Largest change  Tenth of limit  Limit                             Step kept  CPU committed (s)  CPU half (s)
===========================================  =======  =========  =========  ==============  ==============  ================================  =========  =================  ============
Full scale, each channel (transfer)          2n / 1n  1.5009     1.4933     0.00865 MHz     0.003 MHz       full_scale_typ, 1.47 to 1.53 MHz  1n         67                 104
Idle-input shift (transfer)                  2n / 1n  0.02655    0.0098836  0.0167 %        0.02 %          idle_input_shift, 0.2 %           2n         67                 104
Supply shift (supply)                        2n / 1n  0.11318    0.21335    0.126 %         0.05 %          supply_shift, 0.5 %               1n         189                271
INL, each channel (inl)                      2n / 1n  0.22363    0.24463    0.141 %         0.05 %          inl_stretch, 0.5 % (inl 1.5 %)    1n         364                634
f(0.3 V) of a channel at held codes (match)  2n / 1n                        0.271 %         0.04 %          match_trimmed, 0.4 %              1n         371                667
Trimmed spread at held codes (match)         2n / 1n  0.1838     0.1829     0.0758 %        0.04 %          match_trimmed, 0.4 %              1n         371                667
Untrimmed spread (match)                     2n / 1n  0.885      0.9549     0.0699 %        0.04 %          match_untrimmed, 0.4 %            1n         371                667
===========================================  =======  =========  =========  ==============  ==============  ================================  =========  =================  ============

4. Settings tried on the transfer testbench
===========================================

Full scale and CPU time of the transfer testbench under each setting are
given in the table below. These runs were copies of bench/transfer.sp with
only the step and tolerance changed, run with signoff sim, six at a time on
eight cores. The CPU time of the last row comes from the step table of
section 3, with eight runs at a time. Settings marked unstable spread the four channel figures by
0.1 % or more, where the stable settings agree to 0.03 %.

===================  ===============  ===============  ===============  ============  =========
Setting              tt (MHz)         ss_cold (MHz)    ff_hot (MHz)     CPU at tt     Result
===================  ===============  ===============  ===============  ============  =========
0.5 ns, trtol=7      1.4929..1.4931                                     144 s         reference
1 ns, trtol=7        1.4933..1.4938                                     94 s          stable
1 ns, trtol=1        1.4925           1.2510           1.8124           103 s         stable
2 ns, trtol=1        1.4928..1.4929   1.2512..1.2513   1.8127           73 to 83 s    kept
2 ns, trtol=2        1.4929..1.4930                    1.8128..1.8186   68 s          unstable
2 ns, trtol=3        1.4986..1.5005                    1.8209..1.8231   54 s          unstable
3 ns, trtol=1        1.4927..1.4928   1.2512           1.8181..1.8231   66 s          unstable
4 ns, trtol=1        1.4925..1.5012                                     54 s          unstable
2 ns, trtol=7        1.5009..1.5022                                     67 s          0.5 % high
===================  ===============  ===============  ===============  ============  =========

5. Period counter on kit cells
==============================

The kit-cell counter (ledra_digital as Yosys maps it, with the nets of more
than 16 sinks behind buf_2 cells, 303 cells) needs a finer step than the
analog decks. A flop of the fout synchroniser that samples an edge close to
a clock edge resolves over a few hundred picoseconds, and at too long a step
the integration lets it miss or double a fout pulse, so a code comes out
wrong or never. bench/counter.sp runs the counter alone over one gate 0 (16
periods) with fout near 6.5 MHz, a sine squared by a kit buffer so that its
edges fall between the simulator's breakpoints, and clk at 20 MHz through 1
kOhm. Each corner was run with `signoff sim bench/system.toml counter --at
step=...`. The
table below gives every run. CPU times are user and system time, measured
with 8 to 12 simulations sharing eight cores; the runs with some 270 to
450 s of system time ran while memory was nearly full.

=======  ========  ===============  ==============  =====================  =======  ===========
Corner   Step      Code (expected)  Error (counts)  Valid after (periods)  CPU (s)  Result
=======  ========  ===============  ==============  =====================  =======  ===========
tt       1 ns      49 (49.23)       0.23            16.83                  510      passed
tt       0.5 ns    49 (49.23)       0.23            16.83                  357      agrees
ss_cold  0.5 ns    52 (49.23)       2.77            17.78                  625      pulse lost
ss_cold  0.25 ns   49 (49.23)       0.23            16.80                  545      passed
ss_cold  0.125 ns  49 (49.23)       0.23            16.80                  1303     agrees
ss_hot   0.5 ns    49 (49.23)       0.23            16.82                  347      passed
ss_hot   0.25 ns   49 (49.23)       0.23            16.81                  476      agrees
ff_hot   0.5 ns    no code                          no valid               457      pulses lost
ff_hot   0.25 ns   49 (49.23)       0.23            16.83                  518      passed
ff_hot   0.125 ns  49 (49.23)       0.23            16.83                  1303     agrees
=======  ========  ===============  ==============  =====================  =======  ===========

A step passes when half of it gives the same code. The deck in CI holds
one step for every corner, so it runs at 0.25 ns, the finest step that
passed at any corner. The steps that passed at tt (1 ns) and ss_hot
(0.5 ns) at 6.5 MHz gave wrong codes at 1.49 MHz (section 7). At ss_cold and 0.5 ns the synchroniser lost one
fout pulse, so the gate held 17 periods (52 counts, 3.08 counts a period)
and valid came one period late. At ff_hot and 0.5 ns it lost enough pulses
that no gate closed within the run.

6. Whole channel with the kit-cell counter
==========================================

bench/current.sp runs channel A at 0.45 V and code 32 with ledra_digital on
kit cells and clk at 20 MHz through 1 kOhm, and reads the first gate-0 code
against the 16 fout periods that it spans. The runs below were made with
`signoff sim bench/system.toml current --at step=...` on the schematic
blocks with the extracted core. The tt runs compare 0.5 ns with 0.25 ns,
and the other corners are the runs of `make system-corners`. CPU times were
measured as in section 5.

=======  =======  ================  ==============  =====================  ==============  =========  =======
Corner   Step     Code (expected)   Error (counts)  Valid after (periods)  Clock pull (%)  Idd (uA)   CPU (s)
=======  =======  ================  ==============  =====================  ==============  =========  =======
tt       0.5 ns   220 (213.38)      6.62            16.14                  0.0057          116.36     1605
tt       0.25 ns  214 (213.42)      0.58            16.14                  0.00076         116.76     2392
ss_cold  0.25 ns  254 (254.06)      0.06            16.02                  0.0010          102.60     2791
ss_hot   0.25 ns  275 (275.04)      0.04            16.15                  0.0015          105.38     2624
ff_hot   0.25 ns  176 (176.16)      0.16            16.20                  0.0072          140.72     1845
=======  =======  ================  ==============  =====================  ==============  =========  =======

The deck runs at 0.25 ns. At 0.5 ns the code at tt was 6.6 counts high,
less than the 13.4 counts of one period, so no fout pulse was lost or
doubled and the error lies in the count or its load. The supply current
moved by 0.3 % between the two steps. The whole channel was
not run at 0.125 ns, which would take some 80 core-minutes at tt. The step
rests on the counter alone, which gave the same codes at 0.125 ns as at
0.25 ns at ss_cold and ff_hot (section 5).

7. Counter gates at the full-scale and 0.10 V rates
===================================================

`make counter-gates` runs the counter alone over one gate 0 at 1.4937 MHz
(full scale) and 0.33317 MHz (0.10 V) at each corner at 0.25 ns, about 12
and 50 us of simulated time. The table below gives those runs and the runs
at longer steps that showed the rates to matter. CPU times were measured as
in section 5.

=======  ==========  =======  ===============  ==============  =====================  =======  ================
Corner   fout (MHz)  Step     Code (expected)  Error (counts)  Valid after (periods)  CPU (s)  Result
=======  ==========  =======  ===============  ==============  =====================  =======  ================
tt       1.4937      1 ns     201 (214.23)     13.23           15.19                  716      wrong
tt       1.4937      0.25 ns  214 (214.23)     0.23            16.16                  1376     within one count
tt       0.33317     1 ns     965 (960.47)     4.53            16.05                  3098     wrong
tt       0.33317     0.25 ns  961 (960.47)     0.53            16.05                  5136     within one count
ss_cold  1.4937      0.25 ns  215 (214.23)     0.77            16.22                  1510     within one count
ss_cold  0.33317     0.25 ns  961 (960.47)     0.53            16.04                  6642     within one count
ss_hot   1.4937      0.5 ns   249 (214.23)     34.77           16.22                  1043     wrong
ss_hot   1.4937      0.25 ns  215 (214.23)     0.77            16.22                  1367     within one count
ss_hot   0.33317     0.25 ns  960 (960.47)     0.47            16.04                  5184     within one count
ff_hot   1.4937      0.25 ns  214 (214.23)     0.23            16.16                  1408     within one count
ff_hot   0.33317     0.25 ns  961 (960.47)     0.53            16.05                  6082     within one count
=======  ==========  =======  ===============  ==============  =====================  =======  ================

Every gate at 0.25 ns lies within one count at every corner and rate. At
the longer steps the runs at 1.49 MHz went wrong at tt (1 ns), where a
doubled pulse closed the gate a period early, and at ss_hot (0.5 ns), where
the code was 34.8 counts high with the gate on the right edges. Both steps
had passed the halving test at 6.5 MHz, so the step of the counter depends
on the fout rate as well as the corner, and 0.25 ns is taken at every rate.
A run of ss_hot at 0.33317 MHz and 0.5 ns was stopped unfinished to free
the machine, and gave no figure.

8. Measurement windows
======================

The frequency testbenches run a fixed number of oscillator periods after
each change, skip the first ones and average the rest. The windows were cut
for the run-time budget, and each cut was judged as a step is: a figure
must not move by more than a tenth of its limit. Each comparison below
recomputes the figures from the records of one run at the longer window,
so the two settings see the same waveform. The records are runs of
``signoff sim signoff/ledra.toml BENCH`` on the schematic blocks with the
extracted ledra_osc, at 2 ns and trtol=1 as committed.

=====================  ==================  ==================  ================================  ===============================
Testbench              Before (skip, avg)  After (skip, avg)   Largest change                    Runs
=====================  ==================  ==================  ================================  ===============================
transfer               3, 4                2, 2                0.0045 % of full scale; idle      tt, ss_hot, ff_hot
                                                               shift 0.0074 %
supply                 3, 4                2, 2                0.0021 % FS                       tt at -40, 27 and 105 C
inl                    2, 3                2 then 1, 2         0.0031 % FS                       tt, four channels
=====================  ==================  ==================  ================================  ===============================

In the transfer records the first whole period after a change of case read
up to 0.35 % off (case C at ff_hot) and every later period lay within 0.01 %
of the last, so two periods are skipped. In the inl records the first whole
period after a level change already lay within 0.02 %, so the later levels
skip one, while the first level, which holds the start-up from en, skips
two. The supply runs start from en and skip two periods, which holds the
start-up (1.85 periods at the slowest corner, start-up row). The tenths of
the limits are 0.003 MHz for full scale, 0.02 % for the idle-input shift,
0.05 % for the supply shift and 0.05 % for the stretch INL. The windows of
each deck were cut to match: transfer to 6.3 periods for the first case and
5.3 for the others, supply to 6.0 periods from en, and inl to 5.4 periods
for the first level and 4.4 scaled periods for the others. In the inl runs
of ``make datasheet-plots`` at the four corners the first edge after en came
0.54 to 0.57 periods after en at 0.10 V, and every later level held four or
five edges, the four that it needs. A case of the
transfer deck now runs to its own third edge before its window is set, so a
case that runs far slower than the others still gets its periods.

9. Device bypass and tolerance on kit cells
===========================================

Two settings were tried to cut the time of the kit-cell decks. The table
below gives each run, made with ``signoff sim`` on copies of the decks with
only the option changed, at 0.25 ns. The counter runs had fout near 6.5 MHz
and expect 49.23 counts. CPU times are user time with five to nine
simulations sharing eight cores.

==============================  ===================  ===============  =================================  ========  =========
Deck and setting                Corner               Code (expected)  Other figures                      CPU (s)   Result
==============================  ===================  ===============  =================================  ========  =========
counter, default                tt                   49 (49.23)       valid 16.827 periods               444, 468  reference
counter, bypass=1               tt                   49 (49.23)       valid 16.827 periods               327       same
counter, bypass=1               ss_cold              49 (49.23)       valid 16.802 periods               318       same
counter, bypass=1               ss_hot               49 (49.23)       valid 16.814 periods               296       same
counter, bypass=1               ff_hot               49 (49.23)       valid 16.830 periods               315       same
counter, trtol=1, 1 and 0.5 ns  tt, ss_cold, ff_hot  none                                                over 510  stopped
current, default                tt                   214 (213.41)     f 1.49266 MHz, pull 0.0020 %       1967      reference
current, bypass=1               tt                   216 (215.84)     f 1.47489 MHz, pull 0.0385 %       1482      rejected
transfer, default               tt                                    full scale 1.49277 to 1.49288 MHz  63        reference
transfer, bypass=1              tt                                    full scale 1.49200 to 1.49252 MHz  46        rejected
==============================  ===================  ===============  =================================  ========  =========

Device bypass skips the evaluation of a device whose terminal voltages have
not moved beyond the tolerances. On the counter alone it gave the same code,
the same gate edges to five digits and the same valid strobe at every
corner, for some 30 % less CPU time, so bench/counter.sp uses it. On the
whole channel it moved full scale by 1.2 % and the clock pull to 0.04 %,
more than a tenth of its limit, so the current deck and the analog decks do
not use it. A tighter truncation-error tolerance with longer steps (trtol=1
at 0.5 and 1 ns) ran longer than the committed 0.25 ns at the default
tolerance, and the runs were stopped after 8.5 CPU minutes without a figure.
Without bypass the counter gave 16.80 to 16.83 periods to valid at the four
corners (section 5). Both current runs used the deck with three clock-off
periods, before that window was cut to one.
