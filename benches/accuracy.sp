PARQ output accuracy over line and load, one mismatch sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq

* Operating points alone found false states here, with the res_xhigh_po divider at
* kilovolts, so the part powers up once and then steps through the eight points. The
* first point waits 1.35 ms after vin, since the soft start takes up to 0.7 ms at ss_cold.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6

* supplies through their source impedance: Vbias 3.3, 3.3, 4.2, 4.2, then back
Vbias_src vbias_s 0 dc 3.3 pwl(0 0 10u 0 110u 3.3 2.1m 3.3 2.15m 4.2 3.9m 4.2 3.95m 3.3)
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 0 150u 0 250u 1.5 1.6m 1.5 1.65m 1.95 2.6m 1.95 2.65m 1.5 3.5m 1.5 3.55m 1.95 4.3m 1.95 4.35m 1.5)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rvlogic_src vlogic_s vlogic 10

* no load for the first four points, 30 mA for the last four
Iload vout 0 dc 0 pwl(0 0 3.1m 0 3.11m 30m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

* Steps are held to 5 us. The no-load points still creep after the power-up and the
* Vbias steps, and with 10 us steps they moved by up to 0.13 mV.
.save v(vout)
.tran 1u 4.7m 0 5u uic
.meas tran point_1 find v(vout) at=1.6m
.meas tran point_2 find v(vout) at=2.1m
.meas tran point_3 find v(vout) at=2.6m
.meas tran point_4 find v(vout) at=3.1m
.meas tran point_5 find v(vout) at=3.5m
.meas tran point_6 find v(vout) at=3.9m
.meas tran point_7 find v(vout) at=4.3m
.meas tran point_8 find v(vout) at=4.7m
.meas tran vout_min_v param='min(min(min(point_1,point_2),min(point_3,point_4)),min(min(point_5,point_6),min(point_7,point_8)))'
.meas tran vout_max_v param='max(max(max(point_1,point_2),max(point_3,point_4)),max(max(point_5,point_6),max(point_7,point_8)))'

* load regulation, each 30 mA point against the no-load point at the same supplies
.meas tran load_regulation_mv param='1e3*max(max(abs(point_5-point_4),abs(point_6-point_3)),max(abs(point_7-point_2),abs(point_8-point_1)))'
.end
