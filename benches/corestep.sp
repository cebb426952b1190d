core alone: INT_ON rise for a known charge drawn out of FB
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/core.spice
.param iph=1e-9 dstep=-0.4 cstep=10f tramp=500u

vpix vdd 0 pwl(0 0 5u {vdd})
vbench vddb 0 pwl(0 0 5u {vdd})
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* power-on with all nodes at 0 V, and 1 ms for FB to settle before the schedule starts
* enabled, outputs steered to SETTLE until 1.1 ms, integrators held at vrest until 1.3 ms
ven en 0 pwl(0 0 5u {vdd})
venn en_n 0 0
vrun run 0 pwl(0 0 1100u 0 1101u {vdd})
vrunn run_n 0 pwl(0 0 5u {vdd} 1100u {vdd} 1101u 0)
vrst_on rst_on 0 pwl(0 0 5u {vdd} 1300u {vdd} 1301u 0)
vrst_off rst_off 0 pwl(0 0 5u {vdd} 1300u {vdd} 1301u 0)
xsense settle settle 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xco vdd 0 pd en en_n run run_n vpr vab vlimp vlimn vleak vrest rst_on rst_off int_on int_off settle core
xpd pd 0 photodiode
iph pd 0 pwl(0 0 5u {iph})

* A ramp through cstep draws 8 pA out of FB from 1.35 ms to 1.85 ms. The loop supplies it through
* the ON follower, whose mirror copies it into INT_ON, and fb_dip_mv shows that the follower kept up.
vstep step 0 pwl(0 0 1350u 0 {1350u + tramp} {dstep})
cstep step xco.fb {cstep}

.tran 1u 2.2m uic
.control
set num_threads=1
save v(int_on) v(int_off) v(xco.fb) v(vrest)
run
meas tran int_on_base avg v(int_on) from=1330u to=1350u
meas tran int_off_base avg v(int_off) from=1330u to=1350u
meas tran fb_base avg v(xco.fb) from=1330u to=1350u
meas tran fb_end avg v(xco.fb) from=2.18m to=2.2m
meas tran fb_min min v(xco.fb) from=1350u to=1850u
meas tran int_on_peak max v(int_on) from=1350u to=2.2m
meas tran int_off_peak max v(int_off) from=1350u to=2.2m
let int_rise_mv = (int_on_peak - int_on_base)*1e3
let off_rise_mv = (int_off_peak - int_off_base)*1e3
let fb_return_mv = (fb_end - fb_base)*1e3
let fb_dip_mv = (fb_base - fb_min)*1e3
echo "fb_return_mv = $&fb_return_mv"
echo "fb_dip_mv = $&fb_dip_mv"
echo "off_rise_mv = $&off_rise_mv"
echo "int_rise_mv = $&int_rise_mv"
.endc
.end
