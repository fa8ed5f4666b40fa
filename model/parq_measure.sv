// Measurements on the PARQ model's waveforms and small-signal gains

`timescale 1ns / 1ps

// Undershoot: the output 1 us before the step against its lowest point in the window
// after the step starts, in volts, as the load_step bench measures it.
module parq_undershoot_reader #(
    parameter real LEAD_NS = 1000.0
);

  real step_ns, window_ns, baseline, lowest, last_ns;
  bit  have_before, have_window, bad;

  task automatic start(input real step_at_ns, input real window_length_ns);
    step_ns = step_at_ns;
    window_ns = window_length_ns;
    have_before = 1'b0;
    have_window = 1'b0;
    bad = 1'b0;
    last_ns = -1.0e30;
  endtask

  task automatic sample(input real time_ns, input real value);
    if (value != value || value > 1e30 || value < -1e30 || time_ns <= last_ns) bad = 1'b1;
    last_ns = time_ns;
    if (time_ns <= step_ns - LEAD_NS) begin
      baseline = value;
      have_before = 1'b1;
    end
    if (time_ns >= step_ns && time_ns <= step_ns + window_ns) begin
      if (!have_window || value < lowest) lowest = value;
      have_window = 1'b1;
    end
  endtask

  task automatic finish(output real undershoot, output bit ok);
    ok = have_before && have_window && !bad;
    undershoot = ok ? baseline - lowest : 0.0;
  endtask

endmodule

// Phase margin at every 0 dB crossing of a loop gain given point by point with rising
// frequency, and the worst of them. The margin is the angle between the gain and -1,
// so a phase that has wound past 180 degrees is judged by where it stands. A loop that
// starts more than 135 degrees from 0 is positive feedback and is refused.
module parq_phase_margin_reader;

  real last_frequency, last_db, last_phase, worst, worst_frequency;
  integer points, crossings;
  bit bad;

  function automatic real wrap(input real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  task automatic start;
    points = 0;
    crossings = 0;
    bad = 1'b0;
    worst = 1.0e30;
    worst_frequency = 0.0;
  endtask

  task automatic add(input real frequency, input real gain_re, input real gain_im);
    real db, phase, share, at_frequency, at_phase, margin, magnitude;
    if (frequency != frequency || gain_re != gain_re || gain_im != gain_im ||
        frequency <= 0.0 || (points > 0 && frequency <= last_frequency)) begin
      bad = 1'b1;
      return;
    end
    magnitude = $sqrt(gain_re * gain_re + gain_im * gain_im);
    if (magnitude > 1e300) begin
      bad = 1'b1;
      return;
    end
    db = 20.0 * $log10((magnitude > 1e-300) ? magnitude : 1e-300);
    phase = $atan2(gain_im, gain_re) * 180.0 / 3.14159265358979;
    if (points == 0) begin
      if (phase > 135.0 || phase < -135.0) bad = 1'b1;
    end else begin
      phase = last_phase + wrap(phase - last_phase);
      if ((last_db > 0.0) != (db > 0.0)) begin
        share = last_db / (last_db - db);
        at_frequency = $exp($ln(last_frequency) + share * ($ln(frequency) - $ln(last_frequency)));
        at_phase = last_phase + share * (phase - last_phase);
        margin = 180.0 - ((wrap(at_phase) < 0.0) ? -wrap(at_phase) : wrap(at_phase));
        crossings = crossings + 1;
        if (margin < worst) begin
          worst = margin;
          worst_frequency = at_frequency;
        end
      end
    end
    last_frequency = frequency;
    last_db = db;
    last_phase = phase;
    points = points + 1;
  endtask

  task automatic finish(output real margin, output real crossing_frequency, output bit ok);
    ok = !bad && points >= 2 && crossings > 0;
    margin = ok ? worst : 0.0;
    crossing_frequency = worst_frequency;
  endtask

endmodule

// Worst of a figure over cases: the largest undershoot and the smallest margin
module parq_worst_case;

  real highest, lowest;
  integer taken;

  task automatic start;
    taken = 0;
  endtask

  task automatic take(input real value);
    if (taken == 0 || value > highest) highest = value;
    if (taken == 0 || value < lowest) lowest = value;
    taken = taken + 1;
  endtask

endmodule

// Dropout: vin less the output where the output first falls 2% under its value at the
// start of the ramp, both interpolated between samples, as the dropout bench takes it
module parq_dropout_reader;

  real nominal, level, last_ns, last_vin, last_vout, dropout;
  bit  have_nominal, have_last, found, bad;

  task automatic start(input real nominal_vout);
    nominal = nominal_vout;
    level = 0.98 * nominal_vout;
    have_nominal = nominal_vout == nominal_vout && nominal_vout > 0.0 && nominal_vout < 1e30;
    have_last = 1'b0;
    found = 1'b0;
    bad = 1'b0;
  endtask

  task automatic sample(input real time_ns, input real vin, input real vout);
    real share;
    if (time_ns != time_ns || vin != vin || vout != vout || vin > 1e30 || vin < -1e30 ||
        vout > 1e30 || vout < -1e30 || (have_last && time_ns <= last_ns)) begin
      bad = 1'b1;
      return;
    end
    if (!found && have_nominal && have_last && last_vout > level && vout <= level) begin
      share = (last_vout - level) / (last_vout - vout);
      dropout = last_vin + share * (vin - last_vin) - level;
      found = 1'b1;
    end
    last_ns = time_ns;
    last_vin = vin;
    last_vout = vout;
    have_last = 1'b1;
  endtask

  task automatic finish(output real value, output bit ok);
    ok = have_nominal && found && !bad;
    value = ok ? dropout : 0.0;
  endtask

endmodule

// Rejection in dB of a closed-loop gain from the input to the output; a gain that is not
// a finite, nonzero number has none
module parq_rejection_reader;

  task automatic take(input real gain_re, input real gain_im, output real rejection_db, output bit ok);
    real magnitude;
    magnitude = $sqrt(gain_re * gain_re + gain_im * gain_im);
    ok = magnitude == magnitude && magnitude > 1e-300 && magnitude < 1e300;
    rejection_db = ok ? -20.0 * $log10(magnitude) : 0.0;
  endtask

endmodule
