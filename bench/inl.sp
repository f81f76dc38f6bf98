* Ledra inl: staircase from 0.10 V to 0.45 V on each channel

* The selected input steps through eight levels while the unselected inputs
* sit at 0.225 V and 0.375 V, which no step equals. Each step lasts about
* seven periods at the slowest corner.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Staircase, 0.10 V to 0.45 V in 0.05 V steps
* ------------------------------------------------------------------------------
vstair stair 0 pwl(0 0.10 30u 0.10 30.001u 0.15 50u 0.15 50.001u 0.20
+ 65u 0.20 65.001u 0.25 77u 0.25 77.001u 0.30 87u 0.30 87.001u 0.35
+ 95.5u 0.35 95.501u 0.40 103u 0.40 103.001u 0.45 110u 0.45)

* ------------------------------------------------------------------------------
* Channel routing, altered between runs
* ------------------------------------------------------------------------------
.param sel_a  = 1
.param sel_b  = 0
.param sel_c  = 0
.param idle_a = {0.225*sel_b + 0.375*sel_c}
.param idle_b = {0.375*sel_a + 0.225*sel_c}
.param idle_c = {0.225*sel_a + 0.375*sel_b}
.func lev(selected, idle, level) {selected*level + (1 - selected)*idle}
vvin_a vin_a_s 0 pwl(0 {lev(sel_a, idle_a, 0.10)} 
+ 30u {lev(sel_a, idle_a, 0.10)} 30.001u {lev(sel_a, idle_a, 0.15)} 
+ 50u {lev(sel_a, idle_a, 0.15)} 50.001u {lev(sel_a, idle_a, 0.20)} 
+ 65u {lev(sel_a, idle_a, 0.20)} 65.001u {lev(sel_a, idle_a, 0.25)} 
+ 77u {lev(sel_a, idle_a, 0.25)} 77.001u {lev(sel_a, idle_a, 0.30)} 
+ 87u {lev(sel_a, idle_a, 0.30)} 87.001u {lev(sel_a, idle_a, 0.35)} 
+ 95.5u {lev(sel_a, idle_a, 0.35)} 95.501u {lev(sel_a, idle_a, 0.40)} 
+ 103u {lev(sel_a, idle_a, 0.40)} 103.001u {lev(sel_a, idle_a, 0.45)} 
+ 110u {lev(sel_a, idle_a, 0.45)})
vvin_b vin_b_s 0 pwl(0 {lev(sel_b, idle_b, 0.10)} 
+ 30u {lev(sel_b, idle_b, 0.10)} 30.001u {lev(sel_b, idle_b, 0.15)} 
+ 50u {lev(sel_b, idle_b, 0.15)} 50.001u {lev(sel_b, idle_b, 0.20)} 
+ 65u {lev(sel_b, idle_b, 0.20)} 65.001u {lev(sel_b, idle_b, 0.25)} 
+ 77u {lev(sel_b, idle_b, 0.25)} 77.001u {lev(sel_b, idle_b, 0.30)} 
+ 87u {lev(sel_b, idle_b, 0.30)} 87.001u {lev(sel_b, idle_b, 0.35)} 
+ 95.5u {lev(sel_b, idle_b, 0.35)} 95.501u {lev(sel_b, idle_b, 0.40)} 
+ 103u {lev(sel_b, idle_b, 0.40)} 103.001u {lev(sel_b, idle_b, 0.45)} 
+ 110u {lev(sel_b, idle_b, 0.45)})
vvin_c vin_c_s 0 pwl(0 {lev(sel_c, idle_c, 0.10)} 
+ 30u {lev(sel_c, idle_c, 0.10)} 30.001u {lev(sel_c, idle_c, 0.15)} 
+ 50u {lev(sel_c, idle_c, 0.15)} 50.001u {lev(sel_c, idle_c, 0.20)} 
+ 65u {lev(sel_c, idle_c, 0.20)} 65.001u {lev(sel_c, idle_c, 0.25)} 
+ 77u {lev(sel_c, idle_c, 0.25)} 77.001u {lev(sel_c, idle_c, 0.30)} 
+ 87u {lev(sel_c, idle_c, 0.30)} 87.001u {lev(sel_c, idle_c, 0.35)} 
+ 95.5u {lev(sel_c, idle_c, 0.35)} 95.501u {lev(sel_c, idle_c, 0.40)} 
+ 103u {lev(sel_c, idle_c, 0.40)} 103.001u {lev(sel_c, idle_c, 0.45)} 
+ 110u {lev(sel_c, idle_c, 0.45)})
vsel0  sel0_s 0 {vdd*sel_b}
vsel1  sel1_s 0 {vdd*sel_c}

* ngspice evaluated the braces of a B-source input wrongly at ff_hot, so the
* inputs are plain sources whose levels follow the select parameters.

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(stair) v(en)
tran 2n 110u
wrdata inl_a.dat v(fout) v(stair) v(en)
alterparam sel_a = 0
alterparam sel_b = 1
reset
tran 2n 110u
wrdata inl_b.dat v(fout) v(stair) v(en)
alterparam sel_b = 0
alterparam sel_c = 1
reset
tran 2n 110u
wrdata inl_c.dat v(fout) v(stair) v(en)
.endc
.end
