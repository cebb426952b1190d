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
xbhand vddb 0 vrest_replica vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 0.3
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest_replica vpu req_row_n req_on_n req_off_n periphery

* integrator rest level from the bench, 0.2 V; the replica's level is printed beside it
vrest_src rest_src 0 0.2
rrest rest_src vrest 10k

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

* The loop leaves fb with no dc path but the two followers, so a plain operating point is
* nearly singular (it fails at 10 nA and lands on a latched state at slow_cold). Instead fb is
* held by a source, and the source is set where its current is zero.
vhold fb 0 0.4

.control
set num_threads=1
save all @n.xdf.xmon1.nsg13_lv_nmos[ids] @n.xdf.xmoff1.nsg13_lv_pmos[ids]
let worst_pd = 0
foreach light 10p 100p 1n 10n
  alter iph dc=$light

  dc vhold 0.95 0.15 -1m
  meas dc fb_coarse when i(vhold)=0 cross=1
  let low = fb_coarse - 3m
  let high = fb_coarse + 3m
  dc vhold $&low $&high 20u
  meas dc fb_fine when i(vhold)=0 cross=1
  * a one-point sweep continues from the fine sweep, where a fresh operating point can fail
  dc vhold $&fb_fine $&fb_fine 1m

  let residual = abs(i(vhold))*1e12
  let pd_error = abs(v(pd) - 0.3)*1e3
  if pd_error > worst_pd
    let worst_pd = pd_error
  end
  let ion = @n.xdf.xmon1.nsg13_lv_nmos[ids]*1e12
  let ioff = @n.xdf.xmoff1.nsg13_lv_pmos[ids]*1e12
  let out_on = i(von)*1e12
  let out_off = i(voff)*1e12
  let headroom = (v(fb) - v(vrest) - 35m)*1e3
  let headroom_replica = (v(fb) - v(vrest_replica) - 35m)*1e3
  echo "pd_$light = $&v(pd)"
  echo "fb_$light = $&v(fb)"
  echo "amp_$light = $&v(amp)"
  echo "goff_$light = $&v(xdf.goff)"
  echo "ion_$light = $&ion"
  echo "ioff_$light = $&ioff"
  echo "int_on_$light = $&out_on"
  echo "int_off_$light = $&out_off"
  echo "off_headroom_$light = $&headroom"
  echo "off_headroom_replica_$light = $&headroom_replica"
  echo "residual_$light = $&residual"
end
echo "vrest_replica = $&v(vrest_replica)"
echo "pd_error_mv = $&worst_pd"
.endc
.end
