import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_controller_smoke_bench(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing, so the controller cannot be simulated")
    image = tmp_path / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl" / "parq_tmc.sv"),
                    str(ROOT / "tb" / "parq_tmc_smoke_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "FAIL" not in done.stdout
    assert "PASS" in done.stdout.splitlines()
