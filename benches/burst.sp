PARQ load bursts: full steps that follow a release
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* 10 uA to 30 mA in 1 us, held 100 us, back to 10 uA in 1 us. The first burst starts
* from rest; the next three start 50 us, 200 us and 1 ms after the release before them.
Iload vout 0 dc 10u pwl(0 10u 100u 10u 101u 30m 200u 30m 201u 10u
+ 251u 10u 252u 30m 351u 30m 352u 10u
+ 552u 10u 553u 30m 652u 30m 653u 10u
+ 1653u 10u 1654u 30m 1753u 30m 1754u 10u)

.save v(vout)
.tran 0.1u 1.76m
.meas tran vout_op_v find v(vout) at=0
.meas tran vout_op_error_pct param='abs(vout_op_v/1.2-1)*100'

* each burst is judged against the settled 10 uA output before the first one
.meas tran vout_rest find v(vout) at=99u
.meas tran min_rest min v(vout) from=100u to=200u
.meas tran min_50us min v(vout) from=251u to=351u
.meas tran min_200us min v(vout) from=552u to=652u
.meas tran min_1ms min v(vout) from=1653u to=1753u
.meas tran from_rest_mv param='(vout_rest-min_rest)*1e3'
.meas tran after_50us_mv param='(vout_rest-min_50us)*1e3'
.meas tran after_200us_mv param='(vout_rest-min_200us)*1e3'
.meas tran after_1ms_mv param='(vout_rest-min_1ms)*1e3'
.meas tran undershoot_mv param='max(max(after_50us_mv,after_200us_mv),after_1ms_mv)'
.end
