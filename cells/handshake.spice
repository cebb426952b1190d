.subckt handshake VDD VSS INT VREST VTRIP VREFR RUN RUN_N ACK_ROW ACK_COL REQ_ROW_N REQ_COL_N RST

* trip stage
* The cascode, input stack and enable are copied in the periphery's VREST replica, so the trip sits n*UT*ln(8) above VREST.
* The cascode keeps the input drains near VSS. Without it the top input device passes about 1.3 pA of gate current from the trip node into INT at fast_hot.
xload trip VTRIP VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long for output resistance, same as the replica load
xcascode trip VREST cascode VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower threshold than the inputs, so it passes eight times the rest current without starving them
xinput1 cascode INT input1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four short devices in series keep the halo threshold, so VREST stays high
xinput2 input1 INT input2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xinput3 input2 INT input3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xinput4 input3 INT input4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack unit
xenable input4 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cuts the rest current while RUN is low
ctrip trip VSS 0.5f $ wire estimate

* request, gated by RUN
xgate_run gate RUN_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.5 um length keeps the idle floor near 30 pA at fast_hot
xgate_trip request trip gate VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as its series partner
xclear_trip request trip VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xclear_run request RUN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
crequest request VSS 0.5f $ wire estimate

* line pull-downs
xrow REQ_ROW_N request VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shortest length has the lowest off current, tens of uA when on
xcolumn REQ_COL_N request column VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the row pull-down
xcolumn_ack column ACK_ROW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the row pull-down

* refractory capacitor
xack_row VDD ACK_ROW acknowledge VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ charges RST in tens of ns
xack_col acknowledge ACK_COL RST VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as its series partner
xrefractory RST VSS cap_cmim w=3.8u l=3.8u $ about 22 fF against the 0.4 nA sink for a refractory time near 25 us
xrelease RST RUN release VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no sink current while RST is held
xsink1 release VREFR sink VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of the VREFR diode pair
xsink2 sink VREFR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of the VREFR diode pair
xhold RST RUN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ only holds RST, 0.5 um length for a low floor
crst RST VSS 0.5f $ wire estimate

.ends handshake
