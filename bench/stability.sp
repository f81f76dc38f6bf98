Ledra V-I loop stability
* ==============================================================================
* stability.sp  V-I loop gain through a Tian probe
* ==============================================================================

.include spice/ledra.spice

* ------------------------------------------------------------------------------
* Supply, inputs and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0  dc {vdd}

.param level_a=0.10 level_b=0.20 level_c=0.30 level_d=0.35
.param high_sel0=0 high_sel1=0
.param probe_v=0 probe_i=0

vdrive_a  drive_a   0  dc {level_a}
vdrive_b  drive_b   0  dc {level_b}
vdrive_c  drive_c   0  dc {level_c}
vdrive_d  drive_d   0  dc {level_d}
rin_a     drive_a   vin_a  1k
rin_b     drive_b   vin_b  1k
rin_c     drive_c   vin_c  1k
rin_d     drive_d   vin_d  1k

* vref is parked at vdd, so neither comparator trips and the core rests with
* one capacitor held and the other at the mirror's compliance. The operating
* point then exists, and the V-I loop, which ends at the mirror input, is the
* same as in oscillation.
vdrive_r  drive_ref 0  dc {vdd}
rref      drive_ref vref   1k

ibias     vdd       ibias  dc 10u

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
ven       en        0  dc {vdd}
vsel0     sel0      0  dc {vdd*high_sel0}
vsel1     sel1      0  dc {vdd*high_sel1}
vhigh     trim_high 0  dc {vdd}
vlow      trim_low  0  dc 0

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
xdut vdd 0 vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_low trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_low trim_high
+ fout vg_amp vg ledra_core

xfout     fout 0 0 vdd vdd fout_load sky130_fd_sc_hd__buf_2
cfout     fout_load 0 50f

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
* The series source carries the voltage run and the shunt source the current
* run. Both stay at zero in the operating point, so the loop is closed there.
vprobe    vg        vg_amp  dc 0 ac {probe_v}
iprobe    0         vg      dc 0 ac {probe_i}

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(vg) v(vg_amp) vprobe#branch

foreach channel 0 1 2 3
  foreach level 0.10 0.45

    * select, and the unselected inputs at 0.20, 0.30 and 0.35 V in order
    if $channel eq 0
      alterparam level_a=$level
      alterparam level_b=0.20
      alterparam level_c=0.30
      alterparam level_d=0.35
      alterparam high_sel0=0
      alterparam high_sel1=0
      echo "channel A, input $level V"
    end
    if $channel eq 1
      alterparam level_a=0.20
      alterparam level_b=$level
      alterparam level_c=0.30
      alterparam level_d=0.35
      alterparam high_sel0=1
      alterparam high_sel1=0
      echo "channel B, input $level V"
    end
    if $channel eq 2
      alterparam level_a=0.20
      alterparam level_b=0.30
      alterparam level_c=$level
      alterparam level_d=0.35
      alterparam high_sel0=0
      alterparam high_sel1=1
      echo "channel C, input $level V"
    end
    if $channel eq 3
      alterparam level_a=0.20
      alterparam level_b=0.30
      alterparam level_c=0.35
      alterparam level_d=$level
      alterparam high_sel0=1
      alterparam high_sel1=1
      echo "channel D, input $level V"
    end

    * voltage run
    alterparam probe_v=1
    alterparam probe_i=0
    reset
    ac dec 20 10 1g
    let tv = -v(vg_amp)/v(vg)
    set voltage_plot = $curplot

    * current run
    alterparam probe_v=0
    alterparam probe_i=1
    reset
    ac dec 20 10 1g
    let ir = -vprobe#branch
    let ti = -ir/(ir + 1)

    * loop gain and margin
    let tvr = {$voltage_plot}.tv
    let loop = (tvr*ti - 1)/(tvr + ti + 2)
    wrdata stability_{$channel}_{$level}.dat loop
  end
end
.endc
.end
