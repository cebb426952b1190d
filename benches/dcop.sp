photoreceptor and differentiator operating points from 10 pA to 10 nA
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-11

* supplies and biases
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

* photodiode as a dc current beside its junction
iph pd 0 {iph}
xpd pd 0 photodiode

* integrators held 35 mV above vrest
von int_on vrest 35m
voff int_off vrest 35m

xpr vdd 0 vdds pd fb amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off differentiator

* fb holder, open (1 Pohm) for the plain operating point, closed for the search
vhold hold 0 0.4
rhold hold fb 1e15

.control
set num_threads=1
let worst_pd = 0
let worst_op = 0
foreach light 10p 100p 1n 10n
  alter iph dc=$light

  * plain operating point, which the loop makes nearly singular
  alter rhold resistance=1e15
  op
  let fb_plain = v(fb)

  * search for the fb at which the follower currents balance
  alter rhold resistance=1
  dc vhold 0.05 0.95 1m
  meas dc fb_coarse when i(vhold)=0 cross=1
  let lo = fb_coarse - 3m
  let hi = fb_coarse + 3m
  dc vhold $&lo $&hi 20u
  meas dc fb_fine when i(vhold)=0 cross=1
  alter vhold dc=$&fb_fine
  op

  let residual = abs(i(vhold))*1e12
  let pd_err = abs(v(pd) - 0.3)*1e3
  let op_err = abs(fb_plain - v(fb))*1e3
  if pd_err > worst_pd
    let worst_pd = pd_err
  end
  if op_err > worst_op
    let worst_op = op_err
  end
  echo "pd_$light = $&v(pd)"
  echo "fb_$light = $&v(fb)"
  echo "amp_$light = $&v(amp)"
  echo "goff_$light = $&v(xdf.goff)"
  echo "ion_$light = $&@n.xdf.xmon1.nsg13_lv_nmos[ids]"
  echo "ioff_$light = $&@n.xdf.xmoff1.nsg13_lv_pmos[ids]"
  echo "residual_pa_$light = $&residual"
end
echo "pd_error_mv = $&worst_pd"
echo "op_fb_error_mv = $&worst_op"
.endc
.end
