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
set worst_pd = 0
foreach light 10p 100p 1n 10n
  alter iph dc=$light

  dc vhold 0.95 0.15 -1m
  meas dc fb_coarse when i(vhold)=0 cross=1
  let low = fb_coarse - 3m
  let high = fb_coarse + 3m
  dc vhold $&low $&high 20u
  meas dc fb_fine when i(vhold)=0 cross=1

  * values where the holding source carries nothing, read off the fine sweep; an operating point
  * at that very point can fail, because the loop is singular there
  meas dc pd_x find v(pd) when i(vhold)=0 cross=1
  meas dc amp_x find v(amp) when i(vhold)=0 cross=1
  meas dc goff_x find v(xdf.goff) when i(vhold)=0 cross=1
  meas dc ion_x find @n.xdf.xmon1.nsg13_lv_nmos[ids] when i(vhold)=0 cross=1
  meas dc ioff_x find @n.xdf.xmoff1.nsg13_lv_pmos[ids] when i(vhold)=0 cross=1
  meas dc on_x find i(von) when i(vhold)=0 cross=1
  meas dc off_x find i(voff) when i(vhold)=0 cross=1
  meas dc rest_x find v(vrest) when i(vhold)=0 cross=1
  meas dc replica_x find v(vrest_replica) when i(vhold)=0 cross=1
  let pd_error = abs(pd_x - 0.3)*1e3
  let larger = max(pd_error, $worst_pd)
  set worst_pd = "$&larger"
  let ion = ion_x*1e12
  let ioff = ioff_x*1e12
  let out_on = on_x*1e12
  let out_off = off_x*1e12
  let headroom = (fb_fine - rest_x - 35m)*1e3
  let headroom_replica = (fb_fine - replica_x - 35m)*1e3
  echo "pd_$light = $&pd_x"
  echo "fb_$light = $&fb_fine"
  echo "amp_$light = $&amp_x"
  echo "goff_$light = $&goff_x"
  echo "ion_$light = $&ion"
  echo "ioff_$light = $&ioff"
  echo "int_on_$light = $&out_on"
  echo "int_off_$light = $&out_off"
  echo "off_headroom_$light = $&headroom"
  echo "off_headroom_replica_$light = $&headroom_replica"
end
let pd_error_mv = $worst_pd
echo "pd_error_mv = $&pd_error_mv"
.endc
.end
