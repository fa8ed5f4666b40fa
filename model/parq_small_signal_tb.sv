// The model's small-signal figures: rejection of vin at 1 kHz and 1 mA with 1 uF and
// 5 mOhm, as the rejection bench takes it, and the phase margin of one case of the grid

`timescale 1ns / 1ps

module parq_small_signal_tb;

  // the case, set with iverilog -P
  parameter real CASE_COUT = 0.0;
  parameter real CASE_ESR = -1.0;

  real vbias, vin, vref, vlogic, vtpin, case_load;
  real line_load = 1e-3, line_vout, line_itpin, case_vout, case_itpin;
  logic tm_clk = 1'b0, tm_data = 1'b0, rst_n = 1'b0;
  logic line_pass_on, line_sense_on, case_pass_on, case_sense_on;

  parq_model #(.COUT(1e-6), .ESR(0.005), .START_SETTLED(1'b1)) line_model (
      .vbias(vbias), .vin(vin), .vref(vref), .vlogic(vlogic), .iload(line_load), .vtpin(vtpin),
      .tm_clk(tm_clk), .tm_data(tm_data), .rst_n(rst_n),
      .vout(line_vout), .itpin(line_itpin), .pass_on(line_pass_on), .sense_on(line_sense_on)
  );
  parq_model #(.COUT(CASE_COUT), .ESR(CASE_ESR), .START_SETTLED(1'b1)) case_model (
      .vbias(vbias), .vin(vin), .vref(vref), .vlogic(vlogic), .iload(case_load), .vtpin(vtpin),
      .tm_clk(tm_clk), .tm_data(tm_data), .rst_n(rst_n),
      .vout(case_vout), .itpin(case_itpin), .pass_on(case_pass_on), .sense_on(case_sense_on)
  );
  parq_rejection_reader rejection_reader ();
  parq_phase_margin_reader margin_reader ();

  initial begin
    real gain_re, gain_im, frequency, rejection, margin, crossing;
    bit ok;
    if (!$value$plusargs("vbias=%f", vbias)) $fatal(1, "parq_small_signal_tb: no +vbias");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "parq_small_signal_tb: no +vin");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "parq_small_signal_tb: no +vref");
    if (!$value$plusargs("case_load=%f", case_load)) $fatal(1, "parq_small_signal_tb: no +case_load");
    if (CASE_COUT <= 0.0 || CASE_ESR < 0.0) $fatal(1, "parq_small_signal_tb: set CASE_COUT and CASE_ESR");
    vlogic = 1.8;
    vtpin = vbias;
    #1;

    line_model.linearize(line_load);
    line_model.line_gain(1e3, gain_re, gain_im);
    rejection_reader.take(gain_re, gain_im, rejection, ok);
    if (!ok) $fatal(1, "parq_small_signal_tb: the line gain at 1 kHz is not a finite, nonzero number");

    // 20 points a decade from 1 uHz to 100 MHz, as in the grid
    case_model.linearize(case_load);
    margin_reader.start();
    for (integer point = 0; point <= 280; point++) begin
      frequency = 1e-6 * 10.0 ** (point / 20.0);
      case_model.loop_gain(frequency, gain_re, gain_im);
      margin_reader.add(frequency, gain_re, gain_im);
    end
    margin_reader.finish(margin, crossing, ok);
    if (!ok) $fatal(1, "parq_small_signal_tb: the case's loop gain gave no phase margin");

    $display("psrr_1k_db = %.4f", rejection);
    $display("case_pm_deg = %.4f", margin);
    $display("case_crossing_hz = %.4g", crossing);
    $finish;
  end

endmodule
