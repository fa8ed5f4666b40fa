// The model over the phase-margin grid: every load, Cout and ESR, a load step to
// 30 mA from each load and the loop's phase margin at that load

`timescale 1ns / 1ps

module parq_grid_tb;

  localparam real STEP_NS = 10.0;
  localparam real STEP_AT_NS = 10000.0;
  localparam real EDGE_NS = 1000.0;
  localparam real WINDOW_NS = 40000.0;
  localparam integer LOADS = 11;
  localparam integer COUTS = 5;
  localparam integer ESRS = 3;
  localparam integer CASES = LOADS * COUTS * ESRS;

  function automatic real load_of(input integer index);
    case (index % LOADS)
      0: return 0.0;
      1: return 1e-6;
      2: return 3e-6;
      3: return 10e-6;
      4: return 30e-6;
      5: return 100e-6;
      6: return 300e-6;
      7: return 1e-3;
      8: return 3e-3;
      9: return 10e-3;
      default: return 30e-3;
    endcase
  endfunction

  function automatic real cout_of(input integer index);
    case ((index / LOADS) % COUTS)
      0: return 0.5e-6;
      1: return 1e-6;
      2: return 2.2e-6;
      3: return 3.3e-6;
      default: return 4.7e-6;
    endcase
  endfunction

  function automatic real esr_of(input integer index);
    case (index / (LOADS * COUTS))
      0: return 0.005;
      1: return 0.05;
      default: return 0.5;
    endcase
  endfunction

  // a step to 30 mA starts from 10 uA in the 30 mA case
  function automatic real step_from(input integer index);
    return (load_of(index) >= 30e-3) ? 10e-6 : load_of(index);
  endfunction

  real vbias, vin, vref, vlogic, vtpin;
  logic tm_clk = 1'b0, tm_data = 1'b0, rst_n = 1'b0;
  real undershoot[CASES];
  real margin[CASES];
  bit  case_ok[CASES];

  parq_worst_case worst_undershoot ();
  parq_worst_case worst_margin ();

  initial begin
    if (!$value$plusargs("vbias=%f", vbias)) $fatal(1, "parq_grid_tb: no +vbias");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "parq_grid_tb: no +vin");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "parq_grid_tb: no +vref");
    vlogic = 1.8;
    vtpin = vbias;
    #(STEP_NS / 2) rst_n = 1'b1;
  end

  genvar index;
  generate
    for (index = 0; index < CASES; index++) begin : grid
      real iload, vout, itpin;
      logic pass_on, sense_on;

      parq_model #(
          .COUT(cout_of(index)),
          .ESR(esr_of(index)),
          .STEP_NS(STEP_NS),
          .START_SETTLED(1'b1)
      ) model (
          .vbias(vbias), .vin(vin), .vref(vref), .vlogic(vlogic), .iload(iload), .vtpin(vtpin),
          .tm_clk(tm_clk), .tm_data(tm_data), .rst_n(rst_n),
          .vout(vout), .itpin(itpin), .pass_on(pass_on), .sense_on(sense_on)
      );
      parq_undershoot_reader undershoot_reader ();
      parq_phase_margin_reader margin_reader ();

      initial begin
        real gain_re, gain_im, frequency, crossing;
        bit margin_ok, step_ok;
        iload = step_from(index);
        undershoot_reader.start(STEP_AT_NS, WINDOW_NS);

        // loop gain at the case's own load, 20 points a decade from 1 uHz to 100 MHz
        #1;
        model.linearize(load_of(index));
        margin_reader.start();
        for (integer point = 0; point <= 280; point++) begin
          frequency = 1e-6 * 10.0 ** (point / 20.0);
          model.loop_gain(frequency, gain_re, gain_im);
          margin_reader.add(frequency, gain_re, gain_im);
        end
        margin_reader.finish(margin[index], crossing, margin_ok);

        #(STEP_AT_NS - 1);
        for (real t = 0.0; t < EDGE_NS; t = t + STEP_NS) begin
          iload = step_from(index) + (30e-3 - step_from(index)) * (t + STEP_NS) / EDGE_NS;
          #(STEP_NS);
        end
        #(WINDOW_NS - EDGE_NS + STEP_NS);
        undershoot_reader.finish(undershoot[index], step_ok);
        case_ok[index] = margin_ok && step_ok;
        $display("case %0d load %.0e A cout %.1e F esr %.3f ohm: pm %.2f deg at %.3g Hz, undershoot %.2f mV, %s",
                 index, load_of(index), cout_of(index), esr_of(index), margin[index], crossing,
                 undershoot[index] * 1e3, case_ok[index] ? "ok" : "FAILED");
      end

      always #(STEP_NS) #(STEP_NS / 10) undershoot_reader.sample($realtime, vout);
    end
  endgenerate

  initial begin
    integer done;
    #(STEP_AT_NS + WINDOW_NS + 2 * STEP_NS);
    worst_undershoot.start();
    worst_margin.start();
    done = 0;
    for (integer i = 0; i < CASES; i++) begin
      if (case_ok[i]) begin
        worst_undershoot.take(undershoot[i]);
        worst_margin.take(margin[i]);
        done = done + 1;
      end
    end
    if (done == 0) $fatal(1, "parq_grid_tb: no case gave both figures");
    $display("grid_cases = %0d", done);
    $display("grid_undershoot_mv = %.4f", worst_undershoot.highest * 1e3);
    $display("grid_pm_deg = %.4f", worst_margin.lowest);
    $finish;
  end

endmodule
