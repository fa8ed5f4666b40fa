# PARQ real-number model

model/parq_model.sv is a SystemVerilog model of the whole regulator for Icarus. It has the macro's ports, runs the controller's RTL inside, and integrates its states at a fixed 10 ns step. Each block is written as its large-signal equation, and every parameter is fitted at the corner of the run from block simulations of the same netlist (the extracted core and the schematic blocks). The model is used for the logic bench, for the load and capacitor grid that would take too long in transistors, and it is held against the transistors on the 10 uA to 30 mA load step.

## Equations

| Block | State or law |
|---|---|
| pass array | EKV current with the body on vout, `pass_is`, `pass_vth`, `pass_n`, and a series resistance `pass_rs` that covers dropout and the rails. The copy current (`copy_ratio` of it) also flows into vout. |
| adaptive bias | adaptive share = `tail_gain` x Icopy / (1 + Icopy / `adapt_knee`), which the tail, the driver sink (`drv_share`) and the Rz control (`rz_share`) take in proportion |
| error amplifier | Iout = Itail tanh((vref - fb) / range) - (ea_out - `ea_vbal`) Itail / `ea_va`, with the range widening from `ea_vlin` as the tail rises (`ea_ispec`). The tail boost adds `boost_current` while fb is `boost_threshold` above vref. |
| Cc and Rz | Cc (`cc`) from ea_out to cz, `cz_cap` from cz to ground, and the class-AB followers on cz as two EKV devices (`rz_is_p`, `rz_is_n`, `rz_vlin`) biased at `rz_q` times the control current (`rz_fixed` plus the adaptive share). Small deviations give the Rz law, which falls with load, and large ones let Cc recharge. |
| driver | follower gate = ea_out less Vgs(Isink) with body effect (`drv_vgs`, `drv_slope`, `drv_body`); the gate slews at (`drv_ilim` - Isink) / Cgate up and Isink / Cgate down, with Cgs bootstrapped by vout; clamp at `clamp_v` above the lower of vout and vin |
| pull-down | `pd_imax` / (1 + exp((ea_out - vout - `pd_offset`) / `pd_slope`)) from vout |
| divider | ratio `div_ratio`, total `div_r`, `div_cff` across the upper leg and `div_cfb` from fb to ground |
| output | Cout through its ESR, solved by Newton at each step |
| start-up | the hold is released once vbias passes `bias_vmin` and vin passes `pok_vin`, then ss ramps at `ss_rate` and ea_out stays under ss + `ss_vtp` |
| test modes | the mode lines act once vlogic is above `ls_vmin`. Pass-on lifts ea_out to vbias, so the gate sits at its clamp and vout follows vin less the pass drop. Sense-out sinks the pass current times the sense ratio (`sense_ratio_low` at 1 mA, `sense_ratio_high` at 30 mA, interpolated in log load) at tpin while vtpin is above vin. |

The model's loop gain comes from the same equations linearized at the DC operating point of a load (`linearize`, then `loop_gain` at each frequency), opened at fb. It includes the follower's pole, the pass device's Cgs and Cgd, the output capacitor's ESR zero, the divider's lead and the pull-down's path from ea_out.

## Parameters

Without `+params=FILE` the model uses the typical values typed into it, from a tt run of the bench. A file gives one `name value` a line, and a missing, repeated or unknown name stops the run. model/model_bench.py writes the file from these decks:

| Deck | Circuit | Parameters |
|---|---|---|
| follower | core and bias, ea_out swept, vout held at 1.2 V | pass law, dropout (`pass_rs`), follower Vgs, clamp |
| drive | core and bias, gate forced | fixed sink, pull-up limit, pull-down, gate capacitances |
| amplifier | core and bias, ea_out held through an inductor | pair, output conductance, boost, ea_out admittance at four Rz controls (Cc, cz_cap, Rz), DC curve of cz, swing and soft-start level |
| adapt | core, adaptive bias and test switch, gate swept | copy ratio, adaptive share and its split, sense ratio |
| divider | divider | ratio, resistance, Cff and fb capacitance |
| hold | bias, Vin-present detector and level shifter on ramps | hold release, soft-start rate, level-shifter threshold |

`ut` is kT/q at the run's temperature.

## Bench

`signoff sim signoff/parq.toml model --corner tt` runs the decks above and the transistors' load step (the load_step bench's rig and step, 10 uA to 30 mA in 1 us at 1 uF and 5 mOhm) in ngspice, two runs at a time with one thread each, fits the parameters, and runs the model in Icarus:

| Figure | Meaning |
|---|---|
| transistor_undershoot_mv | the transistors' undershoot |
| model_undershoot_mv | the model's undershoot for the same step |
| undershoot_error_pct | their difference in percent of the transistors' undershoot |
| grid_cases | grid cases that gave both an undershoot and a phase margin (7 loads, 4 capacitors, 3 ESRs) |
| grid_undershoot_mv | worst undershoot over the grid, a step to 30 mA in 1 us from each load (from 10 uA in the 30 mA case) |
| grid_pm_deg | worst phase margin over the grid |

The undershoot is the output 1 us before the step less its lowest point in the following 50 us (40 us in the grid, which settles well within it). The phase margin is judged at every 0 dB crossing between 1 uHz and 100 MHz as the angle between the loop gain and -1, as benches/pm.py does for the transistors. The readers are in model/parq_measure.sv and their tests in tests/test_model.py.

## Limits of the model

The Rz control follows the load at once. In the circuit the followers' replica charges its gates from nanoamps, so at light load Rz lags a fast step by microseconds. The adaptive bias has no dynamics of its own, and the holder's loop is not modelled, so the copy current follows the pass current exactly. The pass device has no mobility reduction, so `pass_rs` carries that part of the dropout as well. The pass law, the ea_out admittance and the Rz law check their residuals, and the bench stops when one of them misses.
