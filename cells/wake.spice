.subckt wake VDD VSS EN VREFR EN_N RUN RUN_N

* enable inverter
xen_p EN_N EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the header and differentiator gates, 0.5 um length for a low floor
xen_n EN_N EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* hold timer
xpreset timer EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ recharges the timer within a microsecond of EN falling
xstart timer EN start VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no sink current while EN is low
xsink1 start VREFR sink1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight units in series carry a quarter of the refractory sink
xsink2 sink1 VREFR sink2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink3 sink2 VREFR sink3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink4 sink3 VREFR sink4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink5 sink4 VREFR sink5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink6 sink5 VREFR sink6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink7 sink6 VREFR sink7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xsink8 sink7 VREFR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xtimer timer VSS cap_cmim w=4.7u l=4.7u $ about 34 fF, 0.1 nA over 0.6 V for a hold near 200 us
ctimer timer VSS 0.5f $ wire estimate

* squaring inverters
* The first stage sees the slow timer ramp, so its devices are long to keep the crossing current small.
xsquare_p sharp timer VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits the crossing current
xsquare_n sharp timer VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits the crossing current
xrun_n_p RUN_N sharp VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.5 um length for a low floor
xrun_n_n RUN_N sharp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xrun_p RUN RUN_N VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.5 um length for a low floor
xrun_n RUN RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
csharp sharp VSS 0.5f $ wire estimate

.ends wake
