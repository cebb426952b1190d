trip stage and request latch alone, for the trip offset over mismatch samples

.include ../cells/integrator.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice
.include include/bias_handshake.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery
vpdref vpdref 0 0.3

* RUN rises after t = 0, so the request latch starts cleared and INT starts at VREST
vrun run 0 pwl(0 0 2u 0 2.1u {vdd})
vrun_n run_n 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
xintegrator vdd 0 int vrest vleak rst integrator
xhandshake vdd 0 int vrest vtrip vrefr run run_n ack_row ack_on req_row_n req_on_n rst handshake

* differentiator output drains
cdrains int 0 2f

* 5 pA less the leak ramps INT at about 0.1 mV/us, as a 10 pA light does
isignal 0 int pwl(0 0 150u 0 151u 5p)

* row acknowledge held high, so both requests trip on the ramp
vack_row ack_row 0 {vdd}

* column receiver with its request and acknowledge shorted, 0.3 us delay
backnowledge answer 0 v={vdd/2}*(1+tanh(20*({vdd/2}-v(req_on_n))))
rdelay answer ack_on 100k
cdelay ack_on 0 3p

* end of the refractory time, RST 50 mV above VREST
brelease release 0 v=v(vrest)+0.05

.control
set num_threads=1
save vdd int vrest rst req_row_n req_on_n ack_on release xhandshake.trip xhandshake.request i(vdd)
tran 0.2u 1.2m

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let above = (v(int)-v(vrest))*1000

* rest level and supply current before the ramp
meas tran vrest_rest find v(vrest) at=140u
let vrest_mv = vrest_rest*1000
echo "vrest_mv = $&vrest_mv"
meas tran idd_rest avg i(vdd) from=100u to=140u
let idd_rest_na = -idd_rest*1e9
echo "idd_rest_na = $&idd_rest_na"

* trip without any feedback, then the two requests
meas tran trip_mv find above when v(xhandshake.trip)=$&half fall=1
meas tran trip_row_mv find above when v(req_row_n)=$&half fall=1
meas tran trip_col_mv find above when v(req_on_n)=$&half fall=1
let trip_diff_mv = abs(trip_col_mv-trip_row_mv)
echo "trip_diff_mv = $&trip_diff_mv"

* handshake cycle and the request swing
meas tran t_request when v(req_row_n)=$&half fall=1
meas tran t_withdrawn when v(req_row_n)=$&high rise=1
let cycle_us = (t_withdrawn-t_request)*1e6
echo "cycle_us = $&cycle_us"
meas tran row_low min v(req_row_n) from=$&t_request to=$&t_withdrawn
let row_swing_frac = (v(vdd)[0]-row_low)/v(vdd)[0]
echo "row_swing_frac = $&row_swing_frac"

* reset and refractory time
let rst_mv = v(rst)*1000
meas tran rst_peak_mv max rst_mv from=$&t_request
meas tran t_ack_end when v(ack_on)=$&half fall=1
meas tran reset_residue_mv find above when v(ack_on)=$&half fall=1
meas tran vrest_before find v(vrest) at=$&t_request
meas tran vrest_peak max v(vrest) from=$&t_request
let vrest_kick_mv = (vrest_peak-vrest_before)*1000
echo "vrest_kick_mv = $&vrest_kick_mv"
meas tran t_release when v(rst)=v(release) fall=1 td=$&t_ack_end
let refr_us = (t_release-t_ack_end)*1e6
echo "refr_us = $&refr_us"
.endc

.end
