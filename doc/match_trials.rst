=================================
Ledra match testbench, trial runs
=================================

1. Method
=========

The match testbench (``python3 -m ledra.match``) trims the four channels and
reads their spread at 0.3 V in one libngspice session. The search is
unchanged. Channel A's gain from 0.10 and 0.45 V at code 32 sets the target
at 0.10 V, and each channel is searched MSB first at 0.10 V, followed by the
best of the final code and its two neighbours.

The trim part runs as one transient for each sample, and the select is
switched inside it. The run is halted just past every edge of fout (a stop on
v(fout) crossing vdd/2, with a time guard of four periods), and every change
of code, input or select is made at the edge where the run stands. The
measured period starts on the next edge, half a period after the change, so a
change at a rising edge is followed by a period between falling edges. A
trial then costs one and a half periods. The earlier method changed the code
wherever the last measure had stopped the run, advanced the run in chunks of
1.2 times the periods still needed, and gave each channel its own transient
from en, so a trial cost about 2.4 periods. The periods of each kind of
measure are compared in the table below.

.. list-table::
   :header-rows: 1

   * - Measure
     - Earlier method
     - Present method
   * - Trial after a code change
     - first whole period after the change
     - one period from the next edge
   * - Trial after an input or select change
     - two periods settle, the third is measured
     - one period from the next edge
   * - Full scale and f(0.3 V)
     - two periods settle, four are averaged
     - two periods from the next edge
   * - First measure of a transient
     - two periods settle after the first edge
     - two periods settle after the first edge

A period that starts at the change itself would cost one period, but it
holds the loop's settling. The first half period after a step from code 32 to
16 at 0.10 V was 0.31 % short, which is 0.26 LSB, and the error grows with
the step. After every kind of change the next half period had settled, as the
table below shows. The figures come from a separate run of sample 1 at tt,
27 °C and 1.8 V, on the schematic blocks with the extracted ledra_osc, which
logged every edge after each change. Each half period is compared with the
last half period of the same kind, in percent of the period.

.. list-table::
   :header-rows: 1

   * - Change, and the edge it was made at
     - First half period (%)
     - Later half periods, largest (%)
   * - Start from en, channel A at 0.45 V
     - -7.90
     - 0.040 (second), 0.004 from the third on
   * - Input 0.45 to 0.10 V, rising
     - -8.02
     - 0.0005
   * - Code 32 to 16 at 0.10 V, rising
     - -0.307
     - 0.0005
   * - Code 16 to 24 at 0.10 V, falling
     - +0.171
     - 0.0005
   * - Input 0.10 to 0.30 V and code 24 to 31, rising
     - +4.81
     - 0.0018
   * - Code 31 to 32 at 0.30 V, falling
     - -0.006
     - 0.0009
   * - Select A to B and input 0.30 to 0.10 V, rising
     - -4.50
     - 0.0019
   * - Select B to C (C at 0.40 V), falling
     - +1.97
     - 0.0052

2. Runs
=======

The present run was made with ``signoff sim signoff/ledra.toml match
--corner tt --samples 8``, on the schematic blocks with the extracted
ledra_osc at 2 ns steps with trtol=1. The earlier run used the same command
on a copy of the configuration whose match command took ledra/ from a copy
saved before the change, with channel D already in it, and both runs read
the same netlists. The present run adds the held reads of section 4. The CPU times in the table
below are user and system time of each signoff sim, with other simulations
sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time for 8 samples (min)
     - Per sample (min)
   * - Earlier method
     - 84.3
     - 10.5
   * - Present method, with the held reads
     - 40.0
     - 5.0

3. Codes and spreads
====================

