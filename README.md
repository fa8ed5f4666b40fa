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

## Results

Every row, with its worst figure at each corner (the lowest for a lower limit, the highest
for an upper one). The amplifier, driver and pass array are simulated as the core extracted
from its layout (Magic's netlist, capacitance only, with the rails' resistance from the
layout script in spice/parq.sp), and the other blocks as schematics. The figures come from
the run `signoff run signoff/parq.toml -v` of 24 December 2026 on the circuit of commit
961fa2e, which ended in SIGNOFF FAIL only because signoff/pending did not yet list
phase_margin_mismatch; with the list of this commit every failing row is on it. vout_low
and vout_high give the 3 sigma figure of 30 samples, sense_error and phase_margin_mismatch
the worst of their samples. A dash is a corner that the row does not name.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt | at most 2.5 % | 2.07 | – | – |
| function | at most 2.5 % | 2.07 | 2.04 | 2.10 |
| iq | at most 2 uA | 0.606 | – | – |
| dropout | at most 200 mV | 74.8 | 75.1 | 80.6 |
| undershoot | at most 150 mV | 69.6 | 71.2 | 69.3 |
| phase_margin | at least 45 deg | 46.0 | 48.6 | 45.9 |
| vout_low | at least 1.17 V | 1.187 | 1.186 | 1.189 |
| vout_high | at most 1.23 V | 1.224 | 1.223 | 1.225 |
| psrr_1k | at least 45 dB | 60.0 | 56.1 | 61.6 |
| sense_error | at most 20 % | 95.7, missed | 972, missed | 10.3 |
| iq_stretch | at most 1.2 uA, stretch | 0.606 | – | – |
| psrr_100k | at least 20 dB, stretch | 59.4 | 57.6 | 60.6 |
| startup_bias_first_vgs | at most 1.95 V | 0.878 | 0.883 | 0.878 |
| startup_vin_first_vgs | at most 1.95 V | 0.847 | 0.832 | 0.792 |
| startup_bias_first_vout | at most 2.5 % | 0.048 | 0.117 | 0.155 |
| startup_vin_first_vout | at most 2.5 % | 0.048 | 0.143 | 0.155 |
| bias_startup | at least 20 nA | 50.2 | 39.4 | 68.2 |
| holder_phase_margin | at least 45 deg | 71.0 | 67.0 | 88.9 |
| model_undershoot | at most 25 % | not built | not built | not built |
| model_grid | at least 84 | not built | not built | not built |
| logic_bench | at most 0 | not built | – | – |
| logic_reset | at most 0 | not built | – | – |
| flow_violations | at most 0 | not built | – | – |
| flow_setup_slack | at least 0 ns | not built | – | – |
| flow_hold_slack | at least 0 ns | not built | – | – |

Rows of the project's own, for the design review's findings (doc/design_review.rst), from
the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| copy_drain | at most 20 mV | 26.3, missed | 85.4, missed | 3.92 |
| pass_on_vgs | at most 1.95 V | 1.444 | 1.310 | 1.322 |
| startup_bias_first_overshoot | at most 30 mV | 9.02 | 8.95 | 18.8 |
| startup_vin_first_overshoot | at most 30 mV | 7.64 | 8.96 | 10.0 |
| startup copy and sense drain-source, largest | at most 1.95 V | 0.657 | 0.601 | 0.755 |
| vin_absent_current | at most 2 uA | 0.539 | 0.422 | 0.800 |
| collapse_gate_vin | at most 1.95 V | 1.631 | 1.685 | 1.549 |
| probe_ringing | at most 2 mV | 14.5, missed | 6.80, missed | 35.0, missed |
| release_recovery | at most 5 mV | 30.5, missed | 34.3, missed | 6.63, missed |
| phase_margin_sink | at least 45 deg | 66.4 | 65.3 | 62.5 |
| phase_margin_mismatch | at least 45 deg | 44.5, missed | 47.3 | 44.7, missed |
| vlogic_late_mode | at most 0.5 V | 0.182 | 0.259 | 0.116 |
| vlogic_late_vout | at most 2.5 % | 0.048 | 0.304 | 0.155 |
| operating points of loop, holder_loop, psrr and dropout | at most 2.5 % | 1.40 | 1.24 | 1.55 |

The drawn core alone is judged by `signoff run signoff/core.toml`, which ended in SIGNOFF
PASS on 24 December 2026 at commit d6639bb: zero DRC errors in KLayout and Magic, an LVS
match, its extraction, the planted layout fault caught by LVS, and dropout on the extracted
core at 74.8, 75.1 and 80.6 mV (tt, ss_cold, ff_hot; limit 200 mV).

Missed now: sense_error and copy_drain, which share one limit cycle after a step from no
load (design notes), phase_margin_mismatch, which the extraction moved under 45 degrees, and
the two rows on a release that were already open. The reasons are in signoff/pending. The
model, the controller's bench, reset test and flow, and the datasheet are not built yet.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog, Magic, Netgen, KLayout, a Python with the klayout module (`$PYTHON_EXE`)
and the sky130A kit under `$PDK_ROOT`. `signoff run` prints one verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole-circuit bench at tt, printing its figures |
| `make test` | what CI runs: the project's own tests, then `signoff run` whole on signoff/parq.toml and signoff/core.toml |
| `make BENCH CORNER=ss_cold` | one bench (function, iq, dropout, load_step, loop, holder_loop, accuracy, psrr, sense, startup_bias_first, startup_vin_first, bias_startup, ratios, pass_on, vlogic_late, vin_absent, collapse) at one corner |
| `make signoff` | the whole sign-off alone, after drawing the core |
| `make layout` | draws the core into build/gds/parq_core.gds |
| `make block-bias` | one block's own bench by hand (bias, div, pass, adapt, rz, pwell, tmc) |
| `make crossings` | the corner crossings, outside CI (doc/crossings.md) |

A corner is one of tt, ss_cold and ff_hot, and the kit is sky130; anything else stops with a
message. Block benches that run by hand with ngspice are in benches/blocks.

Design notes are in doc/design-notes.md, and the review of the plan, with the run that
covers each finding, is in doc/design_review.rst. The plan of the second round of changes
is doc/plan-rz-pulldown-hold.md, that of the class-AB zero resistor doc/plan-rz-class-ab.md,
and the corner crossings are in doc/crossings.md.
