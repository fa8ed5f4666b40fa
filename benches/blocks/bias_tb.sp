* parq_bias block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/parq_bias.sp

* supply plateaus 3.7, 3.3, 4.2 V
vsupply supply 0 pwl(0 0 10u 3.7 1m 3.7 1.1m 3.3 2m 3.3 2.1m 4.2 3m 4.2)
rsupply supply rail 10
vgen rail gen 0
xdut gen 0 nb pb parq_bias

* unit loads at the edge of saturation
xloadn dn nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdn dn dnsrc 10k
vdn dnsrc 0 0.3
xloadp dp pb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdp dp dpsrc 10k
vdp rail dpsrc 0.3

.control
set num_threads=1

* operating point at 3.7 V, every node
alter vsupply pwl = [ 0 3.7 1 3.7 ]
op
echo "operating point at vbias 3.7 V"
print all
print @m.xdut.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xdut.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
destroy all

* same point, solver started from the zero-current state
nodeset v(nb)=0 v(pb)=3.7 v(xdut.kick)=0 v(xdut.hold)=3.7
op
let op_from_zero_na = -i(vdn)*1e9
print op_from_zero_na
destroy all

* currents from a transient
save v(nb) v(pb) v(rail) i(vgen) i(vdn) i(vdp) v(xdut.rs) v(xdut.pc) v(xdut.pm) v(xdut.kick) v(xdut.hold)
alter vsupply pwl = [ 0 0 10u 3.7 1m 3.7 1.1m 3.3 2m 3.3 2.1m 4.2 3m 4.2 ]
tran 1u 3m
meas tran iref_n_na avg i(vdn) from=0.8m to=1m
meas tran iref_p_na avg i(vdp) from=0.8m to=1m
meas tran iq_na avg i(vgen) from=0.8m to=1m
meas tran iref_n_3v3_na avg i(vdn) from=1.8m to=2m
meas tran iref_p_3v3_na avg i(vdp) from=1.8m to=2m
meas tran iq_3v3_na avg i(vgen) from=1.8m to=2m
meas tran iref_n_4v2_na avg i(vdn) from=2.8m to=3m
meas tran iref_p_4v2_na avg i(vdp) from=2.8m to=3m
meas tran iq_4v2_na avg i(vgen) from=2.8m to=3m
let scale = -1e9
let iref_n_na = iref_n_na*scale
let iref_p_na = iref_p_na*scale
let iq_na = iq_na*1e9
let iref_n_3v3_na = iref_n_3v3_na*scale
let iref_p_3v3_na = iref_p_3v3_na*scale
let iq_3v3_na = iq_3v3_na*1e9
let iref_n_4v2_na = iref_n_4v2_na*scale
let iref_p_4v2_na = iref_p_4v2_na*scale
let iq_4v2_na = iq_4v2_na*1e9
print iref_n_na iref_p_na iq_na
print iref_n_3v3_na iref_p_3v3_na iq_3v3_na
print iref_n_4v2_na iref_p_4v2_na iq_4v2_na
.endc
.end
