Ledra loop delay
* ==============================================================================
* delay.sp  Crossing to latch edge and to release of the other cap
* ==============================================================================

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Window, in oscillator periods
* ------------------------------------------------------------------------------
* Two periods are skipped at full scale and one at 0.10 V. The period comes
* from the first two C1 crossings, which can come as late as two periods
* after en, so the probes hold 2.5 periods of the slowest corner (ss_hot,
* about 0.86 us a period at 0.45 V and 3.9 us at 0.10 V).
.param   t_en     = 200n
.csparam t_en     = 200n
.csparam skip_hi  = 2
.csparam skip_lo  = 1
.csparam probe_hi = 2.5u
.csparam probe_lo = 10u
.param   vin_sel  = 0.45
.param   code_a   = 32
.param   code_b   = 32
.param   code_c   = 32
.param   code_d   = 32

* ------------------------------------------------------------------------------
* Inputs, channel A selected
* ------------------------------------------------------------------------------
vvin_a vin_a_s 0 {vin_sel}
vvin_b vin_b_s 0 0.25
vvin_c vin_c_s 0 0.35
vvin_d vin_d_s 0 0.15
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

.control
set num_threads=1
save v(xdut.xcore.xanalog.xosc.c1) v(xdut.xcore.xanalog.xosc.c2) v(xdut.xcore.xanalog.xosc.state) v(xdut.xcore.xanalog.xosc.q) v(xdut.xcore.xanalog.xosc.qb) v(vref) v(vdd)

let n_hi = skip_hi + 1
let n_lo = skip_lo + 1

* The step is held at 1 ns because the slow comparator edge raises no truncation
* error. At 5 ns the 0.10 V delay reads 1.3 ns short.

* The latch output is its state node, set by C1 and reset by C2. The switch
* drivers after it turn the discharge on late on purpose.

* release_ns runs from a crossing to the release of the other capacitor, taken
* where that capacitor's switch gate (qb after C1, q after C2) falls through
* mid-supply. It leaves out the charge the switch injects at release, which the
* model bench measures on its own.

* full scale, 0.45 V
stop when time > $&probe_hi
tran 1n 1
let vh = v(vdd)[0]/2
meas tran tp1_hi when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=1
meas tran tp2_hi when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=2
let tstop_hi = t_en + (n_hi + 0.5)*(tp2_hi - tp1_hi)
if tstop_hi > probe_hi
  delete all
  save v(xdut.xcore.xanalog.xosc.c1) v(xdut.xcore.xanalog.xosc.c2) v(xdut.xcore.xanalog.xosc.state) v(xdut.xcore.xanalog.xosc.q) v(xdut.xcore.xanalog.xosc.qb) v(vref) v(vdd)
  stop when time > $&tstop_hi
  resume
end
meas tran tc1_hi when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=$&n_hi
meas tran tq_hi  when v(xdut.xcore.xanalog.xosc.state)=$&vh rise=1 td=$&tc1_hi
meas tran tc2_hi when v(xdut.xcore.xanalog.xosc.c2)=v(vref) rise=$&n_hi
meas tran tqb_hi when v(xdut.xcore.xanalog.xosc.state)=$&vh fall=1 td=$&tc2_hi
meas tran tr2_hi when v(xdut.xcore.xanalog.xosc.qb)=$&vh fall=1 td=$&tc1_hi
meas tran tr1_hi when v(xdut.xcore.xanalog.xosc.q)=$&vh fall=1 td=$&tc2_hi
let d1_hi = (tq_hi - tc1_hi)*1e9
let d2_hi = (tqb_hi - tc2_hi)*1e9
let r1_hi = (tr2_hi - tc1_hi)*1e9
let r2_hi = (tr1_hi - tc2_hi)*1e9
echo "delay_ns = $&d1_hi"
echo "delay_ns = $&d2_hi"
echo "release_ns = $&r1_hi"
echo "release_ns = $&r2_hi"

* bottom of range, 0.10 V
alterparam vin_sel = 0.10
reset
delete all
save v(xdut.xcore.xanalog.xosc.c1) v(xdut.xcore.xanalog.xosc.c2) v(xdut.xcore.xanalog.xosc.state) v(xdut.xcore.xanalog.xosc.q) v(xdut.xcore.xanalog.xosc.qb) v(vref) v(vdd)
stop when time > $&probe_lo
tran 1n 1
let vh = v(vdd)[0]/2
meas tran tp1_lo when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=1
meas tran tp2_lo when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=2
let tstop_lo = t_en + (n_lo + 0.5)*(tp2_lo - tp1_lo)
if tstop_lo > probe_lo
  delete all
  save v(xdut.xcore.xanalog.xosc.c1) v(xdut.xcore.xanalog.xosc.c2) v(xdut.xcore.xanalog.xosc.state) v(xdut.xcore.xanalog.xosc.q) v(xdut.xcore.xanalog.xosc.qb) v(vref) v(vdd)
  stop when time > $&tstop_lo
  resume
end
meas tran tc1_lo when v(xdut.xcore.xanalog.xosc.c1)=v(vref) rise=$&n_lo
meas tran tq_lo  when v(xdut.xcore.xanalog.xosc.state)=$&vh rise=1 td=$&tc1_lo
meas tran tc2_lo when v(xdut.xcore.xanalog.xosc.c2)=v(vref) rise=$&n_lo
meas tran tqb_lo when v(xdut.xcore.xanalog.xosc.state)=$&vh fall=1 td=$&tc2_lo
meas tran tr2_lo when v(xdut.xcore.xanalog.xosc.qb)=$&vh fall=1 td=$&tc1_lo
meas tran tr1_lo when v(xdut.xcore.xanalog.xosc.q)=$&vh fall=1 td=$&tc2_lo
let d1_lo = (tq_lo - tc1_lo)*1e9
let d2_lo = (tqb_lo - tc2_lo)*1e9
let r1_lo = (tr2_lo - tc1_lo)*1e9
let r2_lo = (tr1_lo - tc2_lo)*1e9
echo "delay_ns = $&d1_lo"
echo "delay_ns = $&d2_lo"
echo "release_ns = $&r1_lo"
echo "release_ns = $&r2_lo"
.endc
.end
