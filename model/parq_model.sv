// Real-number model of the PARQ regulator. One always loop integrates the states
// (amplifier output, Cc and its zero node, pass gate, output capacitor, divider tap,
// soft start) at a fixed step, and each block is its large-signal equation with
// parameters fitted from block simulations by model/model_bench.py. The test-mode
// controller runs as its RTL inside, and its mode lines act once vlogic is valid.

`timescale 1ns / 1ps

module parq_model #(
    parameter real COUT = 1e-6,
    parameter real ESR = 0.005,
    parameter real STEP_NS = 10.0,
    // start at the DC operating point of the load at the first step, rails up
    parameter bit START_SETTLED = 1'b0
) (
    input  real  vbias,     // V
    input  real  vin,       // V
    input  real  vref,      // V
    input  real  vlogic,    // V
    input  real  iload,     // A drawn from vout by the load
    input  real  vtpin,     // V held at tpin by the tester
    input  logic tm_clk,
    input  logic tm_data,
    input  logic rst_n,
    output real  vout,      // V
    output real  itpin,     // A sunk at tpin
    output logic pass_on,   // decoded mode lines of the controller inside
    output logic sense_on
);

  // Fitted parameters
  // Defaults from model/model_bench.py at tt (3.7 V, 1.8 V, 27 C) on the extracted core.
  // The comment names the deck of that run that each one comes from.
  real ut = 0.025865;  // the run's temperature
  real pass_is = 2.366e-3;  // follower deck, pass law
  real pass_vth = 0.57897;  // follower deck, pass law
  real pass_n = 1.4071;  // follower deck, pass law
  real pass_rs = 3.1954;  // follower deck, dropout sweep, plus the rails of spice/parq.sp
  real pass_cgs = 1.2423e-12;  // drive deck, gate charge against vout
  real pass_cgd = 4.7568e-13;  // drive deck, rest of the gate charge
  real copy_ratio = 0.020031;  // adapt deck
  real sense_ratio_low = 0.020077;  // adapt deck, 1 mA
  real sense_ratio_high = 0.020041;  // adapt deck, 30 mA
  real tail_fixed = 1.0274e-7;  // amplifier deck, pair sweep
  real tail_gain = 0.043085;  // adapt deck
  real adapt_knee = 6.9922e-5;  // adapt deck
  real drv_share = 0.45002;  // adapt deck
  real rz_share = 0.46882;  // adapt deck
  real boost_current = 4.981e-7;  // amplifier deck, pair sweep
  real boost_threshold = 0.050271;  // amplifier deck, pair sweep
  real ea_vlin = 0.089615;  // amplifier deck, pair sweep
  real ea_ispec = 9.5669e-6;  // amplifier deck, pair sweep with 3 uA more tail
  real ea_va = 51.583;  // amplifier deck, output sweep
  real ea_vbal = 2.5881;  // amplifier deck, output sweep
  real ea_headroom = 7e-5;  // amplifier deck, ea_out free
  real ea_cap = 3.2209e-13;  // amplifier deck, output admittance
  real cc = 2.0791e-11;  // amplifier deck, output admittance
  real cz_cap = 5.1476e-14;  // amplifier deck, output admittance
  real rz_is_p = 1.6882e-8;  // amplifier deck, Rz at four controls and the DC curve of cz
  real rz_is_n = 3.051e-7;  // amplifier deck, as rz_is_p
  real rz_vlin = 0.038784;  // amplifier deck, as rz_is_p
  real rz_q = 0.055509;  // amplifier deck, as rz_is_p
  real rz_fixed = 1.5683e-9;  // amplifier deck, as rz_is_p
  real sink_fixed = 1.0614e-7;  // drive deck
  real drv_vgs = 0.21423;  // follower deck
  real drv_slope = 0.03328;  // follower deck
  real drv_body = 0.15543;  // follower deck
  real drv_ilim = 5.9916e-6;  // drive deck
  real clamp_v = 1.4521;  // follower deck
  real pd_imax = 8.3586e-4;  // drive deck
  real pd_offset = -0.35513;  // drive deck
  real pd_slope = 0.080303;  // drive deck
  real div_ratio = 0.50003;  // divider deck
  real div_r = 7.9947e6;  // divider deck
  real div_cff = 1.9195e-12;  // divider deck
  real div_cfb = 3.1427e-13;  // divider deck
  real pok_vin = 0.60791;  // hold deck
  real bias_vmin = 2.2748;  // hold deck
  real ss_rate = 2509.4;  // hold deck, V/s
  real ss_vtp = 0.94821;  // amplifier deck, ea_out with ss at 0.5 V
  real ls_vmin = 1.408;  // hold deck

  // Parameter file
  localparam integer PARAM_COUNT = 48;

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) read_params(path);
    vout  = 0.0;
    itpin = 0.0;
  end

  task automatic read_params(input string path);
    integer fd, count, index;
    string name;
    reg [PARAM_COUNT-1:0] seen;
    real value;
    seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parq_model: cannot open parameter file %0s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, " %s %f", name, value);
      if (count == 2) begin
        set_param(name, value, index);
        if (seen[index]) $fatal(1, "parq_model: %0s gives %0s twice", path, name);
        seen[index] = 1'b1;
      end else if (count > 0 || !$feof(fd)) begin
        $fatal(1, "parq_model: unreadable line in %0s", path);
      end
    end
    $fclose(fd);
    for (int i = 0; i < PARAM_COUNT; i++)
      if (!seen[i]) $fatal(1, "parq_model: %0s lacks parameter %0s", path, param_name(i));
  endtask

  function automatic string param_name(input integer index);
    case (index)
      0: return "ut";
      1: return "pass_is";
      2: return "pass_vth";
      3: return "pass_n";
      4: return "pass_rs";
      5: return "pass_cgs";
      6: return "pass_cgd";
      7: return "copy_ratio";
      8: return "sense_ratio_low";
      9: return "sense_ratio_high";
      10: return "tail_fixed";
      11: return "tail_gain";
      12: return "adapt_knee";
      13: return "drv_share";
      14: return "rz_share";
      15: return "boost_current";
      16: return "boost_threshold";
      17: return "ea_vlin";
      18: return "ea_ispec";
      19: return "ea_va";
      20: return "ea_vbal";
      21: return "ea_headroom";
      22: return "ea_cap";
      23: return "cc";
      24: return "cz_cap";
      25: return "rz_is_p";
      26: return "rz_is_n";
      27: return "rz_vlin";
      28: return "rz_q";
      29: return "rz_fixed";
      30: return "sink_fixed";
      31: return "drv_vgs";
      32: return "drv_slope";
      33: return "drv_body";
      34: return "drv_ilim";
      35: return "clamp_v";
      36: return "pd_imax";
      37: return "pd_offset";
      38: return "pd_slope";
      39: return "div_ratio";
      40: return "div_r";
      41: return "div_cff";
      42: return "div_cfb";
      43: return "pok_vin";
      44: return "bias_vmin";
      45: return "ss_rate";
      46: return "ss_vtp";
      47: return "ls_vmin";
      default: return "";
    endcase
  endfunction

  task automatic set_param(input string name, input real value, output integer index);
    string known;
    index = -1;
    for (int i = 0; i < PARAM_COUNT; i++) begin
      known = param_name(i);
      if (name == known) index = i;
    end
    case (index)
      0: ut = value;
      1: pass_is = value;
      2: pass_vth = value;
      3: pass_n = value;
      4: pass_rs = value;
      5: pass_cgs = value;
      6: pass_cgd = value;
      7: copy_ratio = value;
      8: sense_ratio_low = value;
      9: sense_ratio_high = value;
      10: tail_fixed = value;
      11: tail_gain = value;
      12: adapt_knee = value;
      13: drv_share = value;
      14: rz_share = value;
      15: boost_current = value;
      16: boost_threshold = value;
      17: ea_vlin = value;
      18: ea_ispec = value;
      19: ea_va = value;
      20: ea_vbal = value;
      21: ea_headroom = value;
      22: ea_cap = value;
      23: cc = value;
      24: cz_cap = value;
      25: rz_is_p = value;
      26: rz_is_n = value;
      27: rz_vlin = value;
      28: rz_q = value;
      29: rz_fixed = value;
      30: sink_fixed = value;
      31: drv_vgs = value;
      32: drv_slope = value;
      33: drv_body = value;
      34: drv_ilim = value;
      35: clamp_v = value;
      36: pd_imax = value;
      37: pd_offset = value;
      38: pd_slope = value;
      39: div_ratio = value;
      40: div_r = value;
      41: div_cff = value;
      42: div_cfb = value;
      43: pok_vin = value;
      44: bias_vmin = value;
      45: ss_rate = value;
      46: ss_vtp = value;
      47: ls_vmin = value;
      default: $fatal(1, "parq_model: unknown parameter %0s", name);
    endcase
  endtask

  // Controller
  parq_tmc controller (
      .tm_clk  (tm_clk),
      .tm_data (tm_data),
      .rst_n   (rst_n),
      .pass_on (pass_on),
      .sense_on(sense_on)
  );

  // Device laws

  function automatic real softplus_squared(input real x);
    real s;
    s = (x > 40.0) ? x : $ln(1.0 + $exp(x));
    return s * s;
  endfunction

  // EKV, body on vout; negative when vout is above vin
  function automatic real pass_law(input real vgs, input real vds);
    real pinch;
    pinch = (vgs - pass_vth) / pass_n;
    return pass_is * (softplus_squared(pinch / (2.0 * ut)) - softplus_squared((pinch - vds) / (2.0 * ut)));
  endfunction

  // pass current with its series resistance, by Newton from the current of the step before
  // In triode the channel conductance exceeds 1/pass_rs, so a plain fixed-point iteration
  // would diverge. The root lies between zero and the current without pass_rs.
  function automatic real pass_current(input real gate, input real out, input real supply, input real guess);
    real current, bound, low, high, value, slope;
    bound = pass_law(gate - out, supply - out);
    low = (bound < 0.0) ? bound : 0.0;
    high = (bound < 0.0) ? 0.0 : bound;
    current = (guess < low) ? low : ((guess > high) ? high : guess);
    repeat (3) begin
      value = current - pass_law(gate - out, supply - out - current * pass_rs);
      slope = 1.0 + pass_rs * (pass_law(gate - out, supply - out - current * pass_rs + 1e-6)
                               - pass_law(gate - out, supply - out - current * pass_rs)) / 1e-6;
      current = current - value / slope;
      if (current < low) current = low;
      if (current > high) current = high;
    end
    return current;
  endfunction

  function automatic real adaptive_share(input real copy);
    return tail_gain * copy / (1.0 + copy / adapt_knee);
  endfunction

  function automatic real pair_range(input real tail);
    return ea_vlin * $sqrt((1.0 + tail / ea_ispec) / (1.0 + tail_fixed / ea_ispec));
  endfunction

  function automatic real clip(input real x, input real limit);
    return (x > limit) ? limit : ((x < -limit) ? -limit : x);
  endfunction

  function automatic real tanh(input real x);
    real e;
    e = $exp(2.0 * clip(x, 20.0));
    return (e - 1.0) / (e + 1.0);
  endfunction

  // class-AB followers on cz, each an EKV device around its share of the control current
  function automatic real softplus(input real x);
    return (x > 40.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real softplus_derivative_squared(input real x);
    return 2.0 * softplus(x) / (1.0 + $exp(-clip(x, 700.0)));
  endfunction

  function automatic real inverse_softplus_squared(input real y);
    return $ln($exp($sqrt(y)) - 1.0);
  endfunction

  // current out of cz for a deviation v from rest
  function automatic real rz_current(input real v, input real control);
    real quiescent;
    quiescent = rz_q * control;
    return rz_is_p * softplus_squared(inverse_softplus_squared(quiescent / rz_is_p) + v / (2.0 * rz_vlin))
         - rz_is_n * softplus_squared(inverse_softplus_squared(quiescent / rz_is_n) - v / (2.0 * rz_vlin));
  endfunction

  function automatic real rz_conductance(input real v, input real control);
    real quiescent;
    quiescent = rz_q * control;
    return (rz_is_p * softplus_derivative_squared(inverse_softplus_squared(quiescent / rz_is_p) + v / (2.0 * rz_vlin))
          + rz_is_n * softplus_derivative_squared(inverse_softplus_squared(quiescent / rz_is_n) - v / (2.0 * rz_vlin)))
          / (2.0 * rz_vlin);
  endfunction

  // follower output for its current, body effect included
  function automatic real follower_gate(input real ea, input real current);
    return (ea - drv_vgs - drv_slope * $ln(current / 1e-6) + drv_body * 1.2) / (1.0 + drv_body);
  endfunction

  function automatic real pulldown_current(input real ea, input real out);
    return pd_imax / (1.0 + $exp(clip((ea - out - pd_offset) / pd_slope, 60.0)));
  endfunction

  function automatic real sense_ratio(input real load);
    real share;
    if (load <= 1e-3) return sense_ratio_low;
    if (load >= 30e-3) return sense_ratio_high;
    share = $ln(load / 1e-3) / $ln(30.0);
    return sense_ratio_low + share * (sense_ratio_high - sense_ratio_low);
  endfunction

  // States
  real v_ea = 0.0;
  real v_cz = 0.0;  // Cc bottom plate, from its rest point
  real v_gate = 0.0;
  real v_cap = 0.0;
  real v_fb = 0.0;
  real v_ss = 0.0;
  real v_out = 0.0;
  real i_pass = 0.0;
  real dvout_last = 0.0;
  bit  settled = 1'b0;

  // Bias currents of the present pass current
  real i_copy, i_adapt, i_tail, i_sink, rz_control;
  real i_pulldown = 0.0;
  logic hold, bias_on, mode_pass, mode_sense;

  task automatic update_bias(input real pass, input real fb);
    i_copy = (pass > 0.0) ? copy_ratio * pass : 0.0;
    i_adapt = adaptive_share(i_copy);
    i_tail = tail_fixed + i_adapt;
    if (fb - vref > boost_threshold) i_tail = i_tail + boost_current;
    i_sink = sink_fixed + drv_share * i_adapt;
    rz_control = rz_fixed + rz_share * i_adapt;
  endtask

  // DC operating point at a load, regulating
  task automatic operating_point(input real load, output real out, output real gate, output real ea,
                                 output real fb, output real pass);
    real fraction, low, high, middle;
    out  = vref / div_ratio;
    pass = load + out / div_r;
    ea   = 0.0;
    repeat (6) begin
      update_bias(pass, vref);
      low  = out - 0.5;
      high = out + 3.0;
      repeat (60) begin
        middle = 0.5 * (low + high);
        if (pass_current(middle, out, vin, pass) < pass) low = middle;
        else high = middle;
      end
      gate = 0.5 * (low + high);
      ea = gate * (1.0 + drv_body) + drv_vgs + drv_slope * $ln(i_sink / 1e-6) - drv_body * 1.2;
      // finite gain leaves fb a little off vref
      fraction = clip((ea - ea_vbal) / ea_va, 0.99);
      fb = vref - pair_range(i_tail) * 0.5 * $ln((1.0 + fraction) / (1.0 - fraction));
      out = fb / div_ratio;
      pass = (load + out / div_r + pulldown_current(ea, out)) / (1.0 + copy_ratio);
    end
  endtask

  task automatic settle;
    operating_point(iload, v_out, v_gate, v_ea, v_fb, i_pass);
    v_cap = v_out;
    v_cz = 0.0;
    v_ss = vbias;
    dvout_last = 0.0;
  endtask

  // Time step
  localparam real DT = STEP_NS * 1e-9;

  always #(STEP_NS) begin
    real i_amp, drive_ea, drive_cz, c_ea, c_cz, det, delta_ea, delta_cz;
    real gate_target, gate_top, gate_step, charge, dvout, prev_out;
    real i_net, i_sense, g_net, out, vds;

    if (START_SETTLED && !settled) settle();
    settled = 1'b1;

    // Supplies, hold and soft start
    bias_on = vbias > bias_vmin;
    hold = !bias_on || vin < pok_vin;
    mode_pass = pass_on === 1'b1 && vlogic > ls_vmin && bias_on;
    mode_sense = sense_on === 1'b1 && vlogic > ls_vmin && bias_on;
    if (hold) v_ss = 0.0;
    else if (v_ss < vbias) v_ss = v_ss + ss_rate * DT;

    update_bias(i_pass, v_fb);
    if (!bias_on) begin
      i_tail = 0.0;
      i_sink = 0.0;
    end

    // Amplifier into ea_out, Cc and Rz
    // Rz is stepped backward-linearized, because its class-AB conductance can rise by
    // decades within one step of a large swing.
    i_amp = i_tail * tanh((vref - v_fb) / pair_range(i_tail)) - (v_ea - ea_vbal) * i_tail / ea_va;
    drive_ea = i_amp * DT;
    drive_cz = -rz_current(v_cz, rz_control) * DT;
    c_ea = ea_cap + cc;
    c_cz = cz_cap + cc + DT * rz_conductance(v_cz, rz_control);
    det = c_ea * c_cz - cc * cc;
    delta_ea = (c_cz * drive_ea + cc * drive_cz) / det;
    delta_cz = (cc * drive_ea + c_ea * drive_cz) / det;
    v_ea = v_ea + delta_ea;
    v_cz = v_cz + delta_cz;

    // ea_out range, pass-on pull-up and soft-start hold
    if (mode_pass) v_ea = vbias;
    if (v_ea > v_ss + ss_vtp) v_ea = v_ss + ss_vtp;
    if (v_ea > vbias - ea_headroom && !mode_pass) v_ea = vbias - ea_headroom;
    if (v_ea < 0.0) v_ea = 0.0;

    // Driver: follower with its pull-up limit against the fixed and adaptive sink
    // Cgs is bootstrapped by vout, so its share of the gate charge follows the last output step.
    gate_target = (i_sink > 0.0) ? follower_gate(v_ea, i_sink) : 0.0;
    charge = pass_cgs * dvout_last;
    if (gate_target > v_gate && !hold) gate_step = ((drv_ilim - i_sink) * DT + charge) / (pass_cgs + pass_cgd);
    else gate_step = (-i_sink * DT + charge) / (pass_cgs + pass_cgd);
    if (gate_target > v_gate) v_gate = (v_gate + gate_step > gate_target) ? gate_target : v_gate + gate_step;
    else v_gate = (v_gate + gate_step < gate_target) ? gate_target : v_gate + gate_step;

    // Gate clamps and the hold
    gate_top = ((v_out < vin) ? v_out : vin) + clamp_v;
    if (v_gate > gate_top && bias_on) v_gate = gate_top;
    if (hold && v_gate > v_out) v_gate = v_out;
    if (v_gate < 0.0) v_gate = 0.0;

    // Pull-down and sense path
    i_pulldown = bias_on ? pulldown_current(v_ea, v_out) : 0.0;
    i_sense = 0.0;
    if (mode_sense && i_pass > 0.0 && vtpin > vin) i_sense = sense_ratio(i_pass) * i_pass;

    // Output node through the ESR, by Newton
    prev_out = v_out;
    out = v_out;
    repeat (2) begin
      i_pass = pass_current(v_gate, out, vin, i_pass);
      i_net = i_pass * (1.0 + copy_ratio) + i_sense - iload - out / div_r - i_pulldown;
      vds = vin - out - i_pass * pass_rs;
      g_net = (i_pass - pass_law(v_gate - out - 1e-4, vds - 1e-4)) / 1e-4 * (1.0 + copy_ratio) + 1.0 / div_r;
      out = out - (out - v_cap - ESR * i_net) / (1.0 + ESR * g_net);
    end
    i_pass = pass_current(v_gate, out, vin, i_pass);
    i_net = i_pass * (1.0 + copy_ratio) + i_sense - iload - out / div_r - i_pulldown;
    v_out = out;
    v_cap = v_cap + i_net * DT / COUT;

    // Divider tap with Cff
    dvout = v_out - prev_out;
    v_fb = v_fb + (((v_out - v_fb) / (div_r * (1.0 - div_ratio)) - v_fb / (div_r * div_ratio)) * DT
        + div_cff * dvout) / (div_cff + div_cfb);
    dvout_last = dvout;

    vout  = v_out;
    itpin = i_sense;
  end

  // Small-signal loop gain
  // The loop is opened at fb and the gain is taken from the same equations, linearized
  // at the DC operating point of a load. linearize() sets the point, loop_gain() returns
  // the gain at one frequency, positive at DC for negative feedback.
  real lin_gm_ea, lin_go, lin_rz, lin_gm_f, lin_gm_p, lin_gds_p, lin_g_pd;

  task automatic linearize(input real load);
    real out, gate, ea, fb, pass, x, range_v, vds, e;
    operating_point(load, out, gate, ea, fb, pass);
    update_bias(pass, fb);
    range_v = pair_range(i_tail);
    x = tanh((vref - fb) / range_v);
    lin_gm_ea = i_tail / range_v * (1.0 - x * x);
    lin_go = i_tail / ea_va;
    lin_rz = 1.0 / rz_conductance(0.0, rz_control);
    lin_gm_f = i_sink / drv_slope;
    vds = vin - out - pass * pass_rs;
    lin_gm_p = (pass_law(gate - out + 1e-5, vds) - pass_law(gate - out - 1e-5, vds)) / 2e-5;
    lin_gds_p = (pass_law(gate - out, vds + 1e-5) - pass_law(gate - out, vds - 1e-5)) / 2e-5;
    lin_gm_p = lin_gm_p / (1.0 + lin_gds_p * pass_rs);
    lin_gds_p = lin_gds_p / (1.0 + lin_gds_p * pass_rs);
    e = $exp(clip((ea - out - pd_offset) / pd_slope, 60.0));
    lin_g_pd = pd_imax * e / ((1.0 + e) * (1.0 + e)) / pd_slope;
  endtask

  task automatic complex_divide(input real ar, input real ai, input real br, input real bi,
                                output real qr, output real qi);
    real d;
    d  = br * br + bi * bi;
    qr = (ar * br + ai * bi) / d;
    qi = (ai * br - ar * bi) / d;
  endtask

  task automatic loop_gain(input real frequency, output real gain_re, output real gain_im);
    real w, gm_out, yr, yi, nr, ni, dr, di, br, bi;
    real a11r, a11i, a12r, a12i, a21r, a21i, a22r, a22i, detr, deti, numr, numi, vor, voi;
    real hr, hi, zr, zi, tr, ti;
    w = 2.0 * 3.14159265358979 * frequency;

    // ea_out admittance: ro, own capacitance, and Cc with Rz and the bottom plate
    complex_divide(-w * w * cc * lin_rz * cz_cap, w * cc, 1.0, w * lin_rz * (cz_cap + cc), br, bi);
    yr = lin_go + br;
    yi = w * ea_cap + bi;

    // output admittance: Cout with its ESR, the divider, the pass output and the pull-down
    complex_divide(0.0, w * COUT, 1.0, w * COUT * ESR, br, bi);
    complex_divide(1.0 / (div_r * (1.0 - div_ratio)) / (div_r * div_ratio) - w * w * div_cff * div_cfb,
                   w * (div_cff / (div_r * div_ratio) + div_cfb / (div_r * (1.0 - div_ratio))),
                   1.0 / (div_r * (1.0 - div_ratio)) + 1.0 / (div_r * div_ratio), w * (div_cff + div_cfb),
                   nr, ni);
    gm_out = lin_gm_p * (1.0 + copy_ratio);
    br = br + nr + lin_gds_p * (1.0 + copy_ratio) + lin_g_pd;
    bi = bi + ni;

    // gate and vout for a unit ea_out
    a11r = lin_gm_f * (1.0 + drv_body);
    a11i = w * (pass_cgs + pass_cgd);
    a12r = 0.0;
    a12i = -w * pass_cgs;
    a21r = -gm_out;
    a21i = -w * pass_cgs;
    a22r = br + gm_out;
    a22i = bi + w * pass_cgs;
    detr = a11r * a22r - a11i * a22i - (a12r * a21r - a12i * a21i);
    deti = a11r * a22i + a11i * a22r - (a12r * a21i + a12i * a21r);
    numr = a11r * lin_g_pd - a21r * lin_gm_f;
    numi = a11i * lin_g_pd - a21i * lin_gm_f;
    complex_divide(numr, numi, detr, deti, vor, voi);

    // divider to fb
    complex_divide(1.0 / (div_r * (1.0 - div_ratio)), w * div_cff,
                   1.0 / (div_r * (1.0 - div_ratio)) + 1.0 / (div_r * div_ratio), w * (div_cff + div_cfb), hr, hi);

    // gm / Y_ea * vout * H
    complex_divide(lin_gm_ea, 0.0, yr, yi, zr, zi);
    tr = zr * vor - zi * voi;
    ti = zr * voi + zi * vor;
    gain_re = tr * hr - ti * hi;
    gain_im = tr * hi + ti * hr;
  endtask

endmodule
