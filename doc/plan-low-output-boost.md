# Plan: a low-output lift for ea_out

A 10 uA to 30 mA step (1 us edge, 1 uF, 5 mOhm) that comes 50 us to 1 ms after a release from
30 mA undershot by 415 mV at tt against 69 mV from rest. After the release the overvoltage boost
and then the pull-down drive ea_out to about 0.9 V (0.75 V at ss_cold), so the native follower
leaves the pass gate below vout and the copy carries nothing. At light load the loop needs about
a millisecond to bring ea_out back through the 0.7 V between the pull-down's threshold and the
10 uA operating point, because the tail is then its fixed 100 nA. A step inside that window must
lift ea_out by about 1.7 V on that tail while the output falls at 30 mV/us.

The amplifier already has a detector for a high output that adds ten bias units to the tail. We
add its twin for a low output, which feeds current straight into ea_out rather than into the tail,
because a tail of a few uA would push the W/L 0.1 mirror load out of saturation. The input quad,
the mirror load, Cc and the Rz cell, the follower, the clamps, the pull-down and the adaptive
bias stay as they are.

This is the design as built. A first version (a PMOS switch on an active-low detector with
one bias unit and a 3:2 mirror, and pull-up units of its own in the driver) went to a
reviewer with the specification and the architecture, and the findings B1 to B4 of the
design review, with the simulations of the design notes, changed it.

## Detector (parq_ea)

| Device | Size | Role |
|---|---|---|
| tail | three nfet_g5v0d10v5 W 1 L 4 on nb | 150 nA at tt |
| reference input | nfet_05v0_nvt W 5 L 4, gate vref, drain ur | half the feedback side |
| feedback input | nfet_05v0_nvt W 10 L 4, gate fb, drain uvd | the main quad's unit |
| diode | pfet_g5v0d10v5 W 2 L 8 on ur | reference side's current |
| mirror | pfet_g5v0d10v5 W 2 L 8, drain uvd | 1:1 |

At balance the feedback side carries twice the reference side's current, so uvd rests low near
the tail node (about 0.4 V). uvd rises once the reference side carries more than the feedback
side, that is once fb is n Ut ln 2 below vref (about 25 mV at fb, 50 mV at vout). The threshold
is set by a ratio of widths, so it follows temperature as n Ut and not the corners' thresholds,
and it sits well outside the loop's own static error (under 4 mV at fb at 30 mA). At the trip
the mirror hands uvd the whole tail.

## Lift (parq_ea)

A native nfet_05v0_nvt W 2 L 1 runs from the driver's pull-up limit node (lim, fed by four
20/1 PMOS on pb, 6.5 uA at tt) into ea_out, with uvd on its gate. The hold already switches
that limit off while Vin is absent, so the Vbias current with Vin at 0 does not change, and
the follower shares the limit while the lift runs. At rest the native sees about -1 V from gate
to source and nothing flows. Tripped, uvd rises towards vbias and the native can lift ea_out to
about 2.65 V at ss_cold, which the 30 mA operating point needs. A 5 V NMOS switch would stop
near 2 V.

Cz follows ea_out until the Rz cell's PMOS follower takes the current, and the follower then
charges the pass gate on its own 6.5 uA limit, so the pass device and the copy turn on within
about a microsecond of the detector. Once the output is back within 50 mV, the feedback side
pulls uvd down with the whole tail and the loop finishes under its normal control.

## Cases to check

- The loop: the detector adds a 10/4 gate to fb and a small source to ea_out, and is off in
  every small-signal case.
- Start-up: the detector fires while the output ramps, and the lift's current flows into the
  soft-start clamp on ea_out.
- Dropout and a Vin collapse: the detector fires and ea_out rises to the top, where the gate
  clamps already take the follower's current.
- Mismatch: the detector's offset against its 25 mV threshold.
- Operating points: the lift is a second path from fb to ea_out, which the solver has to get
  through on its way to the regulated point.
