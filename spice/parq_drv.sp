* PARQ pass-gate driver
.subckt parq_drv vbias vss vin ea_out gate vout nb pb pass_onb hold ss lim

* native follower, W/L 100
* five fingers of 20/1 keep it in weak inversion up to the pull-up limit
Xf1 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf2 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf3 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf4 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf5 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-up limit
* four 20/1 devices off the PMOS bias line, 6.5 uA at tt: four times the largest sink, for slewing
Xl1 lim pb supply vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl2 lim pb supply vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl3 lim pb supply vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl4 lim pb supply vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-up off while held
Xhold_pu supply hold vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed sink, two bias units
* the adaptive share joins at gate
Xs1 gate nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2 gate nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate clamp
* A bias unit into an lvt diode in the pass array's p-well lifts cref about
* 0.5 V above vout; the wide PMOS takes the whole pull-up current once gate is a
* threshold above cref. A diode, not a resistor, so cref hardly moves when the bias
* current overshoots while vbias ramps.
Xcu cref pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcd cref cref vout vout sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl vout cref gate gate sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* the same clamp to vin
* When vin falls under vout (a collapse, or a downward step in pass-on), the gate is
* held within the rating of the lower of the two. The diode sits in a p-well of its
* own on vin.
Xcu_in cref_in pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcd_in cref_in cref_in vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl_in vin cref_in gate gate sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pass-on pull-up, also off while held
Xpo ea_out pass_onb supply vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate leaker
* a long native at Vgs 0 leaks a few nA, enough to hold the pass gate down without vbias
Xlk gate vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold and soft start
* While Vin is absent the pull-up is off and the amplifier's output current goes into
* Xsoft_ea, which holds ea_out at about |Vtp| with ss at vss. Cc then starts from
* there, not from vss: a release from vss made ea_out jump by a volt at the amplifier's
* full slew, which saturated Rz and left cz 0.5 V up for milliseconds at ss_cold, and
* the loop rang on the next load step. After release ea_out stays under ss + |Vtp| as
* ss ramps, so vout rises at the ramp's rate. The pass gate is tied to vout, not vss:
* if vin collapses under a charged output, the channel opens in reverse once vout - vin
* passes a threshold, and the p-well junction, the base of an npn whose collector is the
* deep n-well on vbias, stays off.
Xhold_gate gate hold vout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoft_ea vss ss ea_out ea_out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down from vout
* Second output device, steered by ea_out through a 5 V follower: the PMOS conducts
* once ea_out falls under about vout - |Vtp| + Vgs, near 1.1 V at every corner, since
* both thresholds move together. In regulation at no load ea_out sits 0.25 V or more
* above that, and at its floor the PMOS sinks about 80 uA. 5 V devices, because the
* pass gate and ea_out reach vout + 1.9 V in pass-on. Own n-well on vout.
Xsink_shift vbias ea_out sink_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_bias sink_gate nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink vss sink_gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
.ends parq_drv
