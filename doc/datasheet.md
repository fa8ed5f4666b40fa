# PARQ datasheet

PARQ is a 1.2 V, 30 mA low-dropout regulator macro for SKY130, made for the always-on domain
of a battery-run sensor chip. The pass device is an NMOS (lvt fingers in an isolated p-well)
fed from a buck output on vin. Every control circuit runs from the battery rail vbias, so the
pass gate can be driven well above the output. A copy of the pass device senses the load
current and feeds a compressed share of it into the error amplifier and the driver, so the
part draws about 0.6 uA with no load and its loop speeds up as the load rises. The reference
(0.6 V) and the logic rail come from outside the macro. A serial test mode lets the
production tester switch the pass device fully on or read the load current divided by 50 at
a test pin.

## Block diagram

```
                   vbias                                      vin
                     │                                         │
  vref ──► error amp ──► driver ────────── gate ──────────► pass array ──┬──── vout
           Cc + Rz       clamp, sink                        pass, copy,  │     Cout off chip
             ▲   ▲                                          sense        │
             │   └─────────── divider R1 ‖ Cff ◄─────────────────────────┘
             │                                               │copy  │sense
           adaptive bias ◄───────────────────────────────────┘      └──► test switch ──► tpin
           bias generator, Vin hold and soft start
  tm_clk, tm_data, rst_n ──► controller ──► level shifters ──► pass_on, sense_on
```

The amplifier, driver and pass array form the drawn core (parq_core). The bias generator,
adaptive bias, divider, Vin hold, level shifters and test switch are still schematics, and
the controller is standard-cell logic on vlogic, taken through the stock OpenROAD flow.

## Pins

| Pin | Range | Function |
|---|---|---|
| vbias | 3.3 to 4.2 V | supply of the control circuits and of the pass array's deep n-well |
| vin | 1.5 to 1.95 V | pass-device drain, from the buck converter |
| vout | 1.2 V | regulated output, 0 to 30 mA |
| vss | 0 V | ground |
| vref | 0.6 V | reference input |
| vlogic | 1.62 to 1.98 V | logic rail of the test-mode controller |
| tm_clk | vlogic | serial clock of the test mode, 50 MHz at most |
| tm_data | vlogic | serial data of the test mode, sampled on the rising edge of tm_clk |
| rst_n | vlogic | controller reset, active low, weak pull-down inside |
| tpin | vin + 0.3 V to vbias | test pin, sinks load/50 in sense-out mode |

tpin must never rise above vbias, power-up included, because the test switch's PMOS sits in
an n-well on vbias.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vbias | 3.3 | 3.7 | 4.2 | V |
| vin | 1.5 | 1.8 | 1.95 | V |
| vlogic | 1.62 | 1.8 | 1.98 | V |
| vref | | 0.6 | | V |
| load current | 0 | | 30 | mA |
| output capacitor | 0.5 | 1 | 4.7 | uF |
| capacitor ESR | 5 | | 500 | mOhm |
| temperature | 0 | 27 | 70 | C |

The figures below come from three corners:

| Corner | Process | vbias | vin | vlogic | Temperature | Resistors, capacitors |
|---|---|---|---|---|---|---|
| tt | tt | 3.7 V | 1.8 V | 1.8 V | 27 C | typical |
| ss_cold | ss | 3.3 V | 1.5 V | 1.62 V | 0 C | high |
| ff_hot | ff | 4.2 V | 1.95 V | 1.98 V | 70 C | low |

## Electrical characteristics

