* PARQ output discharge
.subckt parq_dis vbias vss vout ea_out ovd nb pass_on

* trigger
* ovd low means vout is well above target; off in pass-on, where vout follows vin
Xtp1 t1 ovd vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtp2 dg pass_on t1 vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a bias unit holds dg low, and draws nothing while the trigger is off
Xtn dg nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current-limited sink
* the long channel sets about 300 uA with dg at vbias: a start-up overshoot of
* 0.3 V on 1 uF is gone in about 1 ms
Xsk vout dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier pull-down
* After start-up or a load release the tail is at its no-load value, and the
* amplifier alone slews Cc down at a few mV/us; this adds about 1.2 uA while vout is high.
Xes1 ea_out dg es vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xes2 es nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends parq_dis
