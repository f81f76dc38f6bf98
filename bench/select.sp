Ledra channel select from B to C through D
* ==============================================================================
* select.sp  sel from B to C, bits 5 ns apart
* ==============================================================================

* B runs at 0.20 V until settled. sel1 then rises and sel0 falls 5 ns later,
* so D at 0.50 V holds the tail for 5 ns before C at 0.30 V. A sits at 0.40 V.

.param code_a  = 32
.param code_b  = 32
.param code_c  = 32
.param code_d  = 32
.param t_en    = 0.2u
.param level_a = 0.40
.param level_b = 0.20
.param level_c = 0.30
.param level_d = 0.50

.param sel0_before = 1
.param sel0_after  = 0
.param sel0_delay  = 5n
.param sel1_before = 0
.param sel1_after  = 1
.param sel1_delay  = 0
.param write_trim  = 0

* ss_hot periods are about 1.9 us at 0.20 V and 1.3 us at 0.30 V
.param look_before    = 7.5u
.param look_after     = 5u
.param periods_before = 4
.param periods_after  = 8.5

.include spice/ledra.spice
.include bench/drive.spice
.include bench/modes/change.spice
.end
