# PARQ corner crossings

The specification judges PARQ at three corners that move everything together. At ss_cold
the slow transistors are cold, at the lowest supplies and with high resistors and
capacitors. At ff_hot the fast transistors are hot, at the highest supplies and with low
resistors and capacitors. The slow transistors never see the highest supplies there, and
the fast ones never the lowest, although stress, leakage and headroom depend on both. The
bias generator's current is set by a res_xhigh_po resistor, and the loop is compensated by
Cc with Rz, so they move with the passives rather than with the transistors. We therefore
ran each block's shortest bench once at four crossings, outside the sign-off that CI runs.

## Corners

The first two crossings keep the resistors and capacitors with the transistors, as the
specification's corners do, and swap the supplies. For the last two we kept the temperature
and supplies of the specification's corner of the same transistors, so each differs from
ss_cold or ff_hot only in its passives. vlogic is 1.62 V with slow transistors and 1.98 V
with fast ones, and vref is 0.6 V throughout.

| Crossing | Transistors | Resistors, capacitors | Temperature | Vbias | Vin | vlogic |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss | high | 0 C | 4.2 V | 1.95 V | 1.62 V |
| ff_hot_lv | ff | low | 70 C | 3.3 V | 1.5 V | 1.98 V |
| ss_rc_low | ss | low | 0 C | 3.3 V | 1.5 V | 1.62 V |
| ff_rc_high | ff | high | 70 C | 4.2 V | 1.95 V | 1.98 V |

## Benches and rows

Each row has the figure and limit of the matching row of the sign-off. The loop rows are at
5 mOhm ESR, the start-up rows at no load and 4.7 uF, and the holder and collapse rows at no
load and 30 mA, collapse both regulating and in pass-on. Dropout is defined at Vbias 3.3 V,
so its bench runs at 3.3 V at every crossing and sets Vin itself. At ss_cold_hv and
ff_hot_lv it is therefore the same simulation as at ss_cold and ff_hot. The ratios, pass_on
and sense benches sweep Vin and the load themselves, so their Vin does not come from the
crossing. The load-step bench also prints the output 1 ms after the release, and the
start-up benches print the overshoot, so their rows (release_recovery and the two overshoot
rows) were judged from the same runs. The sense bench was to run with nominal models and no
samples.

## Results

All figures are from the schematic netlists, in the run `make crossings` (`signoff run
crossings/parq_crossings.toml`) on 24 December 2026 at commit bc964b2, with the SPICE
options rshunt=1e12, method=gear and reltol=1e-4. The verdict was SIGNOFF FAIL, with 24 of
27 rows met. Misses are in bold.

