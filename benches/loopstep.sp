photoreceptor and differentiator response to 30% light steps
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/core.spice
.include ../cells/handshake.spice
.param iph=1e-11
.param window={iph < 1e-9 ? 5e-3 : 2e-3}
.param tup=9.5m tdown={tup + window} tend={tup + 2*window}

* supplies and biases, vrest from the periphery replica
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
vsettle settle 0 0
vack ack 0 0

* light: up 30% at tup, down 30% at tdown, 1 us edges, no shot noise
vlight light 0 pwl(0 0 5u {iph} {tup} {iph} {tup+1u} {1.3*iph} {tdown} {1.3*iph} {tdown+1u} {0.91*iph})

* Two copies of the core see the same light. xco integrates on its own C_int, loaded by the trip
* stages, and gives the held charge. xheld has both INT pins held at vrest through ammeters and
* gives the charge that the differentiator delivers.
xco vdd 0 pd en en_n run run_n vpr vab vlimp vlimn vleak vrest rst rst int_on int_off settle core
xpd pd 0 photodiode
bph pd 0 i=v(light)
xhon vdd 0 int_on vrest vtrip vrefr run run_n ack ack req_row_n req_on_n rst_on_stage handshake
xhoff vdd 0 int_off vrest vtrip vrefr run run_n ack ack req_row_n req_off_n rst_off_stage handshake

xheld vdd 0 pd_held en en_n run run_n vpr vab vlimp vlimn vleak vrest 0 0 int_on_held int_off_held settle core
xpd_held pd_held 0 photodiode
bph_held pd_held 0 i=v(light)
vsense_on int_on_held vrest 0
vsense_off int_off_held vrest 0

* The loop leaves FB nearly singular at dc, and an operating point with FB held high fails at
* slow_cold. So every run starts from a power-on with all nodes at 0 V (uic), and FB settles from
* empty. The integrators of xco stay reset until 9 ms, so that they start the steps at rest.
vrst rst 0 pwl(0 0 5u {vdd} 9m {vdd} 9.001m 0)

.control
set num_threads=1
echo "" > loopstep.txt
foreach light 10p 10n
  alterparam iph=$light
  reset
  save v(xco.fb) v(pd) v(xco.amp) v(int_on) v(int_off) i(vsense_on) i(vsense_off)

  set stop = 13.5m
  set turn = 11.5m
  if $light = 10p
    set stop = 19.5m
    set turn = 14.5m
  end

  * a measurement that fails keeps this value, which the post script refuses
  let fb_rest = 1e30
  let fb_high = 1e30
  let fb_low = 1e30
  let q_on_up = 1e30
  let q_off_up = 1e30
  let q_on_down = 1e30
  let q_off_down = 1e30
  let on_rest = 1e30
  let off_rest = 1e30
  let int_on_rest = 1e30
  let int_off_rest = 1e30
  let int_on_peak = 1e30
  let int_off_peak = 1e30

  tran 1u $stop 0 5u uic
  let t_up = 9.5m
  let t_down = $turn
  let t_end = $stop

  * levels before each step and at the end of each window
  let t_a = t_up - 50u
  let t_b = t_down - 50u
  let t_c = t_end - 50u
  meas tran fb_rest avg v(xco.fb) from=$&t_a to=$&t_up
  let t_early = t_up - 550u
  let t_early_end = t_up - 500u
  meas tran fb_before avg v(xco.fb) from=$&t_early to=$&t_early_end
  if abs(fb_rest - fb_before) > 0.5m or fb_rest < 0.1
    echo "error: fb not settled before the step at $light"
  end
  meas tran fb_high avg v(xco.fb) from=$&t_b to=$&t_down
  meas tran fb_low avg v(xco.fb) from=$&t_c to=$&t_end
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

  * charge into the held integrator pins over each window, and the peak rise of the free ones
  * The post script divides both by C times the FB step, with C and C_int from the simulated netlist.
  meas tran q_on_up integ i(vsense_on) from=$&t_up to=$&t_down
  meas tran q_off_up integ i(vsense_off) from=$&t_up to=$&t_down
  meas tran q_on_down integ i(vsense_on) from=$&t_down to=$&t_end
  meas tran q_off_down integ i(vsense_off) from=$&t_down to=$&t_end
  let span = t_down - t_up
  meas tran int_on_peak max v(int_on) from=$&t_up to=$&t_down
  meas tran int_off_peak max v(int_off) from=$&t_down to=$&t_end

  meas tran amp_min min v(xco.amp) from=$&t_a to=$&t_end
  meas tran amp_max max v(xco.amp) from=$&t_a to=$&t_end

  * fb settling: last time outside 0.5 mV of its level at the end of the window
  let out_up = (abs(v(xco.fb) - fb_high) gt 0.5m)*time
  let out_down = (abs(v(xco.fb) - fb_low) gt 0.5m)*time
  meas tran t_in_up max out_up from=$&t_up to=$&t_down
  meas tran t_in_down max out_down from=$&t_down to=$&t_end
  let settle_up = (t_in_up - t_up)*1e6
  let settle_down = (t_in_down - t_down)*1e6

  echo "dfb_up_$light = $&dfb_up"
  echo "dfb_down_$light = $&dfb_down"
  echo "pd_overshoot_up_$light = $&over_up"
  echo "pd_overshoot_down_$light = $&over_down"
  echo "amp_min_$light = $&amp_min"
  echo "amp_max_$light = $&amp_max"
  echo "settle_up_us_$light = $&settle_up"
  echo "settle_down_us_$light = $&settle_down"

  echo "dfb_up_$light = $&dfb_up" >> loopstep.txt
  echo "dfb_down_$light = $&dfb_down" >> loopstep.txt
  echo "span_$light = $&span" >> loopstep.txt
  echo "on_rest_$light = $&on_rest" >> loopstep.txt
  echo "off_rest_$light = $&off_rest" >> loopstep.txt
  echo "q_on_up_$light = $&q_on_up" >> loopstep.txt
  echo "q_off_up_$light = $&q_off_up" >> loopstep.txt
  echo "q_on_down_$light = $&q_on_down" >> loopstep.txt
  echo "q_off_down_$light = $&q_off_down" >> loopstep.txt
  echo "int_on_rest_$light = $&int_on_rest" >> loopstep.txt
  echo "int_on_peak_$light = $&int_on_peak" >> loopstep.txt
  echo "int_off_rest_$light = $&int_off_rest" >> loopstep.txt
  echo "int_off_peak_$light = $&int_off_peak" >> loopstep.txt
end
.endc
.end
