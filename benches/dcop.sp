photoreceptor and differentiator operating points from 10 pA to 10 nA
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-11

* supplies and biases, vrest from the periphery replica
vpix vdd 0 {vdd}
vbench vddb 0 {vdd}
xbloop vddb 0 vrest vab vlimp vlimn bias_loop
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 0.3
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* enabled and running
ven en 0 {vdd}
venn en_n 0 0
vrun run 0 {vdd}
vrunn run_n 0 0

* photodiode beside its junction; the light ramps up from 10 pA after t = 0, because the
* operating point with fb held high fails under bright light at slow_cold
iph pd 0 pwl(0 10p 40u {iph})
xpd pd 0 photodiode

* integrators held 35 mV above vrest, settle held at vss
von int_on vrest 35m
voff int_off vrest 35m
vsettle settle 0 0

xpr vdd 0 vdds pd fb amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off settle differentiator

* thermal voltage at the run's temperature
but ut 0 v=8.617333e-5*(temper+273.15)

* The loop leaves fb with no dc path but the two followers, so a plain operating point is
* nearly singular (it fails at 10 nA and lands on a latched state at slow_cold), and a dc
* sweep of a holder on fb stops short of the balance at slow_cold. Instead fb starts held at
* 0.95 V, the holder lets go at 50 us, and the OFF limit walks fb down to the balance.
vhold hold 0 0.95
shold hold fb release 0 holder
vrelease release 0 pwl(0 1 50u 1 51u 0)
.model holder sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

.control
set num_threads=1
set worst_pd = 0
set worst_source = -1
set worst_standing = 0
set worst_off = 10
set failed = 0
foreach light 10p 100p 1n 10n
  alterparam iph=$light
  reset
  save all @n.xdf.xmon14.nsg13_lv_nmos[ids] @n.xdf.xmoff.nsg13_lv_pmos[ids]
  let fb_fine = 0

  set stop = 10m
  if $light = 10p
    set stop = 13m
  end

  * settle, then read the last 100 us
  tran 5u $stop 0 20u
  let t_end = $stop
  let t_a = t_end - 100u
  meas tran fb_fine avg v(fb) from=$&t_a to=$&t_end
  let t_b = t_a - 400u
  let t_c = t_a - 300u
  meas tran fb_early avg v(fb) from=$&t_b to=$&t_c
  meas tran pd_x avg v(pd) from=$&t_a to=$&t_end
  meas tran amp_x avg v(amp) from=$&t_a to=$&t_end
  meas tran goff_x avg v(xdf.goff) from=$&t_a to=$&t_end
  meas tran ion_x avg @n.xdf.xmon14.nsg13_lv_nmos[ids] from=$&t_a to=$&t_end
  meas tran ioff_x avg @n.xdf.xmoff.nsg13_lv_pmos[ids] from=$&t_a to=$&t_end
  meas tran on_x avg i(von) from=$&t_a to=$&t_end
  meas tran off_x avg i(voff) from=$&t_a to=$&t_end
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
  let ion = abs(ion_x)*1e12
  let ioff = abs(ioff_x)*1e12
  let larger = max(max(ion, ioff), $worst_standing)
  set worst_standing = "$&larger"
  let out_on = on_x*1e12
  let out_off = off_x*1e12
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
  echo "ion_$light = $&ion"
  echo "ioff_$light = $&ioff"
  echo "int_on_$light = $&out_on"
  echo "int_off_$light = $&out_off"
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
  let standing_max_pa = $worst_standing
  let off_headroom_ut = $worst_off
  echo "pd_error_mv = $&pd_error_mv"
  echo "zero_input_max_pa = $&zero_input_max_pa"
  echo "standing_max_pa = $&standing_max_pa"
  echo "amp_headroom_mv = $&amp_headroom"
  echo "off_headroom_ut = $&off_headroom_ut"
else
  echo "error: no balance point of fb found"
end
.endc
.end
