photoreceptor loop gain with the followers at their current limit
.include include/photodiode.spice
.include include/bias_loop.spice
.include include/bias_handshake.spice
.include ../cells/periphery.spice
.include ../cells/photoreceptor.spice
.include ../cells/differentiator.spice
.param iph=1e-10
.param trun=1m tedge=50u tswap=2m

* power-on
* Every node starts at 0 V (uic) and the supplies, references and light ramp up in the first
* 5 us, so the settling transient needs no operating point. The dc values are the final
* levels, which the operating point of the ac uses.
vpix vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vbench vddb 0 dc {vdd} pwl(0 0 5u {vdd})
vpdref pdref_src 0 dc 0.3 pwl(0 0 5u 0.3)
rpdref pdref_src vpdref 10k

* biases and periphery
xbhand vddb 0 vrest vleak vtrip vrefr vpu bias_handshake
xper vddb 0 vpdref vpr vtrip vrest vpu req_row_n req_on_n req_off_n periphery

* The limiters are biased at four times the follower current, so that they do not compress
* and hide the follower's transconductance at the limit current.
xbloop vddb 0 vrest vab vlimp vlimn bias_loop ilim=120p

* enabled, in the wake-up hold until trun, then running
* FB charges through the unlimited followers of the hold. RUN rises over 50 us, because a
* 1 us edge stops ngspice with a timestep too small in the photodiode at 100 pA.
ven en 0 dc {vdd} pwl(0 0 5u {vdd})
venn en_n 0 0
vrun run 0 dc {vdd} pwl(0 0 {trun} 0 {trun+tedge} {vdd})
vrunn run_n 0 dc 0 pwl(0 0 5u {vdd} {trun} {vdd} {trun+tedge} 0)
vsettle settle 0 0
von int_on vrest 35m
voff int_off vrest 35m

* photodiode
iph pd 0 dc {iph} pwl(0 0 5u {iph})
xpd pd 0 photodiode

* loop broken at the mfb gate
* The drive follows fb exactly, so the settled state is that of the closed loop.
xpr vdd 0 vdds pd fb_in amp vpr en_n photoreceptor
xdf vdd 0 vdds fb amp vab vlimp vlimn en en_n run run_n int_on int_off settle differentiator
edrive fb_in injected fb 0 1
vdrive injected 0 dc 0 ac 1

* follower current
* A source of 30 pA into fb is taken by moff until tswap, then a sink of 30 pA is supplied by mon.
ifollow fb 0 dc -30p pwl(0 0 5u -30p {tswap} -30p {tswap+tedge} 30p)

