* PARQ error amplifier
.subckt parq_ea vbias vss vref fb ea_out nb pb tail_ad rz_ad ovd

* input quad, fb on the output side
* native 10/4: weak inversion up to a few uA a side, L 4 for offset and gain
X1a d1 vref tail_ad vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X2a ea_out fb tail_ad vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X2b ea_out fb tail_ad vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
X1b d1 vref tail_ad vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* overvoltage detector
* a fifth input device carries half of the vref side's current in balance, against
* a 0.67 copy of it; ovd falls once fb is about 10 mV high (vout 20 mV at tt),
* outside the loop's own excursions, since the discharge is a bang-bang pull-down
X2c ovd fb tail_ad vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpx ovd d1 vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 pF slows ovd to about 0.1 V/us: a fast edge kicked fb through X2c's
* overlap capacitance, and the detector chattered
Xcovd ovd vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* mirror load to vbias
* W/L 0.1 keeps the load's own mismatch small against the weak-inversion pair
Xp1 d1 d1 vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 ea_out d1 vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed tail, two bias units
* the adaptive share joins at tail_ad
Xt1 tail_ad nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt2 tail_ad nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rz control current
* rz_ad sinks from the diode; each 20/2 copy carries about 20 times it
Xq rz_ad rz_ad vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2 ea_out rz_ad vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xq3 na rz_ad vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fixed 2 nA sets Rz at no load
* five 1/20 PMOS in series off the bias line
Xf1 f1 pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2 f2 pb f1 vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3 f3 pb f2 vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf4 f4 pb f3 vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf5 na pb f4 vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink for the Rz diode
* Xq2 hands ea_out back what the diode takes from it, so the diode adds no offset
Xn1 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 rzg na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load-tracking Rz
* triode PMOS at the diode's Vsg, W/L a tenth of the diode's
Xrd rzg rzg ea_out vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrz cz rzg ea_out vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dead-band clamp across Rz
* Rz conducts hard when ea_out falls, but saturates at a tenth of its control
* current when ea_out rises; this native follower then recharges Cc from vbias
Xdb vbias ea_out cz vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cc, bottom plate on vss
* 20 pF: 100 x 100 um
Xcc cz vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends parq_ea
