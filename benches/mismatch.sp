mismatch sample at 100 pA: constant light, then 40% steps up and down
.include include/rig.spice
.include include/shot.spice
.include include/autoack.spice
.param iph=1e-10
.param shot_light={iph}
.param tup=14m tdown=17m tend=20m
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

* Constant light from 11 ms to 14 ms, shorter than the 10 ms of the constant bench; the margin
* between each integrator's peak and its trip is printed, so a sample near firing still shows.
vlight light 0 pwl(0 {iph} {tup} {iph} {tup+1u} {1.4*iph} {tdown} {1.4*iph} {tdown+1u} {0.84*iph})
vshot shot 0 pwl(0 1 {tup} 1 {tup+1n} 0)
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u {tend} uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(xpix.int_on) v(xpix.int_off) v(vrest)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
wrdata levels.txt v(xpix.int_on) v(xpix.int_off) v(vrest) v(req_on_n) v(req_off_n)
.endc
.end
