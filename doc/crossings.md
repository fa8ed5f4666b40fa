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
load and 30 mA, collapse both regulating and in pass-on. phase_margin_sink pushes 2 uA into
the output, at both ends of the output capacitor. Dropout is defined at Vbias 3.3 V,
so its bench runs at 3.3 V at every crossing and sets Vin itself. At ss_cold_hv and
ff_hot_lv it is therefore the same simulation as at ss_cold and ff_hot. The ratios, pass_on
and sense benches sweep Vin and the load themselves, so their Vin does not come from the
crossing. The load-step bench also prints the output 1 ms after the release, and the
start-up benches print the overshoot, so their rows (release_recovery and the two overshoot
rows) were judged from the same runs. The sense deck loads the kit's statistical models,
which signoff runs only under a row with samples, so we gave the sense row four mismatch
samples. The specification's row takes ten at its own three corners. signoff ran the
sense row at ss_cold_hv only, as the last section explains.

## Results

All figures are from one run, signoff run crossings/parq_crossings.toml -v (the command of
make crossings), on 24 December 2026, with the class-AB zero resistor, on the schematic
netlists, with the SPICE options rshunt=1e12, method=gear and reltol=1e-4. That run had no
compiled controller, so the two vlogic_late rows came from `signoff sim
crossings/parq_crossings.toml vlogic_late --corner C` at each crossing, on the same circuit.
The run's verdict was SIGNOFF FAIL. release_recovery missed at two crossings, and the sense
row gave no value at three of them. Misses and crossings without a value are in bold. A load
of 2 uA sunk is 2 uA pushed into the output.

