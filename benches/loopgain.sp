photoreceptor loop gain with the followers at their current limit
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-10 ifollow=30p

* supplies and biases
vpix vdd 0 {vdd}
vbench vddb 0 {vdd}
xbhand vddb 0 vrest_replica vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 0.3
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest_replica vpu req_row_n req_on_n req_off_n periphery
vrest_src rest_src 0 0.2
rrest rest_src vrest 10k

* The limiters are biased at four times the follower current, so that they do not compress
* and hide the follower's transconductance at the limit current.
xbloop vddb 0 vrest vab vlimp vlimn bias_loop ilim={4*ifollow}

* enabled and running
ven en 0 {vdd}
venn en_n 0 0
vrun run 0 {vdd}
vrunn run_n 0 0

iph pd 0 {iph}
xpd pd 0 photodiode
von int_on vrest 35m
voff int_off vrest 35m

* loop broken at the mfb gate, closed at dc through the inductor
xpr vdd 0 vdds pd fb_in amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off differentiator
lbreak fb fb_in 1e9
cbreak fb_in drive 1
vdrive drive 0 dc 0 ac 1

* follower current: a sink on fb is supplied by mon, a source by moff
ifollow fb 0 {ifollow}

* The closed loop leaves fb nearly singular at dc. A holder behind a second inductor is set
* where its dc current is zero, so the operating point is exact and the ac path stays open.
vhold hold 0 0.4
lhold hold fb 1e9

.control
set num_threads=1
foreach light 100p 1n 10n
  alter iph dc=$light
  let worst = 180
  foreach side 1 -1
    let follow = $side*30p
    alter ifollow dc=$&follow

    dc vhold 0.95 0.15 -1m
    meas dc fb_coarse when i(vhold)=0 cross=1
    let low = fb_coarse - 3m
    let high = fb_coarse + 3m
    dc vhold $&low $&high 20u
    meas dc fb_fine when i(vhold)=0 cross=1
    alter vhold dc=$&fb_fine

    ac dec 50 10 10meg
    let gain = -v(fb)/v(fb_in)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    let t0_db = gain_db[0]

    * A loop whose gain never reaches 1 does not regulate, so its margin is printed as 0.
    let above = (gain_db gt 0)*frequency
    meas ac fu max above
    let margin = 0
    let fu_khz = fu/1e3
    if fu gt 0
      meas ac fu when gain_db=0 cross=last
      let fu_khz = fu/1e3
      meas ac phase_fu find phase at=$&fu
      let margin = 180 + phase_fu
    end
    if margin < worst
      let worst = margin
    end
    if $side > 0
      echo "pm_on_$light = $&margin"
      echo "fu_on_$light = $&fu_khz"
      echo "t0_on_$light = $&t0_db"
    else
      echo "pm_off_$light = $&margin"
      echo "fu_off_$light = $&fu_khz"
      echo "t0_off_$light = $&t0_db"
    end
  end
  echo "pm_$light = $&worst"
end
.endc
.end
