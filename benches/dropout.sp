PARQ dropout at 30 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* A DC sweep of Vin once converged to a false point with vout at -0.59 V, which the
* crossing measure then took. From the operating point at 1.8 V, Vin instead falls in
* a slow ramp, so vout stays continuous; 0.4 V/ms costs the pass device 0.4 mA of its
* 30 mA, a millivolt of dropout.
Vin_src vin_s 0 dc 1.8 pwl(0 1.8 0.3m 1.8 2.3m 1.0)
Rvin_src vin_s vin 20m

* the other supplies and the output as in rig.sp
.param vdd=3.3 vlogic=1.8 vref=0.6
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
Iload vout 0 dc 30m

.control
tran 1u 2.3m
meas tran vout_op_v find v(vout) at=0

* a false first operating point (the divider at kilovolts) gets up to three more tries:
* gmin stepped down by 3 and by 2 instead of 10, which the low-output lift needed at
* ss_cold, then straight through gmin stepping
set try = 2
repeat 3
  if abs(vout_op_v/1.2-1) > 0.025
    if $try = 2
      option gminfactor=3
    end
    if $try = 3
      option gminfactor=2
    end
    if $try = 4
      option noopiter gminfactor=10
    end
    tran 1u 2.3m
    meas tran vout_op_v find v(vout) at=0
  end
  let next = $try + 1
  set try = "$&next"
end
meas tran vout_nom find v(vout) at=0.3m
let vout_op_error_pct = abs(vout_op_v/1.2-1)*100
let vout_low = 0.98*vout_nom
meas tran t_drop when v(vout)=$&vout_low fall=1
meas tran vin_drop find v(vin) at=$&t_drop
let dropout_mv = (vin_drop-vout_low)*1e3
let drive = v(xdut.xbody.gate)-v(xdut.xbody.vout_c)
meas tran gate_drive_v find drive at=$&t_drop
print vout_op_error_pct dropout_mv
wrdata dropout_curve.txt v(vin) v(vout)
.endc
.end
