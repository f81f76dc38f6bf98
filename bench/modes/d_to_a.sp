Ledra channel select from D to A
* ==============================================================================
* d_to_a.sp  sel from D to A, both bits falling together
* ==============================================================================

* D runs at 0.45 V until settled, then both sel bits fall at once and A at
* 0.10 V takes over. B sits at 0.25 V and C at 0.35 V.

.param code_a  = 32
.param code_b  = 32
.param code_c  = 32
.param code_d  = 32
.param t_en    = 0.2u
.param level_a = 0.10
.param level_b = 0.25
.param level_c = 0.35
.param level_d = 0.45

.param sel0_before = 1
.param sel0_after  = 0
.param sel0_delay  = 0
.param sel1_before = 1
.param sel1_after  = 0
.param sel1_delay  = 0
.param write_trim  = 0

* ss_hot periods are about 0.86 us at 0.45 V and 3.9 us at 0.10 V
.param look_before    = 3.5u
.param look_after     = 14u
.param periods_before = 4
.param periods_after  = 8.5

.include spice/ledra.spice
.include bench/drive.spice
.include bench/modes/change.spice
.end
