.subckt handshake VDD VSS INT VREST VTRIP VREFR RUN RUN_N ACK_ROW ACK_COL REQ_ROW_N REQ_COL_N RST

* trip stage
* The cascode, input stack and enable are copied in the periphery's VREST replica, so the trip sits n*UT*ln(4) above VREST.
* The cascode keeps the input drains near VSS, which stops gate current from the trip node into INT at fast_hot.
xload trip VTRIP VDD VDD sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for output resistance, four times the old area for matching, same as the replica load
xcascode trip VREST cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower threshold than the inputs, so it passes the full load current without starving them
xinput1 cascode INT input1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ eight short units in series keep the halo threshold, and four times the old area halves the offset
xinput2 input1 INT input2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput3 input2 INT input3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput4 input3 INT input4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput5 input4 INT input5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput6 input5 INT input6 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput7 input6 INT input7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xinput8 input7 INT input8 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack unit
xenable input8 RUN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ cuts the rest current while RUN is low
ctrip trip VSS 0.5f $ wire estimate

* request latch
* The latch regenerates on its own nodes and is cleared only by RST or RUN_N, so a slow crossing of the trip still ends in a full request.
xsense_p set trip VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length keeps the floor low while trip rests near VDD
xsense_n set trip VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xidle_p1 idle_mid set VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, so set wins the crossing
xidle_p2 idle request idle_mid VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as its series partner
xidle_n1 idle set VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xidle_n2 idle request VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xrequest_p1 request_mid1 RUN_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xrequest_p2 request_mid2 RST request_mid1 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as its series partner
xrequest_p3 request idle request_mid2 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as its series partner
xrequest_n1 request idle VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xrequest_n2 request RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xrequest_n3 request RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
cset set VSS 1f $ wire estimate, about 10 um of local metal
cidle idle VSS 1f $ wire estimate, about 10 um of local metal
crequest request VSS 1f $ wire estimate, to both pull-down gates

* line pull-downs
xrow REQ_ROW_N request VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shortest length has the lowest off current, tens of uA when on
xcolumn REQ_COL_N request column VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the row pull-down
xcolumn_ack column ACK_ROW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the row pull-down

* refractory capacitor
* RST is charged by a pFET to the full supply. An nFET follower from the acknowledges would stop near 0.65 V at slow_cold, which leaves the reset device off against VREST at 0.42 V.
xack_row_p acknowledge_n ACK_ROW VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xack_col_p acknowledge_n ACK_COL VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length for a low floor
xack_row_n acknowledge_n ACK_ROW acknowledge VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xack_col_n acknowledge ACK_COL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xcharge RST acknowledge_n VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ fills C_refr within tens of ns, 1 um length keeps its floor near 10 pA at fast_hot
cacknowledge acknowledge_n VSS 0.5f $ wire estimate
xrefractory RST VSS cap_cmim w=2.8u l=2.8u $ about 12 fF, discharged from VDD by the 0.4 nA sink in about 25 us
xrelease RST RUN release VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no sink current while RST is held
xsink1 release VREFR sink1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the VREFR diode stack, four units for matching
xsink2 sink1 VREFR sink2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink3 sink2 VREFR sink3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xsink4 sink3 VREFR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xhold RST RUN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds RST, 0.5 um length for a low floor
crst RST VSS 0.5f $ wire estimate

.ends handshake
