import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "tb" / "run_logic.sh"


def run_bench(tmp_path, top, *sources):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is missing, so the bench script cannot be run")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(["sh", str(SCRIPT), "failures", top, *map(str, sources)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_whole_run_prints_its_figure(tmp_path):
    done = run_bench(tmp_path, "logic_whole_tb", CASES / "logic_whole_tb.sv")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 0"


@pytest.mark.parametrize("case", ["logic_ends_early_tb", "logic_figure_not_last_tb",
                                  "logic_fatal_tb", "logic_syntax_error_tb"])
def test_broken_run_fails_without_figure(tmp_path, case):
    done = run_bench(tmp_path, case, CASES / f"{case}.sv")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_missing_source_fails(tmp_path):
    done = run_bench(tmp_path, "logic_whole_tb", CASES / "logic_whole_tb.sv", CASES / "no_such_model.sv")
    assert done.returncode != 0
    assert "no_such_model.sv is missing" in done.stderr
    assert "failures =" not in done.stdout


def test_missing_run_folder_fails(tmp_path):
    done = run_bench(tmp_path / "absent", "logic_whole_tb", CASES / "logic_whole_tb.sv")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_plusargs_reach_the_simulation(tmp_path):
    done = run_bench(tmp_path, "logic_plusarg_tb", CASES / "logic_plusarg_tb.sv", "+marker")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 0"


def test_run_without_its_plusarg_fails(tmp_path):
    done = run_bench(tmp_path, "logic_plusarg_tb", CASES / "logic_plusarg_tb.sv")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_plusargs_alone_are_no_sources(tmp_path):
    done = run_bench(tmp_path, "logic_plusarg_tb", "+marker")
    assert done.returncode != 0
    assert "no source" in done.stderr
