.subckt injector VDD VSS PD EN TEST0 TEST1 TEST2 VTEST

* unit sinks, a separate stack per unit
xu1_1 n1 VTEST u1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu1_2 u1_1 VTEST u1_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_3 u1_2 VTEST u1_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_4 u1_3 VTEST u1_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_5 u1_4 VTEST u1_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_6 u1_5 VTEST u1_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_7 u1_6 VTEST u1_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu1_8 u1_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_1 n2 VTEST u2a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu2a_2 u2a_1 VTEST u2a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_3 u2a_2 VTEST u2a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_4 u2a_3 VTEST u2a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_5 u2a_4 VTEST u2a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_6 u2a_5 VTEST u2a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_7 u2a_6 VTEST u2a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2a_8 u2a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_1 n2 VTEST u2b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu2b_2 u2b_1 VTEST u2b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_3 u2b_2 VTEST u2b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_4 u2b_3 VTEST u2b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_5 u2b_4 VTEST u2b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_6 u2b_5 VTEST u2b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_7 u2b_6 VTEST u2b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu2b_8 u2b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_1 n4 VTEST u4a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu4a_2 u4a_1 VTEST u4a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_3 u4a_2 VTEST u4a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_4 u4a_3 VTEST u4a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_5 u4a_4 VTEST u4a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_6 u4a_5 VTEST u4a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_7 u4a_6 VTEST u4a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4a_8 u4a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_1 n4 VTEST u4b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu4b_2 u4b_1 VTEST u4b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_3 u4b_2 VTEST u4b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_4 u4b_3 VTEST u4b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_5 u4b_4 VTEST u4b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_6 u4b_5 VTEST u4b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_7 u4b_6 VTEST u4b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4b_8 u4b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_1 n4 VTEST u4c_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu4c_2 u4c_1 VTEST u4c_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_3 u4c_2 VTEST u4c_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_4 u4c_3 VTEST u4c_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_5 u4c_4 VTEST u4c_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_6 u4c_5 VTEST u4c_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_7 u4c_6 VTEST u4c_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4c_8 u4c_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_1 n4 VTEST u4d_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu4d_2 u4d_1 VTEST u4d_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_3 u4d_2 VTEST u4d_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_4 u4d_3 VTEST u4d_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_5 u4d_4 VTEST u4d_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_6 u4d_5 VTEST u4d_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_7 u4d_6 VTEST u4d_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xu4d_8 u4d_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit

* code switches
* An idle unit is steered to VDD rather than cut off. Its node then sits a threshold under VDD, which
* puts the idle switch to sum at a negative V_GS, where a switch at V_GS = 0 would pass its floor.
xs1 sum TEST0 n1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, least charge on a code edge
xs2 sum TEST1 n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xs4 sum TEST2 n4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xd1 VDD test0_n n1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xd2 VDD test1_n n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xd4 VDD test2_n n4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xi0_n test0_n TEST0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xi0_p test0_n TEST0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor
xi1_n test1_n TEST1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xi1_p test1_n TEST1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor
xi2_n test2_n TEST2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xi2_p test2_n TEST2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor

* isolation from the photodiode
* The well sits on PD, so a gate at VSS gives V_SG = V_PD at slow_cold. When off, the gate rests
* about 0.4 V above PD rather than at VDD, which stops both the channel and the gate tunnelling.
xiso sum gate PD PD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.068p ps=1.48u pd=0.74u $ code 7 at 126 pA is a third of its 415 pA slow_cold capacity
xdummy PD dummy PD PD sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=0.74u pd=0.74u $ half of the isolation device, driven in antiphase to cancel its edge charge

* off level, about 0.4 V above PD
xsource hold VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ zero-bias source, its current rises with the leakage it has to beat at fast_hot
xrail_mirror hold rail VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of one unit current
xrail_diode rail rail VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror diode
xrail_1 rail VTEST rail_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit, so the rail has a defined current at slow_cold
xrail_2 rail_1 VTEST rail_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_3 rail_2 VTEST rail_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_4 rail_3 VTEST rail_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_5 rail_4 VTEST rail_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_6 rail_5 VTEST rail_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_7 rail_6 VTEST rail_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xrail_8 rail_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xreservoir hold VSS cap_cmim w=3u l=3u $ about 14 fF, so a gate edge takes its charge at once and not from the picoampere source
xlift1 lift lift hold VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ diode, well at vdd for a larger drop
xlift2 mid mid lift VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ diode, well at vdd for a larger drop
xfollow VSS PD mid mid sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ follows PD, its gate oxide sees under 0.3 V

* code detect
xna any_n TEST0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xnb any_n TEST1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xnc any_n TEST2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xpa VDD TEST0 pa VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, three in series
xpb pa TEST1 pb VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, three in series
xpc pb TEST2 any_n VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, three in series
xan any any_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xap any any_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, minimum
xga on_n EN ga VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xgb ga any VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xgc on_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, minimum
xgd on_n any VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, minimum
xon_n on on_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xon_p on on_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor, minimum

* gate drivers on the off level
xgate_p gate on hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xgate_n1 gate on gate_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, so the floor stays under the source current
xgate_n2 gate_1 on VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit
xdummy_p dummy on_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xdummy_n1 dummy on_n dummy_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, as the gate driver
xdummy_n2 dummy_1 on_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack unit

* idle sum
xsum_clamp VSS on sum VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds an idle sum under PD, so the isolation drain never forward biases into its well
cw1 sum VSS 0.5f $ wire estimate
cw2 gate VSS 0.3f $ wire estimate
cw3 dummy VSS 0.3f $ wire estimate
cw4 hold VSS 0.3f $ wire estimate
.ends injector
