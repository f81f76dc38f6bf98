Ledra trim code write while running
* ==============================================================================
* trim_write.sp  Channel C's trim code written from 0 to 63
* ==============================================================================

* C runs at 0.30 V with code 0 until settled, then all six code bits rise
* together. A sits at 0.40 V, B at 0.20 V and D at 0.50 V.

.param code_a  = 32
.param code_b  = 32
.param code_c  = 0
.param code_d  = 32
.param t_en    = 0.2u
.param level_a = 0.40
.param level_b = 0.20
.param level_c = 0.30
.param level_d = 0.50

.param sel0_before = 0
.param sel0_after  = 0
.param sel0_delay  = 0
.param sel1_before = 1
.param sel1_after  = 1
.param sel1_delay  = 0
.param write_trim  = 1

* ss_hot periods at 0.30 V are about 1.5 us at code 0 and 1.1 us at code 63
.param look_before    = 5.5u
.param look_after     = 5u
.param periods_before = 4
.param periods_after  = 8.5

.include spice/ledra.spice
.include bench/drive.spice
.include bench/modes/change.spice
.end
