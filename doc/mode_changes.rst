==================
Ledra mode changes
==================

Every code of sel selects a channel, so a change of sel from B (01) to C (10)
whose bits are skewed passes A (00) or D (11) for as long as the skew lasts.
During that time the tail current is steered to the passed pair and the trim
mux to its code, and the V-I loop starts to slew toward the passed input. en
alone powers the channel down. Each mode change below runs on the whole
channel, on the schematic blocks with the extracted ledra_osc and the
synthesised control logic as kit cells, at a 2 ns maximum step with Gear
integration. The figure counts the periods from the first pin edge until every
period is within 1 % of the final one, in periods of the final one. It is
judged against 5 periods, a design target that applies the start-up limit to a
mode change. The runs are made outside CI by make mode-changes.

1. Cases
========

The channel settles on its first setting for four periods, or longer where the
first look at the period needs it, before the change. The pins are driven
through 1 kOhm with 1 ns edges, and the cases are listed in the table below.

===========  ==================================================================
Bench        Change
===========  ==================================================================
pass_d_high  sel from B (0.20 V) to C (0.30 V), sel1 first, 5 ns of D at 0.50 V
pass_d_low   sel from B (0.20 V) to C (0.30 V), sel1 first, 5 ns of D at 0.05 V
pass_a_high  sel from B (0.20 V) to C (0.30 V), sel0 first, 5 ns of A at 0.50 V
pass_a_low   sel from B (0.20 V) to C (0.30 V), sel0 first, 5 ns of A at 0.05 V
c_to_d       sel from C (0.20 V) to D (0.45 V)
d_to_a       sel from D (0.45 V) to A (0.10 V), both bits together
trim_write   Trim code of C written from 0 to 63, C at 0.30 V
===========  ==================================================================

2. Corners
==========

Every case runs at the corners in the table below.

=======  =======  ==========  ===============  =======
Corner   Process  Supply (V)  Temperature (C)  R and C
=======  =======  ==========  ===============  =======
tt       tt       1.8         27               typical
ss_cold  ss       1.62        -40              high
ss_hot   ss       1.62        105              high
ff_hot   ff       1.98        105              low
=======  =======  ==========  ===============  =======

3. Results
==========

The settling figures, in periods, are given in the table below. The runs are
dated 2026-12-25.

===========  ====  =======  ======  ======  =====  ======
Bench        tt    ss_cold  ss_hot  ff_hot  Limit  Result
===========  ====  =======  ======  ======  =====  ======
pass_d_high  0.70  0.47     0.61    0.63    5      met
pass_d_low   0.70  0.47     0.62    0.63    5      met
pass_a_high  0.70  0.47     0.61    0.63    5      met
pass_a_low   0.70  0.47     0.62    0.63    5      met
c_to_d       0.73  0.50     0.65    0.67    5      met
d_to_a       0.62  0.60     0.58    0.50    5      met
trim_write   0.85  0.56     0.55    0.80    5      met
===========  ====  =======  ======  ======  =====  ======

Every figure is below one period, so in every case the channel is settled from
a rising edge of fout less than one period after the change.

4. Misses
=========

No case missed the limit.
