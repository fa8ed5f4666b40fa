PARQ rejection of Vin at 1 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* The soft start rests at vbias in regulation. Without that guess one 30 mA sample of
* the loop bench at ss_cold settled with ss at 2.2 V and the output at 1.41 V.
.nodeset v(xdut.xbody.ss)={vdd}

.param vin_ac=1

Iload vout 0 dc 1m

.control
* ac finds an operating point of its own, and keepopinfo keeps it, so the point
* that the rows judge is the one the sweep used. That point can land on a false
* branch with the res_xhigh_po divider at kilovolts, so a second try goes straight
* to gmin stepping, a third steps gmin down to 1e-15, which found the regulated point
* for one ss_cold mismatch sample at 1 mA where the others did not, and a fourth goes to
* source stepping.
option keepopinfo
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
  ac dec 20 10 10meg
  setplot previous
  let vout_point = v(vout)
  let fb_point = v(xdut.fb)
  let off_branch = abs(vout_point/1.2-1) gt 0.025 or abs(fb_point/0.6-1) gt 0.025
  set vout_op = "$&vout_point"
  set off = "$&off_branch"
  setplot next
  if $off = 0
    break
  end
  let try = $try + 1
  set try = "$&try"
end
let vout_op_v = $vout_op
let vout_op_error_pct = abs(vout_op_v/1.2-1)*100
print vout_op_v vout_op_error_pct
meas ac gain_1k find vdb(vout) at=1e3
meas ac gain_100k find vdb(vout) at=1e5
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
print psrr_1k_db psrr_100k_db
let vin_rejection_db = -vdb(vout)
wrdata psrr_curve.txt vin_rejection_db
.endc
.end
