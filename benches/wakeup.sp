wake-up from power-down at 100 pA
.include include/rig.spice
.include include/autoack.spice
.param iph=1e-10
.param toff=12m ton=22m
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 {iph}
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

* waveform benches print every microsecond, for the overshoot and the 2 mV settling
.tran 5u 25m uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(xpix.xco.fb) v(xpix.run) v(xpix.rst_on) v(xpix.rst_off) v(vrest) v(en)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
wrdata ready.txt v(en) v(xpix.xco.fb) v(xpix.run) v(xpix.rst_on) v(xpix.rst_off) v(vrest)
.endc
.end
