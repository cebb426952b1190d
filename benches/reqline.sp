request lines with the periphery pull-ups and 32 resting handshakes

.include ../cells/handshake.spice
.include ../cells/periphery.spice
.include include/bias_handshake.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xbias vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xperiphery vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery
vpdref vpdref 0 0.3

vrun run 0 {vdd}
vrun_n run_n 0 0
vack_col ack_col 0 0

* row acknowledge high, so the column pull-downs leak through both devices
vack_row ack_row 0 {vdd}

* one handshake is driven over its trip from 5 us to 10 us, and its column acknowledge at 10 us
* clears it, to time the line edges
bdrive int_driven 0 v=v(vrest)+0.15*v(window)
vwindow window 0 pwl(0 0 5u 0 5.1u 1 10u 1 10.1u 0)
vack_driven ack_driven 0 pwl(0 0 10u 0 10.1u {vdd} 11u {vdd} 11.1u 0)
xdriven vdd 0 int_driven vrest vtrip vrefr run run_n ack_row ack_driven req_row_n req_on_n rst_driven handshake

xrest1 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst1 handshake
xrest2 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst2 handshake
xrest3 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst3 handshake
xrest4 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst4 handshake
xrest5 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst5 handshake
xrest6 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst6 handshake
xrest7 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst7 handshake
xrest8 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst8 handshake
xrest9 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst9 handshake
xrest10 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst10 handshake
xrest11 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst11 handshake
xrest12 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst12 handshake
xrest13 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst13 handshake
xrest14 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst14 handshake
xrest15 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst15 handshake
xrest16 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst16 handshake
xrest17 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst17 handshake
xrest18 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst18 handshake
xrest19 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst19 handshake
xrest20 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst20 handshake
xrest21 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst21 handshake
xrest22 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst22 handshake
xrest23 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst23 handshake
xrest24 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst24 handshake
xrest25 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst25 handshake
xrest26 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst26 handshake
xrest27 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst27 handshake
xrest28 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst28 handshake
xrest29 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst29 handshake
xrest30 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst30 handshake
xrest31 vdd 0 vrest vrest vtrip vrefr run run_n ack_row ack_col req_row_n req_on_n rst31 handshake

* every request latch starts cleared
.nodeset v(xdriven.request)=0
.nodeset v(xrest1.request)=0
.nodeset v(xrest2.request)=0
.nodeset v(xrest3.request)=0
.nodeset v(xrest4.request)=0
.nodeset v(xrest5.request)=0
.nodeset v(xrest6.request)=0
.nodeset v(xrest7.request)=0
.nodeset v(xrest8.request)=0
.nodeset v(xrest9.request)=0
.nodeset v(xrest10.request)=0
.nodeset v(xrest11.request)=0
.nodeset v(xrest12.request)=0
.nodeset v(xrest13.request)=0
.nodeset v(xrest14.request)=0
.nodeset v(xrest15.request)=0
.nodeset v(xrest16.request)=0
.nodeset v(xrest17.request)=0
.nodeset v(xrest18.request)=0
.nodeset v(xrest19.request)=0
.nodeset v(xrest20.request)=0
.nodeset v(xrest21.request)=0
.nodeset v(xrest22.request)=0
.nodeset v(xrest23.request)=0
.nodeset v(xrest24.request)=0
.nodeset v(xrest25.request)=0
.nodeset v(xrest26.request)=0
.nodeset v(xrest27.request)=0
.nodeset v(xrest28.request)=0
.nodeset v(xrest29.request)=0
.nodeset v(xrest30.request)=0
.nodeset v(xrest31.request)=0

.control
set num_threads=1
tran 0.05u 12u

let row_frac = v(req_row_n)/v(vdd)
let column_frac = v(req_on_n)/v(vdd)
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran line_rest_frac find row_frac at=4u
meas tran column_rest_frac find column_frac at=4u
meas tran t_falling when v(req_row_n)=$&high fall=1
meas tran t_fallen when v(req_row_n)=$&low fall=1
meas tran t_rising when v(req_row_n)=$&low rise=1
meas tran t_risen when v(req_row_n)=$&high rise=1
let fall_ns = (t_fallen-t_falling)*1e9
let rise_us = (t_risen-t_rising)*1e6
echo "fall_ns = $&fall_ns"
echo "rise_us = $&rise_us"
meas tran line_low_frac find row_frac at=8u
.endc

.end
