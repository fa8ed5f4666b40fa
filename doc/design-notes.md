# PARQ design notes

Each entry is a failure met while building the first transistor-level PARQ, with its cause
and the fix. Every figure is from the schematic, at tt unless a corner is named. Figures of
the whole part come from `signoff sim signoff/parq.toml BENCH --corner tt` runs of the bench
named in the entry, and figures of one block from its own bench in benches/blocks.

## Circuits

**Operating point with a short res_xhigh_po at 15 V.** The adaptive block's clamp-sense and
degeneration resistors were short res_xhigh_po segments. At 10 mA the operating point
settled with 0.25 A in the sense resistor and its node at 15 V, where the model's voltage
coefficient makes the resistance small and then negative. Both resistors are res_high_po
now, whose model is linear.

**Pull-up limit under the adaptive sink.** The driver's follower was limited to 5 uA while
the adaptive sink on the pass gate reached 3.8 uA at 30 mA. In one mismatch sample the
follower's drain collapsed to the gate, and vout fell. The adaptive share into the gate is
4 units now (about 1.5 uA at 30 mA) and the limit is 6.5 uA.

**Phase margin 21 degrees at 30 mA, 0.5 uF.** The adaptive Rz control current from the
adaptive block is 0.34 uA at 30 mA, so Rz stayed near 1 MOhm and the crossover reached
1 MHz (loop bench). Both copies of the control current in the amplifier are now 20/2 PMOS against a 1/2
diode, and the fixed 2 nA that sets Rz at no load enters below them. The nominal grid at tt
then holds 55 degrees or more (loop bench).

**Slow recovery after a load release.** After 30 mA to 10 uA the tail is back at its no-load
value and the amplifier slews Cc at a few mV/us, so vout rose 47 mV and stayed (a load-step run with ideal
bias and adaptive currents, before the adaptive block was in). The
amplifier now has a fifth input device that, against a 0.67 copy of the reference side's
current, flags fb about 10 mV high (ovd). While ovd is low the discharge block sinks about
300 uA from vout and 1.2 uA from ea_out.

**Detector chatter and a gate that ratchets up.** With a fast ovd edge, the overlap
capacitance of the fifth input device kicked fb by a few mV, the detector chattered, and
ea_out jumped by volts within 0.1 us. The native follower passes every rise of ea_out to
the gate but only 100 nA pulls the gate down, so the gate climbed to 3 V and vout rose to
vin in one mismatch sample (accuracy bench). A 0.25 pF capacitor on ovd slows it, and the threshold moved from
8 to 20 mV at vout, outside the loop's own excursions.

**Start-up overshoot on 1 uF.** With Vbias first, vout follows the Vin ramp to 1.46 V before
the amplifier turns round, and a 60 uA discharge needed 5 ms to remove it (accuracy bench). The discharge
sink is now about 300 uA.

**Junction diodes of the isolated p-well.** With the kit's p-well to deep n-well diode
between vout and vbias in the top netlist, vout climbed by 50 mV/ms after start-up, with no
current in any device that could explain it. The junctions are modelled by their
capacitances (1.1 pF and 1.3 pF, as the kit's diodes give them at 2.5 V reverse bias) until
this is understood.

**mult= on kit devices.** The kit's mult parameter only scales mismatch; it does not
multiply the device. The bias generator first ran at 4.7 nA with mult=8. Every multiplied
kit device now also has m=, or is repeated.

**Impact ionisation in the bias generator at ff, 70 C.** With 3.4 V across the PMOS mirror,
25 nA of model impact-ionisation current flowed into nb, and the NMOS unit read 103 nA
against 75 nA for the PMOS unit. The PMOS side is now cascoded, with bodies tied to sources.

**Mirror ratios in the adaptive block.** PMOS outputs at 3 V against a diode at 1 V read 3 to
40 times off at light load through drain-induced barrier lowering, and a narrower finger
added a factor of 2. Every PMOS there is now one 20 um finger width, and the ratios count
the lowering.

**Sense ratio sigma 9.4% at 1 mA.** 1.25/0.15 um units ran near threshold at 1 mA. The unit
is 2/0.25 um now (one sigma 6.0% in 12 samples with the kit's mismatch models, in a separate
run on a copy of the pass array's bench that is not committed). The specification's
row now holds 16.7% in its worst sample.

**Level shifter setting at 0.93 V.** The first shifter set below the 1.2 V floor. The window
between setting at 1.62 V (ss, 0 C, Vbias 4.2 V) and staying clear at 1.2 V (ff, 70 C, Vbias
3.3 V) is 0.42 V wide; a 0.82 um pull-up centres it.

## Benches and the simulator

**False operating points.** From zero, the res_xhigh_po divider can settle with its segments
at kilovolts, where the resistance is negative. Operating points at 30 mA also overflowed
in that model's voltage coefficient. Every bench now has a first guess for vout and fb, and
the configuration adds a 1 TOhm shunt on every node and finer gmin stepping. The accuracy
bench still found false states in some mismatch samples, so it powers up once and steps
through its eight points in a transient instead.

**A bare .ac that did not converge.** The same operating point converged as op then ac in a
control block, so the AC benches do that.

**Loop gain that started at 100 degrees.** The amplifier's own pole (Ro Cc) is near 10 mHz,
below the first frequency, and at very low frequency the break inductor no longer isolated
fb. The loop bench now sweeps from 1 uHz, uses a 1e15 H break, and writes the ratio
-v(fb_div)/v(fb_ea). Some mismatch samples wind their phase past +180 degrees through a
resonance, so the margin is the angle between L and -1 at each crossing.

**Measures on inner nodes.** ngspice's v(a,b) does not find hierarchical nodes in .meas;
the benches use par('v(a)-v(b)').

**Compiled RTL that is missing or misnamed.** ngspice lowercases the sim_args path, and
Icarus then prints only that it cannot open the file while the outputs sit at 0. Paths and
file names are lower case. The first node of each d_cosim vector is its MSB, which the
wrapper follows.
