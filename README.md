# PARQ

PARQ is a 1.2 V, 30 mA low-dropout regulator hard macro for SKY130, built for the always-on
domain of a battery-run wearable sensor chip. It draws about half a microamp at no load. The
pass device is an NMOS (lvt fingers in an isolated p-well) running from a buck output, Vin
(1.5 to 1.95 V), and every control circuit runs from the battery rail, Vbias (3.3 to 4.2 V),
so the gate can be driven well above the output. A copy NMOS beside the pass fingers senses
the load current, and a source-degenerated mirror feeds a compressed share of it into the
error amplifier's tail, the driver's pull-down and the load-tracking zero resistor Rz. The
amplifier is therefore slow and frugal at no load and fast under load. A 5 V PMOS from the
output, steered by the amplifier, lets the output stage sink as well as source near zero
load, and a Vin-present detector holds the loop while the buck is off and releases it
through a soft start. A serial test mode
lets the production tester switch the pass device fully on or read the load current, divided
by 50, at a test pin.

The circuits are hand-written SPICE for ngspice on the sky130A kit under `$PDK_ROOT`; the
test-mode controller is SystemVerilog.

## Block diagram

```
 vbias ──┬──────────────┬───────────────┬──────────────┐            vin
         │              │               │              │             │
    ┌────┴───┐  nb, pb ┌─┴──────────┐ ea_out ┌─────────┴──┐ gate ┌───┴───────────────┐
    │ bias   ├────────►│ error amp  ├───────►│ driver     ├─────►│ pass array        ├──┬─ vout
    │ gen    │         │ Cc + Rz    │        │ follower,  │      │ pass, copy, sense │  │
    └────────┘         └──┬───▲───▲─┘        │ clamp      │      └───┬──────────┬────┘  │
                 tail_ad, │   │fb │vref      └────▲───────┘   copy_d │   sense_d│       │
                 rz_ad ┌──┴─────┐ └ bench   drv_ad│                  │          │       │
                       │adaptive├──────────────────◄─────────────────┘     ┌────┴────┐  │
                       │bias    │  ┌─────────┐  ┌───────────┐              │ test    ├──┼─ tpin
                       └────────┘  │ divider │  │ Vin hold, ├─ hold, ss    │ switch  │  │
                                   │ R1‖Cff  │  │ soft start│              └────▲────┘  │
                                   └─────────┘  └───────────┘ tm_clk, tm_data, rst_n │ sense_on
                                                 ──► controller ──► level shifters ─ pass_on
```

| Block | File | Function |
|---|---|---|
| bias generator | spice/parq_bias.sp | beta multiplier on res_xhigh_po with start-up; 50 nA unit lines nb and pb |
| error amplifier | spice/parq_ea.sp | native input quad in weak inversion, long PMOS mirror to vbias, Cc with the load-tracking Rz (a class-AB pair of source followers on Cc's bottom plate, set by a replica from the control current, with 4 pF on the replica's gate line), overvoltage detector that boosts the tail |
| driver | spice/parq_drv.sp | native follower with a 6.5 uA pull-up limit, gate clamps to vout and to vin, pass-on pull-up, gate leaker, 5 V PMOS pull-down from vout, hold switches and soft-start clamp |
| pass array | spice/parq_pass.sp (from spice/gen_pass.py) | 400 pass, 8 copy and 8 sense units of lvt 2/0.25 um, body on vout |
| adaptive bias | spice/parq_adapt.sp | copy and sense drains held at vin, overload clamp, compressive mirrors into the tail, driver and Rz |
| divider | spice/parq_div.sp | 8 MOhm res_xhigh_po, 16 + 16 segments, 2 pF feed-forward MIM |
| Vin hold | spice/parq_pok.sp | detects vin and the running bias, holds the loop (hold) and ramps ss for the soft start |
| level shifter | spice/parq_ls.sp | vlogic to vbias latch that stays low while vlogic is under 1.2 V |
| test switch | spice/parq_tsw.sp | 5 V transmission gate from the sense cascode to tpin |
| core, top | spice/parq_core.sp, spice/parq.sp | amplifier, driver and pass array, drawn and extracted; the top with the rails' resistance from the layout, p-well junctions and estimated wire loads outside the core |
| controller | rtl/parq_tmc.sv | serial test-mode interface with an unlock key |
| model | model/parq_model.sv | real-number model of the whole regulator for Icarus, with the controller's RTL inside; its parameters are fitted by model/model_bench.py from block simulations at the run's corner (model/README.md) |
| controller benches | tb/parq_tmc_tb.sv, tb/parq_tmc_reset_tb.sv | self-checking testbench around the model, and the reset test from unknown and random register states |
| controller flow | flow/ | the controller through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate |

