mismatch sample at 100 pA: constant light, then 40% steps up and down
.include include/rig.spice
.include include/shot.spice
.include include/autoack.spice
.param iph=1e-10
.param tup=11m tdown=14m
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 pwl(0 {iph} {tup} {iph} {tup+1u} {1.4*iph} {tdown} {1.4*iph} {tdown+1u} {0.84*iph})
vshot shot 0 pwl(0 1 {tup} 1 {tup+1n} 0 {tup+1u} 0 {tup+1u+1n} 1 {tdown} 1 {tdown+1n} 0 {tdown+1u} 0 {tdown+1u+1n} 1)
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 5u 17m
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(xpix.int_on) v(xpix.int_off) v(vrest)
run
meas tran peak_on max v(xpix.int_on) from=1m to=11m
meas tran peak_off max v(xpix.int_off) from=1m to=11m
meas tran rest avg v(vrest) from=1m to=11m
let quiet_rise_mv = (max(peak_on, peak_off) - rest)*1e3
echo "quiet_rise_mv = $&quiet_rise_mv"
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
.endc
.end
