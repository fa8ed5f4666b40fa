* PARQ bias generator
.subckt parq_bias vbias vss nb pb

* nmos diode
* the unit itself, so every nmos mirror on nb copies it at 1:1
xn1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated side, eight units
* The kit's mult= only scales the mismatch term and does not multiply the device, so the ratio is eight instances.
xn2a pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2e pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2f pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2g pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2h pc nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos mirror
* the unit itself, so every pmos mirror on pb copies it at 1:1
xp1 pb pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 pm pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode
* Without it xp2 sees 3.4 V at 4.2 V, and at ff, 70 C its impact ionization adds 30% from the n-well into nb.
* Both bodies are tied to their sources (own wells), so the cascodes' own substrate current stays in the branch.
xp3 pc pc pb pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 nb pc pm pm sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration, 1.09 MOhm
* sets 50 nA at tt with about 85 mV across it
xr1 rs r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=181
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=181
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=181
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=181
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=181
xr6 r5 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=181

* start-up
* While the core is off, hold sits low and kick high, so xs1 pulls pc towards nb. Once current flows,
* pb falls, hold rises, xs2 turns off and xs3 pulls kick to vss. Only leakage flows after that.
* injector, a unit is enough to start within the 10 us ramp
xs1 pc kick nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and weak, it never fights xs3 for long
xs2 kick hold vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit on nb, clears kick once running
xs3 kick nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 1/12 of a unit on pb, still raises hold once running but stays under the xs5 leak while off
xs4 hold pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Gate on vss, so it only leaks. It is short and wide to out-leak xs4 while the core is off, so hold falls
* and the injector fires even without a ramp. At 0 C both leaks are at the level of the simulator's gmin.
xs5 hold vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends parq_bias
