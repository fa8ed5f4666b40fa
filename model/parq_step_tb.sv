// The model's 10 uA to 30 mA load step at 1 uF and 5 mOhm, as the load_step bench runs it

`timescale 1ns / 1ps

module parq_step_tb;

  localparam real STEP_NS = 10.0;
  localparam real STEP_AT_NS = 100000.0;
  localparam real EDGE_NS = 1000.0;
  localparam real WINDOW_NS = 50000.0;

  real vbias, vin, vref, vlogic, iload, vtpin, vout, itpin;
  logic tm_clk = 1'b0, tm_data = 1'b0, rst_n = 1'b0;
  logic pass_on, sense_on;
  real undershoot;
  bit ok;

  parq_model #(.COUT(1e-6), .ESR(0.005), .STEP_NS(STEP_NS), .START_SETTLED(1'b1)) model (.*);
  parq_undershoot_reader reader ();

  initial begin
    if (!$value$plusargs("vbias=%f", vbias)) $fatal(1, "parq_step_tb: no +vbias");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "parq_step_tb: no +vin");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "parq_step_tb: no +vref");
    vlogic = 1.8;
    vtpin = vbias;
    iload = 10e-6;
    reader.start(STEP_AT_NS, WINDOW_NS);
    #(STEP_NS / 2) rst_n = 1'b1;

    // ramp from 10 uA to 30 mA over the edge
    #(STEP_AT_NS - STEP_NS / 2);
    for (real t = 0.0; t < EDGE_NS; t = t + STEP_NS) begin
      iload = 10e-6 + (30e-3 - 10e-6) * (t + STEP_NS) / EDGE_NS;
      #(STEP_NS);
    end
    #(WINDOW_NS - EDGE_NS + STEP_NS);

    reader.finish(undershoot, ok);
    if (!ok) $fatal(1, "parq_step_tb: the undershoot reader got no usable waveform");
    $display("undershoot_mv = %.4f", undershoot * 1e3);
    $finish;
  end

  // sample after the model's own step at each tick
  always #(STEP_NS) #(STEP_NS / 10) reader.sample($realtime, vout);

endmodule
