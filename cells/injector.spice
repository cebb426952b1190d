.subckt injector VDD VSS PD EN TEST0 TEST1 TEST2 VTEST

* unit sinks, one device per unit for matching
xu1  n1 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long and narrow so the fast_hot floor stays under one unit
xu2a n2 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit
xu2b n2 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit
xu4a n4 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit
xu4b n4 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit
xu4c n4 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit
xu4d n4 VTEST VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unit

* code switches
xs1 sum TEST0 n1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, least charge on a code edge
xs2 sum TEST1 n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
xs4 sum TEST2 n4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum

* isolation from the photodiode
* the well sits on PD so that a gate at VSS turns it on at slow_cold, and a gate at VDD shuts it hard
xiso sum gate PD PD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ carries code 7 at slow_cold with V_SG = V_PD

* isolation gate: VDD unless EN and a code other than 0
xna any_n TEST0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xnb any_n TEST1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xnc any_n TEST2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xpa VDD TEST0 pa VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, three in series
xpb pa TEST1 pb VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, three in series
xpc pb TEST2 any_n VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, three in series
xan any any_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xap any any_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, minimum
xga gate EN ga VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xgb ga any VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic, minimum
xgc gate EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, minimum
xgd gate any VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic, minimum

cw1 sum VSS 0.5f  $ wire estimate
cw2 gate VSS 0.3f  $ wire estimate
.ends injector
