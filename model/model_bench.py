#!/usr/bin/env python3
"""Fit the real-number model at one corner and compare it with the transistors."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import fit

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CONTROLLER = ROOT / "rtl" / "parq_tmc.sv"
BOLTZMANN_OVER_CHARGE = 8.617333e-5

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment():
    try:
        corner = {
            "name": os.environ["SIGNOFF_CORNER"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vin": float(os.environ["SIGNOFF_VIN"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for key in ("header", "netlist"):
        if not corner[key].is_file():
            raise BenchError(f"{corner[key]} does not exist")
    return corner


# Decks


def top_subcircuits():
    """parq and parq_body from spice/parq.sp, without their block includes."""
    text = (ROOT / "spice" / "parq.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines[1:]) + "\n"


def rail_resistance():
    text = (ROOT / "spice" / "parq.sp").read_text()
    total = 0.0
    for name in ("Rvin", "Rvout"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"spice/parq.sp has no {name} line")
        total += float(found.group(1))
    return total


def standard_buffer(netlist):
    """The hd buffer on the mode lines, from the kit, unless the netlist brings it."""
    name = "sky130_fd_sc_hd__buf_2"
    if re.search(rf"^\.subckt\s+{name}\b", netlist.read_text(), re.M | re.I):
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.M | re.S)
    if not found:
        raise BenchError(f"{library} has no {name}")
    return found.group(0) + "\n"


def cz_node(netlist):
    """The zero node of the core, flat in an extraction and nested in a schematic."""
    text = netlist.read_text()
    return "xcore.xea_cz" if re.search(r"\bxea_cz\b", text) else "xcore.xea.cz"


def deck(corner, title, body, control):
    return "\n".join([
        f"PARQ model fit: {title}",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        body.strip(),
        ".control",
        "option klu",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


CORE_SUPPLIES = """
Vbias vbias 0 {vdd}
Xbias vbias 0 nb pb parq_bias
Vref vref 0 {vref}
Vonb pass_onb 0 {vdd}
Vhold hold 0 0
Vss ss 0 {vdd}
Xcore vbias vin vout 0 vref fb ea_out gate nb pb tail_ad rz_ad copy_d sense_d pass_onb hold ss parq_core
"""


def follower_deck(corner):
    """Pass law, follower, clamp and dropout, with ea_out forced and vout held."""
    vdd, vin = corner["vdd"], corner["vin"]
    body = CORE_SUPPLIES + f"""
Vin_src vin_s 0 {vin}
Vpass vin_s vin 0
Vcopy vin_s copy_d 0
Vsense vin_s sense_d 0
Vout vout 0 1.2
Vfb fb 0 {corner["vref"]}
Vea ea_out 0 2
Isink gate 0 0
"""
    control = f"""
dc Vea 1.0 {vdd - 0.05:.4f} 0.02
wrdata follower_free.txt v(gate) i(Vpass)
meas dc ea_heavy find v(ea_out) when i(Vpass)=30m
set ea_heavy_value = "$&ea_heavy"
alter Isink dc = 3u
dc Vea 1.0 {vdd - 0.05:.4f} 0.1
wrdata follower_sink.txt v(gate) i(Vpass)
alter Isink dc = 0
alter Vea dc = $ea_heavy_value
dc Vin_src 1.21 1.5 0.01
wrdata dropout.txt v(gate) i(Vpass)
alter Vin_src dc = 1.2
alter Vea dc = {vdd}
op
let clamp_gate = v(gate)
echo clamp_gate = $&clamp_gate
"""
    return deck(corner, "pass law and follower", body, control)


def drive_deck(corner):
    """Pull-up limit, fixed sink, pull-down and gate capacitance, with the gate forced."""
    vdd, vin = corner["vdd"], corner["vin"]
    body = CORE_SUPPLIES + f"""
Vin_src vin_s 0 1.2
Vpass vin_s vin 0
Vcopy vin_s copy_d 0
Vsense vin_s sense_d 0
Vout vout 0 1.2 ac 0
Vfb fb 0 {corner["vref"]}
Vea ea_out 0 0
Vgate gate 0 1.6 ac 1
"""
    control = f"""
op
let sink_current = -i(Vgate)
echo sink_current = $&sink_current
alter Vea dc = {vdd}
op
let pullup_current = i(Vgate)
echo pullup_current = $&pullup_current
alter Vgate dc = 1.2
dc Vea 0 2.4 0.04
wrdata pulldown.txt -i(Vout)
alter Vea dc = 0
alter Vin_src dc = {vin}
dc Vgate 1.4 2.4 0.02
meas dc gate_mid find v(gate) when i(Vpass)=1m
set gate_mid_value = "$&gate_mid"
alter Vgate dc = $gate_mid_value
ac lin 1 100k 100k
let gate_total = abs(imag(i(Vgate))) / (2 * pi * 100k)
echo gate_total = $&gate_total
* the gate's charge seen from vout, its share that the follower action bootstraps
alter Vgate ac = 0
alter Vout ac = 1
ac lin 1 100k 100k
let gate_to_out = abs(imag(i(Vgate))) / (2 * pi * 100k)
echo gate_to_out = $&gate_to_out
"""
    return deck(corner, "driver limits and gate load", body, control)


def amplifier_deck(corner):
    """Input pair, output resistance, boost, Cc and the Rz law."""
    vdd, vref = corner["vdd"], corner["vref"]
    cz = cz_node(corner["netlist"])
    body = CORE_SUPPLIES + f"""
