.subckt wake VDD VSS EN VREFR EN_N RUN RUN_N

* enable inverter
xen_p EN_N EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the header and differentiator gates, 0.5 um length for a low floor
xen_n EN_N EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* hold timer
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
xtimer timer VSS cap_cmim w=3.7u l=3.7u $ about 21 fF, 0.1 nA down to the first inverter threshold for a hold near 200 us
ctimer timer VSS 0.5f $ wire estimate

* squaring inverters
* The first stage sees the slow timer ramp. Its pFET is long to limit the crossing current, and its nFET is minimum because gate current through a larger nFET held at VDD would be 2 nA at fast_hot in power-down.
xsquare_p sharp timer VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits the crossing current
xsquare_n sharp timer VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area
xrun_n_p RUN_N sharp VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xrun_n_n RUN_N sharp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xrun_p RUN RUN_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xrun_n RUN RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
csharp sharp VSS 0.5f $ wire estimate

.ends wake
