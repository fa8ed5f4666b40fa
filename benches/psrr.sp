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
let vout_op_v = v(vout)

* A first operating point can land on a false branch, with the res_xhigh_po divider
* at kilovolts. A second try goes straight to gmin stepping, which found the
* regulated point in every such case seen; the row on vout_op_error_pct judges it.
if abs(vout_op_v/1.2-1) > 0.025
  option noopiter
  op
  let vout_op_v = v(vout)
end
let vout_op_error_pct = abs(vout_op_v/1.2-1)*100
print vout_op_v vout_op_error_pct
ac dec 20 10 10meg
meas ac gain_1k find vdb(vout) at=1e3
meas ac gain_100k find vdb(vout) at=1e5
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
print psrr_1k_db psrr_100k_db
.endc
.end