Typical is the tt figure, and minimum and maximum are the extremes over the three corners.
Where a row sweeps load, capacitor or ESR, each corner contributes its worst case. The core
is simulated as extracted from its layout (Magic, capacitance only, with the parallel fingers
merged into one kit instance each and the rails' series resistance from the layout script),
and the other blocks as schematics. The runs are listed under Runs below.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source, run |
|---|---|---|---|---|---|---|---|
| quiescent current | no load, vbias plus vin, tt only | | 0.604 | | at most 2 (1.2 stretch) | uA | extracted core, G |
| dropout | 30 mA, vbias 3.3 V, vout 2 % low | 74.8 | 74.8 | 80.6 | at most 200 | mV | extracted core, G |
| output voltage, low side | line, load, 3 sigma of 30 mismatch samples | 1.1927 | 1.1935 | | at least 1.17 | V | extracted core, G |
| output voltage, high side | line, load, 3 sigma of 30 mismatch samples | | 1.2202 | 1.2206 | at most 1.23 | V | extracted core, G |
| settled output error | power-up, then loads from 0 to 30 mA | 1.065 | 1.124 | 1.124 | at most 2.5 | % | extracted core, G |
| undershoot | 10 uA to 30 mA in 1 us, 1 uF, 5 mOhm | 68.9 | 69.4 | 71.0 | at most 150 | mV | extracted core, G |
| phase margin, sinking | 2 uA into vout, 0.5 and 4.7 uF | 70.8 | 74.35 | 74.35 | at least 45 | deg | extracted core, G |
| Vin rejection at 1 kHz | 1 mA, 1 uF | 56.0 | 60.0 | 61.6 | at least 45 | dB | extracted core, G |
| Vin rejection at 100 kHz | 1 mA, 1 uF | 59.0 | 60.9 | 62.2 | at least 20 (stretch) | dB | extracted core, G |
| sense-out error | tpin current against load/50, 1 to 30 mA, mismatch | 12.0 | 13.2 | 14.0 | at most 20 | % | extracted core, G |
| pass gate-source voltage in pass-on | vin 1.5 and 1.95 V, with mismatch | 1.338 | 1.471 | 1.471 | at most 1.95 | V | extracted core, G |
| start-up overshoot | either rail first, 0 to 1 mA, 0.5 to 4.7 uF | 7.0 | 9.18 | 11.6 | at most 30 | mV | extracted core, G |
| vbias current with vin absent | vin at 0 V | 0.422 | 0.539 | 0.799 | at most 2 | uA | extracted core, G |
| bias current after start-up | fast and slow vbias ramps from zero | 39.4 | 50.2 | 68.2 | at least 20 | nA | extracted core, G |

Five rows are run and still missed. They stand as open items in the sign-off, and an
integrator should plan around them:

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Unit | Source, run |
|---|---|---|---|---|---|---|---|
| phase margin | 0 to 30 mA in half decades, 0.5 to 4.7 uF, 5 to 500 mOhm | 44.36 | 42.6 | 45.6 | at least 45 | deg | extracted core, G |
| phase margin with mismatch | worst of ten samples at 0, 10 uA, 1 mA and 30 mA, 0.5 and 4.7 uF | 43.49 | 43.32 | 45.8 | at least 45 | deg | extracted core, G |
| release recovery | output 1 ms after a 30 mA to 10 uA release | 25.5 | 27.4 | 4.71 | at most 5 | mV | extracted core, G |
| probe ringing | ringing 20 to 50 us after a 100 uA probe step | 16.8 | 7.52 | 18.6 | at most 2 | mV | extracted core, G |
| model phase margin | the model over the 165-case grid | 40.6 | 40.6 | 40.9 | at least 45 | deg | model, G |

The loop's margin dips at 30 uA, where the half-decade loads of the grid now look, and is
worst there with 1 to 4.7 uF. With mismatch it falls further through a second path from the
output capacitor's current into the Rz control, and is worst at 10 uA with 4.7 uF. The model
finds the same dip. After a release from 30 mA the output stays above its regulated value for
longer than the row allows with 4.7 uF, and the probe ringing is worst with 0.5 uF. The
release and probe rows carry three or more recorded attempts in the design notes, and the
two margin rows wait for a change of the compensation.

The real-number model of the whole regulator is fitted at each corner from block simulations
of the same netlists. It matches the transistors' undershoot within 22.4, 21.9 and 22.5 %
(tt, ss_cold, ff_hot, limit 25 %), their dropout within 16.4, 22.2 and 10.1 % (limit 25 %),
their Vin rejection at 1 kHz within 0.65, 0.93 and 0.43 dB (limit 6 dB), and their phase
margin at their worst grid case within 3.8, 2.0 and 4.7 degrees (limit 5 degrees), all in
run G. Over the 165-case grid it gives undershoots of at most 107.1, 116.3 and 85.8 mV and a
worst phase margin of 40.6, 40.6 and 40.9 degrees (model, run G). These are model figures
and sign off nothing on their own.

## Typical curves

The curves are drawn by doc/plot_datasheet.py (`make datasheet-plots` redraws them from the
last sign-off run), and each names its source and run at its foot.

![Load step at the three corners](parq_load_step.png)

The load step from 10 uA to 30 mA with 1 uF and 5 mOhm, at the three corners, from run G.

![Loop gain at the worst case of the phase margin](parq_loop.png)

The loop gain at the worst case of the phase margin (ss_cold, 30 uA, 3.3 uF, 5 mOhm), from
run G. The dotted line marks the 0 dB crossing.

![Vin rejection at the three corners](parq_psrr.png)

Rejection of vin at 1 mA and 1 uF from 10 Hz to 10 MHz, from run G.

![Dropout at the three corners](parq_dropout.png)

vout against vin at 30 mA and vbias 3.3 V, as vin ramps down from 1.8 V at 0.4 V/ms, from
run G.

![Quiescent current](parq_iq.png)

The quiescent current at no load, from run G. The specification asks for this row at tt
alone, so the other two corners have no bar.

## Test modes

The controller idles while tm_data is low. A frame starts with a 1 (the start bit) and
carries 16 more bits, MSB first, each sampled on a rising edge of tm_clk:

| Bits | Width | Content |
|---|---|---|
| start | 1 | 1 |
| 15 to 8 | 8 | key, A5 hex |
| 7 to 2 | 6 | zero |
| 1 to 0 | 2 | mode code |

The frame takes effect on its last bit. With the right key and zero bits, the code sets the
mode, and any other complete frame returns the mode to normal. A free-running tm_clk with
tm_data low holds the mode.

| Code | Mode | Effect |
|---|---|---|
| 00 | normal | the regulator runs |
| 01 | pass-on | the gate is driven to its clamp, so vout follows vin less the pass resistance |
| 10 | sense-out | the sense fingers' drain is switched to tpin, which sinks load/50 while the regulator keeps regulating |
| 11 | normal | as 00 |

For example, pass-on is entered by the 17 bits 1 1010 0101 000000 01, and any frame with a
wrong key (say 1 1010 0100 000000 01) returns the part to normal mode. tpin must be held
between vin + 0.3 V and vbias whenever sense-out is selected. The decoded pass_on and
sense_on are registered and never both high. The controller meets timing with 5.71 ns of
setup slack and 0.109 ns of hold slack after the stock OpenROAD flow (routed controller,
run G).

## Reset

rst_n low clears the frame and returns the mode to normal. The system's power-on reset must
hold rst_n low until vlogic is valid, because the controller's registers have no defined
state before reset. The weak pull-down inside keeps rst_n low while the pin floats. The
level shifters stay low while vlogic is under 1.2 V, so the analog blocks see normal mode
during power-up. Note that a level shifter left high in a test mode stays high if vlogic
then collapses, until leakage releases it (milliseconds at tt). This is still an open item.

## Layout

![The drawn core](parq_core.png)

The core (amplifier, driver and pass array) covers 122.7 x 342.3 um (41,978 um2). Most of it
is the amplifier's 100 x 100 um Cc and the 45 x 45 um filter capacitor above it. The pass
array's vin and vout rails are fed from both sides, and their series
resistance from the layout is 0.1950 ohm (vin) and 0.1824 ohm (vout). The core passes DRC in
KLayout and Magic and matches its schematic in LVS (`signoff run signoff/core.toml`,
SIGNOFF PASS in run G). The other blocks are not drawn yet, so the macro's final
size is still open.

## Runs

| Run | Command | Circuit |
|---|---|---|
| G | `.ci/run` on a fresh clone with an empty HOME, 25 December 2026: the project's tests, then `signoff run` whole on signoff/core.toml and signoff/parq.toml | commit 47e8986 |

The curves are drawn from run G's own run folders (`doc/plot_datasheet.py RUN --label G`).
