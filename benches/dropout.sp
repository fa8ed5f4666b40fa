PARQ dropout at 30 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

Iload vout 0 dc 30m

* Vin from 1.8 V down; the output is judged against its value at 1.8 V
.control
dc Vin_src 1.8 1.0 -2m
meas dc vout_nom find v(vout) at=1.8
let vout_low = 0.98*vout_nom
meas dc vin_drop find v(vin) when v(vout)=$&vout_low fall=1
let dropout_mv = (vin_drop-vout_low)*1e3
let drive = v(xdut.xbody.gate)-v(xdut.xbody.vout_c)
meas dc gate_drive_v find drive when v(vout)=$&vout_low fall=1
print dropout_mv
.endc
.end
