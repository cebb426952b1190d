.subckt pixel VDD VSS PD EN VPR VAB VLIMP VLIMN VLEAK VREST VTRIP VREFR VSET VTEST TEST0 TEST1 TEST2
+ REQ_ROW_N REQ_ON_N REQ_OFF_N ACK_ROW ACK_ON ACK_OFF
xwk VDD VSS EN VREFR VSET settle en_n run run_n wake
xco VDD VSS PD EN en_n run run_n VPR VAB VLIMP VLIMN VLEAK VREST rst_on rst_off int_on int_off settle core
xhon VDD VSS int_on VREST VTRIP VREFR run run_n ACK_ROW ACK_ON REQ_ROW_N REQ_ON_N rst_on handshake
xhoff VDD VSS int_off VREST VTRIP VREFR run run_n ACK_ROW ACK_OFF REQ_ROW_N REQ_OFF_N rst_off handshake
xinj VDD VSS PD EN TEST0 TEST1 TEST2 VTEST injector

cw1 en_n VSS 2f  $ wire estimate, to every block
cw2 run VSS 2f  $ wire estimate
cw3 run_n VSS 2f  $ wire estimate
cw4 rst_on VSS 0.5f  $ wire estimate
cw5 rst_off VSS 0.5f  $ wire estimate
cw6 settle VSS 1f  $ wire estimate, core to wake cell
.ends pixel
