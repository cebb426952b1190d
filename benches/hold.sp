wake-up hold from EN rising to RUN rising

.include ../cells/wake.spice
.include ../cells/integrator.spice
.include ../cells/handshake.spice
.include ../cells/periphery.spice
.include include/bias_handshake.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery
vpdref vpdref 0 0.3

* enable low, rising at 20 us with a 1 us edge
ven en_source 0 pwl(0 0 20u 0 21u {vdd})
ren en_source en 1k

xwake vdd 0 en vrefr en_n run run_n wake
xintegrator vdd 0 int vrest vleak rst integrator
xhandshake vdd 0 int vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst handshake
cdrains int 0 2f
vack_row ack_row 0 0
vack_col ack_col 0 0

brelease release 0 v=v(vrest)+0.05

* The default charge tolerance of 10 fC exceeds the whole charge of a node here, and the RUN edge then ends in a timestep too small.
.options chgtol=1e-16

.control
set num_threads=1
tran 0.1u 400u

let half = v(vdd)[0]/2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_run when v(run)=$&half rise=1
let hold_us = (t_run-t_enable)*1e6
echo "hold_us = $&hold_us"

let rst_frac = v(rst)/v(vdd)
meas tran rst_hold_min_frac min rst_frac from=0 to=$&t_run
meas tran t_release when v(rst)=v(release) fall=1
let release_us = (t_release-t_run)*1e6
echo "release_us = $&release_us"
let en_n_frac = v(en_n)/v(vdd)
meas tran en_n_low_frac find en_n_frac at=30u
meas tran en_n_high_frac find en_n_frac at=10u
let run_n_frac = v(run_n)/v(vdd)
meas tran run_n_end_frac find run_n_frac at=399u

let row_frac = v(req_row_n)/v(vdd)
meas tran request_min_frac min row_frac

let idd = -i(vdd)*1e9
meas tran idd_off_na avg idd from=5u to=15u
meas tran idd_run_na avg idd from=380u to=399u
.endc

.end
