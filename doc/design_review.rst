PARQ design review
==================

The plan was reviewed before design by reviewers who had no part in it, and a second
reading of the plan followed later (S1 and S2). Each finding below is a failing case that
was shown by hand calculation on the plan. The last column names the row or run that covers
it now. Rows are the project's own unless marked as the specification's, and figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A plain native cascode on vin starves the copy NMOS (its threshold rises to
       0.30 to 0.36 V with the source near 1.25 V); the adaptive currents stay at
       light-load values and the margin falls near 0 degrees at 10 mA, 0.5 uF.
     - serious
     - A 5 V NMOS amplifier drives a native cascode and holds the copy drain at vin;
       the sense cascode shares its gate.
     - row copy_drain (copy drain within 20 mV of vin, 1 to 30 mA, Vin 1.5 to 1.95 V);
       the specification's phase_margin grid
   * - R2
     - A threshold-stack gate clamp moves 0.12 V a device over the corners and holds
       2.0 to 2.2 V at ss, 0 C, over the 1.95 V rating.
     - serious
     - Partly fixed: the clamp is one wide PMOS referenced to a bias current in a
       res_xhigh_po above vout, so one threshold and a resistor ratio set it, not a
       stack. It is not yet referenced to vref; that stays open.
     - rows pass_on_vgs, startup_bias_first_vgs and startup_vin_first_vgs at every corner
   * - R3
     - The native follower cannot give 1.5 V of gate drive at Vbias 3.3 V; dropout
       rises to 210 to 240 mV.
     - serious
     - ea_out reaches vbias at the dropout point, the follower is W/L 100, and the
       pass array is sized for 1.1 V of drive.
     - the specification's dropout row, with the gate drive printed
   * - R4
     - Dropout sized at the best corner and without the rails.
     - serious
     - The array (400 units of 2/0.25 um) gives 85 to 90 mV at 30 mA with 1.1 V of
       drive at ss 0 C and ff 70 C in its own block bench, and the top netlist holds
       0.25 ohm in each rail. The whole part still misses at ss_cold, where the gate
       drive at the dropout point is only 0.91 V.
     - the specification's dropout row; the rail value returns from the layout script
       once the core is drawn
   * - R5
     - The triode Rz saturates on every large load step, the zero vanishes for 30 to
       500 us, and the device can rectify ringing into a limit cycle.
     - serious
     - A native follower from ea_out recharges Cc from vbias when ea_out rises past
       it; Rz itself conducts hard when ea_out falls.
     - row probe_ringing (100 uA probe 50 us after each large step, 0.5 and 4.7 uF)
   * - R6
     - An Rz conductance linear in the adaptive current misses the window by 3 to 4
       times at 10 uA, 0.5 uF.
     - serious
     - Rz is a triode PMOS at the Vsg of a diode fed by a fixed 2 nA plus 20 times the
       adaptive Rz current; Cc's bottom plate is on vss.
     - the specification's phase_margin grid, which holds 10 uA and 0.5 uF
   * - R7
     - One sense finger cannot hold load/N within 20% in every sample.
     - serious
     - Copy and sense groups of 8 units each (2/0.25 um), N = 50, sense drain held
       at vin.
     - the specification's sense_error row, 10 samples at three corners
   * - R8
     - Nothing pulls vout down after a Vbias-first start-up or a return from
       pass-on.
     - serious
     - A discharge sink of about 300 uA, with a 1.2 uA pull-down on ea_out, acts
       while the amplifier's own detector sees fb 10 mV high; it is off in pass-on.
     - rows startup_bias_first_overshoot and startup_vin_first_overshoot (no load,
       4.7 uF); the specification's start-up and iq rows
   * - R9
     - The test-mode registers have no state before reset, so the part can start in
       pass-on.
     - serious
     - A weak native pull-down on rst_n, and level shifters whose reset side wins
       while vlogic is under 1.2 V; the datasheet states the reset rule.
     - rows vlogic_late_mode and vlogic_late_vout; the Icarus reset test is not built
       yet
   * - R10
     - A frame delimited only by a bit count drops the mode under a free-running
       clock.
     - serious
     - The interface idles while tm_data is low, and each frame starts with a 1.
     - the controller's self-checking bench, not built yet
   * - m1
     - Cff under 1 pF loses its lead to the divider's own 0.8 pF to substrate.
     - minor
     - Cff is 2 pF; the lead is 15 degrees at 27 kHz in the divider's own bench.
     - the specification's phase_margin grid
   * - m2
     - Pass size and loop numbers disagreed.
     - minor
     - One array (800 um of lvt) is used everywhere; its gate capacitance is 0.84 to
       1.49 pF in the pass array's own bench.
     - the phase_margin and undershoot rows
   * - m3
     - An NMOS test switch has too little drive at Vbias 3.3 V, Vin 1.95 V, ss, 0 C.
     - minor
     - A 5 V transmission gate.
     - the specification's sense_error row, which sweeps Vin and tpin
   * - m4
     - The quiescent-current table left out the second bias branch and the leaker.
     - minor
     - Recounted; the whole part measures 0.52 uA at tt on the schematic.
     - the specification's iq row
   * - m5
     - A square mirror load in weak inversion would add 25 mV of offset.
     - minor
     - The load is W/L 0.1.
     - the specification's vout_low and vout_high rows
   * - m6
     - CI time recounts to 25 to 35 minutes.
     - minor
     - Faults aim at short rows.
     - the CI log
   * - S1
     - Phase margin depends on matching in Rz and its control, but no mismatch run
       covered it.
     - serious
     - A row with fixed-seed mismatch samples at three loads and both capacitor
       ends, lowest ESR, at every corner.
     - row phase_margin_mismatch
   * - S2
     - Sense-out was tested only with tpin at vbias; the port table allows vin + 0.3 V.
     - serious
     - The sense bench runs tpin at both ends, with Vin at 1.5 and 1.95 V, and
       reports the worst error.
     - the specification's sense_error row