The codes and the spreads at 0.3 V of both runs are compared in the table
below. Spreads are in percent of channel A's full scale. All 32 codes are the
same. The trimmed spreads differ by 0.0034 % at most (sample 7) and the
untrimmed spreads by 0.0026 % at most (sample 8). The closest decision was
channel B of sample 2, where codes 30 and 31 lay 0.03 LSB (earlier run) and
0.04 LSB (present run) apart in their distance from the target.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes a, b, c, d, earlier
     - Codes a, b, c, d, present
     - Trimmed, earlier
     - Trimmed, present
     - Untrimmed, earlier
     - Untrimmed, present
   * - 1
     - 31, 25, 29, 26
     - 31, 25, 29, 26
     - 0.1506
     - 0.1506
     - 1.5061
     - 1.5061
   * - 2
     - 29, 30, 31, 28
     - 29, 30, 31, 28
     - 0.0691
     - 0.0679
     - 0.6999
     - 0.6985
   * - 3
     - 22, 26, 26, 23
     - 22, 26, 26, 23
     - 0.1523
     - 0.1526
     - 0.9737
     - 0.9751
   * - 4
     - 27, 30, 28, 26
     - 27, 30, 28, 26
     - 0.0778
     - 0.0765
     - 0.8430
     - 0.8426
   * - 5
     - 26, 31, 26, 33
     - 26, 31, 26, 33
     - 0.0633
     - 0.0640
     - 1.7357
     - 1.7369
   * - 6
     - 33, 29, 31, 34
     - 33, 29, 31, 34
     - 0.1413
     - 0.1411
     - 1.0897
     - 1.0898
   * - 7
     - 30, 28, 33, 33
     - 30, 28, 33, 33
     - 0.1082
     - 0.1048
     - 1.4504
     - 1.4516
   * - 8
     - 30, 35, 34, 34
     - 30, 35, 34, 34
     - 0.1943
     - 0.1944
     - 1.2864
     - 1.2890

4. Held codes
=============

The present run holds each sample's codes and reads the spread again at -40
and 105 °C, each at 1.62 and 1.98 V, on the same mismatch sample at tt. Each
condition is one transient. The supply parameter and the temperature are
changed first (alterparam vdd, reset, option temp). Channel A's full scale
at 0.45 V and code 32 is read, then the four channels at 0.3 V, and the
testbench checks the temperature in the ngspice log and the supply on vdd,
vbench and en of the same transient. Each held read averages one period. With two periods
the run by hand of sample 1 gave held spreads within 0.006 % of these. The
full scale falls by about 7 % from -40 to 105 °C, because R1 rises with
temperature. The figures of the present run are given in the table below,
with full scales in MHz and spreads in percent of the full scale of the same
condition.

.. list-table::
   :header-rows: 1

   * - Sample
     - Full scale, 27 °C, 1.8 V
     - Full scale, -40 °C, 1.62 V
     - Full scale, 105 °C, 1.62 V
     - Spread, -40 °C, 1.62 V
     - Spread, -40 °C, 1.98 V
     - Spread, 105 °C, 1.62 V
     - Spread, 105 °C, 1.98 V
   * - 1
     - 1.5115
     - 1.5526
     - 1.4484
     - 0.1778
     - 0.2300
     - 0.1532
     - 0.2211
   * - 2
     - 1.4986
     - 1.5390
     - 1.4317
     - 0.0839
     - 0.0881
     - 0.0744
     - 0.0918
   * - 3
     - 1.5160
     - 1.5595
     - 1.4474
     - 0.1760
     - 0.1851
     - 0.1592
     - 0.1873
   * - 4
     - 1.4803
     - 1.5190
     - 1.4166
     - 0.0388
     - 0.1232
     - 0.0587
     - 0.1324
   * - 5
     - 1.5559
     - 1.5989
     - 1.4872
     - 0.1391
     - 0.1213
     - 0.0849
     - 0.1230
   * - 6
     - 1.4943
     - 1.5375
     - 1.4252
     - 0.2022
     - 0.1390
     - 0.1416
     - 0.1479
   * - 7
     - 1.4915
     - 1.5317
     - 1.4247
     - 0.1385
     - 0.1659
     - 0.1256
     - 0.1403
   * - 8
     - 1.4723
     - 1.5128
     - 1.4049
     - 0.2566
     - 0.1834
     - 0.1974
     - 0.1826

The largest held spread is 0.2566 % (sample 8, -40 °C, 1.62 V) against the
limit of 0.4 %. The full scale of sample 5 at 27 °C and 1.8 V, 1.5559 MHz,
lies above the 1.47 to 1.53 MHz of the fs_mismatch row.
