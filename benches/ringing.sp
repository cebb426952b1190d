photoreceptor loop ringing after a step at bright light
.include include/rig.spice
.include include/autoack.spice
.param iph=1e-8 contrast=0.3
.param tstep=11m
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 pwl(0 {iph} {tstep} {iph} {tstep+1u} {iph*(1+contrast)})
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

* waveform benches print every microsecond, for the overshoot and the 2 mV settling
.tran 1u 13m uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n) v(pd)
run
set wr_singlescale
set wr_vecnames
wrdata events.txt v(req_on_n) v(req_off_n)
wrdata pd.txt v(pd)
.endc
.end
