Ledra oscillator core delay
* ==============================================================================
* core.sp  Comparator delay of ledra_osc at both ends of the current range
* ==============================================================================

.include spice/ledra_bias.spice
.include spice/ledra_mirror.spice

* ------------------------------------------------------------------------------
* Window, in periods of the core's own ramp
* ------------------------------------------------------------------------------
* The half period is C vref / I, with C at its high corner (11.15 pF). Two
* periods are skipped and the third is measured.
.csparam t_en    = 200n
.csparam skip    = 2
.csparam c_high  = 11.15p
.param   i_set   = 15u

* ------------------------------------------------------------------------------
* Supply, bias, threshold and enable
* ------------------------------------------------------------------------------
vsupply  vdd       0          {vdd}
vbench   vbench    0          {vdd}
ibias    vbench    ibias      10u
vvref    vref_s    0          0.5
rvref    vref_s    vref       1k
ven      active_s  0          pulse(0 {vdd} 200n 1n 1n 1 2)
ren      active_s  active     1k
venb     active_bs 0          pulse({vdd} 0 200n 1n 1n 1 2)
renb     active_bs active_b   1k

* ------------------------------------------------------------------------------
* Bias, mirror and core as in the channel
* ------------------------------------------------------------------------------
* The bench current stands in for the follower at the mirror input and starts
* with the enable, because the mirror has no path for it while powered down.
* The wire loads are those of the top netlist between the blocks.
xbias    ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias
xmirror  iin ich1 ich2 vbc vdd ledra_mirror
iset     iin       0          pulse(0 {i_set} 200n 1n 1n 1 2)
xosc     ich1 ich2 vref active active_b vbcmp fout vdd 0 ledra_osc

cw_ich1  ich1      0          40f
cw_ich2  ich2      0          40f
cw_vbcmp vbcmp     0          40f
cw_vbc   vbc       0          30f
cw_iin   iin       0          40f

* fout drives the counter's synchroniser, about a kit buffer and 50 fF
cfout    fout      0          55f

.control
set num_threads=1
save v(xosc.c1) v(xosc.c2) v(xosc.state) v(vref) v(vdd)

* The step is 1 ns because the slow comparator edge raises no truncation
* error, and a coarser step misses the crossing by about a nanosecond.
foreach current 15u 3.3u
  alterparam i_set = $current
  reset
  let period = 2*c_high*0.5/$current
  let n_rise = skip + 1
  let tstop  = t_en + (n_rise + 0.3)*period
  tran 1n $&tstop
  let vh = v(vdd)[0]/2
  meas tran tc1 when v(xosc.c1)=v(vref) rise=$&n_rise
  meas tran tq  when v(xosc.state)=$&vh rise=1 td=$&tc1
  meas tran tc2 when v(xosc.c2)=v(vref) rise=$&n_rise
  meas tran tqb when v(xosc.state)=$&vh fall=1 td=$&tc2
  let d1 = (tq - tc1)*1e9
  let d2 = (tqb - tc2)*1e9
  echo "delay_ns = $&d1"
  echo "delay_ns = $&d2"
end
.endc
.end
