power-down supply current of the pixel
.include include/rig.spice
.include include/autoack.spice
.param iph=1e-8
.param toff=11m
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 {iph}
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {toff} {vdd} {toff+1n} 0)
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u 15m uic
.control
set num_threads=1
save i(vpix) i(vbench)
run
meas tran ipix avg i(vpix) from=13m to=15m
meas tran ibench avg i(vbench) from=13m to=15m
let idd_na = -ipix*1e9
let bench_na = -ibench*1e9
echo "idd_na = $&idd_na"
echo "bench_na = $&bench_na"
.endc
.end
