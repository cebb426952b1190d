* each acknowledge follows its own request after a fixed delay, as with REQ and ACK shorted at a receiver
.subckt autoack VDDB VSS REQ_ROW_N REQ_ON_N REQ_OFF_N ACK_ROW ACK_ON ACK_OFF
xr1 row_b REQ_ROW_N VDDB VSS sg13g2_inv_1
xr2 row_d row_b VDDB VSS sg13g2_dlygate4sd3_1
xr3 ACK_ROW row_d VDDB VSS sg13g2_buf_1
xn1 on_b REQ_ON_N VDDB VSS sg13g2_inv_1
xn2 on_d on_b VDDB VSS sg13g2_dlygate4sd3_1
xn3 ACK_ON on_d VDDB VSS sg13g2_buf_1
xf1 off_b REQ_OFF_N VDDB VSS sg13g2_inv_1
xf2 off_d off_b VDDB VSS sg13g2_dlygate4sd3_1
xf3 ACK_OFF off_d VDDB VSS sg13g2_buf_1
.ends autoack
