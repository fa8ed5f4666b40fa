# Plan: zero resistor at ground, continuous pull-down, Vin-present hold

The first transistor-level PARQ regulates at every corner, but four faults need changes to its
structure. The Rz control current flows in and out of ea_out, so the difference of its two copies
offsets the amplifier (about -2% at 30 mA, ss_cold) and their mismatch sets the 3 sigma spread of
vout_low. Rz rests on small weak-inversion devices, so the phase margin falls to 32 degrees with
mismatch. The bang-bang discharge leaves the output 10 to 25 mV high at no load. With Vin absent
the saturated loop draws up to 233 uA from Vbias and overshoots 320 mV when Vin arrives. This plan
changes those parts and nothing else: the input quad, the adaptive mirror, the pass array, the
bias generator, the divider and the test path stay as they are.

## 1. Zero resistor on the ground side of Cc

Cc (cap_mim_m3_1, 20 pF, 100 x 100 um) now has its top plate on ea_out and its bottom plate on
cz, and Rz runs from cz to vss. Small-signal the network is unchanged (ea_out sees Rz + 1/sCc),
but Rz can now be an NMOS whose source is vss, so its gate voltage comes from a diode to vss and
no control current touches ea_out. The bottom plate's substrate capacitance (about 0.15 pF) sits
across Rz and puts a pole about 130 times above the zero, so it is harmless there.

| Device | Size | Role |
|---|---|---|
| diode | nfet_01v8, W 2 L 10 | gate voltage for Rz from the control current |
| Rz | four nfet_01v8 of W 1 L 14 in series, gate on the diode | triode, W/L 0.018, about 0.09 of the diode |
| clamp | nfet_01v8 diode, W 1 L 2, cz to vss | dead band: limits cz to about 0.4 V when ea_out jumps up |

In weak inversion Rz = Ut / (0.09 I_c). The control current I_c is a fixed 2 nA (the existing
five-stack of 1/20 PMOS off pb) plus a mirrored share of the adaptive current, so Rz follows the
load as in the first cut: about 160 MOhm at no load, 40 MOhm at 10 uA, 2 MOhm at 1 mA and 0.6
MOhm at 30 mA (tt, block simulation of the cell with ideal I_c). Above about 100 nA the diode
leaves weak inversion and Rz flattens towards 1/sqrt(I_c), which is the compression the loop needs.

Mismatch: with the sizes above, one sigma of Rz is 2.6% at 2 nA and 0.2% at 3.6 uA for the cell
alone (30 samples, kit mismatch models). The larger spread is in the chain that delivers I_c, so
the adaptive output for Rz grows from one 1/1 unit to four, and the PMOS mirror that turns it
round becomes W 8 L 4 into W 40 L 4 (ratio 5, so I_c keeps its value). A block bench reports the
spread of Rz at no load and at 30 mA through the whole chain.

When ea_out falls fast, cz goes below vss, the Rz device conducts with source and drain exchanged
and Cc is recharged at once. When ea_out rises fast, cz rises, Rz saturates at 0.09 I_c, and the
clamp takes the recharge current above about 0.4 V. Its leakage at 0 V is about 20 pA at ff_hot,
more than 1 GOhm across Rz.

## 2. The output stage sinks as well as sources

A pfet_01v8_lvt (W 20 L 0.5) runs from vout to vss with its gate on the pass gate and its own
n-well on vout. It conducts once the loop pulls the pass gate about 0.45 V below vout, which the
driver can do: with the loop forced to sink, the first cut's gate reaches 0.3 V at tt and 0.13 V at
ss_cold. Between "pass device nearly off" and "sink starting" the gate spans about 0.6 V, which the
amplifier covers with under 1 mV at fb, so the output settles within a few mV of 1.2 V whether the
stage sources or sinks. The sink is a second output device of the main loop, not a loop of its own.
The loop bench gets a case with 2 uA pushed into vout, which runs on the sinking device.

This replaces the overvoltage detector (the fifth input device, its 0.67 mirror and 0.25 pF), the
300 uA bang-bang sink and the 1.2 uA pull-down on ea_out, which all go. On return from pass-on the
amplifier pulls the gate to its floor and the sink discharges vout.

## 3. Vin-present hold and soft start

A new block on Vbias, parq_pok, holds the loop while Vin is absent or the bias generator has not
started, and releases it slowly.

- Detector: a 5 V NMOS with its gate on vin against a quarter bias unit from pb. Its drain is high
  while vin is below about 0.7 V (0.85 V at ss_cold, 0.5 V at ff_hot) and the bias runs.
- ok: a second stage pulled up by a bias unit and down by the detector, with a leaker that keeps it
  low while pb carries no current. hold is a static inverter of ok, so it is high while Vbias rises
  and stays high until the bias runs and vin is present.
- While hold is high: a PMOS in series with the follower's pull-up opens, and NMOS switches pull
  ea_out, the pass gate and the holder's cascode gate to vss. The amplifier's output current then
  flows into a switch, not into Cc, so Cc starts from zero.
