* PARQ sense-out test switch
.subckt parq_tsw vbias vss a b on onb

* transmission gate
* 100 um PMOS carries the low end (vin + 0.3 V) at ss and 0 C, where the NMOS is nearly off
Xp a onb b vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=5 m=5
Xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2

.ends parq_tsw
