=================================
Ledra channel match, long run
=================================

1. Run
======

The match testbench (trim search of the four channels, their spread at
0.3 V, the spread with the codes held at -40 and 105 C each at 1.62 and
1.98 V, and channel A's full scale) was run over 32 fixed mismatch seeds at
tt by ``make match-long``, which writes into build/match-long and draws
doc/match_long.png. The run given here, made on 2026-12-25, used the
committed circuit (schematic blocks with the extracted ledra_osc) and the
committed testbench: 2 ns steps with trtol=1, one transient a sample for
the trim with the select switched inside it, and one transient for each
held condition (Ledra match testbench, trial runs). Samples 1 to 8 are the
eight samples of the match rows in CI. The run took 161.8 CPU minutes, 5.1
a sample, four samples at a time.

2. Results
==========

The spreads are given in the table below, in percent of channel A's full
scale at the same temperature and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trimmed
     - Untrimmed (code 32)
     - Held, worst of the four conditions
   * - Worst of 32 samples
     - 0.290 (sample 12)
     - 2.939 (sample 17)
     - 0.324 (sample 12, -40 C and 1.62 V)
   * - Mean plus three sigma
     - 0.322
     - 2.933
     - 0.385
   * - Limit
     - 0.4 (match_trimmed)
     - 0.4 (match_untrimmed, stretch, reported)
     - 0.4 (match_held, project row)

The trimmed spread is set mostly by the trim step. One LSB moves f(0.10 V)
by about 0.25 % of full scale, so four channels each left within half an LSB
of the target can spread by up to one LSB, and the mean of 0.16 % lies near
the 0.15 % expected of four uniform residuals. Holding the codes over
temperature and supply widens the spread by 0.05 % on average. The coldest
condition at 1.62 V reads worst in 13 of the 32 samples, and no condition
reads above 0.324 %.

Channel A's full scale at 0.45 V and code 32 spreads from 1.427 to
1.587 MHz over the samples (sigma 2.3 %), and 10 of 32 lie outside 1.47 to
1.53 MHz. The trimmed f(0.3 V) of every channel spreads by the same 1.7 %
sigma, so the spread is a gain common to the four channels, which the offset
trim does not touch. It is held by the stretch row fs_mismatch, which
stays open in signoff/pending. The histogram of the three spreads is drawn
in doc/match_long.png.

3. Earlier runs
===============

Earlier runs of the same 32 seeds on the three-channel design are listed in
the table below. The last of them is the kept result of that design.

.. list-table::
   :header-rows: 1

   * - Run
     - Trimmed worst
     - Mean plus three sigma
     - Cause
   * - Schematic core, k_m 1.032, trials with no settling after an input
       change
     - 0.736 (sample 19)
     - 0.520
     - The first trial after the input change read about 4 LSB high
       (Ledra design failures, 6.5).
   * - Committed circuit, 2 ns steps at the default tolerance (trtol=7)
     - 0.322 (sample 8)
     - 0.379
     - Single-period trials scattered with the step, and sample 8 took codes
       that left 0.26 % at 0.10 V (Ledra design failures, 6.9). With trtol=1
       the same sample reads 0.051 %.
   * - Three channels, committed circuit at trtol=1
     - 0.231 (sample 26)
     - 0.288
     - Kept for that design; untrimmed worst 2.032 % (sample 22).
