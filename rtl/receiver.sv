`timescale 1ns / 1ps

module receiver #(
    parameter int COUNT_WIDTH = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   req_row_n,
    input  logic                   req_on_n,
    input  logic                   req_off_n,
    output logic                   ack_row,
    output logic                   ack_on,
    output logic                   ack_off,
    output logic [COUNT_WIDTH-1:0] on_count,
    output logic [COUNT_WIDTH-1:0] off_count
);

  // The state register is the acknowledge triple {ack_row, ack_on, ack_off},
  // so every acknowledge comes straight from a flop and cannot glitch.
  typedef enum logic [2:0] {
    IDLE = 3'b000,
    ROW  = 3'b100,
    ON   = 3'b110,
    OFF  = 3'b101
  } state_t;

  state_t state;
  logic [1:0] row_sync, on_sync, off_sync;
  logic row_request, on_request, off_request;

  // request synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_sync <= 2'b11;
      on_sync  <= 2'b11;
      off_sync <= 2'b11;
    end else begin
      row_sync <= {row_sync[0], req_row_n};
      on_sync  <= {on_sync[0], req_on_n};
      off_sync <= {off_sync[0], req_off_n};
    end
  end

  assign row_request = !row_sync[1];
  assign on_request  = !on_sync[1];
  assign off_request = !off_sync[1];

  // handshake
  // A column request is served before a withdrawn row is released, and ON
  // goes first when both are asserted. The row acknowledge stays high
  // between the two, so the second column is served in the same row cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE: if (row_request) state <= ROW;
        ROW: begin
          if (on_request) state <= ON;
          else if (off_request) state <= OFF;
          else if (!row_request) state <= IDLE;
        end
        ON:  if (!on_request) state <= ROW;
        OFF: if (!off_request) state <= ROW;
        default: state <= IDLE;
      endcase
    end
  end

  assign {ack_row, ack_on, ack_off} = state;

  // completed handshakes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on_count  <= '0;
      off_count <= '0;
    end else begin
      if (state == ON && !on_request && on_count != '1) on_count <= on_count + 1'b1;
      if (state == OFF && !off_request && off_count != '1) off_count <= off_count + 1'b1;
    end
  end

endmodule
