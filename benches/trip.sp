trip level on a slow INT ramp, then one acknowledge cycle

.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/core.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice

* power-on with all nodes at 0 V (uic), because an operating point with FB held high fails at
* slow_cold; the core has a supply of its own, so idd_rest stays the handshake's
vdd vdd 0 pwl(0 0 5u {vdd})
vcore vdd_core 0 pwl(0 0 5u {vdd})
vddb vddb 0 pwl(0 0 5u {vdd})

xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* RUN rises at 1 ms, after FB has settled from empty at full follower current, so the request
* latch starts cleared and INT starts at VREST
ven en 0 pwl(0 0 5u {vdd})
ven_n en_n 0 0
vrun run 0 pwl(0 0 1m 0 1.001m {vdd})
vrun_n run_n 0 pwl(0 0 5u {vdd} 1m {vdd} 1.001m 0)
vsettle settle 0 0

* 1 nA of light
xpd pd 0 photodiode
iph pd 0 pwl(0 0 5u 1n)

xco vdd_core 0 pd en en_n run run_n vpr vab vlimp vlimn vleak vrest rst rst_off int off settle core
vrst_off rst_off 0 0
xhandshake vdd 0 int vrest vtrip vrefr run run_n ack_row ack_on req_row_n req_on_n rst handshake

* 5 pA less the leak ramps INT at about 0.1 mV/us, as a 10 pA light does
* The ramp waits 3.5 ms for VLEAK, whose 1 pF settles from the power-on in about 3 ms.
isignal 0 int pwl(0 0 3.5m 0 3.501m 5p)

* row acknowledge held high, so both requests trip on the ramp
vack_row ack_row 0 {vdd}

* column receiver with its request and acknowledge shorted, 0.3 us delay
backnowledge answer 0 v={vdd/2}*(1+tanh(20*({vdd/2}-v(req_on_n))))
rdelay answer ack_on 100k
cdelay ack_on 0 3p

* end of the refractory time, RST 50 mV above VREST
brelease release_level 0 v=v(vrest)+0.05

.control
set num_threads=1
save vdd int vrest rst req_row_n req_on_n ack_on release_level xhandshake.trip xhandshake.request i(vdd)
tran 0.2u 4.55m uic

* levels from the settled supply, because it ramps up from 0 V
meas tran vdd_level find v(vdd) at=3.4m
let half = vdd_level/2
let high = 0.9*vdd_level
let above = (v(int)-v(vrest))*1000

* rest level and supply current before the ramp
meas tran vrest_rest find v(vrest) at=3.49m
let vrest_mv = vrest_rest*1000
echo "vrest_mv = $&vrest_mv"
meas tran idd_rest avg i(vdd) from=3.45m to=3.49m
let idd_rest_na = -idd_rest*1e9
echo "idd_rest_na = $&idd_rest_na"

* trip without any feedback, then the two requests, all after the ramp starts, because the
* lines and the acknowledge also cross half the supply during the power-on
meas tran trip_mv find above when v(xhandshake.trip)=$&half fall=1 td=3.5m
meas tran trip_row_mv find above when v(req_row_n)=$&half fall=1 td=3.5m
meas tran trip_col_mv find above when v(req_on_n)=$&half fall=1 td=3.5m
let trip_diff_mv = abs(trip_col_mv-trip_row_mv)
echo "trip_diff_mv = $&trip_diff_mv"

* handshake cycle and the request swing
meas tran t_request when v(req_row_n)=$&half fall=1 td=3.5m
meas tran t_withdrawn when v(req_row_n)=$&high rise=1 td=$&t_request
let cycle_us = (t_withdrawn-t_request)*1e6
echo "cycle_us = $&cycle_us"
meas tran row_low min v(req_row_n) from=$&t_request to=$&t_withdrawn
let row_swing_frac = (vdd_level-row_low)/vdd_level
echo "row_swing_frac = $&row_swing_frac"

* reset and refractory time
let rst_mv = v(rst)*1000
* one cycle only, because the ramp goes on and trips again about 0.7 ms later
let t_cycle_end = t_request + 400u
meas tran rst_peak_mv max rst_mv from=$&t_request to=$&t_cycle_end
meas tran t_ack_end when v(ack_on)=$&half fall=1 td=$&t_request
meas tran reset_residue_mv find above when v(ack_on)=$&half fall=1 td=$&t_request
meas tran vrest_before find v(vrest) at=$&t_request
meas tran vrest_peak max v(vrest) from=$&t_request to=$&t_cycle_end
let vrest_kick_mv = (vrest_peak-vrest_before)*1000
echo "vrest_kick_mv = $&vrest_kick_mv"
meas tran t_release when v(rst)=v(release_level) fall=1 td=$&t_ack_end
let refr_us = (t_release-t_ack_end)*1e6
echo "refr_us = $&refr_us"
.endc

.end
