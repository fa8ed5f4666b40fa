* parq_core, a cut-down netlist in the form that Magic writes
.subckt parq_core vbias vin vout vss gate xdrv_sink_gate copy_d
X0 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.4 ps=3.1 w=2 l=0.25
X1 vout gate vin vout sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.29 ps=2.29 w=2 l=0.25
X2 vout vout vout vout sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=167.33 ps=1.32162k w=2 l=0.25
X3 vout gate copy_d vout sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.25
X4 vout xdrv_sink_gate vss vout sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 vin gate vout vout sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.25
Cw0 copy_d gate 8.65221e-15
.ends parq_core
