.subckt injector VDD VSS PD EN TEST0 TEST1 TEST2 VTEST

* unit sinks, a separate stack per unit
xu1_1 n1 VTEST u1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight short units in series keep the fast_hot floor near the unit current
xu1_2 u1_1 VTEST u1_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_3 u1_2 VTEST u1_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_4 u1_3 VTEST u1_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_5 u1_4 VTEST u1_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_6 u1_5 VTEST u1_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_7 u1_6 VTEST u1_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu1_8 u1_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_1 n2 VTEST u2a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_2 u2a_1 VTEST u2a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_3 u2a_2 VTEST u2a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_4 u2a_3 VTEST u2a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_5 u2a_4 VTEST u2a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_6 u2a_5 VTEST u2a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_7 u2a_6 VTEST u2a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2a_8 u2a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_1 n2 VTEST u2b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_2 u2b_1 VTEST u2b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_3 u2b_2 VTEST u2b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_4 u2b_3 VTEST u2b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_5 u2b_4 VTEST u2b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_6 u2b_5 VTEST u2b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_7 u2b_6 VTEST u2b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu2b_8 u2b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_1 n4 VTEST u4a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_2 u4a_1 VTEST u4a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_3 u4a_2 VTEST u4a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_4 u4a_3 VTEST u4a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_5 u4a_4 VTEST u4a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_6 u4a_5 VTEST u4a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_7 u4a_6 VTEST u4a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4a_8 u4a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_1 n4 VTEST u4b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_2 u4b_1 VTEST u4b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_3 u4b_2 VTEST u4b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_4 u4b_3 VTEST u4b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_5 u4b_4 VTEST u4b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_6 u4b_5 VTEST u4b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_7 u4b_6 VTEST u4b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4b_8 u4b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_1 n4 VTEST u4c_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_2 u4c_1 VTEST u4c_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_3 u4c_2 VTEST u4c_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_4 u4c_3 VTEST u4c_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_5 u4c_4 VTEST u4c_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_6 u4c_5 VTEST u4c_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_7 u4c_6 VTEST u4c_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4c_8 u4c_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_1 n4 VTEST u4d_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_2 u4d_1 VTEST u4d_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_3 u4d_2 VTEST u4d_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_4 u4d_3 VTEST u4d_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_5 u4d_4 VTEST u4d_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_6 u4d_5 VTEST u4d_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_7 u4d_6 VTEST u4d_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xu4d_8 u4d_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* spare sinks
* Each bit has a copy of its units that draws from park while the bit is on, so park always
* carries seven units and its level does not move with the code.
xspare1_1 spare1 VTEST spare1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_2 spare1_1 VTEST spare1_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_3 spare1_2 VTEST spare1_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_4 spare1_3 VTEST spare1_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_5 spare1_4 VTEST spare1_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_6 spare1_5 VTEST spare1_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_7 spare1_6 VTEST spare1_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare1_8 spare1_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_1 spare2 VTEST spare2a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_2 spare2a_1 VTEST spare2a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_3 spare2a_2 VTEST spare2a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_4 spare2a_3 VTEST spare2a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_5 spare2a_4 VTEST spare2a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_6 spare2a_5 VTEST spare2a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_7 spare2a_6 VTEST spare2a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2a_8 spare2a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_1 spare2 VTEST spare2b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_2 spare2b_1 VTEST spare2b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_3 spare2b_2 VTEST spare2b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_4 spare2b_3 VTEST spare2b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_5 spare2b_4 VTEST spare2b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_6 spare2b_5 VTEST spare2b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_7 spare2b_6 VTEST spare2b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare2b_8 spare2b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_1 spare4 VTEST spare4a_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_2 spare4a_1 VTEST spare4a_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_3 spare4a_2 VTEST spare4a_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_4 spare4a_3 VTEST spare4a_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_5 spare4a_4 VTEST spare4a_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_6 spare4a_5 VTEST spare4a_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_7 spare4a_6 VTEST spare4a_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4a_8 spare4a_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_1 spare4 VTEST spare4b_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_2 spare4b_1 VTEST spare4b_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_3 spare4b_2 VTEST spare4b_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_4 spare4b_3 VTEST spare4b_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_5 spare4b_4 VTEST spare4b_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_6 spare4b_5 VTEST spare4b_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_7 spare4b_6 VTEST spare4b_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4b_8 spare4b_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_1 spare4 VTEST spare4c_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_2 spare4c_1 VTEST spare4c_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_3 spare4c_2 VTEST spare4c_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_4 spare4c_3 VTEST spare4c_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_5 spare4c_4 VTEST spare4c_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_6 spare4c_5 VTEST spare4c_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_7 spare4c_6 VTEST spare4c_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4c_8 spare4c_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_1 spare4 VTEST spare4d_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_2 spare4d_1 VTEST spare4d_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_3 spare4d_2 VTEST spare4d_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_4 spare4d_3 VTEST spare4d_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_5 spare4d_4 VTEST spare4d_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_6 spare4d_5 VTEST spare4d_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_7 spare4d_6 VTEST spare4d_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xspare4d_8 spare4d_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit steering
* A bit's units go to PD through the isolation device or to park through its twin, so the unit
* node stays at the PD level in both states. Both devices have their well on the unit node, so
* their gate-to-well charge stays there and cancels on an edge. The dummy takes back the PD
* side of the isolation device's gate charge, and its well sits on park so that its own
* gate-to-well charge does not reach PD.
xiso1 n1 gate1 PD n1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, its gate tunnelling into PD sets the code 0 leakage at fast_hot
xpark1 n1 gate1_n park n1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ twin of the isolation device
xdummy1 PD dummy1 PD park sg13_lv_pmos w=0.17u l=0.13u as=0.0578p ad=0.0578p ps=1.02u pd=1.02u $ sized for the least edge charge over the three corners
xspare1_switch spare1 gate1 park park sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, driven with the isolation device so that park takes the spare charge only after the units have left it
xiso2 n2 gate2 PD n2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpark2 n2 gate2_n park n2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy2 PD dummy2 PD park sg13_lv_pmos w=0.17u l=0.13u as=0.0578p ad=0.0578p ps=1.02u pd=1.02u
xspare2_switch spare2 gate2 park park sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xiso4 n4 gate4 PD n4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpark4 n4 gate4_n park n4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy4 PD dummy4 PD park sg13_lv_pmos w=0.17u l=0.13u as=0.0578p ad=0.0578p ps=1.02u pd=1.02u
xspare4_switch spare4 gate4 park park sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit select
xsel1_pa sel1_n TEST0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, long for a low floor
xsel1_pb sel1_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel1_na sel1_n TEST0 sel1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic, minimum
xsel1_nb sel1_1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel1_p sel1 sel1_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel1_n sel1 sel1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_pa sel2_n TEST1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_pb sel2_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_na sel2_n TEST1 sel2_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_nb sel2_1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_p sel2 sel2_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel2_n sel2 sel2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_pa sel4_n TEST2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_pb sel4_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_na sel4_n TEST2 sel4_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_nb sel4_1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_p sel4 sel4_n VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel4_n sel4 sel4_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate drivers on the off level
* Each driver's pull-down waits for the other gate to reach the off level, so the isolation
* device and its twin are never on together. At fast_hot they are strong enough to pass the
* edge charge of one into PD within a gate delay. A node that is not pulled either way
* during that delay holds its level on its own capacitance.
xgate1_p gate1 sel1 hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xgate1_n1 gate1 sel1 gate1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, so the floor stays under the hold current
xgate1_n2 gate1_1 gate1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin1_p gate1_n sel1_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin1_n1 gate1_n sel1_n twin1_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin1_n2 twin1_1 gate1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate2_p gate2 sel2 hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate2_n1 gate2 sel2 gate2_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate2_n2 gate2_1 gate2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin2_p gate2_n sel2_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin2_n1 gate2_n sel2_n twin2_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin2_n2 twin2_1 gate2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate4_p gate4 sel4 hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate4_n1 gate4 sel4 gate4_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgate4_n2 gate4_1 gate4_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin4_p gate4_n sel4_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin4_n1 gate4_n sel4_n twin4_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtwin4_n2 twin4_1 gate4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dummy drivers
* The dummy swings between the off level and mid rather than VSS. Its channel never forms, so
* it does not tunnel into PD while the injector is idle, and its edge charge goes into the
* off-level chain rather than into park.
xdummy1_p dummy1 sel1_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xdummy1_n dummy1 sel1_n mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xdummy2_p dummy2 sel2_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy2_n dummy2 sel2_n mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy4_p dummy4 sel4_n hold VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy4_n dummy4 sel4_n mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* park level, a copy of PD
* The sense device carries the feed less the seven units and the park diode carries the units,
* so with a feed of fourteen units both have the same current and park sits at PD.
xfeed1 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of one unit, long for a low floor
xfeed2 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed3 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed4 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed5 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed6 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed7 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed8 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed9 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed10 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed11 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed12 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed13 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed14 feed rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfeed_cascode shifted rail_cascode feed VDD sg13_lv_pmos w=2.1u l=8u as=0.714p ad=0.714p ps=4.88u pd=4.88u $ holds the feed drains at the rail level, so the copies track the rail at fast_hot
xsense VSS PD shifted shifted sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ short, so park runs a few millivolts under PD at fast_hot, which keeps the code 0 leakage down at low PD
xpark_diode park park shifted shifted sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches the sense device
xpark_cap park VSS cap_cmim w=4u l=4u $ about 25 fF, takes the edge charge of the spare sinks

