receiver logic through d_cosim with scripted pixel requests
.include include/receiver.spice

vddb vddb 0 {vdd}

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 0.5u 20n 20n 480n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 3u 0 3.02u {vdd})
rrst rst_source rst_n 10k

* request lines
* Each line is pulled up by a resistor and pulled low by a bench nFET, as the
* pixel's open-drain request devices do.
rpu_row vddb req_row_n 100k
rpu_on vddb req_on_n 100k
rpu_off vddb req_off_n 100k
cline_row req_row_n 0 100f
cline_on req_on_n 0 100f
cline_off req_off_n 0 100f
xpd_row req_row_n pull_row 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_on req_on_n pull_on 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_off req_off_n pull_off 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* scripted sequence
* ON event from 10 us, OFF event from 50 us, withdrawn row request from 90 us.
* The column and row requests withdraw together, as when the refractory reset
* clears the pixel's trip stage.
vpull_row pull_row 0 pwl(0 0 10u 0 10.1u {vdd} 30u {vdd} 30.1u 0
+ 50u 0 50.1u {vdd} 70u {vdd} 70.1u 0 90u 0 90.1u {vdd} 100u {vdd} 100.1u 0)
vpull_on pull_on 0 pwl(0 0 20u 0 20.1u {vdd} 30u {vdd} 30.1u 0)
vpull_off pull_off 0 pwl(0 0 60u 0 60.1u {vdd} 70u {vdd} 70.1u 0)

xlink vddb 0 clk rst_n req_row_n req_on_n req_off_n ack_row ack_on ack_off receiver_link

* pixel-side acknowledge loads
cack_row ack_row 0 20f
cack_on ack_on 0 20f
cack_off ack_off 0 20f

.control
set num_threads=1
save v(vddb) v(req_row_n) v(req_on_n) v(req_off_n) v(ack_row) v(ack_on) v(ack_off)
+ v(xlink.on_count0) v(xlink.on_count1) v(xlink.on_count2) v(xlink.on_count3)
+ v(xlink.off_count0) v(xlink.off_count1) v(xlink.off_count2) v(xlink.off_count3)
tran 10n 115u 0 20n

* first time from t0 on that a line is low or high
* A line that never gets there gives a time one second late, so a missing
* acknowledge shows up as a huge latency rather than a failed measure.
let half = 0.5*vecmax(v(vddb))
define low_from(line, t0) vecmin(time + 1 - ((line lt half) and (time ge t0)))
define high_from(line, t0) vecmin(time + 1 - ((line gt half) and (time ge t0)))

* acknowledge latencies
let row_on_down = low_from(v(req_row_n), 9u)
let on_down = low_from(v(req_on_n), 19u)
let on_up = high_from(v(req_on_n), 29u)
let row_on_up = high_from(v(req_row_n), 29u)
let row_off_down = low_from(v(req_row_n), 49u)
let off_down = low_from(v(req_off_n), 59u)
let off_up = high_from(v(req_off_n), 69u)
let row_off_up = high_from(v(req_row_n), 69u)
let row_alone_down = low_from(v(req_row_n), 89u)
let row_alone_up = high_from(v(req_row_n), 99u)
let latency = vector(10)
let latency[0] = high_from(v(ack_row), row_on_down) - row_on_down
let latency[1] = high_from(v(ack_on), on_down) - on_down
let latency[2] = low_from(v(ack_on), on_up) - on_up
let latency[3] = low_from(v(ack_row), row_on_up) - row_on_up
let latency[4] = high_from(v(ack_row), row_off_down) - row_off_down
let latency[5] = high_from(v(ack_off), off_down) - off_down
let latency[6] = low_from(v(ack_off), off_up) - off_up
let latency[7] = low_from(v(ack_row), row_off_up) - row_off_up
let latency[8] = high_from(v(ack_row), row_alone_down) - row_alone_down
let latency[9] = low_from(v(ack_row), row_alone_up) - row_alone_up
let ack_latency_us = 1e6*vecmax(latency)

* completed handshakes from the receiver counters
let last = length(time) - 1
let on_handshakes = (v(xlink.on_count0)[last] gt half) + 2*(v(xlink.on_count1)[last] gt half)
+ + 4*(v(xlink.on_count2)[last] gt half) + 8*(v(xlink.on_count3)[last] gt half)
let off_handshakes = (v(xlink.off_count0)[last] gt half) + 2*(v(xlink.off_count1)[last] gt half)
+ + 4*(v(xlink.off_count2)[last] gt half) + 8*(v(xlink.off_count3)[last] gt half)

echo "on_handshakes = $&on_handshakes"
echo "off_handshakes = $&off_handshakes"
echo "ack_latency_us = $&ack_latency_us"
.endc
.end
