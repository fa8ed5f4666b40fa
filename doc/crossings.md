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

All figures are from one run, make crossings, that is signoff run
crossings/parq_crossings.toml, on 24 December 2026, on the schematic netlists, with the SPICE
options rshunt=1e12, method=gear and reltol=1e-4. The verdict was SIGNOFF FAIL, with 25 of
28 rows met. copy_drain, release_recovery and sense_error missed, and the sense row gave no
value at three of the crossings. Misses and crossings without a value are in bold. A load
of 2 uA sunk is 2 uA pushed into the output.

| Row | Condition | Limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias_startup | – | at least 20 nA | 39.79 | 67.58 | 53.79 | 49.87 |
| copy_drain | – | at most 20 mV | **65.43, missed** | 1.781 | 18.69 | 4.098 |
| holder_phase_margin | no load | at least 45 deg | 70.79 | 88.62 | 69.45 | 104.4 |
| holder_phase_margin | 30 mA | at least 45 deg | 88.82 | 89.15 | 88.87 | 89.10 |
| holder_operating_point | no load | at most 2.5 % | 0.3777 | 0.2080 | 0.08908 | 0.5123 |
| holder_operating_point | 30 mA | at most 2.5 % | 0.02800 | 0.1649 | 0.2179 | 0.0006785 |
| dropout | Vbias 3.3 V | at most 200 mV | 78.63 | 83.96 | 82.01 | 81.19 |
| dropout_operating_point | Vbias 3.3 V | at most 2.5 % | 0.1573 | 0.1527 | 0.1991 | 0.1218 |
| phase_margin | 10 uA, 0.5 uF | at least 45 deg | 78.43 | 71.24 | 65.58 | 80.32 |
| phase_margin | 1 mA, 0.5 uF | at least 45 deg | 78.59 | 82.36 | 77.93 | 82.76 |
| phase_margin | 30 mA, 0.5 uF | at least 45 deg | 51.12 | 54.43 | 56.05 | 51.38 |
| phase_margin | 10 uA, 4.7 uF | at least 45 deg | 64.77 | 64.30 | 68.90 | 59.02 |
| phase_margin | 1 mA, 4.7 uF | at least 45 deg | 63.95 | 58.92 | 62.26 | 60.51 |
| phase_margin | 30 mA, 4.7 uF | at least 45 deg | 74.19 | 81.71 | 83.56 | 75.24 |
| loop_operating_point | 10 uA, 0.5 uF | at most 2.5 % | 0.3107 | 0.1672 | 0.04049 | 0.4533 |
| loop_operating_point | 1 mA, 0.5 uF | at most 2.5 % | 0.1010 | 0.01514 | 0.04993 | 0.1689 |
| loop_operating_point | 30 mA, 0.5 uF | at most 2.5 % | 0.02777 | 0.1647 | 0.2177 | 0.0009080 |
| loop_operating_point | 10 uA, 4.7 uF | at most 2.5 % | 0.3107 | 0.1672 | 0.04049 | 0.4533 |
| loop_operating_point | 1 mA, 4.7 uF | at most 2.5 % | 0.1010 | 0.01514 | 0.04993 | 0.1689 |
| loop_operating_point | 30 mA, 4.7 uF | at most 2.5 % | 0.02777 | 0.1647 | 0.2177 | 0.0009080 |
| phase_margin_sink | 2 uA sunk, 0.5 uF | at least 45 deg | 66.75 | 69.75 | 67.90 | 70.16 |
| phase_margin_sink | 2 uA sunk, 4.7 uF | at least 45 deg | 69.53 | 62.42 | 63.73 | 66.22 |
| undershoot | – | at most 150 mV | 49.09 | 51.01 | 45.89 | 54.64 |
| release_recovery | – | at most 5 mV | **5.896, missed** | **7.042, missed** | **10.19, missed** | **6.020, missed** |
| iq | – | at most 2 uA | 0.4745 | 1.415 | 0.6374 | 1.436 |
| pass_on_vgs | – | at most 1.95 V | 1.548 | 1.311 | 1.306 | 1.290 |
| vlogic_late_mode | – | at most 0.5 V | 0.2698 | 0.1080 | 0.2584 | 0.1144 |
| vlogic_late_vout | – | at most 2.5 % | 0.08587 | 0.01497 | 0.05012 | 0.1687 |
| sense_error | sample 1 | at most 20 % | **98.69, missed** | **no value** | **no value** | **no value** |
| sense_error | sample 2 | at most 20 % | **97.72, missed** | **no value** | **no value** | **no value** |
| sense_error | sample 3 | at most 20 % | **93.08, missed** | **no value** | **no value** | **no value** |
| sense_error | sample 4 | at most 20 % | **98.89, missed** | **no value** | **no value** | **no value** |
| vin_absent_current | – | at most 2 uA | 0.4330 | 0.7519 | 0.5745 | 0.5887 |
| collapse_gate_vin | no load, regulating | at most 1.95 V | 1.443 | 1.260 | 1.396 | 1.278 |
| collapse_gate_vin | no load, pass-on | at most 1.95 V | 1.657 | 1.421 | 1.692 | 1.411 |
| collapse_gate_vin | 30 mA, regulating | at most 1.95 V | 1.744 | 1.481 | 1.703 | 1.522 |
| collapse_gate_vin | 30 mA, pass-on | at most 1.95 V | 1.655 | 1.419 | 1.673 | 1.410 |
| startup_bias_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.021 | 1.002 | 1.050 | 0.9772 |
| startup_bias_first_vout | no load, 4.7 uF | at most 2.5 % | 0.6392 | 0.4613 | 0.3069 | 1.502 |
| startup_bias_first_overshoot | no load, 4.7 uF | at most 30 mV | 7.671 | 16.16 | 3.683 | 18.65 |
| startup_bias_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7504 | 0.3893 | 0.5486 | 0.7367 |
| startup_bias_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.2508 | 0.2681 | 0.2488 | 0.3313 |
| startup_vin_first_vgs | no load, 4.7 uF | at most 1.95 V | 1.172 | 0.9103 | 0.9336 | 0.9649 |
| startup_vin_first_vout | no load, 4.7 uF | at most 2.5 % | 0.3652 | 0.8205 | 0.2200 | 0.8423 |
| startup_vin_first_overshoot | no load, 4.7 uF | at most 30 mV | 4.383 | 12.17 | 2.640 | 10.11 |
| startup_vin_first_copy_vds | no load, 4.7 uF | at most 1.95 V | 0.7842 | 0.3602 | 0.5434 | 0.7503 |
| startup_vin_first_sense_vds | no load, 4.7 uF | at most 1.95 V | 0.4236 | 0.2170 | 0.5250 | 0.1752 |

