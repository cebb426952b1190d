`timescale 1ns / 1ps

// d_cosim may reorder separate ports, so every pin travels in one input and
// one output vector, listed high bit first on the d_cosim instance.
module receiver_cosim (
    input  wire [4:0]  pins_in,
    output wire [10:0] pins_out
);

  wire [3:0] on_count, off_count;
  wire ack_row, ack_on, ack_off;

  receiver #(
      .COUNT_WIDTH(4)
  ) dut (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .req_row_n(pins_in[2]),
      .req_on_n (pins_in[1]),
      .req_off_n(pins_in[0]),
      .ack_row  (ack_row),
      .ack_on   (ack_on),
      .ack_off  (ack_off),
      .on_count (on_count),
      .off_count(off_count)
  );

  assign pins_out = {ack_row, ack_on, ack_off, on_count, off_count};

endmodule