## Results

Every row, with its worst figure at each corner (the lowest for a lower limit, the highest
for an upper one). The amplifier, driver and pass array are simulated as the core extracted
from its layout (Magic's netlist, capacitance only, with the rails' resistance from the
layout script in spice/parq.sp), and the other blocks as schematics. signoff's own table
(spec/table.md) marks these rows "met on the schematic", and its log notes which blocks ran
from their SPICE netlists with no layout extracted.
The model's parameters are fitted at each corner from block simulations of the same netlists.
vout_low and vout_high give the 3 sigma figure of 30 samples, sense_error and
phase_margin_mismatch the worst of their samples. A dash is a corner that the row does not
name. The runs are:

| Run | Command | Circuit |
|---|---|---|
| A | `signoff run signoff/parq.toml -v`, 25 December 2026 | commit 3c8ecd1, with the benches' earlier three operating-point tries |
| B | `signoff sim signoff/parq.toml loop --corner C`, and `psrr holder_loop` likewise, at each corner | commit 3c8ecd1 |
| C | `signoff sim signoff/parq.toml model --corner C` at each corner | commit 3c8ecd1 and the model as committed after it |
| D | `signoff sim signoff/parq.toml logic logic_reset --corner tt` and `... flow --corner tt` | the controller as committed |
| F | `signoff sim signoff/parq.toml pass_on --corner C --samples 10` at each corner | commit 3c8ecd1 |

Run A ended in SIGNOFF FAIL, because one ss_cold mismatch sample of the loop bench landed on
a false branch in all three of its operating-point tries, and the model, logic and flow
benches did not exist yet. Run B, with the fourth try, judged every sample.

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| function_tt | at most 2.5 % | 1.12 | – | – | extracted core, A |
| function | at most 2.5 % | 1.12 | 1.061 | 1.1 | extracted core, A |
| iq | at most 2 uA | 0.606 | – | – | extracted core, A |
| dropout | at most 200 mV | 74.8 | 75.1 | 80.6 | extracted core, A |
| undershoot | at most 150 mV | 69.4 | 71.0 | 68.8 | extracted core, A |
| phase_margin | at least 45 deg | 49.9 | 47.5 | 50.2 | extracted core, B |
| vout_low | at least 1.17 V | 1.1917 | 1.1915 | 1.1909 | extracted core, A |
| vout_high | at most 1.23 V | 1.2198 | 1.2198 | 1.2202 | extracted core, A |
| psrr_1k | at least 45 dB | 60.0 | 56.0 | 61.6 | extracted core, B |
| sense_error | at most 20 % | 12.5 | 13.5 | 11.0 | extracted core, A |
| iq_stretch | at most 1.2 uA | 0.606 | – | – | extracted core, A |
| psrr_100k | at least 20 dB | 60.9 | 59.0 | 62.2 | extracted core, B |
| startup_bias_first_vgs | at most 1.95 V | 0.878 | 0.884 | 0.879 | extracted core, A |
| startup_vin_first_vgs | at most 1.95 V | 0.847 | 0.832 | 0.792 | extracted core, A |
| startup_bias_first_vout | at most 2.5 % | 0.0476 | 0.0446 | 0.155 | extracted core, A |
| startup_vin_first_vout | at most 2.5 % | 0.0476 | 0.0446 | 0.155 | extracted core, A |
| bias_startup | at least 20 nA | 50.2 | 39.4 | 68.2 | extracted core, A |
| holder_phase_margin | at least 45 deg | 71.0 | 67.0 | 89.1 | extracted core, B |
| model_undershoot | at most 25 % | 7.94 | 8.01 | 5.26 | model and extracted core, C |
| model_grid | at least 84  | 84.0 | 84.0 | 84.0 | model, C |
| logic_bench | at most 0  | 0 | – | – | RTL with the model, D |
| logic_reset | at most 0  | 0 | – | – | RTL with the model, D |
| flow_violations | at most 0  | 0 | – | – | routed controller, D |
| flow_setup_slack | at least 0 ns | 5.71 | – | – | routed controller, D |
| flow_hold_slack | at least 0 ns | 0.109 | – | – | routed controller, D |

