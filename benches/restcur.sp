net rest current into each integrator node
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/core.spice
.param iph=1e-11

vpix vdd 0 {vdd}
vbench vddb 0 {vdd}
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 0.3
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* enabled, differentiator outputs steered to SETTLE until 300 us, resets released
ven en 0 {vdd}
venn en_n 0 0
vrun run 0 pwl(0 0 300u 0 301u {vdd})
vrunn run_n 0 pwl(0 {vdd} 300u {vdd} 301u 0)
vrst_on rst_on 0 0
vrst_off rst_off 0 0

* settle sense of the wake cell, a diode-connected nFET
xsense settle settle 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* both integrator nodes held 35 mV above vrest through ammeters
eon on_force 0 vrest 0 1
von_offset on_set on_force 0.035
vam_on on_set int_on 0
eoff off_force 0 vrest 0 1
voff_offset off_set off_force 0.035
vam_off off_set int_off 0

xco vdd 0 pd en en_n run run_n vpr vab vlimp vlimn vleak vrest rst_on rst_off int_on int_off settle core
xpd pd 0 photodiode
iph pd 0 {iph}

.tran 5u 2m
.control
set num_threads=1
save i(vam_on) i(vam_off)
run

* leak alone while the differentiator is steered away, then with it, as sinks out of INT
meas tran leak_on avg i(vam_on) from=200u to=290u
meas tran leak_off avg i(vam_off) from=200u to=290u
meas tran net_on avg i(vam_on) from=1.5m to=2m
meas tran net_off avg i(vam_off) from=1.5m to=2m
let leak_on_pa = -leak_on*1e12
let leak_off_pa = -leak_off*1e12
let sink_on_pa = -net_on*1e12
let sink_off_pa = -net_off*1e12
let sink_to_leak_on = sink_on_pa/abs(leak_on_pa)
let sink_to_leak_off = sink_off_pa/abs(leak_off_pa)
echo "leak_on_pa = $&leak_on_pa"
echo "leak_off_pa = $&leak_off_pa"
echo "sink_on_pa = $&sink_on_pa"
echo "sink_off_pa = $&sink_off_pa"
echo "sink_to_leak_on = $&sink_to_leak_on"
echo "sink_to_leak_off = $&sink_to_leak_off"
let sink_to_leak = min(sink_to_leak_on, sink_to_leak_off)
let sink_to_leak_max = max(sink_to_leak_on, sink_to_leak_off)
echo "sink_to_leak = $&sink_to_leak"
echo "sink_to_leak = $&sink_to_leak_max"
.endc
.end
