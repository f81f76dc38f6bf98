* ==============================================================================
* ledra_vi.spice  NMOS follower and R1 of the V-I converter
* ==============================================================================

.subckt ledra_vi vg vfb iin vss

* weak inversion from 3.3 to 15 uA, saturated below 0.1 V drain-source
xfollow  iin      vg         vfb      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

* R1, 30.0 kOhm at tt
xr1      vfb      vss        vss           sky130_fd_pr__res_high_po_0p35 l=29.18
.ends ledra_vi
