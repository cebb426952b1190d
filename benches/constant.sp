constant light on the whole pixel
.include include/rig.spice
.include include/shot.spice
.param shot_light={iph}
.include include/autoack.spice
.param iph=1e-10
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 {iph}
vshot shot 0 1
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u 23m uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
.endc
.end
