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

* photodiode; the light ramps up from 10 pA after t = 0, because the operating point with fb
* held high fails under bright light at slow_cold
iph pd 0 pwl(0 10p 40u {iph})
xpd pd 0 photodiode
von int_on vrest 35m
voff int_off vrest 35m

* The loop is broken at the mfb gate for the ac alone. The drive follows fb, so the capacitor
* keeps fb_in on fb in the transient, and the inductor closes the loop at the operating point.
xpr vdd 0 vdds pd fb_in amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off settle differentiator
lbreak fb fb_in 1e9
cbreak fb_in drive 1n
edrive drive injected fb 0 1
vdrive injected 0 dc 0 ac 1

* follower current: a sink on fb is supplied by mon, a source by moff
ifollow fb 0 {ifollow}

* A dc search for the balance of fb stops short at slow_cold, so fb starts held at 0.95 V, the
* holder lets go at 50 us, and the closed loop settles in a transient. The ac operating point
* alone fails on the OFF side, so fb, amp, pd, vdds and the differentiator's DON and GOFF are
* pinned to their settled levels through inductors, which leave the ac path open. Each pin
* but fb's has a resistor of 1e16 ohm in the transient, so that it carries nothing while the
* loop settles.
vhold_switch hold_switch 0 0.95
shold hold_switch fb release 0 holder
vrelease release 0 pwl(0 1 50u 1 51u 0)
.model holder sw(vt=0.5 vh=0.1 ron=1 roff=1e16)
vpin_fb pin_fb 0 0.95
rpin_fb pin_fb pin_fb_r 1meg
lpin_fb pin_fb_r fb 1e12
vpin_amp pin_amp 0 0
rpin_amp pin_amp pin_amp_r 1e16
lpin_amp pin_amp_r amp 1e12
vpin_pd pin_pd 0 0
rpin_pd pin_pd pin_pd_r 1e16
lpin_pd pin_pd_r pd 1e12
vpin_vdds pin_vdds 0 0
rpin_vdds pin_vdds pin_vdds_r 1e16
lpin_vdds pin_vdds_r vdds 1e12
vpin_don pin_don 0 0
rpin_don pin_don pin_don_r 1e16
lpin_don pin_don_r xdf.don 1e12
vpin_goff pin_goff 0 0
rpin_goff pin_goff pin_goff_r 1e16
lpin_goff pin_goff_r xdf.goff 1e12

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

    * settle the closed loop, then pin it there and let go of fb for the ac
    let fb_settled = 0
    tran 5u 4m 0 20u
    meas tran fb_settled avg v(fb) from=3.9m to=4m
    meas tran fb_before avg v(fb) from=3.5m to=3.6m
    set settled = 1
    if fb_settled < 0.1 or abs(fb_settled - fb_before) > 0.3m
      set settled = 0
      set failed = 1
      echo "error: closed loop not settled at $light"
    end
    meas tran amp_settled avg v(amp) from=3.9m to=4m
    meas tran pd_settled avg v(pd) from=3.9m to=4m
    meas tran vdds_settled avg v(vdds) from=3.9m to=4m
    alter vpin_fb dc=$&fb_settled
    alter vpin_amp dc=$&amp_settled
    alter vpin_pd dc=$&pd_settled
    alter vpin_vdds dc=$&vdds_settled
    alter rpin_amp r=1meg
    alter rpin_pd r=1meg
    alter rpin_vdds r=1meg
    meas tran don_settled avg v(xdf.don) from=3.9m to=4m
    meas tran goff_settled avg v(xdf.goff) from=3.9m to=4m
    alter vpin_don dc=$&don_settled
    alter vpin_goff dc=$&goff_settled
    alter rpin_don r=1meg
    alter rpin_goff r=1meg
    alter vhold_switch dc=$&fb_settled
    alter vrelease dc=0
    alter iph dc=$light

    * A failed meas keeps its old value, so nothing is measured unless the ac has run.
    let margin = 0
    let fu_khz = 0
    let t0_db = 0
    set plot_before = $curplot
    if $settled = 1
      ac dec 50 10 10meg
    end
    if $curplot = $plot_before
      set failed = 1
      echo "error: no ac result at $light"
    else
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
