* PARQ pass-gate driver
.subckt parq_drv vbias vss ea_out gate vout nb pb pass_onb

* native follower, W/L 100
* five fingers of 20/1 keep it in weak inversion up to the pull-up limit
Xf1 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf2 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf3 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf4 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xf5 lim ea_out gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-up limit
* four 20/1 devices off the PMOS bias line, 6.5 uA at tt: four times the largest sink, for slewing
Xl1 lim pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl2 lim pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl3 lim pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xl4 lim pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

* pass-on pull-up
Xpo ea_out pass_onb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate leaker
* a long native at Vgs 0 leaks a few nA, enough to hold the pass gate down without vbias
Xlk gate vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends parq_drv