Vin vin 0 1.2
Vcopy vin copy_d 0
Vsense vin sense_d 0
Vout vout 0 1.2
Vfb fb 0 {vref}
Itail tail_ad 0 0
Irz rz_ad 0 0
* DC holds ea_out through the inductor, and the AC probe sees the amplifier alone
Vea ea_s 0 2
Rhold ea_s ea_h 1
Lhold ea_h ea_out 1e15
Iprobe 0 ea_out dc 0 ac 1
Icz 0 {cz} dc 0
"""
    lines = []
    for index, extra in enumerate(fit.TAIL_STEPS):
        lines += [
            f"alter Itail dc = {extra}",
            f"dc Vfb {vref - 0.3:.4f} {vref + 0.1:.4f} 0.005",
            f"wrdata pair_{index}.txt i(Vea)",
        ]
    lines += [
        "alter Itail dc = 0",
        f"dc Vea 1.4 {vdd - 0.3:.4f} 0.1",
        "wrdata output.txt i(Vea)",
    ]
    for index, control in enumerate(fit.RZ_STEPS):
        lines += [
            f"alter Irz dc = {control}",
            "ac dec 10 1m 100meg",
            f"wrdata zout_{index}.txt v(ea_out)",
        ]
    lines += [
        "alter Irz dc = 0",
        f"dc Icz -{fit.CZ_SMALL} {fit.CZ_SMALL} {fit.CZ_SMALL / 10}",
        f"wrdata cz_small.txt v({cz})",
        f"dc Icz -{fit.CZ_LARGE} {fit.CZ_LARGE} {fit.CZ_LARGE / 10}",
        f"wrdata cz_large.txt v({cz})",
        "alter Rhold = 1e18",
        f"alter Vfb dc = {vref - 0.3:.4f}",
        "op",
        "let ea_top = v(ea_out)",
        "echo ea_top = $&ea_top",
        "alter Vss dc = 0.5",
        "op",
        "let ea_soft = v(ea_out)",
        "echo ea_soft = $&ea_soft",
    ]
    return deck(corner, "error amplifier", body, "\n".join(lines))


def adapt_deck(corner):
    """Copy, adaptive outputs and sense current against the pass current."""
    vdd, vin = corner["vdd"], corner["vin"]
    body = CORE_SUPPLIES + f"""
Vin_src vin 0 {vin}
Vpass vin vin_pass 0
Vout vout 0 1.2
Vfb fb 0 {corner["vref"]}
Vea ea_out 0 0.5
Vgate gate 0 1.2
Vcopy copy_d copy_adapt 0
Vtail tail_meas 0 0.6
Vdrv drv_meas 0 2
Vrz rz_meas 0 {vdd - 0.9:.4f}
Xadapt vbias vin 0 nb pb copy_adapt copy_adapt sense_d tsense tail_meas drv_meas rz_meas hold ss parq_adapt
Vsense_on on 0 {vdd}
Vsense_onb onb 0 0
Xswitch vbias 0 tsense tpin on onb parq_tsw
Vtpin tpin_s 0 {vdd}
Rtpin tpin_s tpin 100
"""
    # the core's own vin pin carries the pass drain, so it is fed through the ammeter
    body = body.replace("Xcore vbias vin vout", "Xcore vbias vin_pass vout")
    control = f"""
dc Vgate 1.25 2.6 0.015
wrdata adapt.txt i(Vpass) i(Vcopy) i(Vtail) i(Vdrv) i(Vrz) i(Vtpin)
"""
    return deck(corner, "adaptive bias and sense", body, control)


def divider_deck(corner):
    body = """
Vout vout 0 1.2 ac 1
Xdiv vout fb 0 parq_div
"""
    control = """
