`timescale 1ns / 1ps

module receiver_tb;

  localparam int CLOCK_PERIOD = 1000;
  localparam int TIMEOUT_CYCLES = 8;
  localparam int ROW_LINE = 0, ON_LINE = 1, OFF_LINE = 2;

  logic clk = 0;
  logic rst_n = 0;
  logic req_row_n = 1, req_on_n = 1, req_off_n = 1;
  logic ack_row, ack_on, ack_off;
  logic [3:0] on_count, off_count;
  wire [10:0] outputs = {ack_row, ack_on, ack_off, on_count, off_count};

  int passed = 0;
  int failed = 0;
  int unknown_cycles = 0;
  int both_columns_cycles = 0;

  receiver #(
      .COUNT_WIDTH(4)
  ) dut (
      .clk,
      .rst_n,
      .req_row_n,
      .req_on_n,
      .req_off_n,
      .ack_row,
      .ack_on,
      .ack_off,
      .on_count,
      .off_count
  );

  always #(CLOCK_PERIOD / 2) clk = !clk;

  // monitors
  // Icarus returns 1 from $isunknown on a concatenation of known bits, so the
  // outputs are checked through one wire vector.
  always @(negedge clk) begin
    if (rst_n && $isunknown(outputs)) begin
      unknown_cycles++;
      $display("error: unknown output %b at %t", outputs, $realtime);
    end
    if (ack_on && ack_off) both_columns_cycles++;
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (ack %b%b%b, counts %0d %0d, at %t)", name, ack_row, ack_on, ack_off,
               on_count, off_count, $realtime);
    end
  endtask

  // Requests change away from the clock edge, as the pixel's lines do.
  task automatic settle(input int cycles);
    repeat (cycles) @(posedge clk);
    #(CLOCK_PERIOD / 4);
  endtask

  function automatic logic acknowledge(input int line);
    case (line)
      ROW_LINE: return ack_row;
      ON_LINE:  return ack_on;
      default:  return ack_off;
    endcase
  endfunction

  // A request that changed since the last edge must take three edges to be
  // answered (two synchroniser flops and the state flop).
  task automatic wait_for(input int line, input logic level, input string name,
                          input int minimum_cycles = 3);
    int cycles = 0;
    while (acknowledge(line) !== level && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(acknowledge(line) === level, name);
    check(cycles >= minimum_cycles, {name, " after the synchronisers"});
    #(CLOCK_PERIOD / 4);
  endtask

  function automatic logic [3:0] saturated(input logic [3:0] count, input bit increment);
    return (increment && count != 4'hf) ? count + 4'd1 : count;
  endfunction

  task automatic column_handshake(input bit on_channel, input string name);
    if (on_channel) begin
      req_on_n = 0;
      wait_for(ON_LINE, 1, {name, ": ack_on rises"});
      check(!ack_off, {name, ": ack_off stays low"});
      req_on_n = 1;
      wait_for(ON_LINE, 0, {name, ": ack_on falls"});
    end else begin
      req_off_n = 0;
      wait_for(OFF_LINE, 1, {name, ": ack_off rises"});
      check(!ack_on, {name, ": ack_on stays low"});
      req_off_n = 1;
      wait_for(OFF_LINE, 0, {name, ": ack_off falls"});
    end
    check(ack_row, {name, ": ack_row held after the column"});
  endtask

  task automatic event_sequence(input bit on_channel, input string name);
    logic [3:0] on_before, off_before;
    on_before  = on_count;
    off_before = off_count;
    req_row_n  = 0;
    wait_for(ROW_LINE, 1, {name, ": ack_row rises"});
    column_handshake(on_channel, name);
    req_row_n = 1;
    wait_for(ROW_LINE, 0, {name, ": ack_row falls"});
    settle(1);
    check(on_count == saturated(on_before, on_channel), {name, ": on_count"});
    check(off_count == saturated(off_before, !on_channel), {name, ": off_count"});
  endtask

  initial begin
    logic [3:0] on_before, off_before;
    $timeformat(-9, 0, " ns", 0);

    // reset
    settle(3);
    check(!$isunknown(outputs), "reset: outputs known");
    check({ack_row, ack_on, ack_off} == 3'b000, "reset: acknowledges low");
    check(on_count == 0 && off_count == 0, "reset: counts zero");
    rst_n = 1;
    settle(3);
    check({ack_row, ack_on, ack_off} == 3'b000, "idle after reset");

    event_sequence(1, "on");
    event_sequence(0, "off");

    // withdrawn row request
    on_before  = on_count;
    off_before = off_count;
    req_row_n  = 0;
    wait_for(ROW_LINE, 1, "withdrawn row: ack_row rises");
    settle(3);
    check(!ack_on && !ack_off, "withdrawn row: no column acknowledge");
    req_row_n = 1;
    wait_for(ROW_LINE, 0, "withdrawn row: ack_row falls");
    check(on_count == on_before && off_count == off_before, "withdrawn row: counts unchanged");

    // row pulse shorter than the synchronisers
    req_row_n = 0;
    #(CLOCK_PERIOD / 10);
    req_row_n = 1;
    settle(6);
    check({ack_row, ack_on, ack_off} == 3'b000, "short row pulse: back to idle");

    // both columns
    on_before  = on_count;
    off_before = off_count;
    req_row_n  = 0;
    wait_for(ROW_LINE, 1, "both columns: ack_row rises");
    req_on_n  = 0;
    req_off_n = 0;
    wait_for(ON_LINE, 1, "both columns: ON served first");
    check(!ack_off, "both columns: OFF waits");
    req_on_n = 1;
    wait_for(OFF_LINE, 1, "both columns: OFF served second");
    check(ack_row && !ack_on, "both columns: row held, ack_on low");
    req_off_n = 1;
    wait_for(OFF_LINE, 0, "both columns: ack_off falls");
    check(ack_row, "both columns: ack_row held until the row withdraws");
    req_row_n = 1;
    wait_for(ROW_LINE, 0, "both columns: ack_row falls");
    settle(1);
    check(on_count == on_before + 1 && off_count == off_before + 1, "both columns: one of each counted");

    // reset mid-handshake
    req_row_n = 0;
    wait_for(ROW_LINE, 1, "reset mid-handshake: ack_row rises");
    req_on_n = 0;
    wait_for(ON_LINE, 1, "reset mid-handshake: ack_on rises");
    rst_n = 0;
    #1;
    check({ack_row, ack_on, ack_off} == 3'b000, "reset mid-handshake: acknowledges drop at once");
    check(on_count == 0 && off_count == 0, "reset mid-handshake: counts cleared");
    settle(2);
    rst_n = 1;
    wait_for(ROW_LINE, 1, "reset mid-handshake: row served again");
    wait_for(ON_LINE, 1, "reset mid-handshake: ON served again", 1);
    req_on_n  = 1;
    req_row_n = 1;
    wait_for(ROW_LINE, 0, "reset mid-handshake: back to idle");
    check(on_count == 1 && off_count == 0, "reset mid-handshake: one ON counted after reset");

    // counter saturation
    repeat (17) event_sequence(1, "saturation");
    check(on_count == 4'hf, "saturation: on_count holds at 15");
    repeat (16) event_sequence(0, "saturation");
    check(off_count == 4'hf, "saturation: off_count holds at 15");

    check(unknown_cycles == 0, "no unknown output after reset");
    check(both_columns_cycles == 0, "never both column acknowledges");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
