PARQ start-up, Vin ramps before Vbias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param bias_from=0 bias_t0=1.11m bias_tr=100u vin_from=0 vin_t0=10u vin_tr=100u
.param iload=1m

* all nodes start from zero; the second rail follows the first by 1 ms
* a resistive load, since a current sink would pull the unpowered output below ground
Rload vout 0 {1.2/max(iload,1n)}

* Steps are held to 1 us. While vbias is still absent, vout drifts on leakage, and
* with 2 us steps the sense drain's peak moved by 3 mV.
.tran 0.5u 3.21m 0 1u uic
.meas tran vgs_max_v max par('v(xdut.xbody.gate)-v(xdut.xbody.vout_c)') from=0 to=3.21m
.meas tran vout_peak max v(vout) from=1.11m to=3.21m
.meas tran overshoot_mv param='(vout_peak-2*vref)*1e3'
.meas tran copy_vds_max_v max par('v(xdut.copy_d)-v(xdut.xbody.vout_c)') from=0 to=3.21m
.meas tran sense_vds_max_v max par('v(xdut.xbody.sense_d)-v(xdut.xbody.vout_c)') from=0 to=3.21m
.meas tran vout_end find v(vout) at=3.21m
.meas tran vout_error_pct param='abs(vout_end/(2*vref)-1)*100'
.end
