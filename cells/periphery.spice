.subckt periphery VDD VSS VPDREF VPR VTRIP VREST VPU REQ_ROW_N REQ_ON_N REQ_OFF_N

* vpr replica
xamplifier VPR VPDREF VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of the photoreceptor amplifier
xamplifier_load VPR VPR VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the amplifier load

* vrest replica
* Four copies of the trip stack share one copy of the trip load, so each carries a quarter of it.
xrest_load VREST VTRIP VDD VDD sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip load
xrest1_cascode VREST VREST rest1_cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the trip cascode
xrest1_input1 rest1_cascode VREST rest1_input1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input2 rest1_input1 VREST rest1_input2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input3 rest1_input2 VREST rest1_input3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input4 rest1_input3 VREST rest1_input4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input5 rest1_input4 VREST rest1_input5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input6 rest1_input5 VREST rest1_input6 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input7 rest1_input6 VREST rest1_input7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_input8 rest1_input7 VREST rest1_input8 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest1_enable rest1_input8 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip enable
xrest2_cascode VREST VREST rest2_cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the trip cascode
xrest2_input1 rest2_cascode VREST rest2_input1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input2 rest2_input1 VREST rest2_input2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input3 rest2_input2 VREST rest2_input3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input4 rest2_input3 VREST rest2_input4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input5 rest2_input4 VREST rest2_input5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input6 rest2_input5 VREST rest2_input6 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input7 rest2_input6 VREST rest2_input7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_input8 rest2_input7 VREST rest2_input8 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest2_enable rest2_input8 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip enable
xrest3_cascode VREST VREST rest3_cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the trip cascode
xrest3_input1 rest3_cascode VREST rest3_input1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input2 rest3_input1 VREST rest3_input2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input3 rest3_input2 VREST rest3_input3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input4 rest3_input3 VREST rest3_input4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input5 rest3_input4 VREST rest3_input5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input6 rest3_input5 VREST rest3_input6 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input7 rest3_input6 VREST rest3_input7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_input8 rest3_input7 VREST rest3_input8 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest3_enable rest3_input8 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip enable
xrest4_cascode VREST VREST rest4_cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the trip cascode
xrest4_input1 rest4_cascode VREST rest4_input1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input2 rest4_input1 VREST rest4_input2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input3 rest4_input2 VREST rest4_input3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input4 rest4_input3 VREST rest4_input4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input5 rest4_input4 VREST rest4_input5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input6 rest4_input5 VREST rest4_input6 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input7 rest4_input6 VREST rest4_input7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_input8 rest4_input7 VREST rest4_input8 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip input
xrest4_enable rest4_input8 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the trip enable
xrest_cap VREST VSS cap_cmim w=26u l=26u $ 1 pF, so one reset of C_int moves VREST by a few millivolts

* request line pull-ups
xpull_row REQ_ROW_N VPU VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the VPU diode, 0.1 uA lifts a line in about a microsecond
xpull_on REQ_ON_N VPU VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the row pull-up
xpull_off REQ_OFF_N VPU VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the row pull-up
cline_row REQ_ROW_N VSS 50f $ wire estimate, one line across 16 pixels
cline_on REQ_ON_N VSS 50f $ wire estimate, one line across 16 pixels
cline_off REQ_OFF_N VSS 50f $ wire estimate, one line across 16 pixels

.ends periphery
