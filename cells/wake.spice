.subckt wake VDD VSS EN VREFR VSET SETTLE EN_N RUN RUN_N

* enable inverter
xen_p EN_N EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives gates only, minimum width halves its gate tunnelling in power-down
xen_n EN_N EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* minimum hold timer
xpreset timer EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so its floor stays well under the 0.1 nA sink at fast_hot
xstart timer EN start VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no sink current while EN is low
xsink1 start VREFR sink1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sixteen units of the VREFR diode stack in series carry a quarter of its current
xsink2 sink1 VREFR sink2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink3 sink2 VREFR sink3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink4 sink3 VREFR sink4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink5 sink4 VREFR sink5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink6 sink5 VREFR sink6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink7 sink6 VREFR sink7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink8 sink7 VREFR sink8 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink9 sink8 VREFR sink9 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink10 sink9 VREFR sink10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink11 sink10 VREFR sink11 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink12 sink11 VREFR sink12 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink13 sink12 VREFR sink13 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink14 sink13 VREFR sink14 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink15 sink14 VREFR sink15 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink16 sink15 VREFR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xlatch sink1 RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ shorts fifteen sink units once RUN rises, so the timer drops fast and the crossing current ends
xtimer timer VSS cap_cmim w=2.2u l=2.2u $ about 7 fF, 0.1 nA down to the first inverter threshold gives the 50 to 100 us minimum
ctimer timer VSS 0.5f $ wire estimate

* squaring inverter
* Its pFET is long to limit the crossing current on the slow timer ramp, and its nFET is minimum
* because gate current through a larger nFET held at VDD would be 2 nA at fast_hot in power-down.
xsquare_p sharp timer VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits the crossing current
xsquare_n sharp timer VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area
csharp sharp VSS 0.5f $ wire estimate

* settle sense
* SETTLE sinks the follower current through a long pFET whose gate and drain sit at VSS. The same
* unit carries the bench reference on VSET, so equal voltages mean equal currents whatever the corner.
xsense VSS VSS SETTLE SETTLE sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 10 pA at 0.07 to 0.29 V across corners, inside the 0.3 V compliance
csettle SETTLE VSS 1f $ wire estimate

* comparator bias, on while EN is high
xbias_p ptail ptail VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror diode, long for a low floor
xbias_en ptail EN enable_0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ enable, two in series for a low floor in power-down
xbias_en2 enable_0 EN enable_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xbias_run enable_1 EN enable_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit; cutting the bias with RUN_N raced the latch and left RUN half set
xbias1 enable_2 VREFR bias_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the four-unit vrefr diode
xbias2 bias_1 VREFR bias_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xbias3 bias_2 VREFR bias_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xbias4 bias_3 VREFR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xoff_en ptail EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks the mirror off in power-down, the series enable cuts it after the hold
cptail ptail VSS 0.5f $ wire estimate

* comparator, pfet pair for an input range down to VSS
xtail tail ptail VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to the mirror diode
xin_settle pair SETTLE tail tail sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so the tail stays above the inputs at fast_hot, well on the tail for slow_cold headroom
xin_ref out VSET tail tail sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to the settle input
xload1 pair pair load_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load diode, short units keep the fast_hot floor under the tail current
xload2 load_1 pair load_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xload3 load_2 pair load_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xload4 load_3 pair VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xmirror1 out pair mirror_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load mirror, matched to the diode
xmirror2 mirror_1 pair mirror_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xmirror3 mirror_2 pair mirror_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xmirror4 mirror_3 pair VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
cout out VSS 0.5f $ wire estimate

* second stage, settled high when the settle current is under the reference
xgain_p settled ptail VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to the mirror diode
xgain1 settled out gain_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight load units, so a low out leaves far less than the pull-up
xgain2 gain_1 out gain_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain3 gain_2 out gain_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain4 gain_3 out gain_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain5 gain_4 out gain_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain6 gain_5 out gain_6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain7 gain_6 out gain_7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xgain8 gain_7 out VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xpark settled EN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ defined level in power-down
csettled settled VSS 0.5f $ wire estimate

* run latch, set by the timer and the settle comparator, cleared by EN low
xset_en RUN_N EN set_0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series for a low floor in power-down
xset_en2 set_0 EN set_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xset_timer set_1 sharp set_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xset_settled set_2 settled VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xhold_run set_1 RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeps RUN until EN falls
xclear RUN_N EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xkeep RUN_N RUN VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, the set path overrides it
xrun_p RUN RUN_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xrun_n RUN RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
crun_n RUN_N VSS 0.5f $ wire estimate

.ends wake
