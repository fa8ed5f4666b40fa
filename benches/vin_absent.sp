PARQ with the battery connected and the buck off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq

* vbias ramps from zero and vin never arrives
.param bias_from=0 bias_t0=10u bias_tr=100u vin_from=0 vin_t0=1 vin_tr=100u

.save v(vout) v(xdut.xbody.hold) i(Vbias_src)
.tran 1u 1.6m 0 20u uic
.meas tran ibias_avg avg i(Vbias_src) from=1.1m to=1.6m
.meas tran ibias_ua param='-ibias_avg*1e6'
.meas tran vout_max_v max v(vout) from=0 to=1.6m
.meas tran hold_v find v(xdut.xbody.hold) at=1.6m
.end
