* PARQ feedback divider
.subckt parq_div vout fb vss

* upper leg, vout to fb
xr1_1 vout a1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_2 a1 a2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_3 a2 a3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_4 a3 a4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_5 a4 a5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_6 a5 a6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_7 a6 a7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_8 a7 a8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_9 a8 a9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_10 a9 a10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_11 a10 a11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_12 a11 a12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_13 a12 a13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_14 a13 a14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_15 a14 a15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr1_16 a15 fb vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2

* lower leg, fb to vss
xr2_1 fb b1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_2 b1 b2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_3 b2 b3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_4 b3 b4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_5 b4 b5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_6 b5 b6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_7 b6 b7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_8 b7 b8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_9 b8 b9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_10 b9 b10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_11 b10 b11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_12 b11 b12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_13 b12 b13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_14 b13 b14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_15 b14 b15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
xr2_16 b15 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2

* feed-forward cap
* 2 pF puts the lead near 28 kHz. Top plate on fb, so the bottom plate's substrate capacitance hangs on the driven output.
xcff fb vout sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends parq_div