## Misses and missing figures

**Copy drain at ss_cold_hv.** copy_drain reads 65.43 mV at ss_cold_hv, against at most 20.
The ratios bench reads the copy drain against vin at eight points of one transient. At
ss_cold_hv the first two points, 1 mA at 3.2 ms and 3 mA at 3.4 ms, both at Vin 1.5 V, read
-25.9 mV and 65.4 mV, and the other six stay within 2.3 mV. ss_rc_low meets the limit, but
at the same two points it reads 18.7 mV and 17.3 mV. The log shows no error, and the bench
prints only these offsets, so the run does not show why the drain is off at the first points.

**Output 1 ms after the release.** release_recovery misses at all four crossings. In every
run the output 1 ms after the release is still below its value before the step.

| Crossing | Before the step | 1 ms after the release | Difference |
|---|---|---|---|
| ss_cold_hv | 1.2037 V | 1.1978 V | 5.896 mV |
| ff_hot_lv | 1.2020 V | 1.1950 V | 7.042 mV |
| ss_rc_low | 1.2005 V | 1.1903 V | 10.19 mV |
| ff_rc_high | 1.2054 V | 1.1994 V | 6.020 mV |

The logs show no error, and the bench prints only these measures, so the run does not show
why the output has not come back.

**Sense error at ss_cold_hv.** All four samples miss, from 93.08 % to 98.89 %. The bench
reads the test-pin current at 16 points, and in every sample the misses are at the first
two or three, at 1, 3 and 10 mA with Vin 1.5 V and tpin at Vbias. At the first point, after
0.65 ms at 1 mA, the pin carries between 0.22 uA and 11.1 uA against the 20 uA of load/50.
From the fourth point, at 30 mA, on, every reading of every sample is within 7.1 % of load/50.
The logs show no error, so the run does not show why the first points read so low.

**Sense error at the other three crossings, no value.** signoff runs a row with samples at
the typical corner unless the row names its corners, as its manual says under "spec: the
specification table". No crossing is typical, and signoff ran the row at ss_cold_hv alone.
No sense simulation ran at ff_hot_lv, ss_rc_low and ff_rc_high, so there is no log there,
and we count the row as failed at those three crossings.
