Ledra channel select from C to D
* ==============================================================================
* c_to_d.sp  sel from C to D, sel0 alone rising
* ==============================================================================

* C runs at 0.20 V until settled, then sel0 rises and D at 0.45 V takes
* over. A sits at 0.15 V and B at 0.35 V.

.param code_a  = 32
.param code_b  = 32
.param code_c  = 32
.param code_d  = 32
.param t_en    = 0.2u
.param level_a = 0.15
.param level_b = 0.35
.param level_c = 0.20
.param level_d = 0.45

.param sel0_before = 0
.param sel0_after  = 1
.param sel0_delay  = 0
.param sel1_before = 1
.param sel1_after  = 1
.param sel1_delay  = 0
.param write_trim  = 0

* ss_hot periods are about 1.9 us at 0.20 V and 0.86 us at 0.45 V
.param look_before    = 7.5u
.param look_after     = 3.5u
.param periods_before = 4
.param periods_after  = 8.5

.include spice/ledra.spice
.include bench/drive.spice
.include bench/modes/change.spice
.end
