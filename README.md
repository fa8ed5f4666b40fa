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
| error amplifier | spice/parq_ea.sp | native input quad in weak inversion, long PMOS mirror to vbias, Cc with the load-tracking Rz (eight weak-inversion devices in series from Cc to vss), overvoltage detector that boosts the tail |
| driver | spice/parq_drv.sp | native follower with a 6.5 uA pull-up limit, gate clamps to vout and to vin, pass-on pull-up, gate leaker, 5 V PMOS pull-down from vout, hold switches and soft-start clamp |
| pass array | spice/parq_pass.sp (from spice/gen_pass.py) | 400 pass, 8 copy and 8 sense units of lvt 2/0.25 um, body on vout |
| adaptive bias | spice/parq_adapt.sp | copy and sense drains held at vin, overload clamp, compressive mirrors into the tail, driver and Rz |
| divider | spice/parq_div.sp | 8 MOhm res_xhigh_po, 16 + 16 segments, 2 pF feed-forward MIM |
| Vin hold | spice/parq_pok.sp | detects vin and the running bias, holds the loop (hold) and ramps ss for the soft start |
| level shifter | spice/parq_ls.sp | vlogic to vbias latch that stays low while vlogic is under 1.2 V |
| test switch | spice/parq_tsw.sp | 5 V transmission gate from the sense cascode to tpin |
| core, top | spice/parq_core.sp, spice/parq.sp | amplifier, driver and pass array; the top with rail resistance, p-well junctions and estimated wire loads |
| controller | rtl/parq_tmc.sv | serial test-mode interface with an unlock key |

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
for an upper one). All figures come from the schematic netlists, since no layout is drawn
yet, in the run `signoff run signoff/parq.toml` of 24 December 2026 at the commit that
brought this table. Its verdict was SIGNOFF OPEN, with every miss listed in signoff/pending.
vout_low and vout_high give the 3 sigma figure of 30 samples, sense_error and
phase_margin_mismatch the worst of their samples. A dash is a corner that the row does not
name.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt | at most 2.5 % | 2.03 | – | – |
| function | at most 2.5 % | 2.03 | 2.00 | 2.06 |
| iq | at most 2 uA | 0.599 | – | – |
| dropout | at most 200 mV | 78.4 | 78.6 | 84.0 |
| undershoot | at most 150 mV | 49.6 | 50.8 | 49.7 |
| phase_margin | at least 45 deg | 50.6 | 53.1 | 49.2 |
| vout_low | at least 1.17 V | 1.193 | 1.192 | 1.192 |
| vout_high | at most 1.23 V | 1.218 | 1.217 | 1.219 |
| psrr_1k | at least 45 dB | 60.4 | 56.4 | 62.1 |
| sense_error | at most 20 % | 1670, missed | 887, missed | 8.64 |
| iq_stretch | at most 1.2 uA, stretch | 0.599 | – | – |
| psrr_100k | at least 20 dB, stretch | 59.7 | 57.8 | 60.8 |
| startup_bias_first_vgs | at most 1.95 V | 0.868 | 0.876 | 0.867 |
| startup_vin_first_vgs | at most 1.95 V | 0.843 | 0.865 | 0.790 |
| startup_bias_first_vout | at most 2.5 % | 0.048 | 0.101 | 0.155 |
| startup_vin_first_vout | at most 2.5 % | 0.048 | 0.558 | 0.155 |
| bias_startup | at least 20 nA | 50.2 | 39.4 | 68.2 |
| holder_phase_margin | at least 45 deg | 73.3 | 69.4 | 88.9 |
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
| copy_drain | at most 20 mV | 9.72 | 37.7, missed | 3.92 |
| pass_on_vgs | at most 1.95 V | 1.446 | 1.312 | 1.325 |
| startup_bias_first_overshoot | at most 30 mV | 10.6 | 8.09 | 18.6 |
| startup_vin_first_overshoot | at most 30 mV | 6.84 | 8.08 | 10.1 |
| startup copy and sense drain-source, largest | at most 1.95 V | 0.704 | 0.612 | 0.818 |
| vin_absent_current | at most 2 uA | 0.539 | 0.422 | 0.799 |
| collapse_gate_vin | at most 1.95 V | 1.632 | 1.667 | 1.550 |
| probe_ringing | at most 2 mV | 33.2, missed | 6.86, missed | 28.7, missed |
| release_recovery | at most 5 mV | 29.6, missed | 33.9, missed | 5.78, missed |
| phase_margin_sink | at least 45 deg | 66.3 | 67.2 | 61.1 |
| phase_margin_mismatch | at least 45 deg | 49.7 | 52.1 | 49.5 |
| vlogic_late_mode | at most 0.5 V | 0.179 | 0.259 | 0.114 |
| vlogic_late_vout | at most 2.5 % | 0.048 | 0.056 | 0.155 |
| operating points of loop, holder_loop, psrr and dropout | at most 2.5 % | 1.12 | 0.963 | 1.28 |

Missed now: sense_error at tt and ss_cold, which the first cut met at 16.7% and which
regressed with the changes of the second round, and three of the project's rows; the
reasons are in signoff/pending. The model, the controller's bench, reset test and flow,
the core layout and the datasheet are not built yet.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog and the sky130A kit under `$PDK_ROOT`. `signoff run` prints one verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole-circuit bench at tt, printing its figures |
| `make test` | what CI runs: the project's own tests, then `signoff run signoff/parq.toml` whole |
| `make BENCH CORNER=ss_cold` | one bench (function, iq, dropout, load_step, loop, holder_loop, accuracy, psrr, sense, startup_bias_first, startup_vin_first, bias_startup, ratios, pass_on, vlogic_late, vin_absent, collapse) at one corner |
| `make signoff` | the whole sign-off alone |
| `make block-bias` | one block's own bench by hand (bias, div, pass, adapt, rz, pwell, tmc) |
| `make crossings` | the corner crossings, outside CI (doc/crossings.md) |

A corner is one of tt, ss_cold and ff_hot, and the kit is sky130; anything else stops with a
message. Block benches that run by hand with ngspice are in benches/blocks.

Design notes are in doc/design-notes.md, and the review of the plan, with the run that
covers each finding, is in doc/design_review.rst. The plan of the second round of changes
is doc/plan-rz-pulldown-hold.md, and the corner crossings are in doc/crossings.md.
