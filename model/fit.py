"""Parameter fits of the real-number model from the block decks of model_bench.py."""

import math
import re

import numpy

# sweep settings shared with the decks
TAIL_STEPS = [0.0, 3e-6]
RZ_STEPS = [0.0, 0.05e-6, 0.5e-6, 2e-6]
CZ_SMALL = 20e-9
CZ_LARGE = 2e-6
STEP_AT_US = 100
STEP_WINDOW_US = 50
ADAPT_LOADS = [10e-6, 100e-6, 1e-3, 3e-3, 10e-3, 30e-3]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def figure(log, name):
    """Last value printed as `name = number`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
    if not found:
        raise FitError(f"no figure {name} in the simulation's output")
    value = float(found[-1])
    if not math.isfinite(value):
        raise FitError(f"figure {name} is not finite")
    return value


def read_columns(path, vectors, complex_values=False):
    """wrdata output: the scale and each vector, as arrays."""
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        width = 3 if complex_values else 2
        if len(words) != width * vectors:
            raise FitError(f"{path.name}:{number}: expected {width * vectors} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path.name}:{number}: not a number") from None
    if len(rows) < 5:
        raise FitError(f"{path.name} holds fewer than five points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise FitError(f"{path.name} holds a value that is not finite")
    if complex_values:
        return table[:, 0], table[:, 1] + 1j * table[:, 2]
    return table[:, 0], [table[:, 2 * index + 1] for index in range(vectors)]


def interpolate(x, y, at):
    order = numpy.argsort(x)
    x, y = x[order], y[order]
    if at < x[0] or at > x[-1]:
        raise FitError(f"{at:g} lies outside the swept range {x[0]:g} to {x[-1]:g}")
    return float(numpy.interp(at, x, y))


def crossing(x, y, level):
    """First x where y passes level, interpolated."""
    for index in range(len(x) - 1):
        low, high = y[index] - level, y[index + 1] - level
        if low == 0:
            return float(x[index])
        if low * high < 0:
            return float(x[index] + (x[index + 1] - x[index]) * low / (low - high))
    raise FitError(f"the curve never reaches {level:g}")


def levenberg(residual, start, iterations=200):
    """Least squares by Levenberg-Marquardt with a numerical Jacobian."""
    params = numpy.array(start, dtype=float)
    damping = 1e-3
    error = residual(params)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = numpy.empty((len(error), len(params)))
        for index in range(len(params)):
            step = 1e-6 * max(1.0, abs(params[index]))
            moved = params.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            try:
                delta = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-30), -gradient)
            except numpy.linalg.LinAlgError:
                damping *= 10
                continue
            trial = params + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if numpy.isfinite(trial_cost) and trial_cost < cost:
                params, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                return params, cost
        if numpy.max(numpy.abs(delta)) < 1e-10:
            break
    return params, cost


def softplus_squared(x):
    return numpy.logaddexp(0.0, x) ** 2


def ekv_current(specific, threshold, slope, ut, vgs, vds):
    pinch = (vgs - threshold) / slope
    return specific * (softplus_squared(pinch / (2 * ut)) - softplus_squared((pinch - vds) / (2 * ut)))


# Block fits


def fit_pass(folder, vin, ut):
    _, (gate, current) = read_columns(folder / "follower_free.txt", 2)
    # The clamp's bias unit also flows into vin, so currents under 1 uA are left out.
    keep = (current > 1e-6) & (current < 40e-3)
    if keep.sum() < 10:
        raise FitError("the pass sweep holds too few points between 1 uA and 40 mA")
    vgs, measured = gate[keep] - 1.2, current[keep]
    vds = vin - 1.2

    def residual(p):
        model = ekv_current(math.exp(p[0]), p[1], p[2], ut, vgs, vds)
        return numpy.log(numpy.maximum(model, 1e-30)) - numpy.log(measured)

    (log_specific, threshold, slope), _ = levenberg(residual, [math.log(1e-3), 0.4, 1.3])
    worst = float(numpy.max(numpy.abs(residual([log_specific, threshold, slope]))))
    if worst > 0.5:
        raise FitError(f"the pass law misses the pass sweep by {100 * (math.exp(worst) - 1):.0f}%")
    return math.exp(log_specific), threshold, slope


def fit_dropout(folder, specific, threshold, slope, ut):
    vin_points, (gate, current) = read_columns(folder / "dropout.txt", 2)
    vds = vin_points - 1.2
    keep = (vds > 0.02) & (vds < 0.3)
    if keep.sum() < 5:
        raise FitError("the dropout sweep holds too few points")
    vgs, vds, measured = gate[keep] - 1.2, vds[keep], current[keep]

    def cost(series):
        model = numpy.empty_like(measured)
        for index, (gs, ds) in enumerate(zip(vgs, vds)):
            value = measured[index]
            for _ in range(30):
                value = ekv_current(specific, threshold, slope, ut, gs, ds - value * series)
            model[index] = value
        return float(numpy.sum((model / measured - 1) ** 2))

    low, high = 0.0, 20.0
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    return 0.5 * (low + high)


def fit_follower(folder, sink_fixed):
    ea, (gate_free, current_free) = read_columns(folder / "follower_free.txt", 2)
    ea_sink, (gate_sink, _) = read_columns(folder / "follower_sink.txt", 2)
    # gate range of regulation, from no load to 30 mA
    keep = (current_free > 1e-7) & (current_free < 40e-3)
    gate = gate_free[keep]
    drop = ea[keep] - gate
    body, offset = numpy.polyfit(gate - 1.2, drop, 1)
    drop_sink = ea_sink - gate_sink
    middle = float(numpy.median(gate))
    extra = interpolate(gate_sink, drop_sink, middle) - interpolate(gate, drop, middle)
    slope = extra / math.log((sink_fixed + 3e-6) / sink_fixed)
    if slope <= 0:
        raise FitError("the follower's Vgs does not rise with its current")
    # referred to 1 uA
    vgs_1u = offset - slope * math.log(sink_fixed / 1e-6)
    return vgs_1u, slope, body


def fit_pulldown(folder):
    ea, (current,) = read_columns(folder / "pulldown.txt", 1)
    maximum = float(current[0])
    if maximum <= 0:
        raise FitError("the pull-down sinks nothing with ea_out at 0")
    share = current / maximum
    keep = (share > 0.05) & (share < 0.95)
    if keep.sum() < 3:
        raise FitError("the pull-down sweep has too few points in its turn-on")
    # logistic: ln(1/share - 1) = (ea - middle) / slope
    gradient, intercept = numpy.polyfit(ea[keep], numpy.log(1 / share[keep] - 1), 1)
    if gradient <= 0:
        raise FitError("the pull-down does not fall as ea_out rises")
    return maximum, -intercept / gradient - 1.2, 1 / gradient


def fit_pair(folder, vref, index):
    fb, (current,) = read_columns(folder / f"pair_{index}.txt", 1)
    error = fb - vref
    tail = float(current[numpy.argmin(error)])
    zero = int(numpy.argmin(numpy.abs(error)))
    gm = -(current[zero + 1] - current[zero - 1]) / (fb[zero + 1] - fb[zero - 1])
    if tail <= 0 or gm <= 0:
        raise FitError("the input pair's output current has the wrong sign")
    return tail, tail / gm, error, current


def fit_output(folder, tail):
    ea, (current,) = read_columns(folder / "output.txt", 1)
    gradient, intercept = numpy.polyfit(ea, current, 1)
    if gradient >= 0:
        raise FitError("the amplifier's output conductance is not positive")
    return tail / -gradient, -intercept / gradient


def output_admittance(params, omega):
    conductance, ea_cap, cc, rz, cz_cap = numpy.exp(numpy.clip(params, -100.0, 100.0))
    s = 1j * omega
    return conductance + s * ea_cap + s * cc * (1 + s * rz * cz_cap) / (1 + s * rz * (cz_cap + cc))


def fit_zout(folder, index):
    frequency, impedance = read_columns(folder / f"zout_{index}.txt", 1, complex_values=True)
    measured = 1 / impedance
    omega = 2 * math.pi * frequency
    capacitance = measured.imag / omega
    start = [math.log(max(measured.real[0], 1e-15)), math.log(max(capacitance[-1], 1e-15)),
             math.log(max(capacitance.max(), 1e-14)), math.log(1e7), math.log(1e-13)]

    def residual(p):
        difference = (output_admittance(p, omega) - measured) / numpy.abs(measured)
        return numpy.concatenate([difference.real, difference.imag])

    best = None
    for rz_guess in (1e5, 1e6, 1e7, 1e8, 1e9):
        start[3] = math.log(rz_guess)
        with numpy.errstate(all="ignore"):
            params, cost = levenberg(residual, start)
        if best is None or cost < best[1]:
            best = (params, cost)
    params, cost = best
    worst = float(numpy.max(numpy.abs(residual(params))))
    if worst > 0.1:
        raise FitError(f"the amplifier's output admittance misses its fit by {100 * worst:.0f}% at index {index}")
    return numpy.exp(params)


def softplus_derivative_squared(x):
    """d/dx of softplus(x)**2."""
    return 2 * numpy.logaddexp(0.0, x) / (1 + numpy.exp(-x))


def inverse_softplus_squared(y):
    return numpy.log(numpy.expm1(numpy.sqrt(y)))


def rz_followers(params, control, deviation):
    """Current out of cz from the class-AB followers, and their small-signal Rz."""
    is_p, is_n, linear, share, fixed = numpy.exp(params)
    quiescent = share * (fixed + control)
    x_p = inverse_softplus_squared(quiescent / is_p)
    x_n = inverse_softplus_squared(quiescent / is_n)
    current = (is_p * softplus_squared(x_p + deviation / (2 * linear))
               - is_n * softplus_squared(x_n - deviation / (2 * linear)))
    resistance = 2 * linear / (is_p * softplus_derivative_squared(x_p) + is_n * softplus_derivative_squared(x_n))
    return current, resistance


def fit_rz(folder, controls, resistances):
    """Both followers' strength, their slope and the control's share, from the Rz of each
    control current and the DC curve of cz at no adaptive control."""
    currents, voltages = [], []
    for name in ("cz_small.txt", "cz_large.txt"):
        current, (voltage,) = read_columns(folder / name, 1)
        rest = interpolate(current, voltage, 0.0)
        keep = current != 0
        currents.append(current[keep])
        voltages.append(voltage[keep] - rest)
    currents, deviations = numpy.concatenate(currents), numpy.concatenate(voltages)
    controls, resistances = numpy.array(controls), numpy.array(resistances)

    def residual(p):
        current, _ = rz_followers(p, 0.0, deviations)
        _, resistance = rz_followers(p, controls, 0.0)
        return numpy.concatenate([numpy.arcsinh(current / 1e-9) - numpy.arcsinh(currents / 1e-9),
                                  3 * numpy.log(resistance / resistances)])

    start = numpy.log([3e-8, 3e-8, 0.05, 0.05, 2e-9])
    with numpy.errstate(all="ignore"):
        params, _ = levenberg(residual, start)
        worst = numpy.max(numpy.abs(residual(params)[-len(controls):])) / 3
    if not numpy.isfinite(worst) or worst > 0.3:
        raise FitError(f"the class-AB law misses Rz by {100 * (math.exp(worst) - 1):.0f}%")
    return dict(zip(("rz_is_p", "rz_is_n", "rz_vlin", "rz_q", "rz_fixed"), numpy.exp(params)))


def fit_adapt(folder):
    _, (passed, copy, tail, drive, rz, tpin) = read_columns(folder / "adapt.txt", 6)
    copy, tail, drive, rz, tpin = (numpy.abs(values) for values in (copy, tail, drive, rz, tpin))
    at = {load: [interpolate(passed, values, load) for values in (copy, tail, drive, rz, tpin)]
          for load in ADAPT_LOADS}
    copy_ratio = math.exp(numpy.mean([math.log(at[load][0] / load) for load in ADAPT_LOADS]))
    copies = numpy.array([at[load][0] for load in ADAPT_LOADS])
    tails = numpy.array([at[load][1] for load in ADAPT_LOADS])

    def spread(knee):
        shape = copies / (1 + copies / knee)
        gain = math.exp(numpy.mean(numpy.log(tails / shape)))
        return float(numpy.sum(numpy.log(gain * shape / tails) ** 2)), gain

    knees = numpy.exp(numpy.linspace(math.log(1e-7), math.log(1e-2), 400))
    knee = min(knees, key=lambda value: spread(value)[0])
    gain = spread(knee)[1]
    heavy = [load for load in ADAPT_LOADS if load >= 100e-6]
    drive_share = float(numpy.median([at[load][2] / at[load][1] for load in heavy]))
    rz_share = float(numpy.median([at[load][3] / at[load][1] for load in heavy]))
    sense_low = at[1e-3][4] / 1e-3
    sense_high = at[30e-3][4] / 30e-3
    return copy_ratio, gain, float(knee), drive_share, rz_share, sense_low, sense_high


def fit_divider(folder, ratio, total):
    frequency, gain = read_columns(folder / "divider.txt", 1, complex_values=True)
    # the resistors' spread capacitance makes the top decades distributed, so the lumped fit stops at 300 kHz
    keep = frequency <= 300e3
    frequency, gain = frequency[keep], gain[keep]
    s = 2j * math.pi * frequency
    upper, lower = 1 / (total * (1 - ratio)), 1 / (total * ratio)
    # each row scaled by 1/|s|, so that every frequency weighs alike
    design = numpy.vstack([s * (gain - 1), s * gain]).T / numpy.abs(s)[:, None]
    target = (upper - gain * (upper + lower)) / numpy.abs(s)
    stacked = numpy.vstack([design.real, design.imag])
    values = numpy.concatenate([target.real, target.imag])
    scale = numpy.max(numpy.abs(stacked), axis=0)
    (feed_forward, to_ground), *_ = numpy.linalg.lstsq(stacked / scale, values, rcond=None)
    feed_forward, to_ground = feed_forward / scale[0], to_ground / scale[1]
    if feed_forward <= 0 or to_ground <= 0:
        raise FitError("the divider's capacitances fit as negative")
    return feed_forward, to_ground


def fit_all(folder, logs, corner, ut, rails):
    vdd, vin, vref = corner["vdd"], corner["vin"], corner["vref"]
    params = {"ut": ut}

    specific, threshold, slope = fit_pass(folder, vin, ut)
    params.update(pass_is=specific, pass_vth=threshold, pass_n=slope)
    params["pass_rs"] = fit_dropout(folder, specific, threshold, slope, ut) + rails

    sink_fixed = figure(logs["drive"], "sink_current")
    total_gate = figure(logs["drive"], "gate_total")
    gate_to_out = figure(logs["drive"], "gate_to_out")
    params["pass_cgs"] = gate_to_out
    params["pass_cgd"] = total_gate - gate_to_out
    if params["pass_cgd"] <= 0:
        raise FitError("the gate's capacitance to vout exceeds its total")

    copy_ratio, gain, knee, drive_share, rz_share, sense_low, sense_high = fit_adapt(folder)
    params.update(copy_ratio=copy_ratio, sense_ratio_low=sense_low, sense_ratio_high=sense_high)

    tail, linear, error, current = fit_pair(folder, vref, 0)
    tail_heavy, linear_heavy, _, _ = fit_pair(folder, vref, 1)
    params["tail_fixed"] = tail
    params.update(tail_gain=gain, adapt_knee=knee, drv_share=drive_share, rz_share=rz_share)
    boosted = -float(current[numpy.argmax(error)])
    boost = boosted - tail
    if boost <= 0:
        raise FitError("the tail boost adds no current")
    positive = error > 0
    params["boost_current"] = boost
    params["boost_threshold"] = crossing(error[positive], -current[positive], tail + boost / 2)
    params["ea_vlin"] = linear
    ratio = (linear_heavy / linear) ** 2
    extra = tail_heavy - tail
    params["ea_ispec"] = (extra - tail * (ratio - 1)) / (ratio - 1) if ratio > 1.01 else 1.0
    if params["ea_ispec"] <= 0:
        params["ea_ispec"] = 1.0
    params["ea_va"], params["ea_vbal"] = fit_output(folder, tail)
    params["ea_headroom"] = vdd - figure(logs["amplifier"], "ea_top")

    resistances = []
    for index in range(len(RZ_STEPS)):
        conductance, ea_cap, cc, rz, cz_cap = fit_zout(folder, index)
        resistances.append(rz)
        if index == 0:
            params.update(ea_cap=ea_cap, cc=cc, cz_cap=cz_cap)
    params.update(fit_rz(folder, RZ_STEPS, resistances))

    params["sink_fixed"] = sink_fixed
    params["drv_vgs"], params["drv_slope"], params["drv_body"] = fit_follower(folder, sink_fixed)
    params["drv_ilim"] = figure(logs["drive"], "pullup_current") + sink_fixed
    params["clamp_v"] = figure(logs["follower"], "clamp_gate") - 1.2
    params["pd_imax"], params["pd_offset"], params["pd_slope"] = fit_pulldown(folder)

    ratio = figure(logs["divider"], "div_ratio")
    total = 1.2 / figure(logs["divider"], "div_current")
    params["div_ratio"], params["div_r"] = ratio, total
    params["div_cff"], params["div_cfb"] = fit_divider(folder, ratio, total)

    params["pok_vin"] = figure(logs["hold"], "vin_release")
    params["bias_vmin"] = figure(logs["hold"], "vbias_ready")
    params["ss_rate"] = figure(logs["hold"], "ss_rate")
    params["ss_vtp"] = figure(logs["amplifier"], "ea_soft") - 0.5
    params["ls_vmin"] = figure(logs["hold"], "vlogic_flip")

    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} fits as {value}")
    return params
