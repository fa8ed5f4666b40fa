# PARQ

PARQ is a 1.2 V, 30 mA low-dropout regulator hard macro for SKY130, built for the always-on
domain of a battery-run wearable sensor chip. It draws about half a microamp at no load. The
pass device is an NMOS (lvt fingers in an isolated p-well) running from a buck output, Vin
(1.5 to 1.95 V), and every control circuit runs from the battery rail, Vbias (3.3 to 4.2 V),
so the gate can be driven well above the output. A copy NMOS beside the pass fingers senses
the load current, and a source-degenerated mirror feeds a compressed share of it into the
error amplifier's tail, the driver's pull-down and the load-tracking zero resistor Rz. The
amplifier is therefore slow and frugal at no load and fast under load. A serial test mode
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
                       └────────┘  │ divider ◄──┤ discharge ◄── ovd        │ switch  │  │
                                   │ R1‖Cff  │  └───────────┘              └────▲────┘  │
                                   └─────────┘   tm_clk, tm_data, rst_n         │ sense_on
                                                 ──► controller ──► level shifters ─ pass_on
```

| Block | File | Function |
|---|---|---|
| bias generator | spice/parq_bias.sp | beta multiplier on res_xhigh_po with start-up; 50 nA unit lines nb and pb |
| error amplifier | spice/parq_ea.sp | native input quad in weak inversion, long PMOS mirror to vbias, Cc with the load-tracking Rz and its recharge follower, overvoltage detector (ovd) |
| driver | spice/parq_drv.sp | native follower with a 6.5 uA pull-up limit, gate clamp, pass-on pull-up, gate leaker |
| pass array | spice/parq_pass.sp (from spice/gen_pass.py) | 400 pass, 8 copy and 8 sense units of lvt 2/0.25 um, body on vout |
| adaptive bias | spice/parq_adapt.sp | copy and sense drains held at vin, overload clamp, compressive mirrors into the tail, driver and Rz |
| divider | spice/parq_div.sp | 8 MOhm res_xhigh_po, 16 + 16 segments, 2 pF feed-forward MIM |
| discharge | spice/parq_dis.sp | about 300 uA from vout and 1.2 uA from ea_out while ovd is low, off in pass-on |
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
| tpin | vin + 0.3 V to vbias | sinks load/50 in sense-out mode |

The system's power-on reset must hold rst_n low until vlogic is valid, because the
controller's registers have no defined state before reset.

## Results

Every row of the specification, with its worst figure at each corner. All figures come
from the schematic netlists (no layout is drawn yet), in the run `signoff run
signoff/parq.toml` of 24 December 2026 at the commit that brought this table; the verdict
was SIGNOFF OPEN, with every miss listed in signoff/pending. Rows with mismatch give the
3 sigma figure of 30 samples (vout_low, vout_high) or the worst of 10 (sense_error). A dash
is a corner that the row does not name.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt | at most 2.5 % | 1.248 | – | – |
| function | at most 2.5 % | 1.248 | 2.012 | 1.433 |
| iq | at most 2 uA | 0.5182 | – | – |
| dropout | at most 200 mV | 87.73 | 254.5 | 96.49 |
| undershoot | at most 150 mV | 42.95 | 45.06 | 42.88 |
| phase_margin | at least 45 deg | 55.76 | 46.46 | 53.28 |
| vout_low | at least 1.17 V | 1.153 | 1.142 | 1.154 |
| vout_high | at most 1.23 V | 1.254 | 1.243 | 1.227 |
| psrr_1k | at least 45 dB | 58.39 | 55.36 | 56.67 |
| sense_error | at most 20 % | 16.72 | 9.867 | 11.94 |
| iq_stretch | at most 1.2 uA, stretch | 0.5182 | – | – |
| psrr_100k | at least 20 dB, stretch | 62.44 | 60.51 | 62.23 |
| startup_bias_first_vgs | at most 1.95 V | 1.599 | 1.68 | 1.41 |
| startup_vin_first_vgs | at most 1.95 V | 1.733 | 1.764 | 1.137 |
| startup_bias_first_vout | at most 2.5 % | 0.8498 | 1.534 | 0.407 |
| startup_vin_first_vout | at most 2.5 % | 0.8498 | 1.534 | 0.407 |
| bias_startup | at least 20 nA | 50.16 | 39.36 | 68.17 |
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
| copy_drain | at most 20 mV | 2.326 | 0.9558 | 4.005 |
| pass_on_vgs | at most 1.95 V | 1.497 | 1.319 | 1.394 |
| startup_bias_first_overshoot | at most 30 mV | 7.29 | 1.961 | 41.95 |
| startup_vin_first_overshoot | at most 30 mV | 9.928 | 16.27 | 12.68 |
| probe_ringing | at most 2 mV | 6.583 | 6.583 | 6.565 |
| vlogic_late_mode | at most 0.5 V | 0.2168 | 0.3452 | 0.1145 |
| vlogic_late_vout | at most 2.5 % | 0.8498 | 1.534 | 0.407 |
| phase_margin_mismatch | at least 45 deg | 32.27 | 53.85, and no crossing in one sample | 36.35 |

Missed now: dropout at ss_cold, vout_low and vout_high, and three of the project's rows; the
reasons are in signoff/pending. The model, the controller's bench, reset test and flow, the
core layout and the datasheet are not built yet.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
Icarus Verilog and the sky130A kit under `$PDK_ROOT`. `signoff run` prints one verdict on its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the whole-circuit bench at tt, printing its figures |
| `make test` | what CI runs: the project's own tests, then `signoff run signoff/parq.toml` whole |
| `make BENCH CORNER=ss_cold` | one bench (function, iq, dropout, load_step, loop, accuracy, psrr, sense, startup_bias_first, startup_vin_first, bias_startup, ratios, pass_on, vlogic_late) at one corner |
| `make signoff` | the whole sign-off alone |
| `make block-bias` | one block's own bench by hand (bias, div, pass, adapt, tmc) |

A corner is one of tt, ss_cold and ff_hot, and the kit is sky130; anything else stops with a
message. Block benches that run by hand with ngspice are in benches/blocks.

Design notes are in doc/design-notes.md, and the review of the plan, with the run that
covers each finding, is in doc/design_review.rst.
