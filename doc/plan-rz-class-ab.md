# Plan: a class-AB zero resistor

Rz sits between the bottom plate of Cc (node cz) and vss, and follows the load through a control
current I_c into node na (a fixed 2 nA from five 1/20 PMOS off pb, plus half of four adaptive
units through the PMOS mirror Xq/Xq3). Today Rz is eight nfet_01v8 10/7 in series, in triode
with their gates on a diode (20/10) that carries I_c. In weak inversion such a chain passes at
most about Ut/Rz. After a load step from no load ea_out rises by about 0.5 V in a few us, the
chain saturates at a few nA, cz follows ea_out and Cc floats until a diode clamp conducts near
0.45 V. The loop then falls into an 18 us limit cycle (ea_out 1.83 to 2.33 V, pass current 25 uA
to 17 mA) that lasts until the next load step, and the sense-out and copy-drain rows read it.
Capacitors from cz to na and an lvt clamp were tried and either left the cycle or cost 5 degrees
of phase margin.

## The cell

Rz becomes the output resistance of two source followers on cz, an NMOS pulling up from vbias
and a PMOS pulling down to vss. A replica stack carrying I_c sets their gates, so the four
gate-source voltages form a translinear loop and the followers carry a quiescent current
I_q = I_c / 24. Small-signal, Rz = 1 / (gm_n + gm_p), which in weak inversion is about
n Ut / (2 I_q). Large-signal, a rise of cz turns the PMOS on exponentially and a fall turns the
NMOS on, so Cc is recharged at once in either direction and cz stays within about 0.2 V of its
rest point.

```
* na is fed with I_c as today; the diode Xrd, the chain Xrz1..8 and the clamp Xclamp go
Xrep_n na na m vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=12 m=12
Xrep_p vss vss m vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 mult=12 m=12
Xrz_n vbias na cz vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
Xrz_p vss vss cz vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
```

Figures from a block simulation of the cell with the bias generator, the amplifier and an ideal
adaptive current into the 20-unit mirror, ac at 1 mHz into cz:

| Load | I_c | Rz, tt 27 C, Vbias 3.7 V | Rz, ss 0 C, Vbias 3.3 V | cz, tt | na, tt (ss) |
|---|---|---|---|---|---|
| none | 2 nA | 168 MOhm | 166 MOhm | 1.35 V | 2.29 V (2.39 V) |
| about 1 mA | 0.14 uA | 2.6 MOhm | 2.5 MOhm | 1.50 V | 2.70 V (2.77 V) |
| 30 mA | 0.96 uA | 0.52 MOhm | 0.51 MOhm | 1.59 V | 2.89 V (2.94 V) |

The old chain gave 158 MOhm and 0.52 MOhm at the same currents, so the loop's zero stays where
it was. With the kit's mismatch models (30 samples, the whole control chain included) one sigma
of Rz is 9.4% at no load and 7.2% at 30 mA. On a copy of the whole schematic with a first cut of the replica (20 x 2/8) the sense-out row
reads 14.5%, 15.6% and 13.0% at tt, ss_cold and ff_hot (limit 20%, 10 mismatch samples), where
the old chain read up to 1640%.

Everything else stays: the input quad, the mirror, the tail and its boost, Cc (100 x 100 um
cap_mim_m3_1, 158 fF from its bottom plate to the substrate on cz), the control chain, the driver
and the pass array.

## Risks we see

- Headroom of Xq3: na reaches 2.94 V at ss, 0 C and 30 mA, so Xq3 keeps 0.36 V at Vbias 3.3 V.
- The PMOS followers sit in an n-well on vbias, so a step of vbias moves cz through the body
  effect. The replica moves with it, and cz reaches ea_out only through Cc and Rz.
- At no load I_q is about 0.1 nA, so junction leakage on cz at 70 C must stay well below that.
- During the Vin-present hold ea_out is pulled to vss, cz is driven down and the NMOS follower
  sources the charge, so cz must come back to its rest point before the soft start releases.
- Layout: the replica rows are 12 fingers of L 8, about 100 um wide, one NMOS row and one PMOS row
  in the amplifier, in place of the thin-oxide row of the old chain.

## After the review

The review's findings and the runs that cover them are in the design review (review of the
class-AB zero resistor plan). Two things changed after it. The claim that cz stays within
about 0.2 V was wrong, since a 0.85 V step of ea_out still moves cz by 0.5 to 0.8 V, and the
cell is kept because the whole loop no longer cycles. Xq3 went from 4/4 to 8/4, which lowers
Rz at 30 mA to 0.34 MOhm, because the extracted core lost 16 degrees of margin there to the
capacitance of Cc's bottom plate.
