PARQ quiescent current at no load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* no load; vout starts from its operating point and is watched for drift
.save v(vout) i(Vbias_src) i(Vin_src)
.tran 1u 3m 0 20u
.meas tran vout_op_v find v(vout) at=0
.meas tran vout_op_error_pct param='abs(vout_op_v/(2*vref)-1)*100'
.meas tran ibias_avg avg i(Vbias_src) from=2m to=3m
.meas tran ivin_avg avg i(Vin_src) from=2m to=3m
.meas tran vout_start find v(vout) at=2m
.meas tran vout_end find v(vout) at=3m
.meas tran iq_ua param='-(ibias_avg+ivin_avg)*1e6'
.meas tran vout_drift_mv param='abs(vout_end-vout_start)*1e3'
.meas tran vout_error_pct param='abs(vout_end/(2*vref)-1)*100'
.end