Rows of the project's own, for the design review's findings (doc/design_review.rst) and the
model's worst case over the grid:

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| copy_drain | at most 20 mV | 2.25 | 0.965 | 3.92 | extracted core, A |
| pass_on_vgs | at most 1.95 V | 1.4444 | 1.3098 | 1.3224 | extracted core, A |
| pass_on_vgs_mismatch | at most 1.95 V | 1.454 | 1.343 | 1.333 | extracted core, F |
| startup_bias_first_overshoot | at most 30 mV | 9.13 | 7 | 11.5 | extracted core, A |
| startup_vin_first_overshoot | at most 30 mV | 9.13 | 7 | 11.6 | extracted core, A |
| startup_bias_first_copy_vds | at most 1.95 V | 0.6 | 0.464 | 0.75 | extracted core, A |
| startup_bias_first_sense_vds | at most 1.95 V | 0.336 | 0.271 | 0.356 | extracted core, A |
| startup_vin_first_copy_vds | at most 1.95 V | 0.6 | 0.45 | 0.75 | extracted core, A |
| startup_vin_first_sense_vds | at most 1.95 V | 0.193 | 0.27 | 0.0397 | extracted core, A |
| vin_absent_current | at most 2 uA | 0.539 | 0.422 | 0.799 | extracted core, A |
| collapse_gate_vin | at most 1.95 V | 1.6237 | 1.6798 | 1.5439 | extracted core, A |
| probe_ringing | at most 2 mV | 16.8, missed | 7.52, missed | 18.6, missed | extracted core, A |
| vlogic_late_mode | at most 0.5 V | 0.182 | 0.259 | 0.116 | extracted core, A |
| vlogic_late_vout | at most 2.5 % | 0.0476 | 0.0446 | 0.155 | extracted core, A |
| release_recovery | at most 5 mV | 25.5, missed | 27.4, missed | 4.71 | extracted core, A |
| phase_margin_sink | at least 45 deg | 74.3 | 73.6 | 70.8 | extracted core, B |
| loop_operating_point | at most 2.5 % | 0.278 | 0.166 | 0.452 | extracted core, B |
| loop_operating_point_mismatch | at most 2.5 % | 0.66 | 0.832 | 0.844 | extracted core, B |
| holder_operating_point | at most 2.5 % | 0.278 | 0.166 | 0.452 | extracted core, B |
| psrr_operating_point | at most 2.5 % | 0.0475 | 0.045 | 0.155 | extracted core, B |
| dropout_operating_point | at most 2.5 % | 0.147 | 0.157 | 0.152 | extracted core, A |
| phase_margin_mismatch | at least 45 deg | 31.5, missed | 30.5, missed | 37.0, missed | extracted core, B |
| model_undershoot_worst | at most 150 mV | 124.7 | 133.3 | 98.7 | model, C |
| model_pm_worst | at least 45 deg | 55.9 | 58.0 | 45.5 | model, C |

The drawn core alone is judged by `signoff run signoff/core.toml`, which ended in SIGNOFF
PASS on 25 December 2026 at commit 3c8ecd1: zero DRC errors in KLayout and Magic, an LVS
match, its extraction, the planted layout fault caught by LVS, and dropout on the extracted
core at 74.8, 75.1 and 80.6 mV (tt, ss_cold, ff_hot; limit 200 mV).

Missed now: phase_margin_mismatch, through a second path from the output capacitor's
current into the Rz control (design notes), and the two rows on a release that were already
open. The reasons are in signoff/pending. The datasheet for an integrator is
doc/datasheet.md, with its curves drawn by doc/plot_datasheet.py.

## Layout

![the drawn core](doc/parq_core.png)

The core (amplifier, driver and pass array) is drawn by layout/parq_core.py, which places
three blocks, one file each, and wires them with straight met2 and met3 lines. It covers
122.7 x 342.3 um (41,978 um2, the area figure of `signoff run signoff/core.toml`), most of
it the amplifier's 100 x 100 um Cc and the 45 x 45 um filter capacitor above it.