* pins for the ac operating point
* A plain operating point of this loop fails at some lights and corners, so its nodes are
* pinned to their settled levels through inductors, which leave the ac path open. Each pin
* has 1e16 ohm in the transient, so that it carries nothing while the loop settles.
vpin_fb pin_fb 0 0
rpin_fb pin_fb pin_fb_r 1e16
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
set failed = 0
set pm_worst = 180
foreach light 100p 1n 10n
  alterparam iph=$light
  reset
  save fb fb_in amp pd vdds xdf.don xdf.goff
  save lpin_fb#branch lpin_amp#branch lpin_pd#branch lpin_vdds#branch lpin_don#branch lpin_goff#branch

  * settle from the power-on, OFF state taken at tswap (2 ms), ON state at the end
  tran 5u 3.5m 0 50u uic
  set plot_tran = $curplot
  let points = length(time)
  let reached = 0
  if points > 10
    let reached = time[points - 1]
  end

  set pm_light = 180
  set light_failed = 0
  foreach sign -1 1
    setplot $plot_tran
    if $sign < 0
      set side = off
      set follow = -30p
      let t_state = 2m
    else
      set side = on
      set follow = 30p
      let t_state = 3.5m
    end
    set ok = 0
    if reached > t_state - 1u
      set ok = 1
    else
      echo "error: settling transient stopped early at $light, $side side"
    end

    * fb must stand still over the 0.4 ms before the state is taken
    if $ok = 1
      let k = points - 1
      while time[k] > t_state + 1u
        let k = k - 1
      end
      let fb_end = v(fb)[k]
      let amp_end = v(amp)[k]
      let pd_end = v(pd)[k]
      let vdds_end = v(vdds)[k]
      let don_end = v(xdf.don)[k]
      let goff_end = v(xdf.goff)[k]
      let t_early = t_state - 0.4m
      while time[k] > t_early
        let k = k - 1
      end
      let drift_mv = 1e3*abs(fb_end - v(fb)[k])
      if fb_end < 0.1 or drift_mv > 0.02
        set ok = 0
        echo "error: closed loop not settled at $light, $side side: fb at $&fb_end V moved $&drift_mv mV in 0.4 ms, amp at $&amp_end V"
      end
    end

    * pin the settled state, and check that the pins carry almost nothing
    if $ok = 1
      alter ifollow dc=$follow
      alter vpin_fb dc=$&fb_end
      alter vpin_amp dc=$&amp_end
      alter vpin_pd dc=$&pd_end
      alter vpin_vdds dc=$&vdds_end
      alter vpin_don dc=$&don_end
      alter vpin_goff dc=$&goff_end
      alter rpin_fb r=1
      alter rpin_amp r=1
      alter rpin_pd r=1
      alter rpin_vdds r=1
      alter rpin_don r=1
      alter rpin_goff r=1
      set ok = 0
      set plot_before = $curplot
      op
      strcmp same $curplot $plot_before
      if $same <> 0
        let pin_fb = abs(lpin_fb#branch)
        let pin_don = abs(lpin_don#branch)
        let pin_goff = abs(lpin_goff#branch)
        let pin_pd = abs(lpin_pd#branch)
        let pin_amp = abs(lpin_amp#branch)
        let pin_vdds = abs(lpin_vdds#branch)
        set ok = 1
      end
      if $ok = 0
        echo "error: no operating point for the ac at $light, $side side"
      end
    end
    if $ok = 1
      if pin_fb > 1p or pin_don > 1p or pin_goff > 1p or pin_pd > $light/100 or pin_amp > 100p or pin_vdds > 1n
        set ok = 0
        echo "error: ac operating point off the settled state at $light, $side side: pin currents fb $&pin_fb, amp $&pin_amp, pd $&pin_pd A"
      end
    end

    * loop gain
    if $ok = 1
      set ok = 0
      set plot_before = $curplot
      ac dec 50 10 10meg
      strcmp same $curplot $plot_before
      if $same <> 0
        if length(frequency) = 301
          set ok = 1
        end
      end
      if $ok = 0
        echo "error: no ac result at $light, $side side"
      end
    end
    if $ok = 1
      let gain = -v(fb)/v(fb_in)
      let gain_db = db(gain)
      let phase = 180/pi*cph(gain)
      let t0_db = gain_db[0]
      let top_db = gain_db[300]
      let phase_low = phase[0]
      if t0_db <= 0 or top_db >= 0
        set ok = 0
        echo "error: loop gain does not fall through 0 dB at $light, $side side: $&t0_db dB at 10 Hz, $&top_db dB at 10 MHz"
      end
      if abs(phase_low) > 90
        set ok = 0
        echo "error: loop gain at 10 Hz is not negative feedback at $light, $side side: phase $&phase_low degrees"
      end
    end

    * smallest margin over every 0 dB crossing, interpolated in log frequency
    if $ok = 1
      let margin = 1e3
      let k = 0
      while k < 300
        let above = gain_db[k]
        let below = gain_db[k+1]
        if above*below < 0 or below = 0
          let share = above/(above - below)
          let low = log10(frequency[k])
          let high = log10(frequency[k+1])
          let crossing = 180 + phase[k] + share*(phase[k+1] - phase[k])
          if crossing < margin
            let margin = crossing
            let fu_khz = 10^(low + share*(high - low))/1e3
          end
        end
        let k = k + 1
      end
      if margin > 360
        set ok = 0
        echo "error: no 0 dB crossing found at $light, $side side"
      end
    end
    if $ok = 1
      echo "pm_{$side}_$light = $&margin"
      echo "fu_{$side}_$light = $&fu_khz"
      echo "t0_{$side}_$light = $&t0_db"
      let smaller = min(margin, $pm_light)
      set pm_light = "$&smaller"
    end
    if $ok = 0
      set light_failed = 1
      set failed = 1
    end
  end
  if $light_failed = 0
    echo "pm_$light = $pm_light"
    let smaller = min($pm_light, $pm_worst)
    set pm_worst = "$&smaller"
  end
end

* a margin that could pass is printed only when every pass was measured
if $failed = 0
  echo "pm_min = $pm_worst"
else
  echo "error: loop gain not measured at every light and side, so no pm_min"
end
.endc
.end