* unit reference
xrail_diode rail rail VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ mirror diode
xrail_cascode rail_cascode rail_cascode rail VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bias of the feed cascode
xrail_top rail_cascode shifted rail_top VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ puts the reference stack's drain near the unit nodes
xrail_1 rail_top VTEST rail_1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit
xrail_2 rail_1 VTEST rail_2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_3 rail_2 VTEST rail_3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_4 rail_3 VTEST rail_4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_5 rail_4 VTEST rail_5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_6 rail_5 VTEST rail_6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_7 rail_6 VTEST rail_7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrail_8 rail_7 VTEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* off level, a few tenths of a volt above PD
xsource hold VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ zero-bias source, its current rises with the leakage it has to beat at fast_hot
xrail_mirror hold rail VDD VDD sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of two units
xreservoir hold VSS cap_cmim w=6u l=6u $ about 55 fF, so an edge moves the off level by a few tens of millivolts
xlift1 lift lift hold VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ diode, well at vdd for a larger drop
xlift2 mid mid lift VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ diode, well at vdd for a larger drop
xfollow VSS park mid mid sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ follows park rather than PD, so the off level's dips stay off PD

* wire estimates
cw1 n1 VSS 0.3f
cw2 n2 VSS 0.3f
cw3 n4 VSS 0.3f
cw4 gate1 VSS 0.3f
cw5 gate2 VSS 0.3f
cw6 gate4 VSS 0.3f
cw7 gate1_n VSS 0.3f
cw8 gate2_n VSS 0.3f
cw9 gate4_n VSS 0.3f
cw10 dummy1 VSS 0.3f
cw11 dummy2 VSS 0.3f
cw12 dummy4 VSS 0.3f
cw13 park VSS 0.5f
cw14 shifted VSS 0.3f
cw15 hold VSS 0.3f
.ends injector
