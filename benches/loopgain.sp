photoreceptor loop gain with the followers at their current limit
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-10 ifollow=30p

* supplies and biases, vrest from the periphery replica
vpix vdd 0 {vdd}
vbench vddb 0 {vdd}
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
vpdref pdref_src 0 0.3
rpdref pdref_src vpdref 10k
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* The limiters are biased at four times the follower current, so that they do not compress
* and hide the follower's transconductance at the limit current.
xbloop vddb 0 vrest vab vlimp vlimn bias_loop ilim={4*ifollow}

* enabled and running
ven en 0 {vdd}
venn en_n 0 0
vrun run 0 {vdd}
vrunn run_n 0 0
vsettle settle 0 0

* photodiodes; in the closed copy the light ramps up from 10 pA after t = 0, because the
* operating point with fb held high fails under bright light at slow_cold
iph pd 0 {iph}
xpd pd 0 photodiode
iph_closed pd_closed 0 pwl(0 10p 40u {iph})
xpd_closed pd_closed 0 photodiode
von int_on vrest 35m
voff int_off vrest 35m

* loop broken at the mfb gate, closed at dc through the inductor
xpr vdd 0 vdds pd fb_in amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off settle differentiator
lbreak fb fb_in 1e9
cbreak fb_in drive 1
vdrive drive 0 dc 0 ac 1

* follower current: a sink on fb is supplied by mon, a source by moff
ifollow fb 0 {ifollow}

* A dc search for the balance of fb stops short at slow_cold, so a closed-loop copy finds it in
* a transient: fb starts held at 0.95 V, the holder lets go at 50 us, and the loop settles. The
* broken loop is then held at that level behind a second inductor, so the operating point is
* exact and the ac path stays open. The closed copy has biases of its own and the broken loop a
* constant light, because any change in the broken loop would put L di/dt across its inductors
* during the transient.
xbloop_closed vddb 0 vrest_closed vab_closed vlimp_closed vlimn_closed bias_loop ilim={4*ifollow}
xbhand_closed vddb 0 vrest_closed vleak_closed vtrip_closed vrefr_closed vpu_closed bias_handshake
xper_closed vddb 0 vpdref vpr_closed vtrip_closed vrest_closed vpu_closed row_closed on_closed off_closed periphery
von_closed int_on_closed vrest_closed 35m
voff_closed int_off_closed vrest_closed 35m
xpr_closed vdd 0 vdds_closed pd_closed fb_closed amp_closed vpr_closed en_n photoreceptor
xdf_closed vdd 0 vdds_closed fb_closed amp_closed vab_closed vlimp_closed vlimn_closed en en_n run run_n
+ int_on_closed int_off_closed settle differentiator
ifollow_closed fb_closed 0 {ifollow}
vhold_closed hold_closed 0 0.95
shold_closed hold_closed fb_closed release 0 holder
vrelease release 0 pwl(0 1 50u 1 51u 0)
.model holder sw(vt=0.5 vh=0.1 ron=1 roff=1e16)
vhold hold 0 0.6
lhold hold fb 1e9

.control
set num_threads=1
set pm_worst = 180
set failed = 0
foreach light 100p 1n 10n
  set worst = 180
  foreach side 1 -1
    alterparam iph=$light
    if $side > 0
      alterparam ifollow=30p
    else
      alterparam ifollow=-30p
    end
    reset
    alter vhold dc=0.6

    * settle the closed copy, then hold the broken loop at its level
    let fb_settled = 0
    tran 5u 4m 0 20u
    meas tran fb_settled avg v(fb_closed) from=3.9m to=4m
    meas tran fb_before avg v(fb_closed) from=3.5m to=3.6m
    if fb_settled < 0.1 or abs(fb_settled - fb_before) > 0.3m
      set failed = 1
      echo "error: closed loop not settled at $light"
    end
    alter vhold dc=$&fb_settled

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
    let smaller = min(margin, $worst)
    set worst = "$&smaller"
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
  echo "pm_$light = $worst"
  let smaller = min($worst, $pm_worst)
  set pm_worst = "$&smaller"
end

* a failed balance search prints no margin that could pass
if $failed = 0
  echo "pm_min = $pm_worst"
else
  echo "error: no balance point of fb found"
end
.endc
.end
