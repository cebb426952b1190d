.subckt differentiator VDD VSS VDDS FB AMP VAB VLIMP VLIMN EN EN_N RUN RUN_N INT_ON INT_OFF SETTLE

* coupling capacitor
xc1 FB VSS cap_cmim w=3.8u l=3.8u $ sixteen units of the integrator's capacitor, 356 fF, so FB carries 23 units with the photoreceptor's seven
xc2 FB VSS cap_cmim w=3.8u l=3.8u
xc3 FB VSS cap_cmim w=3.8u l=3.8u
xc4 FB VSS cap_cmim w=3.8u l=3.8u
xc5 FB VSS cap_cmim w=3.8u l=3.8u
xc6 FB VSS cap_cmim w=3.8u l=3.8u
xc7 FB VSS cap_cmim w=3.8u l=3.8u
xc8 FB VSS cap_cmim w=3.8u l=3.8u
xc9 FB VSS cap_cmim w=3.8u l=3.8u
xc10 FB VSS cap_cmim w=3.8u l=3.8u
xc11 FB VSS cap_cmim w=3.8u l=3.8u
xc12 FB VSS cap_cmim w=3.8u l=3.8u
xc13 FB VSS cap_cmim w=3.8u l=3.8u
xc14 FB VSS cap_cmim w=3.8u l=3.8u
xc15 FB VSS cap_cmim w=3.8u l=3.8u
xc16 FB VSS cap_cmim w=3.8u l=3.8u

* on follower
xmon1 DON AMP mon1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ unit, 14 in series against 70 in parallel in the level-shift follower
xmon2 mon1 AMP mon2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon3 mon2 AMP mon3 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon4 mon3 AMP mon4 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon5 mon4 AMP mon5 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon6 mon5 AMP mon6 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon7 mon6 AMP mon7 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon8 mon7 AMP mon8 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon9 mon8 AMP mon9 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon10 mon9 AMP mon10 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon11 mon10 AMP mon11 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon12 mon11 AMP mon12 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon13 mon12 AMP mon13 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmon14 mon13 AMP FB VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* on limit and mirror
* The limiter and its bypass hang from VDD, not VDDS. In power-down VDDS collapses under
* light, and DON must stay high or mon conducts backwards out of fb.
xlimp1 lim1 VLIMP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three long units, floor under a tenth of the limit at fast_hot
xlimp2 lim2 VLIMP lim1 VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimp3 NTOP VLIMP lim2 VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbypass NTOP RUN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, small leak beside the limit
xdiode1 diode1 DON NTOP VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two long units, wells on vdd, so the body effect cuts the floor
xdiode2 DON DON diode1 VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy1 copy1 DON NTOP VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to the diode
xcopy2 NCOPY DON copy1 VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswon INT_ON RUN_N NCOPY INT_ON sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate low while running, well on int_on so no junction feeds it

* on copy into settle
* Only the settle copy's drain is switched. A source switched under a gate on DON kicked DON by
* half a volt at the RUN edge, and the main copy then fired the ON channel.
xset_copy1 set_copy1 DON NTOP VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to the main copy
xset_copy2 SET_DRAIN DON set_copy1 VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_switch SETTLE RUN SET_DRAIN SET_DRAIN sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ well on its source, so it passes the hold current a few tenths above SETTLE; long for a low floor while running

* level shift
xfol VDDS AMP SHIFT VSS sg13_lv_nmos w=10.5u l=0.5u ng=70 as=1.836p ad=1.785p ps=35.28u pd=34.3u $ mon's unit, 70 in parallel, so the standing current is about a thousandth of the sink
xshift GOFF GOFF SHIFT SHIFT sg13_lv_pmos w=10.5u l=0.5u ng=70 as=1.836p ad=1.785p ps=35.28u pd=34.3u $ 70 units of 0.15/0.5 in parallel, well on its source like moff
xsink1 GOFF VAB sink1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sixteen short units like the vab generator
xsink2 sink1 VAB sink2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink3 sink2 VAB sink3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink4 sink3 VAB sink4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink5 sink4 VAB sink5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink6 sink5 VAB sink6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink7 sink6 VAB sink7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink8 sink7 VAB sink8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink9 sink8 VAB sink9 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink10 sink9 VAB sink10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink11 sink10 VAB sink11 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink12 sink11 VAB sink12 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink13 sink12 VAB sink13 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink14 sink13 VAB sink14 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink15 sink14 VAB sink15 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsink16 sink15 VAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgoffup GOFF EN VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, floor small beside the shift current

* off follower and limit
xmoff DOFF GOFF FB FB sg13_lv_pmos w=0.15u l=7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one device as long as 14 units, well on fb so its drain junction barely leaks
xlimn1 DOFF VLIMN limn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sixteen short units like the generator
xlimn2 limn1 VLIMN limn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn3 limn2 VLIMN limn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn4 limn3 VLIMN limn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn5 limn4 VLIMN limn5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn6 limn5 VLIMN limn6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn7 limn6 VLIMN limn7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn8 limn7 VLIMN limn8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn9 limn8 VLIMN limn9 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn10 limn9 VLIMN limn10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn11 limn10 VLIMN limn11 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn12 limn11 VLIMN limn12 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn13 limn12 VLIMN limn13 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn14 limn13 VLIMN limn14 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn15 limn14 VLIMN limn15 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlimn16 limn15 VLIMN LOFF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswoff INT_OFF RUN_N LOFF INT_OFF sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate low while running, well on int_off

* off current into settle, which also bypasses the limit
* While running, the steering gate sits on VLIMN, a few tenths above DOFF, which keeps the device
* off without the oxide voltage that a gate at VDD would tunnel through.
xset_off SETTLE SET_OFF DOFF DOFF sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, off by 0.2 V or more while running
xset_off_pass1 VLIMN RUN set_off_pass1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack, so its floor in the hold loads VLIMN little
xset_off_pass2 set_off_pass1 RUN set_off_pass2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass3 set_off_pass2 RUN set_off_pass3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass4 set_off_pass3 RUN set_off_pass4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass5 set_off_pass4 RUN set_off_pass5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass6 set_off_pass5 RUN set_off_pass6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass7 set_off_pass6 RUN set_off_pass7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_pass8 set_off_pass7 RUN SET_OFF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low1 SET_OFF RUN_N set_off_low1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack, so its floor while running loads VLIMN little
xset_off_low2 set_off_low1 RUN_N set_off_low2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low3 set_off_low2 RUN_N set_off_low3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low4 set_off_low3 RUN_N set_off_low4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low5 set_off_low4 RUN_N set_off_low5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low6 set_off_low5 RUN_N set_off_low6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low7 set_off_low6 RUN_N set_off_low7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xset_off_low8 set_off_low7 RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends differentiator
