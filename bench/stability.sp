Ledra V-I loop stability
* ==============================================================================
* stability.sp  V-I loop gain through a Tian probe
* ==============================================================================

.include spice/ledra.spice

* ------------------------------------------------------------------------------
* Supply, inputs and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0  dc {vdd}

vdrive_a  drive_a   0  dc 0.10
vdrive_b  drive_b   0  dc 0.20
vdrive_c  drive_c   0  dc 0.35
rin_a     drive_a   vin_a  1k
rin_b     drive_b   vin_b  1k
rin_c     drive_c   vin_c  1k

vdrive_r  drive_ref 0  dc 0.5
rref      drive_ref vref   1k

ibias     vdd       ibias  dc 10u

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
ven       en        0  dc {vdd}
vsel0     sel0      0  dc 0
vsel1     sel1      0  dc 0
vhigh     trim_high 0  dc {vdd}
vlow      trim_low  0  dc 0

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
xdut vdd 0 vin_a vin_b vin_c vref ibias en sel0 sel1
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
vprobe    vg        vg_amp  dc 0 ac 0
iprobe    0         vg      dc 0 ac 0

.control
set num_threads=1

* The oscillator core has no stable operating point, so gmin and source
* stepping always fail before the transient operating point that succeeds.
* Skip them to halve the run time.
option gminsteps=0 srcsteps=0
save v(vg) v(vg_amp) vprobe#branch
let supply = @vsupply[dc]

foreach channel 0 1 2
  foreach level 0.10 0.45

    * select and inputs
    if $channel eq 0
      alter vdrive_a dc=$level
      alter vdrive_b dc=0.20
      alter vdrive_c dc=0.35
      alter vsel0 dc=0
      alter vsel1 dc=0
      echo "channel A, input $level V"
    end
    if $channel eq 1
      alter vdrive_a dc=0.20
      alter vdrive_b dc=$level
      alter vdrive_c dc=0.35
      alter vsel0 dc=$&supply
      alter vsel1 dc=0
      echo "channel B, input $level V"
    end
    if $channel eq 2
      alter vdrive_a dc=0.20
      alter vdrive_b dc=0.35
      alter vdrive_c dc=$level
      alter vsel0 dc=0
      alter vsel1 dc=$&supply
      echo "channel C, input $level V"
    end

    * voltage run
    alter vprobe acmag=1
    alter iprobe acmag=0
    ac dec 20 10 1g
    let tv = -v(vg_amp)/v(vg)
    set voltage_plot = $curplot

    * current run
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 10 1g
    let ir = -vprobe#branch
    let ti = -ir/(ir + 1)

    * loop gain and margin
    let tvr = {$voltage_plot}.tv
    let loop = (tvr*ti - 1)/(tvr + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_deg at=f_unity
    let pm = 180 + phase_unity
    let gbw = f_unity/1e6
    echo "pm_deg = $&pm"
    echo "gbw_mhz = $&gbw"
  end
end
.endc
.end
