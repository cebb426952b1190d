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

* row acknowledge held high, so the row request trips on the ramp
vack_row ack_row 0 {vdd}
vack_on ack_on 0 0

.control
set num_threads=1
save vdd int vrest xhandshake.trip
tran 0.2u 1m

* trip without any feedback
let half = v(vdd)[0]/2
let above = (v(int)-v(vrest))*1000
meas tran trip_mv find above when v(xhandshake.trip)=$&half fall=1
.endc

.end
