photoreceptor and differentiator operating points from 10 pA to 10 nA
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/core.spice
.param iph=1e-11

* supplies and biases, vrest from the periphery replica
* Every run starts from a power-on with all nodes at 0 V (uic). The loop leaves FB with no dc path
* but the two followers, and an operating point with FB held high fails at slow_cold, so FB
* settles from empty instead, at full follower current while RUN is low.
vpix vdd 0 pwl(0 0 5u {vdd})
vbench vddb 0 pwl(0 0 5u {vdd})
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* enabled, outputs steered to SETTLE until 1 ms
ven en 0 pwl(0 0 5u {vdd})
venn en_n 0 0
vrun run 0 pwl(0 0 1m 0 1.001m {vdd})
vrunn run_n 0 pwl(0 0 5u {vdd} 1m {vdd} 1.001m 0)

* photodiode beside its junction
iph pd 0 pwl(0 0 5u {iph})
xpd pd 0 photodiode

* integrators held 35 mV above vrest, resets off, settle held at vss
von int_on vrest 35m
voff int_off vrest 35m
vrst_on rst_on 0 0
vrst_off rst_off 0 0
vsettle settle 0 0

* The integrators sit inside the core, so the current at each INT pin holds the leak as well.
* VLEAK follows its generator until tcut and then rises 0.3 V above VREST, which cuts the leak
* channel and leaves the differentiator's current with the integrator's reset floor and junctions.
.param tcut=10m
vcut cut 0 pwl(0 0 {tcut} 0 {tcut+1u} 1)
bleak vleak_pin 0 v=v(vleak) + (v(vrest) + 0.3 - v(vleak))*v(cut)

xco vdd 0 pd en en_n run run_n vpr vab vlimp vlimn vleak_pin vrest rst_on rst_off int_on int_off settle core

* thermal voltage at the run's temperature
but ut 0 v=8.617333e-5*(temper+273.15)

.control
set num_threads=1
set worst_pd = 0
set worst_source = -1
set worst_off = 10
set failed = 0
foreach light 10p 100p 1n 10n
  let cut_at = 10m
  if $light = 10p
    let cut_at = 13m
  end
  alterparam iph=$light
  alterparam tcut=$&cut_at
  reset
  save v(xco.fb) v(pd) v(xco.amp) v(xco.xdf.goff) v(vrest) v(ut) v(vdd) i(von) i(voff) i(vsettle)
  let fb_fine = 0

  * settle, read the last 100 us, cut the leak and read again
  let t_end = cut_at
  let stop = cut_at + 200u
  tran 5u $&stop 0 20u uic
  let t_a = t_end - 100u
  let t_cut_a = t_end + 100u
  meas tran fb_fine avg v(xco.fb) from=$&t_a to=$&t_end
  let t_b = t_a - 400u
  let t_c = t_a - 300u
  meas tran fb_early avg v(xco.fb) from=$&t_b to=$&t_c
  meas tran pd_x avg v(pd) from=$&t_a to=$&t_end
  meas tran amp_x avg v(xco.amp) from=$&t_a to=$&t_end
  meas tran goff_x avg v(xco.xdf.goff) from=$&t_a to=$&t_end
  meas tran on_total avg i(von) from=$&t_a to=$&t_end
  meas tran off_total avg i(voff) from=$&t_a to=$&t_end
  meas tran on_x avg i(von) from=$&t_cut_a to=$&stop
  meas tran off_x avg i(voff) from=$&t_cut_a to=$&stop
  meas tran settle_x avg i(vsettle) from=$&t_a to=$&t_end
  meas tran rest_x avg v(vrest) from=$&t_a to=$&t_end
  meas tran ut_x avg v(ut) from=$&t_a to=$&t_end
  meas tran vdd_x avg v(vdd) from=$&t_a to=$&t_end

  * fb must have stopped moving, or the figures are not an operating point
  if fb_fine < 0.1
    set failed = 1
    echo "error: no operating point at $light"
  end
  if abs(fb_fine - fb_early) > 0.3m
    set failed = 1
    echo "error: fb still moving at $light"
  end

  let pd_error = abs(pd_x - 0.3)*1e3
  let larger = max(pd_error, $worst_pd)
  set worst_pd = "$&larger"
  let out_on = on_x*1e12
  let out_off = off_x*1e12
  let leak_on = (on_x - on_total)*1e12
  let leak_off = (off_x - off_total)*1e12
  let larger = max(max(out_on, out_off), $worst_source)
  set worst_source = "$&larger"
  let into_settle = settle_x*1e12
  let headroom = (fb_fine - rest_x - 55m)/ut_x
  let smaller = min(headroom, $worst_off)
  set worst_off = "$&smaller"
  echo "pd_$light = $&pd_x"
  echo "fb_$light = $&fb_fine"
  echo "amp_$light = $&amp_x"
  echo "goff_$light = $&goff_x"
  echo "vrest_$light = $&rest_x"
  echo "int_on_$light = $&out_on"
  echo "int_off_$light = $&out_off"
  echo "leak_on_$light = $&leak_on"
  echo "leak_off_$light = $&leak_off"
  echo "settle_run_$light = $&into_settle"
  echo "off_headroom_ut_$light = $&headroom"
  if $light = 10n
    let amp_headroom = (vdd_x - amp_x)*1e3
  end
end

* a failed search prints nothing that could pass
if $failed = 0
  let pd_error_mv = $worst_pd
  let zero_input_max_pa = $worst_source
  let off_headroom_ut = $worst_off
  echo "pd_error_mv = $&pd_error_mv"
  echo "zero_input_max_pa = $&zero_input_max_pa"
  echo "amp_headroom_mv = $&amp_headroom"
  echo "off_headroom_ut = $&off_headroom_ut"
else
  echo "error: no balance point of fb found"
end
.endc
.end
