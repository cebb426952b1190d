wake-up after a long power-down or a light change while off, then a step
.include include/rig.spice
.include include/autoack.spice
.param iph=1e-10 contrast=0.3
.param toff=100m light_off=1e-10
.param tdown=12m
.param ton={tdown+toff} tstep={ton+500u} tend={tstep+3.1m}
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

* The light during power-down is light_off for its first half, then iph, so a run with
* light_off = 10 nA sees the light fall while the pixel is off.
vlight light 0 pwl(0 {light_off} {tdown+toff/2} {light_off} {tdown+toff/2+1u} {iph}
+ {tstep} {iph} {tstep+1u} {iph*(1+contrast)})
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {tdown} {vdd} {tdown+1n} 0 {ton} 0 {ton+1n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u {tend} uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
.endc
.end
