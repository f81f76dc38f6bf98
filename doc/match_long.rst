=================================
Ledra channel match, long run
=================================

1. Run
======

The match testbench (trim search and spread at 0.3 V, one transient per
channel) was run over 32 fixed mismatch seeds at tt by ``make match-long``,
which writes into build/match-long and draws doc/match_long.png. The run
given here used the committed circuit (schematic blocks with the extracted
ledra_osc, k_m of 1.06, widened mirror cascodes) and the committed
testbench: 2 ns steps with trtol=1, two settling periods before the first
trial after an input change, and one measured period in every later trial.
Samples 1 to 8 are the eight samples of the match row in CI and read the
same spreads there.

2. Results
==========

The spreads are given in the table below, in percent of channel A's full
scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trimmed
     - Untrimmed (code 32)
   * - Worst of 32 samples
     - 0.231 (sample 26)
     - 2.032 (sample 22)
   * - Mean plus three sigma
     - 0.288
     - 2.396
   * - Limit of the Ledra specification
     - 0.4
     - 0.4 (stretch, reported)

The worst trimmed sample stays under the 0.3 % at which the DAC would have
been mended, so the DAC keeps its binary units. The trimmed spread is set
mostly by the trim step. One LSB moves f(0.10 V) by 0.26 % of full scale on
average, so three channels each left within half an LSB of the target can
spread by up to one LSB, and the mean of 0.12 % is close to the half LSB
expected of three uniform residuals. In every sample the trial frequencies
of each channel lie within 0.2 LSB of a straight line in the code, so no
step at the 31 to 32 carry stands out. The histogram of both spreads is
drawn in doc/match_long.png.

3. Earlier runs
===============

Two earlier runs of the same 32 seeds were not kept as results, and are
listed in the table below with their causes.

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