- Soft start: ss is reset to vss by hold and charged from pb by one bias unit into 5 pF (about
  10 mV/us). PMOS clamps from ea_out and from the cascode gate to vss, gated by ss, keep both below
  ss + |Vtp| until ss passes them, so vout rises at about the ss rate and the loop takes over
  without a saturated Cc. In regulation ss sits at vbias and the clamps are off.
- Idle cost: the detector's quarter unit (about 12 nA) in regulation. With Vin at 0, the bias
  generator, the tail and the holder's tail, one unit into the ss switch and one into ok: under
  0.5 uA at every corner.

## 4. Vin collapse

An nfet_01v8_lvt (W 2 L 0.5) with its gate on vout, its source on vin and its drain on the pass
gate pulls the gate down to vin once vin falls a threshold below vout. The pass device's body
diode holds vout within about 0.7 V of the falling vin, which is enough drive for an lvt device at
every corner. In regulation, dropout and pass-on its gate-source voltage is at most 0, so it only
leaks. The hold of section 3 then keeps the gate at vss once vin is gone.

## 5. Start-up stress and the test pin

The holder's cascode gate is held at vss by hold while Vbias rises, so the copy and sense fingers
cannot see the holder's output rise before its tail runs. The start-up benches print the largest
drain-source voltage of the copy and sense fingers. tpin follows Vbias in every bench, and the
README states that it never exceeds Vbias.

## Checks

| Change | Bench or row |
|---|---|
| Rz at ground, control off ea_out | accuracy (load regulation printed), vout_low, vout_high, phase_margin |
| Rz sizing from its spread | block bench of the Rz chain, phase_margin_mismatch |
| continuous pull-down | load_step probe_ringing, startup overshoot rows, a loop case sinking 2 uA |
| hold and soft start | Vbias current with Vin at 0 (new row), start-up overshoot at 0.5, 1 and 4.7 uF and 0, 10 uA, 1 mA |
| reverse clamp | a Vin collapse bench with its row at 1.95 V |
| cascode hold | copy and sense drain-source maxima in the start-up benches |

## Addendum: Rz back at ea_out, with a small control current

Section 1 was built and failed in large signal. With Rz from cz to vss, any fast rise of
ea_out (a soft start, a load step up) pumps cz up to the dead-band clamp at about 0.4 V,
and cz then decays only through the saturation current of the weak-inversion Rz device,
0.09 I_c, which takes milliseconds at 1 mA. Cc is disconnected meanwhile, and at ss_cold
the loop rang for 300 us after a 1 to 3 mA step (copy drain 116 mV off vin, ratios bench).
A clamp that acts near 0.1 V cannot be a diode: a native diode of W 1 L 20 is 125 MOhm at
0 V at tt and 21 MOhm at ff, 70 C, well below Rz at no load.

So Rz returns to ea_out as in the first cut, where the native follower from vbias to cz
(gate on ea_out) limits the voltage across Rz to about its own threshold, and Rz conducts
hard the other way. The control current still flows out of ea_out through the diode and is
handed back by a PMOS copy, so it is cut to a tenth of the tail or less at every load:

| Load | Tail | I_c through the diode | Rz |
|---|---|---|---|
| 0 | 100 nA | 1 nA (fixed) | about 150 MOhm |
| 100 uA | 185 nA | about 10 nA | about 15 MOhm |
| 30 mA | 3.3 uA | about 0.33 uA | about 0.5 MOhm |

The diode is W 8 L 2 and Rz W 4 L 6 (ratio 0.17), both 5 V PMOS on the amplifier's
n-well. The copy that hands the adaptive part back is a W 2 L 4 sibling of the W 4 L 4
copy that feeds the diode's sink, so a 5% mismatch between them is under 1% of the tail
(about 0.4 mV at fb). The fixed 1 nA is not handed back, a systematic 1% of the no-load
tail. Everything else in the plan stands.

## Outcome

The addendum was built and withdrawn: over the phase-margin grid it gave margins from 5 to
85 degrees, because the follower's own leakage saturates the small Rz at light load, and
its reviewer showed the same saturation after every large step. The built design keeps Rz
at the ground side, with these changes from sections 1 to 4.

- Rz is a chain of eight nfet_01v8 of W 10 L 7 in series at the gate of a W 20 L 10 diode,
  fed by the fixed 2 nA and half of the four adaptive units. Each device carries an eighth
  of the swing on cz, so the chain stays linear to about 0.6 V.
- The pull-down is a 5 V PMOS (W 200 L 0.5, n-well on vout) whose gate is ea_out shifted
  down by a 5 V follower on one bias unit, not an lvt device on the pass gate.
- The overvoltage detector stays, with a full-size copy of the reference side, and adds
  ten bias units to the tail while fb is about 25 mV high.
- The reverse clamp is replaced by a second gate clamp referenced to vin, and hold ties
  the pass gate to vout. Hold no longer pulls ea_out to vss; the soft-start clamp holds it
  near |Vtp| instead, so Cc starts from there.
