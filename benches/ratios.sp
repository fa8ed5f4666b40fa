PARQ copy drain against vin over load and Vin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* A DC sweep here fell back to a transient operating point at most points, so the
* part powers up once and, from 3 ms, after 0.5 ms at 1 mA, steps through the loads at Vin 1.5 V and then
* 1.95 V, 200 us a step.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vbias_src vbias_s 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 0 150u 0 250u 1.5 3800u 1.5 3850u 1.95)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rvlogic_src vlogic_s vlogic 10
Iload vout 0 dc 0 pwl(0 0 2500u 0 2501u 1m 3200u 1m 3201u 3m 3400u 3m 3401u 10m 3600u 10m
+ 3601u 30m 4000u 30m 4001u 10m 4200u 10m 4201u 3m 4400u 3m 4401u 1m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

.tran 1u 4600u uic
.meas tran offset_1 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=3200u
.meas tran offset_2 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=3400u
.meas tran offset_3 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=3600u
.meas tran offset_4 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=3800u
.meas tran offset_5 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=4000u
.meas tran offset_6 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=4200u
.meas tran offset_7 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=4400u
.meas tran offset_8 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=4600u
.meas tran copy_drain_mv param='1e3*max(max(max(abs(offset_1),abs(offset_2)),max(abs(offset_3),abs(offset_4))),max(max(abs(offset_5),abs(offset_6)),max(abs(offset_7),abs(offset_8))))'
.end