| Row | Condition | Limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias_startup | – | at least 20 nA | 39.79 | 67.58 | 53.79 | 49.87 |
| copy_drain | – | at most 20 mV | 2.996 | 1.771 | 0.9727 | 4.083 |
| holder_phase_margin | no load | at least 45 deg | 70.79 | 88.62 | 69.45 | 104.3 |
| holder_phase_margin | 30 mA | at least 45 deg | 88.84 | 89.36 | 89.04 | 89.15 |
| holder_operating_point | no load | at most 2.5 % | 0.3775 | 0.2083 | 0.08917 | 0.5125 |
| holder_operating_point | 30 mA | at most 2.5 % | 0.0275 | 0.1633 | 0.215 | 0.0008333 |
| dropout | Vbias 3.3 V | at most 200 mV | 74.83 | 80.21 | 78.19 | 77.47 |
| dropout_operating_point | Vbias 3.3 V | at most 2.5 % | 0.1562 | 0.1517 | 0.197 | 0.1212 |
| phase_margin | 10 uA, 0.5 uF | at least 45 deg | 62.44 | 61.94 | 58.25 | 69.45 |
| phase_margin | 1 mA, 0.5 uF | at least 45 deg | 80.2 | 74.3 | 69.68 | 83.21 |
| phase_margin | 30 mA, 0.5 uF | at least 45 deg | 72.11 | 77 | 78.66 | 71.97 |
| phase_margin | 10 uA, 4.7 uF | at least 45 deg | 80.57 | 78.45 | 78.71 | 79.32 |
| phase_margin | 1 mA, 4.7 uF | at least 45 deg | 71.23 | 69.61 | 71.86 | 68.77 |
| phase_margin | 30 mA, 4.7 uF | at least 45 deg | 86.55 | 86.42 | 87.46 | 87.15 |
| loop_operating_point | 10 uA, 0.5 uF | at most 2.5 % | 0.3108 | 0.1675 | 0.04083 | 0.4533 |
| loop_operating_point | 1 mA, 0.5 uF | at most 2.5 % | 0.1008 | 0.015 | 0.05 | 0.1692 |
| loop_operating_point | 30 mA, 0.5 uF | at most 2.5 % | 0.0275 | 0.1633 | 0.215 | 0.0008333 |
| loop_operating_point | 10 uA, 4.7 uF | at most 2.5 % | 0.3108 | 0.1675 | 0.04083 | 0.4533 |
| loop_operating_point | 1 mA, 4.7 uF | at most 2.5 % | 0.1008 | 0.015 | 0.05 | 0.1692 |
| loop_operating_point | 30 mA, 4.7 uF | at most 2.5 % | 0.0275 | 0.1633 | 0.215 | 0.0008333 |
| phase_margin_sink | 2 uA sunk, 0.5 uF | at least 45 deg | 84.26 | 84.3 | 84.96 | 84.69 |
| phase_margin_sink | 2 uA sunk, 4.7 uF | at least 45 deg | 76.78 | 71.88 | 71.55 | 74.21 |
| undershoot | – | at most 150 mV | 45.49 | 47.64 | 43 | 50.44 |
| release_recovery | – | at most 5 mV | **8.392, missed** | 3.164 | **14.54, missed** | 0.8663 |
| iq | – | at most 2 uA | 0.4745 | 1.415 | 0.6375 | 1.436 |
| pass_on_vgs | – | at most 1.95 V | 1.548 | 1.311 | 1.306 | 1.29 |
| vlogic_late_mode | – | at most 0.5 V | 0.2695 | 0.1079 | 0.2585 | 0.1143 |
| vlogic_late_vout | – | at most 2.5 % | 0.1008 | 0.01498 | 0.05007 | 0.1687 |
| sense_error | sample 1 | at most 20 % | 3.567 | **no value** | **no value** | **no value** |
| sense_error | sample 2 | at most 20 % | 14.05 | **no value** | **no value** | **no value** |
| sense_error | sample 3 | at most 20 % | 14.48 | **no value** | **no value** | **no value** |
| sense_error | sample 4 | at most 20 % | 3.011 | **no value** | **no value** | **no value** |
| vin_absent_current | – | at most 2 uA | 0.433 | 0.7519 | 0.5745 | 0.5887 |
| collapse_gate_vin | no load, regulating | at most 1.95 V | 1.485 | 1.295 | 1.424 | 1.316 |
| collapse_gate_vin | no load, pass-on | at most 1.95 V | 1.658 | 1.422 | 1.692 | 1.412 |
| collapse_gate_vin | 30 mA, regulating | at most 1.95 V | 1.733 | 1.471 | 1.697 | 1.513 |
| collapse_gate_vin | 30 mA, pass-on | at most 1.95 V | 1.657 | 1.42 | 1.673 | 1.411 |
| startup_bias_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.056 | 1.021 | 1.078 | 1.004 |
| startup_bias_first_vout | no load, 4.7 uF | at most 2.5 % | 0.6835 | 0.4701 | 0.4911 | 0.8111 |
| startup_bias_first_overshoot | no load, 4.7 uF | at most 30 mV | 8.209 | 7.694 | 5.92 | 10.29 |
| startup_bias_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7496 | 0.3894 | 0.5441 | 0.7474 |
| startup_bias_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.2506 | 0.2681 | 0.2486 | 0.3313 |
| startup_vin_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.177 | 0.9124 | 0.9407 | 0.9674 |
| startup_vin_first_vout | no load, 4.7 uF | at most 2.5 % | 0.6837 | 0.4791 | 0.4912 | 0.814 |
| startup_vin_first_overshoot | no load, 4.7 uF | at most 30 mV | 8.211 | 7.694 | 5.92 | 10.31 |
| startup_vin_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7496 | 0.3596 | 0.466 | 0.7474 |
| startup_vin_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.3965 | 0.2056 | 0.3923 | 0.1073 |

## Misses and missing figures

The first run of the crossings, with the eight-device Rz chain, also missed copy_drain (65.4
mV at ss_cold_hv) and sense_error (93 to 99% at ss_cold_hv). Both came from the limit cycle
after a step from no load, and the class-AB zero resistor removed it (design notes).

**Output 1 ms after the release.** release_recovery misses at ss_cold_hv (8.39 mV) and
ss_rc_low (14.5 mV). It is the row that also misses at the specification's corners, for the
reason the design notes give.

**Sense error at the other three crossings, no value.** signoff runs a row with samples at
the typical corner unless the row names its corners, as its manual says under "spec: the
specification table". No crossing is typical, and signoff ran the row at ss_cold_hv alone.
No sense simulation ran at ff_hot_lv, ss_rc_low and ff_rc_high, so there is no log there,
and we count the row as failed at those three crossings.
