import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
CASES = Path(__file__).parent / "cases"


def make_run(tmp_path, values="datasheet_values.csv"):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    return run


def plot(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_missing_curve_fails(tmp_path):
    result = plot(make_run(tmp_path), tmp_path)
    assert result.returncode == 1
    assert "load_step_vout.txt: missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_garbled_curve_fails(tmp_path):
    run = make_run(tmp_path)
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = run / "spec" / "load_step" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_garbled.txt", folder / "load_step_vout.txt")
    result = plot(run, tmp_path)
    assert result.returncode == 1
    assert "load_step_vout.txt:3: not" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_garbled_values_fail(tmp_path):
    result = plot(make_run(tmp_path, "datasheet_garbled.txt"), tmp_path)
    assert result.returncode == 1
    assert "values.csv" in result.stderr
