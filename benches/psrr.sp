PARQ rejection of Vin at 1 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param vin_ac=1

Iload vout 0 dc 1m

* the operating point first: a bare .ac did not converge where op then ac does
.control
op
ac dec 20 10 10meg
meas ac gain_1k find vdb(vout) at=1e3
meas ac gain_100k find vdb(vout) at=1e5
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
print psrr_1k_db psrr_100k_db
.endc
.end
