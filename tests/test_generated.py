import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import gen_pass  # noqa: E402


def test_pass_array_netlist_is_its_generators_output():
    assert (ROOT / "spice" / "parq_pass.sp").read_text() == gen_pass.netlist()


def test_pass_array_ratio():
    # the sense bench and the datasheet take N = 50
    assert gen_pass.PASS_UNITS / gen_pass.SENSE_UNITS == 50
    assert gen_pass.COPY_UNITS >= 8 and gen_pass.SENSE_UNITS >= 8
