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
step=...`, and a step is kept when half of it gives the same code. The
table below gives every run. CPU times are user and system time, measured
with 8 to 12 simulations sharing eight cores; the runs with some 270 to
450 s of system time ran while memory was nearly full.

=======  ========  ===============  ==============  =====================  =======  ===========
Corner   Step      Code (expected)  Error (counts)  Valid after (periods)  CPU (s)  Result
=======  ========  ===============  ==============  =====================  =======  ===========
tt       1 ns      49 (49.23)       0.23            16.83                  510      kept
tt       0.5 ns    49 (49.23)       0.23            16.83                  357      same
ss_cold  0.5 ns    52 (49.23)       2.77            17.78                  625      pulse lost
ss_cold  0.25 ns   49 (49.23)       0.23            16.80                  545      kept
ss_cold  0.125 ns  49 (49.23)       0.23            16.80                  1303     same
ss_hot   0.5 ns    49 (49.23)       0.23            16.82                  347      kept
ss_hot   0.25 ns   49 (49.23)       0.23            16.81                  476      same
ff_hot   0.5 ns    no code                          no valid               457      pulses lost
ff_hot   0.25 ns   49 (49.23)       0.23            16.83                  518      kept
ff_hot   0.125 ns  49 (49.23)       0.23            16.83                  1303     same
=======  ========  ===============  ==============  =====================  =======  ===========

The deck in CI holds one step for every corner, so it runs at 0.25 ns, the
finest that a corner needs. At ss_cold and 0.5 ns the synchroniser lost one
fout pulse, so the gate held 17 periods (52 counts, 3.08 counts a period)
and valid came one period late. At ff_hot and 0.5 ns it lost enough pulses
that no gate closed within the run.
