// Self-checking testbench of the test-mode controller inside the PARQ model

`timescale 1ns / 1ps

module parq_tmc_tb;

  // Serial interface at 50 MHz, data valid from setup before to hold after the rising edge
  localparam int HALF_NS = 10;
  localparam int SETUP_NS = 4;
  localparam int HOLD_NS = 2;

  // Limits
  localparam real VOUT_NOMINAL = 1.2;
  localparam real VOUT_LOW = 0.975 * VOUT_NOMINAL;
  localparam real VOUT_HIGH = 1.025 * VOUT_NOMINAL;
  localparam real PASS_DROP_MAX = 0.2;
  localparam real FOLLOW_SLOPE_LOW = 0.95;
  localparam real FOLLOW_SLOPE_HIGH = 1.05;
  localparam real SENSE_RATIO = 50.0;
  localparam real SENSE_ERROR_MAX = 0.2;
  localparam real TPIN_IDLE_MAX = 1e-6;

  // Settling times, from the model at its typical parameters. The soft start
  // brings vout to 1.2 V about 0.5 ms after power-up. In pass-on the gate slews at
  // the driver's pull-up limit and vout is within 1 mV of its final value in about
  // 10 us. A return from pass-on at 10 mA first discharges Cout through the load
  // and then recovers an undershoot of about 130 mV, all within about 100 us.
  localparam real STARTUP_US = 1000.0;
  localparam real PASS_SETTLE_US = 50.0;
  localparam real RETURN_SETTLE_US = 250.0;
  localparam real LOAD_SETTLE_US = 100.0;
  localparam real NORMAL_SETTLE_US = 50.0;

  // Returns from pass-on are made at 10 mA. At no load only the pull-down empties
  // Cout, which takes about 8 ms at 1 uF and would dominate the run time.
  localparam real RETURN_LOAD = 10e-3;

  localparam real TIME_LIMIT_US = 10000.0;

  localparam logic [7:0] KEY = 8'hA5;

  real vbias = 3.7, vin = 1.8, vref = 0.6, vlogic = 1.8;
  real iload = 1e-3;
  real vtpin = 2.5;
  logic tm_clk = 1'b0;
  logic tm_data = 1'b0;
  logic rst_n;
  real vout, itpin;
  logic pass_on, sense_on;

  int checks = 0;
  int failures = 0;

  parq_model model (.*);

  // Serial interface

  function automatic logic [15:0] frame(input logic [7:0] key, input logic [5:0] padding,
                                         input logic [1:0] code);
    return {key, padding, code};
  endfunction

  // tm_data is X outside its valid window, so that a sample taken off the edge shows
  task automatic clock_bit(input logic value);
    tm_data = 1'bx;
    #(HALF_NS - SETUP_NS) tm_data = value;
    #(SETUP_NS) tm_clk = 1'b1;
    #(HOLD_NS) tm_data = 1'bx;
    #(HALF_NS - HOLD_NS) tm_clk = 1'b0;
  endtask

  task automatic idle_clocks(input int count);
    tm_data = 1'b0;
    repeat (count) begin
      #(HALF_NS) tm_clk = 1'b1;
      #(HALF_NS) tm_clk = 1'b0;
    end
  endtask

  task automatic send_bits(input logic [15:0] bits, input int count);
    clock_bit(1'b1);
    for (int i = 15; i > 15 - count; i--) clock_bit(bits[i]);
    tm_data = 1'b0;
  endtask

  task automatic send_frame(input logic [15:0] bits);
    send_bits(bits, 16);
  endtask

  // Analog stimulus

  task automatic wait_us(input real time_us);
    #(time_us * 1000.0);
  endtask

  task automatic ramp_vin(input real target);
    real start = vin;
    for (int i = 1; i <= 100; i++) #100 vin = start + (target - start) * i / 100.0;
  endtask

  // Checks

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_mode(input string name, input logic pass, input logic sense);
    check(name, pass_on === pass && sense_on === sense,
          $sformatf("pass_on %b sense_on %b, expected %b %b", pass_on, sense_on, pass, sense));
  endtask

  task automatic check_regulating(input string name);
    check(name, vout >= VOUT_LOW && vout <= VOUT_HIGH,
          $sformatf("vout %.4f V, expected %.4f to %.4f V", vout, VOUT_LOW, VOUT_HIGH));
  endtask

  task automatic check_following(input string name);
    real drop = vin - vout;
    check(name, drop > 0.0 && drop <= PASS_DROP_MAX,
          $sformatf("vout %.4f V at vin %.3f V and %.1f mA, expected a drop of 0 to %.0f mV",
                    vout, vin, iload * 1e3, PASS_DROP_MAX * 1e3));
  endtask

  task automatic check_sense(input string name);
    real error = itpin * SENSE_RATIO / iload - 1.0;
    check(name, magnitude(error) <= SENSE_ERROR_MAX,
          $sformatf("itpin %.3e A at %.1f mA, %.1f %% off load/%0.0f", itpin, iload * 1e3,
                    error * 100.0, SENSE_RATIO));
  endtask

  task automatic check_tpin_idle(input string name);
    check(name, magnitude(itpin) <= TPIN_IDLE_MAX,
          $sformatf("itpin %.3e A outside sense-out", itpin));
  endtask

  // Test sequence

  initial begin
    real vout_low_vin, vout_high_vin, slope;
    logic [15:0] cut_frame;

    // Power-up in reset
    #1 rst_n = 1'b0;
    #50 check_mode("reset_mode", 1'b0, 1'b0);
    #950 rst_n = 1'b1;
    wait_us(STARTUP_US);
    check_mode("power_up_mode", 1'b0, 1'b0);
    check_regulating("power_up_vout");
    check_tpin_idle("power_up_tpin");

    send_frame(frame(KEY, 6'b0, 2'b00));
    check_mode("normal_frame_mode", 1'b0, 1'b0);
    wait_us(NORMAL_SETTLE_US);
    check_regulating("normal_frame_vout");

    // Pass-on, vout follows vin
    iload = RETURN_LOAD;
    wait_us(LOAD_SETTLE_US);
    send_frame(frame(KEY, 6'b0, 2'b01));
    check_mode("pass_on_mode", 1'b1, 1'b0);
    wait_us(PASS_SETTLE_US);
    check_following("pass_on_vout_vin_1v8");
    check_tpin_idle("pass_on_tpin");

    ramp_vin(1.95);
    wait_us(PASS_SETTLE_US);
    check_following("pass_on_vout_vin_1v95");
    vout_high_vin = vout;

    ramp_vin(1.5);
    wait_us(PASS_SETTLE_US);
    check_following("pass_on_vout_vin_1v5");
    vout_low_vin = vout;

    slope = (vout_high_vin - vout_low_vin) / (1.95 - 1.5);
    check("pass_on_follows_vin", slope >= FOLLOW_SLOPE_LOW && slope <= FOLLOW_SLOPE_HIGH,
          $sformatf("vout moved %.3f V per volt of vin", slope));

    ramp_vin(1.8);
    iload = 30e-3;
    wait_us(PASS_SETTLE_US);
    check_following("pass_on_vout_30ma");
    iload = RETURN_LOAD;
    wait_us(PASS_SETTLE_US);

    // Free-running clock with tm_data low holds pass-on
    idle_clocks(2000);
    check_mode("free_clock_pass_mode", 1'b1, 1'b0);
    check_following("free_clock_pass_vout");

    // Back to normal
    send_frame(frame(KEY, 6'b0, 2'b00));
    check_mode("return_normal_mode", 1'b0, 1'b0);
    wait_us(RETURN_SETTLE_US);
    check_regulating("return_normal_vout");
    check_tpin_idle("return_normal_tpin");

    // Sense-out over load, rising so that no release transient is read
    send_frame(frame(KEY, 6'b0, 2'b10));
    check_mode("sense_mode", 1'b0, 1'b1);
    iload = 1e-3;
    wait_us(LOAD_SETTLE_US);
    check_sense("sense_1ma");
    check_regulating("sense_vout_1ma");
    iload = 10e-3;
    wait_us(LOAD_SETTLE_US);
    check_sense("sense_10ma");
    iload = 30e-3;
    wait_us(LOAD_SETTLE_US);
    check_sense("sense_30ma");
    check_regulating("sense_vout_30ma");

    idle_clocks(2000);
    check_mode("free_clock_sense_mode", 1'b0, 1'b1);
    check_sense("free_clock_sense_tpin");

    iload = 10e-3;
    wait_us(LOAD_SETTLE_US);

    // Code 11 is normal
    send_frame(frame(KEY, 6'b0, 2'b11));
    check_mode("code_11_mode", 1'b0, 1'b0);
    wait_us(NORMAL_SETTLE_US);
    check_regulating("code_11_vout");
    check_tpin_idle("code_11_tpin");

    // Wrong keys from sense-out, each with the pass-on code
    send_frame(frame(KEY, 6'b0, 2'b10));
    send_frame(frame(KEY ^ 8'h80, 6'b0, 2'b01));
    check_mode("wrong_key_msb_mode", 1'b0, 1'b0);
    wait_us(NORMAL_SETTLE_US);
    check_regulating("wrong_key_msb_vout");
    check_tpin_idle("wrong_key_msb_tpin");

    send_frame(frame(KEY, 6'b0, 2'b10));
    send_frame(frame(KEY ^ 8'h01, 6'b0, 2'b01));
    check_mode("wrong_key_lsb_mode", 1'b0, 1'b0);
    wait_us(NORMAL_SETTLE_US);
    check_regulating("wrong_key_lsb_vout");
    check_tpin_idle("wrong_key_lsb_tpin");

    send_frame(frame(KEY, 6'b0, 2'b10));
    send_frame(frame(~KEY, 6'b0, 2'b01));
    check_mode("wrong_key_inverted_mode", 1'b0, 1'b0);
    wait_us(NORMAL_SETTLE_US);
    check_tpin_idle("wrong_key_inverted_tpin");

    // Nonzero padding, one bit at a time, from sense-out with the pass-on code and from
    // pass-on with the sense-out code
    for (int padding_bit = 0; padding_bit < 6; padding_bit++) begin
      send_frame(frame(KEY, 6'b0, 2'b10));
      send_frame(frame(KEY, 6'b1 << padding_bit, 2'b01));
      check_mode($sformatf("padding_bit_%0d_from_sense_mode", padding_bit), 1'b0, 1'b0);
      send_frame(frame(KEY, 6'b0, 2'b01));
      send_frame(frame(KEY, 6'b1 << padding_bit, 2'b10));
      check_mode($sformatf("padding_bit_%0d_from_pass_mode", padding_bit), 1'b0, 1'b0);
    end
    wait_us(RETURN_SETTLE_US);
    check_regulating("padding_vout");
    check_tpin_idle("padding_tpin");

    // Short frame: the mode holds until idle clocks complete it with zeros
    send_frame(frame(KEY, 6'b0, 2'b01));
    wait_us(PASS_SETTLE_US);
    send_bits(frame(KEY, 6'b0, 2'b10), 8);
    wait_us(20.0);
    check_mode("short_frame_held_mode", 1'b1, 1'b0);
    check_following("short_frame_held_vout");
    idle_clocks(40);
    check_mode("short_frame_completed_mode", 1'b0, 1'b0);
    wait_us(RETURN_SETTLE_US);
    check_regulating("short_frame_completed_vout");
    send_frame(frame(KEY, 6'b0, 2'b10));
    check_mode("after_short_frame_mode", 1'b0, 1'b1);
    wait_us(LOAD_SETTLE_US);
    check_sense("after_short_frame_tpin");

    // Back-to-back frames, each start bit right after the last bit before it
    send_frame(frame(KEY, 6'b0, 2'b01));
    check_mode("back_to_back_pass_mode", 1'b1, 1'b0);
    send_frame(frame(KEY, 6'b0, 2'b10));
    check_mode("back_to_back_sense_mode", 1'b0, 1'b1);
    send_frame(frame(KEY ^ 8'h80, 6'b0, 2'b10));
    check_mode("back_to_back_wrong_key_mode", 1'b0, 1'b0);
    send_frame(frame(KEY, 6'b0, 2'b01));
    check_mode("back_to_back_last_mode", 1'b1, 1'b0);
    wait_us(PASS_SETTLE_US);
    check_following("back_to_back_vout");

    // rst_n in mid-frame, between edges, while the tester clocks out the rest
    cut_frame = frame(KEY, 6'b0, 2'b10);
    send_bits(cut_frame, 9);
    #3 rst_n = 1'b0;
    #1 check_mode("reset_mid_frame_mode", 1'b0, 1'b0);
    for (int i = 6; i >= 0; i--) clock_bit(cut_frame[i]);
    tm_data = 1'b0;
    check_mode("reset_mid_frame_held_mode", 1'b0, 1'b0);
    #100 rst_n = 1'b1;
    wait_us(RETURN_SETTLE_US);
    check_mode("reset_mid_frame_after_mode", 1'b0, 1'b0);
    check_regulating("reset_mid_frame_vout");
    check_tpin_idle("reset_mid_frame_tpin");

    send_frame(frame(KEY, 6'b0, 2'b10));
    check_mode("after_reset_mode", 1'b0, 1'b1);
    wait_us(LOAD_SETTLE_US);
    check_sense("after_reset_tpin");

    send_bits(frame(KEY, 6'b0, 2'b01), 12);
    #5 rst_n = 1'b0;
    #1 check_mode("reset_from_sense_mode", 1'b0, 1'b0);
    #100 rst_n = 1'b1;
    wait_us(NORMAL_SETTLE_US);
    check_regulating("reset_from_sense_vout");
    check_tpin_idle("reset_from_sense_tpin");

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    wait_us(TIME_LIMIT_US);
    $fatal(1, "parq_tmc_tb passed its time limit of %0.0f us", TIME_LIMIT_US);
  end

endmodule
