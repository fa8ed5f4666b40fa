// Smoke test of parq_tmc in Icarus

`timescale 1ns / 1ps

module parq_tmc_smoke_tb;

  logic tm_clk = 1'b0;
  logic tm_data = 1'b0;
  logic rst_n;
  logic pass_on, sense_on;
  int   errors = 0;

  parq_tmc dut (.*);

  task automatic clock_bit(input logic value);
    tm_data = value;
    #10 tm_clk = 1'b1;
    #10 tm_clk = 1'b0;
  endtask

  task automatic send_frame(input logic [15:0] bits);
    clock_bit(1'b1);
    for (int i = 15; i >= 0; i--) clock_bit(bits[i]);
    tm_data = 1'b0;
  endtask

  task automatic expect_mode(input logic pass, input logic sense, input string what);
    if (pass_on !== pass || sense_on !== sense) begin
      $display("FAIL %s: pass_on=%b sense_on=%b", what, pass_on, sense_on);
      errors++;
    end
  endtask

  // Reset falls from unknown so that the flops see its edge
  initial begin
    #1 rst_n = 1'b0;
    #14 expect_mode(1'b0, 1'b0, "in reset");
    rst_n = 1'b1;
    clock_bit(1'b0);
    expect_mode(1'b0, 1'b0, "after reset");

    send_frame({8'hA5, 6'b0, 2'b01});
    expect_mode(1'b1, 1'b0, "pass-on frame");

    repeat (40) clock_bit(1'b0);
    expect_mode(1'b1, 1'b0, "free-running clock");

    send_frame({8'hA5, 6'b0, 2'b10});
    expect_mode(1'b0, 1'b1, "sense-out frame");

    send_frame({8'hA4, 6'b0, 2'b01});
    expect_mode(1'b0, 1'b0, "wrong key");

    send_frame({8'hA5, 6'b0, 2'b10});
    send_frame({8'hA5, 6'b000100, 2'b01});
    expect_mode(1'b0, 1'b0, "nonzero padding");

    send_frame({8'hA5, 6'b0, 2'b01});
    send_frame({8'hA5, 6'b0, 2'b11});
    expect_mode(1'b0, 1'b0, "code 11");

    send_frame({8'hA5, 6'b0, 2'b01});
    #5 rst_n = 1'b0;
    #1 expect_mode(1'b0, 1'b0, "asynchronous reset");

    if (errors == 0) $display("PASS");
    else $display("FAILED with %0d errors", errors);
    $finish;
  end

endmodule
