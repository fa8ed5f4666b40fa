PARQ output accuracy over line and load, one mismatch sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq

* Operating points alone found false states here, with the res_xhigh_po divider at
* kilovolts, so the part powers up once and then steps through the eight points.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6

* supplies through their source impedance: Vbias 3.3, 3.3, 4.2, 4.2, then back
Vbias_src vbias_s 0 dc 3.3 pwl(0 0 10u 0 110u 3.3 1.5m 3.3 1.55m 4.2 3.3m 4.2 3.35m 3.3)
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 0 150u 0 250u 1.5 1m 1.5 1.05m 1.95 2m 1.95 2.05m 1.5 2.9m 1.5 2.95m 1.95 3.7m 1.95 3.75m 1.5)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rvlogic_src vlogic_s vlogic 10

* no load for the first four points, 30 mA for the last four
Iload vout 0 dc 0 pwl(0 0 2.5m 0 2.51m 30m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

.tran 1u 4.1m uic
.meas tran point_1 find v(vout) at=1m
.meas tran point_2 find v(vout) at=1.5m
.meas tran point_3 find v(vout) at=2m
.meas tran point_4 find v(vout) at=2.5m
.meas tran point_5 find v(vout) at=2.9m
.meas tran point_6 find v(vout) at=3.3m
.meas tran point_7 find v(vout) at=3.7m
.meas tran point_8 find v(vout) at=4.1m
.meas tran vout_min_v param='min(min(min(point_1,point_2),min(point_3,point_4)),min(min(point_5,point_6),min(point_7,point_8)))'
.meas tran vout_max_v param='max(max(max(point_1,point_2),max(point_3,point_4)),max(max(point_5,point_6),max(point_7,point_8)))'
.end
