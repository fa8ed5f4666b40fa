import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NAMES = {"route_violations", "setup_slack_ns", "hold_slack_ns"}


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def flow_setting(name):
    done = subprocess.run(
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"print-{name}"],
        capture_output=True, text=True, cwd="/tmp", env={**os.environ, "MAKEFLAGS": ""})
    value = re.search(rf"^{name}: (.+)$", done.stdout, re.MULTILINE)
    assert value, done.stdout + done.stderr
    return value.group(1)


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flow")
    done = subprocess.run(["bash", str(FLOW / "run.sh")], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return folder / "flow", figures(done.stdout)


def report(work, out, corners="slow fast", sdc=None, odb=None):
    out.mkdir(exist_ok=True)
    env = {
        **os.environ,
        "CORNERS": corners,
        "SLOW_LIB_FILES": flow_setting("SLOW_LIB_FILES"),
        "FAST_LIB_FILES": flow_setting("FAST_LIB_FILES"),
        "FIGURES": str(out / "figures.txt"),
        "ODB": str(odb or work / "results/sky130hd/parq_tmc/base/6_final.odb"),
        "SDC": str(sdc or FLOW / "parq_tmc.sdc"),
    }
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "report.tcl")],
                          capture_output=True, text=True, env=env, cwd=out)
    written = (out / "figures.txt").read_text() if (out / "figures.txt").exists() else ""
    return done, figures(written)


def sdc_with(tmp_path, extra):
    sdc = tmp_path / "extra.sdc"
    sdc.write_text((FLOW / "parq_tmc.sdc").read_text() + extra + "\n")
    return sdc


def test_three_figures(routed):
    _, printed = routed
    assert set(printed) == NAMES
    assert printed["route_violations"] == int(printed["route_violations"])


def test_worst_corner_in_either_order(routed, tmp_path):
    work, printed = routed
    for corners in ("slow fast", "fast slow"):
        done, written = report(work, tmp_path / corners.replace(" ", "_"), corners=corners)
        assert done.returncode == 0, done.stdout[-2000:]
        assert written == printed
    slack = {corner: (float(setup), float(hold)) for corner, setup, hold in
             re.findall(r"^corner (\w+): setup slack (\S+) ns, hold slack (\S+) ns$", done.stdout, re.MULTILINE)}
    assert slack["slow"][0] < slack["fast"][0]
    assert slack["fast"][1] < slack["slow"][1]


def test_setup_uncertainty_moves_setup_slack(routed, tmp_path):
    work, printed = routed
    sdc = sdc_with(tmp_path, "set_clock_uncertainty -setup 2.25 [get_clocks tm_clk]")
    done, written = report(work, tmp_path / "out", sdc=sdc)
    assert done.returncode == 0, done.stdout[-2000:]
    assert written["setup_slack_ns"] == pytest.approx(printed["setup_slack_ns"] - 2.0, abs=0.002)
    assert written["hold_slack_ns"] == pytest.approx(printed["hold_slack_ns"], abs=0.002)


def test_negative_hold_slack(routed, tmp_path):
    work, printed = routed
    sdc = sdc_with(tmp_path, "set_clock_uncertainty -hold 1.25 [get_clocks tm_clk]")
    done, written = report(work, tmp_path / "out", sdc=sdc)
    assert done.returncode == 0, done.stdout[-2000:]
    assert written["hold_slack_ns"] == pytest.approx(printed["hold_slack_ns"] - 1.0, abs=0.002)
    assert written["hold_slack_ns"] < 0


def edited(work, tmp_path, edit):
    odb = tmp_path / "edited.odb"
    script = tmp_path / "edit.tcl"
    script.write_text(f"read_db {work}/results/sky130hd/parq_tmc/base/6_final.odb\n"
                      f"set block [ord::get_db_block]\n{edit}\nwrite_db {odb}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return odb


def test_unrouted_net_counted(routed, tmp_path):
    work, _ = routed
    odb = edited(work, tmp_path, "odb::dbWire_destroy [[$block findNet tm_data] getWire]")
    done, written = report(work, tmp_path / "out", odb=odb)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "route: 1 unrouted nets, 0 DRC markers, 0 antenna violations" in done.stdout
    assert written["route_violations"] == 1


def test_short_counted(routed, tmp_path):
    work, _ = routed
    odb = edited(work, tmp_path, "set die [$block getDieArea]\n"
                 "odb::dbObstruction_create $block [[ord::get_db_tech] findLayer met2] "
                 "[$die xMin] [$die yMin] [$die xMax] [$die yMax]")
    done, written = report(work, tmp_path / "out", odb=odb)
    assert done.returncode == 0, done.stdout[-2000:]
    markers = re.search(r"^route: 0 unrouted nets, (\d+) DRC markers, 0 antenna violations$", done.stdout, re.MULTILINE)
    assert markers and int(markers.group(1)) > 0
    assert written["route_violations"] == int(markers.group(1))


@pytest.mark.parametrize("case", ["missing_odb", "garbled_sdc", "untimed_input", "unknown_corner"])
def test_bad_input_fails(routed, tmp_path, case):
    work, _ = routed
    base = (FLOW / "parq_tmc.sdc").read_text()
    options = {}
    if case == "missing_odb":
        options["odb"] = tmp_path / "none.odb"
    elif case == "garbled_sdc":
        options["sdc"] = sdc_with(tmp_path, "set_input_delay -clock tm_clk -max")
    elif case == "untimed_input":
        sdc = tmp_path / "untimed.sdc"
        sdc.write_text("\n".join(line for line in base.splitlines() if "[get_ports tm_data]" not in line))
        options["sdc"] = sdc
    else:
        options["corners"] = "slow typical"
    done, written = report(work, tmp_path / "out", **options)
    assert done.returncode != 0
    assert written == {}


def test_flow_failure_prints_no_figure(tmp_path):
    done = subprocess.run(["bash", str(FLOW / "run.sh")], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "none")})
    assert done.returncode != 0
    assert figures(done.stdout) == {}
