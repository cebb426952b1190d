scripted request and acknowledge lines for tests/test_events.py
* Regenerate from tests/cases with: ngspice -b handshakes.sp
* Light edges for the function test are at 10, 60, 110 and 160 us.
vreq_on req_on_n 0 pwl(0 1.2 20u 1.2 20.2u 0 24u 0 24.2u 1.2
+ 40u 1.2 40.2u 0.6 42u 0.6 42.2u 1.2
+ 120u 1.2 120.2u 0 130u 0 130.2u 1.2
+ 180u 1.2 180.2u 0 184u 0 184.2u 1.2)
vack_on ack_on 0 pwl(0 0 22u 0 22.2u 1.2 26u 1.2 26.2u 0
+ 182u 0 182.2u 1.2 186u 1.2 186.2u 0)
vreq_off req_off_n 0 pwl(0 1.2 70u 1.2 70.2u 0 74u 0 74.2u 1.2
+ 90u 1.2 90.2u 0 94u 0 94.2u 1.2
+ 140u 1.2 140.2u 0.2 142u 0.2 142.2u 0.6 144u 0.6 144.2u 0.1 146u 0.1 146.2u 1.2
+ 170u 1.2 170.2u 0 174u 0 174.2u 1.2)
vack_off ack_off 0 pwl(0 0 72u 0 72.2u 1.2 76u 1.2 76.2u 0
+ 92u 0 92.2u 1.2 96u 1.2 96.2u 0
+ 172u 0 172.2u 1.2 176u 1.2 176.2u 0)
.control
tran 1u 200u
set wr_singlescale
set wr_vecnames
wrdata handshakes.txt v(req_on_n) v(req_off_n) v(ack_on) v(ack_off)
.endc
.end
