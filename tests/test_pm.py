import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pm  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_loop(path, loop, start=0.01, stop=1e8, points_per_decade=40):
    """Write L(f) as ngspice's wrdata does for the loop_gain vector."""
    decades = math.log10(stop / start)
    lines = []
    for index in range(int(decades * points_per_decade) + 1):
        frequency = start * 10 ** (index / points_per_decade)
        gain = loop(frequency)
        lines.append(f" {frequency:.8e} {gain.real:.8e} {gain.imag:.8e} ")
    path.write_text("\n".join(lines) + "\n")


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def exact_margin(gain, first, second):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, first, second)(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pm.py"), str(path)], capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("second", [1e3, 1e5, 20.0])
def test_two_pole_margin(tmp_path, second):
    write_loop(tmp_path / "loop.txt", two_pole(1e4, 1.0, second))
    done = run(tmp_path / "loop.txt")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "pm_deg") == pytest.approx(exact_margin(1e4, 1.0, second), abs=0.5)


def test_margin_is_not_the_phase(tmp_path):
    # 1e4 with poles at 1 Hz and 1 kHz crosses near 3.2 kHz with about 17 degrees left
    write_loop(tmp_path / "loop.txt", two_pole(1e4, 1.0, 1e3))
    margin = figure(run(tmp_path / "loop.txt").stdout, "pm_deg")
    assert 10 < margin < 25


def notched(notch_hz, depth):
    """One pole at 1 Hz and a notch that pulls |L| under 0 dB and back, so there are three crossings."""

    def loop(f):
        x = 1j * f / notch_hz
        return 1e4 / (1 + 1j * f) * (1 + x / 30 + x * x) / (1 + x * depth / 30 + x * x)

    return loop


def test_worst_of_several_crossings(tmp_path):
    loop = notched(1e3, 100.0)
    write_loop(tmp_path / "loop.txt", loop)
    rows = pm.read_loop(tmp_path / "loop.txt")
    found = pm.crossings(rows)
    assert len(found) == 3
    done = run(tmp_path / "loop.txt")
    assert figure(done.stdout, "pm_deg") == pytest.approx(min(margin for _, margin in found), abs=0.01)
    assert min(margin for _, margin in found) < 20 < max(margin for _, margin in found)


def test_worst_is_taken_in_either_order():
    rows = [(1.0, complex(2, -0.1)), (2.0, complex(0.5, -0.3)), (3.0, complex(2, -1.2)), (4.0, complex(0.1, -0.2))]
    first = [margin for _, margin in pm.crossings(rows)]
    rows_swapped = [(1.0, complex(2, -1.2)), (2.0, complex(0.1, -0.2)), (3.0, complex(2, -0.1)), (4.0, complex(0.5, -0.3))]
    second = [margin for _, margin in pm.crossings(rows_swapped)]
    assert sorted(first) != [first[0]] * len(first)
    assert min(first) == pytest.approx(min(second))


def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path / "loop.txt", lambda f: -two_pole(1e4, 1.0, 1e3)(f))
    done = run(tmp_path / "loop.txt")
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_no_crossing_fails(tmp_path):
    write_loop(tmp_path / "loop.txt", two_pole(0.5, 1.0, 1e3))
    assert run(tmp_path / "loop.txt").returncode != 0


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_short_row.txt", "absent.txt"])
def test_bad_input_fails(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_margin_is_the_angle_to_minus_one():
    # -124 degrees reached by lagging, and +236 reached by leading through a resonance, are one point
    lagging = [(1.0, 1.01 * cmath.exp(1j * math.radians(-123))), (1.1, 0.99 * cmath.exp(1j * math.radians(-125)))]
    leading = [(1.0, 1.01 * cmath.exp(1j * math.radians(235))), (1.1, 0.99 * cmath.exp(1j * math.radians(237)))]
    assert pm.crossings(lagging)[0][1] == pytest.approx(56, abs=0.2)
    assert pm.crossings(leading)[0][1] == pytest.approx(56, abs=0.2)
