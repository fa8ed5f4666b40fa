* PARQ level shifter, vlogic to vbias, out low by default
.subckt parq_ls vlogic vbias vss in out outb

* Input inverter on vlogic
xinvp inb in vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set side
* The pull-up of set is sized against the input device so that the input
* wins only once in, which is at most vlogic, is above about 1.26 V at ff,
* 70 C and 3.3 V (1.56 V at ss, 0 C and 4.2 V). A register that powers up
* high on a rail under 1.2 V therefore cannot set the latch. Both margins are
* about 55 mV, so keep the ratio of this pair when resizing.
xsetn set in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp set reset vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.82 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off device, its leakage releases set when vlogic collapses in a test mode
xleak set vbias vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset side
* reset is a full inverter of set, so the latch powers up with out low
xresetp reset set vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetn reset set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wins against the long pull-up at any valid vlogic
xclearn reset inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output inverters
xoutp out set vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn out set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbp outb reset vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbn outb reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends parq_ls
