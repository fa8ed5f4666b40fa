PARQ with vin collapsing under a charged output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param iload=0

* from the operating point, vin falls from its corner value to 0 in 1 us
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vin_src vin_s 0 dc {vin} pwl(0 {vin} 100u {vin} 101u 0)
Rvin_src vin_s vin 20m
Vbias_src vbias_s 0 dc {vdd}
Rbias_src vbias_s vbias 1
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic}
Rvlogic_src vlogic_s vlogic 10
.nodeset v(vout)=1.2
.include "nodeset.sp"
Resr vout vout_esr 5m
Cout vout_esr 0 1u
Rload vout 0 {1.2/max(iload,1n)}

* Steps are held to 0.2 us, since the gate's peak comes 0.7 us into the fall.
* With 0.5 us steps it read 0.6 mV lower at ss_cold.
.tran 0.1u 300u 0 0.2u
.meas tran vout_op_v find v(vout) at=0
.meas tran vout_op_error_pct param='abs(vout_op_v/(2*vref)-1)*100'
.meas tran gate_vin_max_v max par('v(xdut.xbody.gate)-v(xdut.xbody.vin_c)') from=90u to=300u
.meas tran vout_vin_max_v max par('v(xdut.xbody.vout_c)-v(xdut.xbody.vin_c)') from=90u to=300u
.meas tran ibias_peak_ma max par('-1e3*i(Vbias_src)') from=90u to=300u
.end
