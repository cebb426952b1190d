whole pixel answered by the handshake receiver, square-wave light
.include include/rig.spice
.include include/shot.spice
.include include/receiver.spice
.param iph=1e-10
xrx vddb 0 clk rst_n req_row_n req_on_n req_off_n ack_row ack_on ack_off receiver_link

* 1 MHz receiver clock and its reset
vclk clk 0 pulse(0 {vdd} 0.5u 10n 10n 0.49u 1u)
vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})

* 100 pA to 200 pA and back, edges every millisecond from 2 ms
vlight light 0 pwl(0 {iph} 2m {iph} 2.001m {2*iph} 3m {2*iph} 3.001m {iph} 4m {iph} 4.001m {2*iph}
+ 5m {2*iph} 5.001m {iph} 6m {iph} 6.001m {2*iph} 7m {2*iph} 7.001m {iph})
vshot shot 0 1
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 1u 8m
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(ack_on) v(ack_off)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n) v(ack_on) v(ack_off)
.endc
.end
