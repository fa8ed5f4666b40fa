PARQ pass-on mode: pass gate-source voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param pass_mode=1

Iload vout 0 dc 0

* Vin over its range at no load and at 1 mA
.dc Vin_src 1.5 1.95 0.05 Iload 0 1m 1m
.meas dc vgs_max_v max par('v(xdut.xbody.gate)-v(xdut.xbody.vout_c)')
.meas dc vout_min_v min v(vout)
.end
