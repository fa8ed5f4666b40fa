// Reset test of parq_tmc from unknown and random register states

`timescale 1ns / 1ps

module parq_tmc_reset_tb;

  localparam int RUNS = 33;
  localparam int FIRST_SEED = 101;
  localparam logic [15:0] PASS_FRAME = {8'hA5, 6'b0, 2'b01};

  logic tm_clk;
  logic tm_data;
  logic rst_n;
  logic pass_on, sense_on;
  int   unknown_outputs = 0;
  int   seed;

  parq_tmc dut (.*);

  logic [15:0] busy_bits, count_bits, shift_bits, mode_bits;

  // A random 4-state vector, so that X also lands in single bits
  task automatic draw(output logic [15:0] value);
    logic [15:0] unknown;
    value = $random(seed);
    unknown = $random(seed) & $random(seed);
    for (int i = 0; i < 16; i++) if (unknown[i]) value[i] = 1'bx;
  endtask

  task automatic clock_bit(input logic value);
    tm_data = value;
    #10 tm_clk = 1'b1;
    #10 tm_clk = 1'b0;
  endtask

  task automatic check_outputs(input int run, input string when, input logic pass, input logic sense);
    if (pass_on !== pass) begin
      $display("run %0d %s: pass_on is %b, expected %b", run, when, pass_on, pass);
      unknown_outputs++;
    end
    if (sense_on !== sense) begin
      $display("run %0d %s: sense_on is %b, expected %b", run, when, sense_on, sense);
      unknown_outputs++;
    end
  endtask

  task deposit;
    draw(busy_bits);
    draw(count_bits);
    draw(shift_bits);
    draw(mode_bits);
    dut.busy = busy_bits[0];
    dut.count = count_bits[3:0];
    dut.shift = shift_bits[14:0];
    dut.pass_on = mode_bits[0];
    dut.sense_on = mode_bits[1];
    #1;
    if (dut.busy !== busy_bits[0] || dut.count !== count_bits[3:0] || dut.shift !== shift_bits[14:0]
        || pass_on !== mode_bits[0] || sense_on !== mode_bits[1])
      $fatal(1, "the deposit did not hold in the controller's registers");
  endtask

  // The frame follows the release at once, so that a receiver left busy shows
  task automatic reset_and_check(input int run, input bit clock_in_reset);
    rst_n = 1'b0;
    #3 check_outputs(run, "in reset", 1'b0, 1'b0);
    tm_clk = 1'b0;
    tm_data = 1'b0;
    if (clock_in_reset)
      repeat (5) clock_bit(1'($random(seed)));
    tm_data = 1'b0;
    #7 rst_n = 1'b1;
    #13 check_outputs(run, "after release", 1'b0, 1'b0);

    clock_bit(1'b1);
    for (int i = 15; i >= 0; i--) clock_bit(PASS_FRAME[i]);
    tm_data = 1'b0;
    check_outputs(run, "after a pass-on frame", 1'b1, 1'b0);

    repeat (20) clock_bit(1'b0);
    check_outputs(run, "after idle clocks", 1'b1, 1'b0);
  endtask

  initial begin
    // Power-up: every register and input is X, and rst_n falls from X
    seed = FIRST_SEED;
    #1;
    if ({dut.busy, dut.count, dut.shift, pass_on, sense_on} !== {22{1'bx}})
      $fatal(1, "the controller's registers did not start unknown");
    reset_and_check(0, 1'b0);

    // Random states, the clock stopped or running in reset
    for (int run = 1; run < RUNS; run++) begin
      seed = FIRST_SEED + run;
      rst_n = 1'b1;
      #5 deposit;
      reset_and_check(run, run % 2 == 0);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
