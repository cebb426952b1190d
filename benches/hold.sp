wake-up hold from EN rising to RUN rising

.include ../cells/wake.spice
.include ../cells/integrator.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice
.include include/bias_handshake.spice
.include include/bias_wake.spice

vdd vdd 0 {vdd}
vdd_wake vdd_wake 0 {vdd}
vddb vddb 0 {vdd}

xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xbias_wake vddb 0 vset bias_wake
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery
vpdref vpdref 0 0.3

* enable low, rising at 20 us with a 1 us edge
ven en_source 0 pwl(0 0 20u 0 21u {vdd})
ren en_source en 1k

* follower current into SETTLE while RUN is low: 1 nA decaying with 60 us from EN rising, on a 2 pA floor
* The floor flows in power-down too, so that SETTLE has a defined level at the operating point.
.param tau=60u ifloor=2p
bsettle 0 settle i = v(run) < {vdd/2} ? (v(en) > {vdd/2} ? 1n*exp(-max(time-20.5u, 0)/{tau}) : 0) + {ifloor} : 0
xwake vdd_wake 0 en vrefr vset settle en_n run run_n wake

* a second cell on the floor alone, so that the timer ends its hold
vdd_timer vdd_timer 0 {vdd}
bfloor 0 settle_floor i = v(run_timer) < {vdd/2} ? {ifloor} : 0
xwake_timer vdd_timer 0 en vrefr vset settle_floor en_n_timer run_timer run_n_timer wake

xintegrator vdd 0 int vrest vleak rst integrator
xhandshake vdd 0 int vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst handshake
cdrains int 0 2f
vack_row ack_row 0 0
vack_col ack_col 0 0

brelease release 0 v=v(vrest)+0.05


.control
set num_threads=1
tran 0.1u 600u

let half = v(vdd)[0]/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_run when v(run)=$&half rise=1
meas tran t_run_timer when v(run_timer)=$&half rise=1
if t_run < t_enable
  echo "error: RUN never rose after EN"
  quit 1
end
let hold_us = (t_run-t_enable)*1e6
echo "hold_us = $&hold_us"
let hold_min_us = (t_run_timer-t_enable)*1e6
echo "hold_min_us = $&hold_min_us"
let release_pa = (1n*exp(-(t_run-20.5u)/60u) + 2p)*1e12
echo "release_pa = $&release_pa"

let rst_frac = v(rst)/v(vdd)
meas tran rst_hold_min_frac min rst_frac from=0 to=$&t_run
meas tran t_release when v(rst)=v(release) fall=1
let release_us = (t_release-t_run)*1e6
echo "release_us = $&release_us"
let en_n_frac = v(en_n)/v(vdd)
meas tran en_n_low_frac find en_n_frac at=30u
meas tran en_n_high_frac find en_n_frac at=10u
let run_n_frac = v(run_n)/v(vdd)
meas tran run_n_end_frac find run_n_frac at=599u

let row_frac = v(req_row_n)/v(vdd)
meas tran request_min_frac min row_frac

meas tran settle_max_mv max v(settle) from=21u to=$&t_run
let vset_mv = v(vset)[0]*1e3
echo "vset_mv = $&vset_mv"

let idd = -(i(vdd)+i(vdd_wake))*1e9
meas tran idd_off_na avg idd from=5u to=15u
meas tran idd_run_na avg idd from=560u to=599u
let idd_wake = -i(vdd_wake)*1e9
meas tran idd_wake_off_na avg idd_wake from=5u to=15u
meas tran idd_wake_hold_na avg idd_wake from=30u to=50u
meas tran idd_wake_run_na avg idd_wake from=560u to=599u

.endc

.end