| Row | Condition | Limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias_startup | – | at least 20 nA | 39.79 | 67.58 | 53.79 | 49.87 |
| copy_drain | – | at most 20 mV | 3.048 | 1.741 | 0.9681 | 4.139 |
| holder_phase_margin | no load | at least 45 deg | 70.79 | 88.62 | 69.45 | 104.3 |
| holder_phase_margin | 30 mA | at least 45 deg | 88.82 | 89.13 | 88.90 | 89.09 |
| holder_operating_point | no load | at most 2.5 % | 0.3771 | 0.2000 | 0.08862 | 0.5019 |
| holder_operating_point | 30 mA | at most 2.5 % | 0.02804 | 0.1654 | 0.2180 | 0.0001463 |
| dropout | Vbias 3.3 V | at most 200 mV | 78.64 | 83.98 | 82.00 | 81.22 |
| dropout_operating_point | Vbias 3.3 V | at most 2.5 % | 0.1573 | 0.1533 | 0.1996 | 0.1225 |
| phase_margin | 10 uA, 0.5 uF | at least 45 deg | 82.00 | 80.10 | 84.12 | 74.30 |
| phase_margin | 1 mA, 0.5 uF | at least 45 deg | 95.20 | 98.92 | 97.10 | 98.13 |
| phase_margin | 30 mA, 0.5 uF | at least 45 deg | 47.78 | 58.37 | 59.58 | 50.92 |
| phase_margin | 10 uA, 4.7 uF | at least 45 deg | 45.56 | **44.39, missed** | 53.30 | **38.75, missed** |
| phase_margin | 1 mA, 4.7 uF | at least 45 deg | 61.87 | 53.28 | 58.55 | 56.59 |
| phase_margin | 30 mA, 4.7 uF | at least 45 deg | 87.65 | 93.41 | 94.62 | 88.68 |
| loop_operating_point | 10 uA, 0.5 uF | at most 2.5 % | 0.3102 | 0.1592 | 0.04002 | 0.4434 |
| loop_operating_point | 1 mA, 0.5 uF | at most 2.5 % | 0.1009 | 0.01308 | 0.05005 | 0.1670 |
| loop_operating_point | 30 mA, 0.5 uF | at most 2.5 % | 0.02781 | 0.1653 | 0.2179 | 0.0003757 |
| loop_operating_point | 10 uA, 4.7 uF | at most 2.5 % | 0.3102 | 0.1592 | 0.04002 | 0.4434 |
| loop_operating_point | 1 mA, 4.7 uF | at most 2.5 % | 0.1009 | 0.01308 | 0.05005 | 0.1670 |
| loop_operating_point | 30 mA, 4.7 uF | at most 2.5 % | 0.02781 | 0.1653 | 0.2179 | 0.0003757 |
| undershoot | – | at most 150 mV | 46.20 | 48.59 | 43.17 | 51.82 |
| release_recovery | – | at most 5 mV | 4.094 | **5.239, missed** | **5.868, missed** | 4.905 |
| iq | – | at most 2 uA | 0.4746 | 1.415 | 0.6375 | 1.438 |
| pass_on_vgs | – | at most 1.95 V | 1.548 | 1.311 | 1.306 | 1.290 |
| vlogic_late_mode | – | at most 0.5 V | 0.2698 | 0.1080 | 0.2585 | 0.1142 |
| vlogic_late_vout | – | at most 2.5 % | 0.1007 | 0.01290 | 0.05020 | 0.1668 |
| sense_error | – | at most 20 % | no value | no value | no value | no value |
| vin_absent_current | – | at most 2 uA | 0.4025 | 0.9578 | 0.5315 | 0.8133 |
| collapse_gate_vin | no load, regulating | at most 1.95 V | 1.459 | 1.272 | 1.406 | 1.290 |
| collapse_gate_vin | no load, pass-on | at most 1.95 V | 1.657 | 1.421 | 1.691 | 1.411 |
| collapse_gate_vin | 30 mA, regulating | at most 1.95 V | 1.737 | 1.473 | 1.699 | 1.515 |
| collapse_gate_vin | 30 mA, pass-on | at most 1.95 V | 1.655 | 1.419 | 1.673 | 1.410 |
| startup_bias_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.060 | 1.044 | 1.108 | 1.000 |
| startup_bias_first_vout | no load, 4.7 uF | at most 2.5 % | 1.381 | 0.2952 | 1.222 | 1.534 |
| startup_bias_first_overshoot | no load, 4.7 uF | at most 30 mV | 16.59 | 17.63 | 14.76 | 19.56 |
| startup_bias_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7377 | 0.4048 | 0.6394 | 0.7358 |
| startup_bias_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.2534 | 0.2681 | 0.2498 | 0.3313 |
| startup_vin_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.172 | 0.9104 | 0.9336 | 0.9649 |
| startup_vin_first_vout | no load, 4.7 uF | at most 2.5 % | 1.282 | 0.3297 | 1.224 | 1.248 |
| startup_vin_first_overshoot | no load, 4.7 uF | at most 30 mV | 15.39 | 17.64 | 14.76 | 15.08 |
| startup_vin_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7394 | 0.3597 | 0.5439 | 0.7440 |
| startup_vin_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.4191 | 0.2173 | 0.5255 | 0.1626 |

## Misses and missing figures

**Phase margin at 10 uA with 4.7 uF.** The loop gives 38.75 degrees at ff_rc_high and 44.39
degrees at ff_hot_lv, against at least 45. In both runs the loop gain crosses 0 dB once, at
164 Hz and 221 Hz, and the operating point is regulated (0.44 % and 0.16 % off 1.2 V), so
these are real margins and not a false branch. The same point at ss_cold_hv holds 45.56
degrees, which is barely within the limit.

**Output 1 ms after the release.** release_recovery reads 5.87 mV at ss_rc_low and 5.24 mV
at ff_hot_lv, against at most 5. In both runs the output is still below its value before
the step (1.1946 V against 1.2005 V at ss_rc_low, 1.1967 V against 1.2019 V at ff_hot_lv).
The bench prints only these measures, so the run does not show why it has not come back.

**Sense error, no value.** The sense row failed at every crossing without a simulation. The
sense deck loads the kit's statistical tt_mm library, and signoff runs such a deck only
under a row with samples, so it stopped with "the deck of bench sense asks for statistical
models, which only a row's samples = N turns on". No log was written. A nominal sense
figure needs a deck that loads the nominal models, and we did not change the bench for this
run.
