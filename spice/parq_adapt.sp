* PARQ adaptive bias
.subckt parq_adapt vbias vin vss nb pb copy_d copy_fb sense_d tsense tail_ad drv_ad rz_ad hold ss

* drain holder amplifier
* one 50 nA unit, the whole idle budget of the block
Xtail amp_tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* adaptive share of the tail, lets the cascode gate slew on a load step
Xtailad amp_tail mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/2 pair for a low offset against the 20 mV window
Xinref amp_load vin amp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinfb cascode copy_fb amp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long load keeps the mirror offset low
Xloadd amp_load amp_load vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloado cascode amp_load vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate held at vss
* While vbias rises the holder's load lifts the cascode gate before its 50 nA tail
* runs, and the copy and sense fingers saw 2.03 V; hold keeps it down and ss lets
* it up with the soft start.
Xhold_cascode cascode hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsoft_cascode vss ss cascode cascode sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy and sense cascodes
* The two cascodes share one gate, and the sense drain lands at vin because
* the sense current equals the copy current. 320 um keeps Vdsat near 0.1 V at 0.6 mA.
Xcascc top cascode copy_d vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16
Xcascs tsense cascode sense_d vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16

* copy diode
* 640 um holds Vsg to 1.15 V at 0.6 mA, ss and 0 C, for vbias 3.3 V with vin 1.95 V
Xdiode top top vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=32 m=32

* overload clamp
* A copy held at vin tracks the pass device even in dropout, so the branch only
* runs away when the gate is high and vout is low (start-up, short). One finger of
* the diode feeds the 9.8 kOhm sense resistor, and past about 3 times the 30 mA
* copy current the sink pulls the cascode gate down, so the cascode is the clamp.
Xsensep limit top vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xlimitres limit vss vss sky130_fd_pr__res_high_po w=1.41 l=41.5
Xlimit cascode limit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compressive mirror
* The short resistors here are res_high_po: a res_xhigh_po this short let the
* operating point settle at 15 V with 0.25 A in it, where its voltage coefficient
* turns the resistance negative.
* 11.9 kOhm degeneration, ratio 1/32 at light load (drain-induced barrier lowering
* makes it about 1/11) compressing to about 7 uA at 30 mA
Xdegenres vbias degen vss sky130_fd_pr__res_high_po w=1.41 l=50.5
Xcompress mirror top degen vbias sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output mirrors, 1/1 units
* diode 20 units, tail 10, driver 4, rz 4; the driver share stays well under
* the driver's 6.5 uA pull-up limit, or the gate could not be held up at 30 mA
Xmirror mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
Xtail_ad tail_ad mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
Xdrv_ad drv_ad mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
Xrz_ad rz_ad mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4

.ends parq_adapt
