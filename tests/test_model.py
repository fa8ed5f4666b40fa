import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))
import fit  # noqa: E402


def run_bench(tmp_path, body, sources=(MODEL / "parq_measure.sv",), arguments=()):
    """Compile a small Icarus testbench around the given statements and run it."""
    bench = tmp_path / "bench.sv"
    bench.write_text("`timescale 1ns / 1ps\nmodule bench;\n" + body + "\nendmodule\n")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image)] + [str(s) for s in sources] + [str(bench)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, cwd=tmp_path)


def number(value):
    return value if isinstance(value, str) else f"{float(value):.15g}"


def values(output):
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    return {key: float(value) for key, value in found.items()}


# Undershoot reader


def undershoot(tmp_path, samples, step_ns=10000.0, window_ns=5000.0):
    lines = [f"      reader.sample({time:.3f}, {number(value)});" for time, value in samples]
    body = f"""
  parq_undershoot_reader reader ();
  real result;
  bit ok;
  initial begin
    reader.start({step_ns}, {window_ns});
{chr(10).join(lines)}
    reader.finish(result, ok);
    $display("ok = %0d", ok);
    $display("undershoot = %.9f", result);
  end"""
    return values(run_bench(tmp_path, body).stdout)


def step_wave(dips, base=1.2, step_ns=10000.0):
    """1.2 V before the step, then a dip of each given depth centred at the given time."""
    samples = []
    for time in numpy.arange(0.0, 20000.0, 100.0):
        value = base
        for at, depth in dips:
            value -= depth * max(0.0, 1 - abs(time - at) / 500.0)
        samples.append((time, value))
    return samples


def test_undershoot_known_dip(tmp_path):
    result = undershoot(tmp_path, step_wave([(11000.0, 0.1)]))
    assert result["ok"] == 1
    assert result["undershoot"] == pytest.approx(0.1, abs=1e-9)


def test_undershoot_takes_the_baseline_before_the_lead(tmp_path):
    # the output is 50 mV higher in the last microsecond before the step, which the reader must skip
    samples = [(time, value + (0.05 if 9000.0 < time < 10000.0 else 0.0))
               for time, value in step_wave([(11000.0, 0.1)])]
    assert undershoot(tmp_path, samples)["undershoot"] == pytest.approx(0.1, abs=1e-9)


def test_undershoot_ignores_dips_outside_the_window(tmp_path):
    result = undershoot(tmp_path, step_wave([(11000.0, 0.06), (17000.0, 0.3)]))
    assert result["undershoot"] == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("dips", [[(11000.0, 0.04), (13000.0, 0.09)], [(11000.0, 0.09), (13000.0, 0.04)]])
def test_undershoot_deepest_of_two_in_either_order(tmp_path, dips):
    assert undershoot(tmp_path, step_wave(dips))["undershoot"] == pytest.approx(0.09, abs=1e-9)


def test_undershoot_without_a_baseline_fails(tmp_path):
    samples = [(time, value) for time, value in step_wave([(11000.0, 0.1)]) if time > 9500.0]
    assert undershoot(tmp_path, samples)["ok"] == 0


def test_undershoot_with_a_garbled_sample_fails(tmp_path):
    samples = step_wave([(11000.0, 0.1)])
    samples[120] = (samples[120][0], "0.0/0.0")
    lines = [f"      reader.sample({time:.3f}, {number(value)});" for time, value in samples]
    body = f"""
  parq_undershoot_reader reader ();
  real result;
  bit ok;
  initial begin
    reader.start(10000.0, 5000.0);
{chr(10).join(lines)}
    reader.finish(result, ok);
    $display("ok = %0d", ok);
  end"""
    assert values(run_bench(tmp_path, body).stdout)["ok"] == 0


def test_undershoot_with_time_running_back_fails(tmp_path):
    samples = step_wave([(11000.0, 0.1)])
    samples[50], samples[51] = samples[51], samples[50]
    assert undershoot(tmp_path, samples)["ok"] == 0


