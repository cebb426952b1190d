whole pixel answered by the handshake receiver, square-wave light
.include include/rig.spice
.include include/shot.spice
.param shot_light={2*iph}
.include include/receiver.spice
.param iph=1e-10
xrx vddb 0 clk rst_n req_row_n req_on_n req_off_n ack_row ack_on ack_off receiver_link

* 50 kHz receiver clock and its reset. A handshake takes about 200 us at this rate, inside the
* 1 ms between light edges, and every clock edge costs the whole pixel's simulation a few steps.
* The clock starts shortly before EN, because its edges through the power-on doubled the run time.
vclk clk 0 pulse(0 {vdd} {ten-100u} 10n 10n 9.99u 20u)
vrst rst_n 0 pwl(0 0 {ten-60u} 0 {ten-60u+10n} {vdd})

* 100 pA to 200 pA and back, five edges one millisecond apart from 11.5 ms
vlight light 0 pwl(0 {iph} 11.5m {iph} 11.501m {2*iph} 12.5m {2*iph} 12.501m {iph} 13.5m {iph} 13.501m {2*iph}
+ 14.5m {2*iph} 14.501m {iph} 15.5m {iph} 15.501m {2*iph})
vshot shot 0 1
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u 16.5m uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(ack_on) v(ack_off)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n) v(ack_on) v(ack_off)
.endc
.end