| Block | File | Size | Drawn as |
|---|---|---|---|
| amplifier | layout/parq_ea.py | 121.3 x 238.2 um | six rows of devices below Cc and the na filter, the Rz replicas in rows of their own, a met3 channel under each row and a met2 trunk for every net on the left; the input pair as an ABBA row |
| driver | layout/parq_drv.py | 32.9 x 37.4 um | Xsink's 20 fingers and the gate clamps at the bottom, the vbias n-well on top, the two clamp diodes in isolated p-wells over one deep n-well |
| pass array | layout/parq_pass.py | 32.0 x 57.7 um | 16 rows of 26 lvt fingers with two dummies at each end, in one isolated p-well; the copy and sense pairs point-symmetric in rows 2, 5, 10 and 13 |

The pass array's vin and vout rails are met2 and met3 teeth fed from both sides, with
side buses in the core. The extraction is capacitance only, so the script prints their
series resistance from the drawn squares, vias and diffusion contacts (0.1950 ohm for vin
and 0.1824 ohm for vout), and spice/parq.sp keeps exactly those values, which a test
checks. `make layout` writes build/gds/parq_core.gds, and `make layout-png` redraws the
picture.

## Ports

| Port | Range | Function |
|---|---|---|
| vbias | 3.3 to 4.2 V | control circuits, deep n-well of the pass array |
| vin | 1.5 to 1.95 V | pass-device drain |
| vout | 1.2 V | output, 0 to 30 mA, 0.5 to 4.7 uF off chip with 5 to 500 mOhm ESR |
| vss | 0 V | ground |
| vref | 0.6 V | reference from the bench |
| vlogic | 1.62 to 1.98 V | logic rail of the controller |
| tm_clk, tm_data, rst_n | vlogic | serial test-mode interface; rst_n has a weak pull-down inside |
| tpin | vin + 0.3 V to vbias | sinks load/50 in sense-out mode; never above vbias, power-up included, because the test switch's PMOS sits in an n-well on vbias |

The system's power-on reset must hold rst_n low until vlogic is valid, because the
controller's registers have no defined state before reset.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog, Magic, Netgen, KLayout, a Python with the klayout module (`$PYTHON_EXE`),
Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A
kit under `$PDK_ROOT`. `signoff run` prints one verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

A fresh machine with those tools needs three more packages before `make test` works: make
and patch from Debian, and pytest from PyPI. `.ci/run` installs them
(`apt-get install make patch`, `python3 -m pip install pytest`), checks that every tool above
is on the path, and then calls `make test`.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole-circuit bench at tt, printing its figures |
| `make test` | what CI runs: the project's own tests, then `signoff run` whole on signoff/parq.toml and signoff/core.toml |
| `make BENCH CORNER=ss_cold` | one bench (function, iq, dropout, load_step, loop, holder_loop, accuracy, psrr, sense, startup_bias_first, startup_vin_first, bias_startup, ratios, pass_on, vlogic_late, vin_absent, collapse, model, logic, logic_reset) at one corner |
| `make signoff` | the whole sign-off alone, after drawing the core |
| `make layout` | draws the core into build/gds/parq_core.gds |
| `make extracted` | extracts the core with Magic (`signoff extract`) and merges its parallel fingers into build/extracted/parq_core_merged.spice, the netlist that the sign-off simulates |
| `make datasheet-plots` | redraws the datasheet's curves in doc/ from the last `signoff run` of signoff/parq.toml |
| `make flow` | takes the controller through the stock OpenROAD flow in build/flow and prints its violations and slack |
| `make block-bias` | one block's own bench by hand (bias, div, pass, adapt, rz, pwell, tmc) |
| `make crossings` | the corner crossings, outside CI (doc/crossings.md) |

A corner is one of tt, ss_cold and ff_hot, and the kit is sky130; anything else stops with a
message. Block benches that run by hand with ngspice are in benches/blocks.

Design notes are in doc/design-notes.md, and the review of the plan, with the run that
covers each finding, is in doc/design_review.rst. The plan of the second round of changes
is doc/plan-rz-pulldown-hold.md, that of the class-AB zero resistor doc/plan-rz-class-ab.md,
and the corner crossings are in doc/crossings.md.
