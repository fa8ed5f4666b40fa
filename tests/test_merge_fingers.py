import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_core.spice"


def merged(tmp_path, source):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return result, (target.read_text().splitlines() if target.exists() else [])


def device(lines, name):
    found = [line for line in lines if line.startswith(name + " ")]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    words = found[0].split()
    return words[1:6], dict(word.split("=", 1) for word in words[6:])


def test_pass_fingers_become_one_instance_with_their_diffusions_by_side(tmp_path):
    result, lines = merged(tmp_path, CASE)
    assert result.returncode == 0, result.stderr
    nets, values = device(lines, "Xmerged0")
    assert nets == ["vin", "gate", "vout", "vout", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values["mult"] == values["m"] == "2"
    # X1 runs the other way, so its source diffusion is the vin side
    assert float(values["ad"]) == pytest.approx((0.29 + 0.29) / 2)
    assert float(values["as"]) == pytest.approx((0.4 + 0.2) / 2)
    assert float(values["ps"]) == pytest.approx((3.1 + 1.9) / 2)


def test_dummies_dropped_and_other_devices_and_capacitors_kept(tmp_path):
    _, lines = merged(tmp_path, CASE)
    names = [line.split()[0] for line in lines if line[:1] in "XC"]
    assert "X2" not in names
    assert {"X3", "X5", "Cw0"} <= set(names)
    assert not {"X0", "X1", "X4"} & set(names)
    nets, values = device(lines, "Xmerged1")
    assert nets[:3] == ["vout", "xdrv_sink_gate", "vss"] and values["m"] == "1"


def test_netlist_without_a_group_fails(tmp_path):
    source = tmp_path / "no_pass.spice"
    source.write_text("\n".join(line for line in CASE.read_text().splitlines() if " gate vout vout " not in line
                                and " gate vin vout " not in line) + "\n")
    result, _ = merged(tmp_path, source)
    assert result.returncode == 1
    assert "no fingers" in result.stderr


def test_garbled_parameter_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(CASE.read_text().replace("ad=0.2 ", "ad=zero "))
    result, _ = merged(tmp_path, source)
    assert result.returncode == 1
    assert "unreadable number" in result.stderr
