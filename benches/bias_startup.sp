PARQ bias generator start-up from zero, fast and slow vbias ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq_bias.sp"
.param vdd=3.7

* fast ramp copy
vfast supply_fast 0 pwl(0 0 10u {vdd})
rfast supply_fast rail_fast 10
xfast rail_fast 0 nb_fast pb_fast parq_bias
xunit_fast drain_fast nb_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rprobe_fast drain_fast probe_fast 10k
vprobe_fast probe_fast 0 0.3

* slow ramp copy
vslow supply_slow 0 pwl(0 0 5m {vdd})
rslow supply_slow rail_slow 10
xslow rail_slow 0 nb_slow pb_slow parq_bias
xunit_slow drain_slow nb_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rprobe_slow drain_slow probe_slow 10k
vprobe_slow probe_slow 0 0.3

* twenty mirror gates on every line
.subckt gate_load rail nb pb vss
xn1 rail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 rail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 rail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 rail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 rail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 vss pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 vss pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 vss pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 vss pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 vss pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_load
xload_fast1 rail_fast nb_fast pb_fast 0 gate_load
xload_fast2 rail_fast nb_fast pb_fast 0 gate_load
xload_fast3 rail_fast nb_fast pb_fast 0 gate_load
xload_fast4 rail_fast nb_fast pb_fast 0 gate_load
xload_slow1 rail_slow nb_slow pb_slow 0 gate_load
xload_slow2 rail_slow nb_slow pb_slow 0 gate_load
xload_slow3 rail_slow nb_slow pb_slow 0 gate_load
xload_slow4 rail_slow nb_slow pb_slow 0 gate_load

* settled unit currents 1 ms after the slow ramp ends
.save i(vprobe_fast) i(vprobe_slow)
.tran 1u 6m 0 20u
.meas tran ifast avg i(vprobe_fast) from=5.9m to=6m
.meas tran islow avg i(vprobe_slow) from=5.9m to=6m
.meas tran iref_na param='1e9*min(-ifast, -islow)'

.control
set num_threads=1
.endc
.end