# Phase-margin reader


def margin(tmp_path, points):
    lines = [f"      reader.add({number(frequency)}, {number(gain.real)}, {number(gain.imag)});"
             for frequency, gain in points]
    body = f"""
  parq_phase_margin_reader reader ();
  real result, crossing;
  bit ok;
  initial begin
    reader.start();
{chr(10).join(lines)}
    reader.finish(result, crossing, ok);
    $display("ok = %0d", ok);
    $display("margin = %.9f", result);
    $display("crossing = %.9g", crossing);
  end"""
    return values(run_bench(tmp_path, body).stdout)


def sweep(loop, start=1e-3, stop=1e8, per_decade=40):
    decades = math.log10(stop / start)
    return [(start * 10 ** (index / per_decade), loop(start * 10 ** (index / per_decade)))
            for index in range(int(decades * per_decade) + 1)]


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def exact_margin(loop):
    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low))), low


@pytest.mark.parametrize("second", [3e4, 3e5])
def test_margin_of_a_two_pole_loop(tmp_path, second):
    loop = two_pole(1e4, 10.0, second)
    expected, frequency = exact_margin(loop)
    result = margin(tmp_path, sweep(loop))
    assert result["ok"] == 1
    assert result["margin"] == pytest.approx(expected, abs=0.2)
    assert result["crossing"] == pytest.approx(frequency, rel=0.02)


def test_margin_refuses_positive_feedback(tmp_path):
    loop = two_pole(1e4, 10.0, 3e5)
    assert margin(tmp_path, sweep(lambda f: -loop(f)))["ok"] == 0


@pytest.mark.parametrize("order", [(-60.0, -130.0), (-130.0, -60.0)])
def test_margin_worst_of_several_crossings_in_either_order(tmp_path, order):
    first, second = order
    shape = [(10.0, first), (-10.0, first), (10.0, second), (-10.0, second)]
    points = [(10.0 ** index, 10 ** (db / 20) * cmath.exp(1j * math.radians(phase)))
              for index, (db, phase) in enumerate(shape)]
    result = margin(tmp_path, points)
    assert result["ok"] == 1
    assert result["margin"] == pytest.approx(50.0, abs=1e-6)


def test_margin_without_a_crossing_fails(tmp_path):
    assert margin(tmp_path, sweep(two_pole(1e4, 10.0, 3e5), stop=100.0))["ok"] == 0


def test_margin_with_falling_frequency_fails(tmp_path):
    points = sweep(two_pole(1e4, 10.0, 3e5))
    points[100], points[101] = points[101], points[100]
    assert margin(tmp_path, points)["ok"] == 0


def test_margin_of_nothing_fails(tmp_path):
    assert margin(tmp_path, [])["ok"] == 0


# Worst over cases


@pytest.mark.parametrize("order", [(3.0, 7.0, 5.0), (5.0, 7.0, 3.0), (7.0, 3.0, 5.0)])
def test_worst_case_in_any_order(tmp_path, order):
    takes = "\n".join(f"    worst.take({value});" for value in order)
    body = f"""
  parq_worst_case worst ();
  initial begin
    worst.start();
{takes}
    $display("highest = %.6f", worst.highest);
    $display("lowest = %.6f", worst.lowest);
  end"""
    result = values(run_bench(tmp_path, body).stdout)
    assert result == {"highest": 7.0, "lowest": 3.0}


# Model parameter file


def default_params():
    """The model's own parameter list with its typed-in defaults."""
    text = (MODEL / "parq_model.sv").read_text()
    names = re.findall(r'^\s+\d+: return "(\w+)";', text, re.M)
    defaults = dict(re.findall(r"^  real (\w+) = ([-+0-9.eE]+);", text, re.M))
    assert names and all(name in defaults for name in names)
    return [(name, defaults[name]) for name in names]


