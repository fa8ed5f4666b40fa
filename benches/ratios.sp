PARQ copy drain against vin over load and Vin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq

* A DC sweep here fell back to a transient operating point at most points. The part
* instead starts from one operating point, at 1 mA and Vin 1.5 V, guessed, tried four
* ways and checked on the regulated branch, and steps through the loads at Vin 1.5 V
* and then 1.95 V, 200 us a step.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vbias_src vbias_s 0 dc {vdd}
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 1.5 800u 1.5 850u 1.95)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic}
Rvlogic_src vlogic_s vlogic 10
Iload vout 0 dc 1m pwl(0 1m 200u 1m 201u 3m 400u 3m 401u 10m 600u 10m
+ 601u 30m 1000u 30m 1001u 10m 1200u 10m 1201u 3m 1400u 3m 1401u 1m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

* first guesses on the regulated branch
.nodeset v(vout)=1.2
.nodeset v(xdut.fb)=0.6
.nodeset v(xdut.xbody.ss)={vdd}
.include "nodeset.sp"

.tran 1u 1600u 0 20u
.meas tran vout_op_v find v(vout) at=0
.meas tran vout_op_error_pct param='abs(vout_op_v/1.2-1)*100'
.meas tran offset_1 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=200u
.meas tran offset_2 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=400u
.meas tran offset_3 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=600u
.meas tran offset_4 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=800u
.meas tran offset_5 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=1000u
.meas tran offset_6 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=1200u
.meas tran offset_7 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=1400u
.meas tran offset_8 find par('v(xdut.copy_d)-v(xdut.xbody.vin_c)') at=1600u
.meas tran copy_drain_mv param='1e3*max(max(max(abs(offset_1),abs(offset_2)),max(abs(offset_3),abs(offset_4))),max(max(abs(offset_5),abs(offset_6)),max(abs(offset_7),abs(offset_8))))'

.control
* operating point tries: plain, then straight to gmin stepping, then gmin stepped
* down to 1e-15, then source stepping
set try = 1
repeat 4
  if $try = 2
    option noopiter
  end
  if $try = 3
    option gmin=1e-15
  end
  if $try = 4
    option gminsteps=0
  end
  op
  let off_branch = abs(v(vout)/1.2-1) gt 0.025
  set off = "$&off_branch"
  if $off = 0
    break
  end
  let try = $try + 1
  set try = "$&try"
end

if $off = 1
  echo "Error: no operating point try landed on the regulated branch"
  quit
end

* The transient finds its own operating point with the options of the try that
* landed, and the check is repeated on its first point.
run
let start_error = abs(v(vout)[0]/1.2-1)*100
if start_error gt 2.5
  echo "Error: the transient started off the regulated branch"
end
quit
.endc
.end
