import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import parq_core  # noqa: E402
import parq_pass  # noqa: E402


def top_netlist_resistor(name):
    text = (ROOT / "spice" / "parq.sp").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    assert match, f"{name} is missing from spice/parq.sp"
    return float(match.group(1))


def test_rail_resistance_in_top_netlist_is_the_layout_scripts():
    layout = db.Layout()
    layout.dbu = 0.001
    core = parq_core.build(layout)
    r_vin, r_vout = core.rail_resistance()
    assert top_netlist_resistor("Rvin") == round(r_vin, 4)
    assert top_netlist_resistor("Rvout") == round(r_vout, 4)


def test_copy_and_sense_centroids_on_the_array_centre():
    rows = parq_pass.ROWS - 1
    drains = parq_pass.ACTIVE // 2 - 1
    for net in ("copy_d", "sense_d"):
        places = [key for key, value in parq_pass.SIGNAL_DRAINS.items() if value == net]
        assert len(places) * 2 == 8
        assert sum(row for row, _ in places) * 2 == rows * len(places)
        assert sum(index for _, index in places) * 2 == drains * len(places)
