// The model's dropout at 30 mA, 1 uF and 5 mOhm, as the dropout bench takes it: vin falls
// from 1.8 V at 0.4 V/ms out of the regulated state

`timescale 1ns / 1ps

module parq_dropout_tb;

  localparam real STEP_NS = 10.0;
  localparam real START_NS = 50000.0;
  localparam real VIN_START = 1.8;
  localparam real VIN_END = 1.0;
  localparam real FALL_V_PER_NS = 0.4e-6;

  real vbias, vin, vref, vlogic, iload, vtpin, vout, itpin;
  logic tm_clk = 1'b0, tm_data = 1'b0, rst_n = 1'b0;
  logic pass_on, sense_on;
  real dropout;
  bit ok;

  parq_model #(.COUT(1e-6), .ESR(0.005), .STEP_NS(STEP_NS), .START_SETTLED(1'b1)) model (.*);
  parq_dropout_reader reader ();

  initial begin
    if (!$value$plusargs("vbias=%f", vbias)) $fatal(1, "parq_dropout_tb: no +vbias");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "parq_dropout_tb: no +vref");
    vin = VIN_START;
    vlogic = 1.8;
    vtpin = vbias;
    iload = 30e-3;
    #(STEP_NS / 2) rst_n = 1'b1;

    // The model starts at its operating point, so a short hold stands in for the deck's 0.3 ms.
    #(START_NS - STEP_NS / 2);
    reader.start(vout);
    while (!reader.found && vin > VIN_END) begin
      vin = vin - FALL_V_PER_NS * STEP_NS;
      #(STEP_NS);
    end

    reader.finish(dropout, ok);
    if (!ok) $fatal(1, "parq_dropout_tb: the output never fell 2%% before vin reached %.2f V", VIN_END);
    $display("dropout_mv = %.4f", dropout * 1e3);
    $finish;
  end

  // sample after the model's own step at each tick
  always #(STEP_NS) #(STEP_NS / 10) if (reader.have_nominal) reader.sample($realtime, vin, vout);

endmodule