def run_model(tmp_path, lines):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in lines))
    body = """
  real vbias = 3.7, vin = 1.8, vref = 0.6, vlogic = 1.8, iload = 1e-3, vtpin = 3.7, vout, itpin;
  logic tm_clk = 1'b0, tm_data = 1'b0, rst_n = 1'b0, pass_on, sense_on;
  parq_model #(.START_SETTLED(1'b1)) model (.*);
  initial begin
    #20000;
    $display("vout = %.6f", vout);
    $finish;
  end"""
    sources = [ROOT / "rtl" / "parq_tmc.sv", MODEL / "parq_model.sv"]
    return run_bench(tmp_path, body, sources, [f"+params={params}"])


def test_model_reads_a_whole_file(tmp_path):
    result = run_model(tmp_path, [f"{name} {value}" for name, value in default_params()])
    assert result.returncode == 0, result.stdout + result.stderr
    assert values(result.stdout)["vout"] == pytest.approx(1.2, abs=0.03)


def test_model_refuses_an_unknown_name(tmp_path):
    lines = [f"{name} {value}" for name, value in default_params()] + ["pass_width 2.0"]
    result = run_model(tmp_path, lines)
    assert result.returncode != 0
    assert "unknown parameter pass_width" in result.stdout + result.stderr


def test_model_refuses_a_missing_name(tmp_path):
    lines = [f"{name} {value}" for name, value in default_params() if name != "cc"]
    result = run_model(tmp_path, lines)
    assert result.returncode != 0
    assert "lacks parameter cc" in result.stdout + result.stderr


def test_model_refuses_a_garbled_value(tmp_path):
    lines = [f"{name} {'fast' if name == 'drv_ilim' else value}" for name, value in default_params()]
    result = run_model(tmp_path, lines)
    assert result.returncode != 0


# Fits


def test_figure_reads_the_last_value_and_refuses_a_missing_one():
    log = "undershoot_mv = 1.5\nother = 2\nundershoot_mv       =  6.90063e+01\n"
    assert fit.figure(log, "undershoot_mv") == pytest.approx(69.0063)
    with pytest.raises(fit.FitError):
        fit.figure(log, "overshoot_mv")
    with pytest.raises(fit.FitError):
        fit.figure("gain = nan\n", "gain")


def test_read_columns_refuses_a_short_row(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f" {x} {x * 2} \n" for x in range(10)) + " 11 \n")
    with pytest.raises(fit.FitError):
        fit.read_columns(path, 1)


def test_divider_fit_recovers_known_capacitors(tmp_path):
    ratio, total, feed_forward, to_ground = 0.5, 8e6, 2e-12, 0.3e-12
    upper, lower = 1 / (total * (1 - ratio)), 1 / (total * ratio)
    rows = []
    for frequency in numpy.logspace(2, 7, 51):
        s = 2j * math.pi * frequency
        gain = (upper + s * feed_forward) / (upper + lower + s * (feed_forward + to_ground))
        rows.append(f" {frequency:.8e} {gain.real:.12e} {gain.imag:.12e} \n")
    (tmp_path / "divider.txt").write_text("".join(rows))
    found = fit.fit_divider(tmp_path, ratio, total)
    assert found[0] == pytest.approx(feed_forward, rel=1e-3)
    assert found[1] == pytest.approx(to_ground, rel=1e-3)


def test_pass_fit_recovers_a_known_law(tmp_path):
    ut, vin = 0.025865, 1.8
    gate = numpy.linspace(1.3, 2.6, 80)
    current = fit.ekv_current(2e-3, 0.55, 1.4, ut, gate - 1.2, vin - 1.2)
    (tmp_path / "follower_free.txt").write_text(
        "".join(f" {g + 0.3:.8e} {g:.12e} {g + 0.3:.8e} {i:.12e} \n" for g, i in zip(gate, current)))
    specific, threshold, slope = fit.fit_pass(tmp_path, vin, ut)
    assert specific == pytest.approx(2e-3, rel=0.01)
    assert threshold == pytest.approx(0.55, abs=1e-3)
    assert slope == pytest.approx(1.4, rel=0.01)
