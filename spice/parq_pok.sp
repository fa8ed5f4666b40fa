* PARQ Vin-present hold and soft start
.subckt parq_pok vbias vin vss pb hold ss

* Vin detector
* high while vin is under about 0.7 V and the bias runs; a quarter unit keeps the
* idle cost near 12 nA once vin is present
Xdetect absent vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetect_load absent pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok: vin present and bias running
* A bias unit pulls ok up only once pb carries current. Until then the wide, short
* leaker out-leaks the unit and ok stays low, so hold follows vbias as it rises.
Xok ok absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_load ok pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_leak ok vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold, a static inverter of ok
Xhold_p hold ok vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_n hold ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* soft-start ramp
* a quarter unit into 5 pF, about 2.5 mV/us; reset by hold
Xramp ss pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_cap ss vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xramp_reset ss hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends parq_pok
