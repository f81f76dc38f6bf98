Ledra loop delay
* ==============================================================================
* delay.sp  Loop delay from cap threshold to latch output
* ==============================================================================

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Window, in oscillator periods
* ------------------------------------------------------------------------------
* The periods below are the slowest corner's (ss_hot, R1 and C high), so every
* corner reaches the measured crossing before the stop time. Two periods are
* skipped at full scale and one at 0.10 V, where each period costs 4 us.
.param   t_en     = 200n
.csparam t_en     = 200n
.csparam skip_hi  = 2
.csparam skip_lo  = 1
.csparam t_per_hi = 1.1u
.csparam t_per_lo = 4.8u
.param   vin_sel  = 0.45
.param   code_a   = 32
.param   code_b   = 32
.param   code_c   = 32

* ------------------------------------------------------------------------------
* Inputs, channel A selected
* ------------------------------------------------------------------------------
vvin_a vin_a_s 0 {vin_sel}
vvin_b vin_b_s 0 0.25
vvin_c vin_c_s 0 0.35
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

.control
set num_threads=1
save v(xdut.xcore.xosc.c1) v(xdut.xcore.xosc.c2) v(xdut.xcore.xosc.state) v(vref) v(vdd)

let n_hi     = skip_hi + 1
let n_lo     = skip_lo + 1
let tstop_hi = t_en + (n_hi + 0.3)*t_per_hi
let tstop_lo = t_en + (n_lo + 0.3)*t_per_lo

* The step is held at 1 ns because the slow comparator edge raises no truncation
* error. At 5 ns the 0.10 V delay reads 1.3 ns short.

* The latch output is its state node, set by C1 and reset by C2. The switch
* drivers after it turn the discharge on late on purpose.

* full scale, 0.45 V
tran 1n $&tstop_hi
let vh = v(vdd)[0]/2
meas tran tc1_hi when v(xdut.xcore.xosc.c1)=v(vref) rise=$&n_hi
meas tran tq_hi  when v(xdut.xcore.xosc.state)=$&vh rise=1 td=$&tc1_hi
meas tran tc2_hi when v(xdut.xcore.xosc.c2)=v(vref) rise=$&n_hi
meas tran tqb_hi when v(xdut.xcore.xosc.state)=$&vh fall=1 td=$&tc2_hi
let d1_hi = (tq_hi - tc1_hi)*1e9
let d2_hi = (tqb_hi - tc2_hi)*1e9
echo "delay_ns = $&d1_hi"
echo "delay_ns = $&d2_hi"

* bottom of range, 0.10 V
alterparam vin_sel = 0.10
reset
tran 1n $&tstop_lo
let vh = v(vdd)[0]/2
meas tran tc1_lo when v(xdut.xcore.xosc.c1)=v(vref) rise=$&n_lo
meas tran tq_lo  when v(xdut.xcore.xosc.state)=$&vh rise=1 td=$&tc1_lo
meas tran tc2_lo when v(xdut.xcore.xosc.c2)=v(vref) rise=$&n_lo
meas tran tqb_lo when v(xdut.xcore.xosc.state)=$&vh fall=1 td=$&tc2_lo
let d1_lo = (tq_lo - tc1_lo)*1e9
let d2_lo = (tqb_lo - tc2_lo)*1e9
echo "delay_ns = $&d1_lo"
echo "delay_ns = $&d2_lo"
.endc
.end
