PARQ loop gain, opened at the amplifier's fb gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin fb_div fb_ea loop_dut

* the body under the whole part's instance path, so the shared first guesses apply
.subckt loop_dut vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin fb_div fb_ea
Xbody vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin fb_div fb_ea copy_d copy_d parq_body
.ends loop_dut

.nodeset v(fb_div)=0.6

* The soft start rests at vbias in regulation. Without that guess one 30 mA sample at
* ss_cold settled with ss at 2.2 V and the output at 1.41 V, through all its tries.
.nodeset v(xdut.xbody.ss)={vdd}

.param iload=1m

Iload vout 0 dc {iload}

* the divider closes the loop at DC through Lbreak; the AC test signal enters through Cbreak.
* The sweep starts at 1 uHz, below the amplifier's own pole (Ro Cc near 10 mHz).
Lbreak fb_div fb_ea 1e15
Cbreak fb_ea fb_ac 1e6
Vac fb_ac 0 dc 0 ac 1

.control
* ac finds an operating point of its own, and keepopinfo keeps it, so the point
* that the rows judge is the one the sweep used. That point can land on a false
* branch with the res_xhigh_po divider at kilovolts, so up to seven tries are made.
* The first three step gmin down by the default factor of 10, then by 3 and by 2: with
* the low-output lift, the default stepping landed on the false branch at 300 uA, tt, and
* the slower stepping found the regulated point. The fourth also ends at a gmin of
* 1e-15, and the last three are the earlier tries: straight to gmin stepping, gmin down
* to 1e-15 (which found the regulated point for one ss_cold mismatch sample at 1 mA),
* and source stepping.
option keepopinfo
set try = 1
repeat 7
  if $try = 2
    option gminfactor=3
  end
  if $try = 3
    option gminfactor=2
  end
  if $try = 4
    option gmin=1e-15
  end
  if $try = 5
    option noopiter gmin=1e-12 gminfactor=10
  end
  if $try = 6
    option gmin=1e-15
  end
  if $try = 7
    option gminsteps=0
  end
  ac dec 20 1e-6 100meg
  setplot previous
  let vout_point = v(vout)
  let fb_point = v(fb_div)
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
let loop_gain = -v(fb_div)/v(fb_ea)
wrdata loop_gain.txt loop_gain
.endc
.end
