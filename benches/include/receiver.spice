.subckt receiver_link VDDB VSS CLK RST_N REQ_ROW_N REQ_ON_N REQ_OFF_N ACK_ROW ACK_ON ACK_OFF

* input buffers
* The clock feeds only the logic, so it enters the bridge without a cell. A cell on it tripled
* the run time of the whole-pixel bench.
vclk_wire clk_buf CLK 0
xrst rst_buf RST_N VDDB VSS sg13g2_buf_1
xrow row_buf REQ_ROW_N VDDB VSS sg13g2_buf_1
xon on_buf REQ_ON_N VDDB VSS sg13g2_buf_1
xoff off_buf REQ_OFF_N VDDB VSS sg13g2_buf_1

aadc [clk_buf rst_buf row_buf on_buf off_buf] [clk_d rst_d row_d on_d off_d] receiver_adc
.model receiver_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* logic
* The pin order must match the two vectors of receiver_cosim, high bit first.
alogic [clk_d rst_d row_d on_d off_d]
+ [ack_row_d ack_on_d ack_off_d on3_d on2_d on1_d on0_d off3_d off2_d off1_d off0_d] receiver_logic
.model receiver_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/receiver.vvp"]

* output buffers
adac [ack_row_d ack_on_d ack_off_d] [ack_row_dac ack_on_dac ack_off_dac] receiver_dac
.model receiver_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xackrow ACK_ROW ack_row_dac VDDB VSS sg13g2_buf_1
xackon ACK_ON ack_on_dac VDDB VSS sg13g2_buf_1
xackoff ACK_OFF ack_off_dac VDDB VSS sg13g2_buf_1

* handshake counters, probed by the bench
acount [on3_d on2_d on1_d on0_d off3_d off2_d off1_d off0_d]
+ [on_count3 on_count2 on_count1 on_count0 off_count3 off_count2 off_count1 off_count0] receiver_dac
.ends receiver_link
