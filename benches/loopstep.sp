photoreceptor and differentiator response to 30% light steps
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-11
.param window={iph < 1e-9 ? 5e-3 : 2e-3}
.param tup=9.5m tdown={tup + window} tend={tup + 2*window}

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
vsettle settle 0 0

* light: up 30% at tup, down 30% at tdown, 1 us edges, no shot noise
xpd pd 0 photodiode
iph pd 0 pwl(0 10p 40u {iph} {tup} {iph} {tup+1u} {1.3*iph} {tdown} {1.3*iph} {tdown+1u} {0.91*iph})

* integrator loads: 31 fF and a 5 pA leak to vrest that fades within a few UT of it
vsense_on int_on_pin int_on 0
vsense_off int_off_pin int_off 0
cint_on int_on 0 31f
cint_off int_off 0 31f
bleak_on int_on vrest i=5p*sgn(v(int_on)-v(vrest))*(1-exp(-abs(v(int_on)-v(vrest))/26m))
bleak_off int_off vrest i=5p*sgn(v(int_off)-v(vrest))*(1-exp(-abs(v(int_off)-v(vrest))/26m))

xpr vdd 0 vdds pd fb amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on_pin int_off_pin settle differentiator

* The loop leaves fb nearly singular at dc, and a dc search for its balance stops short at
* slow_cold. So fb starts held at 0.95 V under a light that ramps up from 10 pA, the holder
* lets go at 50 us, and the OFF limit walks fb down to the balance. The integrators are held at
* vrest until 9 ms, because the OFF current of that walk would rail INT_OFF, and the soft bench
* leak gives them a second dc solution near the rail.
vhold hold 0 0.95
shold hold fb release 0 holder
shold_on int_on vrest release_int 0 holder
shold_off int_off vrest release_int 0 holder
vrelease release 0 pwl(0 1 50u 1 51u 0)
vrelease_int release_int 0 pwl(0 1 9m 1 9.001m 0)
.model holder sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

.control
set num_threads=1
foreach light 10p 10n
  alterparam iph=$light
  reset

  set stop = 13.5m
  set turn = 11.5m
  if $light = 10p
    set stop = 19.5m
    set turn = 14.5m
  end
  tran 1u $stop 0 5u
  let t_up = 9.5m
  let t_down = $turn
  let t_end = $stop

  * levels before each step and at the end of each window
  let t_a = t_up - 50u
  let t_b = t_down - 50u
  let t_c = t_end - 50u
  meas tran fb_rest avg v(fb) from=$&t_a to=$&t_up
  let t_early = t_up - 550u
  let t_early_end = t_up - 500u
  meas tran fb_before avg v(fb) from=$&t_early to=$&t_early_end
  if abs(fb_rest - fb_before) > 0.5m or fb_rest < 0.1
    echo "error: fb not settled before the step at $light"
  end
  meas tran fb_high avg v(fb) from=$&t_b to=$&t_down
  meas tran fb_low avg v(fb) from=$&t_c to=$&t_end
  meas tran pd_rest avg v(pd) from=$&t_a to=$&t_up
  meas tran pd_high avg v(pd) from=$&t_b to=$&t_down
  meas tran pd_low avg v(pd) from=$&t_c to=$&t_end
  meas tran on_rest avg i(vsense_on) from=$&t_a to=$&t_up
  meas tran off_rest avg i(vsense_off) from=$&t_a to=$&t_up
  meas tran int_on_rest avg v(int_on) from=$&t_a to=$&t_up
  meas tran int_off_rest avg v(int_off) from=$&t_a to=$&t_up
  let dfb_up = (fb_high - fb_rest)*1e3
  let dfb_down = (fb_low - fb_high)*1e3

  * pd: first excursion, then any swing past the final level
  meas tran pd_dip min v(pd) from=$&t_up to=$&t_down
  meas tran t_dip min_at v(pd) from=$&t_up to=$&t_down
  meas tran pd_back max v(pd) from=$&t_dip to=$&t_down
  meas tran pd_peak max v(pd) from=$&t_down to=$&t_end
  meas tran t_peak max_at v(pd) from=$&t_down to=$&t_end
  meas tran pd_sag min v(pd) from=$&t_peak to=$&t_end
  let over_up = 100*(pd_back - pd_high)/(pd_high - pd_dip)
  let over_down = 100*(pd_low - pd_sag)/(pd_peak - pd_low)

  * charge into each integrator over each window, less the standing current
  let charge_up = 500f*(fb_high - fb_rest)
  let charge_down = 500f*(fb_high - fb_low)
  meas tran q_on_up integ i(vsense_on) from=$&t_up to=$&t_down
  meas tran q_off_up integ i(vsense_off) from=$&t_up to=$&t_down
  meas tran q_on_down integ i(vsense_on) from=$&t_down to=$&t_end
  meas tran q_off_down integ i(vsense_off) from=$&t_down to=$&t_end
  let span = t_down - t_up
  let on_up = (q_on_up - on_rest*span)/charge_up
  let off_up = (q_off_up - off_rest*span)/charge_up
  let on_down = (q_on_down - on_rest*span)/charge_down
  let off_down = (q_off_down - off_rest*span)/charge_down

  * charge held on c_int above the leak, from the peak rise of int
  meas tran int_on_peak max v(int_on) from=$&t_up to=$&t_down
  meas tran int_off_peak max v(int_off) from=$&t_down to=$&t_end
  let held_on_up = 31f*(int_on_peak - int_on_rest)/charge_up
  let held_off_down = 31f*(int_off_peak - int_off_rest)/charge_down

  meas tran amp_min min v(amp) from=$&t_a to=$&t_end
  meas tran amp_max max v(amp) from=$&t_a to=$&t_end

  * fb settling: last time outside 0.5 mV of its level at the end of the window
  let out_up = (abs(v(fb) - fb_high) gt 0.5m)*time
  let out_down = (abs(v(fb) - fb_low) gt 0.5m)*time
  meas tran t_in_up max out_up from=$&t_up to=$&t_down
  meas tran t_in_down max out_down from=$&t_down to=$&t_end
  let settle_up = (t_in_up - t_up)*1e6
  let settle_down = (t_in_down - t_down)*1e6

  echo "dfb_up_$light = $&dfb_up"
  echo "dfb_down_$light = $&dfb_down"
  echo "pd_overshoot_up_$light = $&over_up"
  echo "pd_overshoot_down_$light = $&over_down"
  echo "q_on_up_$light = $&on_up"
  echo "q_off_up_$light = $&off_up"
  echo "q_on_down_$light = $&on_down"
  echo "q_off_down_$light = $&off_down"
  echo "held_on_up_$light = $&held_on_up"
  echo "held_off_down_$light = $&held_off_down"
  echo "amp_min_$light = $&amp_min"
  echo "amp_max_$light = $&amp_max"
  echo "settle_up_us_$light = $&settle_up"
  echo "settle_down_us_$light = $&settle_down"
end
.endc
.end