op
let div_ratio = v(fb) / 1.2
let div_current = -i(Vout)
echo div_ratio = $&div_ratio
echo div_current = $&div_current
ac dec 10 100 10meg
wrdata divider.txt v(fb)
"""
    return deck(corner, "divider", body, control)


def hold_deck(corner):
    """Vin-present hold, soft start and the level shifter's threshold."""
    vdd, vin = corner["vdd"], corner["vin"]
    body = f"""
Vbias vbias 0 pwl(0 0 10u 0 210u {vdd})
Xbias vbias 0 nb pb parq_bias
* vin ramps once the bias runs, and a second detector has vin from the start
Vin vin 0 pwl(0 0 300u 0 500u {vin})
Xpok vbias vin 0 pb hold ss parq_pok
Vin_early vin_early 0 {vin}
Xpok_early vbias vin_early 0 pb hold_early ss_early parq_pok
Vlogic vlogic 0 pwl(0 0 300u 0 800u 1.8)
Xls vlogic vbias 0 vlogic ls_out ls_outb parq_ls
"""
    control = f"""
tran 0.2u 1.4m
meas tran release when v(hold)={vdd / 2:.4f} fall=1
meas tran vin_release find v(vin) at=release
let hold_share = v(hold_early) / (v(vbias) + 1m)
meas tran ready when hold_share=0.5 fall=1
meas tran vbias_ready find v(vbias) at=ready
meas tran ls_flip when v(ls_out)={vdd / 2:.4f} rise=1
meas tran vlogic_flip find v(vlogic) at=ls_flip
meas tran ss_low when v(ss)=0.3 rise=1
meas tran ss_high when v(ss)=1.0 rise=1
let ss_rate = 0.7 / (ss_high - ss_low)
echo vin_release = $&vin_release
echo vbias_ready = $&vbias_ready
echo vlogic_flip = $&vlogic_flip
echo ss_rate = $&ss_rate
"""
    return deck(corner, "hold, soft start and level shifter", body, control)


def step_deck(corner):
    """The transistors' load step, as in the load_step bench."""
    benches = ROOT / "benches"
    return "\n".join([
        "PARQ model bench: the transistors' load step",
        f'.include "{benches / "rig.sp"}"',
        f'.include "{benches / "rig_static.sp"}"',
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        standard_buffer(corner["netlist"]),
        top_subcircuits(),
        "Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq",
        ".nodeset v(xdut.fb)=0.6",
        f"Iload vout 0 dc 10u pwl(0 10u {fit.STEP_AT_US}u 10u {fit.STEP_AT_US + 1}u 30m)",
        f".tran 0.1u {fit.STEP_AT_US + fit.STEP_WINDOW_US}u",
        f".meas tran vout_pre find v(vout) at={fit.STEP_AT_US - 1}u",
        f".meas tran vout_min min v(vout) from={fit.STEP_AT_US}u to={fit.STEP_AT_US + fit.STEP_WINDOW_US}u",
        ".meas tran undershoot_mv param='(vout_pre-vout_min)*1e3'",
        ".end",
        "",
    ])


# Running


def run_spice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}); see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.I) or "simulation interrupted" in line.lower():
            raise BenchError(f"ngspice reported an error in {path}: {line.strip()}")
    return log


def run_icarus(folder, name, top, sources, arguments):
    binary = folder / f"{name}.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)] + [str(source) for source in sources],
        capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {compile_result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log:
        raise BenchError(f"vvp failed on {top}; see {name}.log")
    return log


def main():
    started = time.monotonic()
    corner = environment()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(SPICE_INIT)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)

    # The whole circuit's step is the longest run, so it starts first beside the block decks.
    jobs = [
        ("step", step_deck(corner)),
        ("follower", follower_deck(corner)),
        ("drive", drive_deck(corner)),
        ("amplifier", amplifier_deck(corner)),
        ("adapt", adapt_deck(corner)),
        ("divider", divider_deck(corner)),
        ("hold", hold_deck(corner)),
    ]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_spice, folder, name, text) for name, text in jobs}
        logs = {name: future.result() for name, future in futures.items()}

    ut = BOLTZMANN_OVER_CHARGE * (corner["temp"] + 273.15)
    params = fit.fit_all(folder, logs, corner, ut, rail_resistance())
    params_path = folder / "parq_model.params"
    params_path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))

    transistor_mv = fit.figure(logs["step"], "undershoot_mv")
    sources = [CONTROLLER, MODEL / "parq_model.sv", MODEL / "parq_measure.sv"]
    arguments = [f"+params={params_path}", f"+vbias={corner['vdd']}", f"+vin={corner['vin']}",
                 f"+vref={corner['vref']}"]
    step_log = run_icarus(folder, "model_step", "parq_step_tb", sources + [MODEL / "parq_step_tb.sv"], arguments)
    model_mv = fit.figure(step_log, "undershoot_mv")
    grid_log = run_icarus(folder, "model_grid", "parq_grid_tb", sources + [MODEL / "parq_grid_tb.sv"], arguments)
    cases = fit.figure(grid_log, "grid_cases")
    grid_undershoot = fit.figure(grid_log, "grid_undershoot_mv")
    grid_pm = fit.figure(grid_log, "grid_pm_deg")

    for name, value in params.items():
        print(f"fitted {name} {value:.6g}", file=sys.stderr)
    print(f"transistor_undershoot_mv = {transistor_mv:.4g}")
    print(f"model_undershoot_mv = {model_mv:.4g}")
    print(f"undershoot_error_pct = {abs(model_mv - transistor_mv) / transistor_mv * 100:.4g}")
    print(f"grid_cases = {cases:.0f}")
    print(f"grid_undershoot_mv = {grid_undershoot:.4g}")
    print(f"grid_pm_deg = {grid_pm:.4g}")
    print(f"model bench took {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
