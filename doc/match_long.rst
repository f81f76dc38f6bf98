=================================
Ledra channel match, long run
=================================

1. Run
======

The match testbench (trim search and spread at 0.3 V, one transient per
channel) was run over 32 fixed mismatch seeds at tt on the schematic by
``make match-long``, which writes into build/match-long and draws
doc/match_long.png. The run used the testbench of the commit that shortened
every trim trial to one measured period with no settling periods. That
testbench was mended afterwards (doc/failures.rst, entry 6.5), and the long
run has not been repeated with the mended testbench.

2. Results
==========

The spread of each sample is given in the table below, in percent of
channel A's full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trimmed
     - Untrimmed (code 32)
   * - Worst of 32 samples
     - 0.736 (sample 19)
     - 2.073 (sample 22)
   * - Mean plus three sigma
     - 0.520
     - 2.407
   * - Worst of the other 31 samples
     - 0.269
     -
   * - Limit of the Ledra specification
     - 0.4
     - 0.4 (stretch, reported)

Sample 19 is the fault of entry 6.5. Its channel C was left at code 32
because the code-32 trial at 0.10 V read about 4 LSB high before the input
had settled. The other 31 samples stay within 0.27 %, under the 0.3 % at
which the DAC would be mended. Whether the DAC needs larger units or
thermometer-coded upper bits therefore waits for a repeat of this run with
the mended testbench, and stands in signoff/pending.

The histogram of both spreads is drawn in doc/match_long.png.
