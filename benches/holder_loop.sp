PARQ holder loop gain, opened at the holder amplifier's copy_fb gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin copy_d copy_fb holder_dut

* the body under the whole part's instance path, so the shared first guesses apply
.subckt holder_dut vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin copy_d copy_fb
Xbody vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin fb fb copy_d copy_fb parq_body
.ends holder_dut
.nodeset v(xdut.fb)=0.6

* The soft start rests at vbias in regulation. Without that guess one 30 mA sample at
* ss_cold settled with ss at 2.2 V and the output at 1.41 V, through all its tries.
.nodeset v(xdut.xbody.ss)={vdd}

.param iload=1m

Iload vout 0 dc {iload}

* copy_d closes the holder at DC through Lbreak; the AC test signal enters through Cbreak.
* The sweep starts at 1 mHz, well below the holder's pole (250 Hz to 1.6 kHz), and ends
* at 1 GHz, where only the -50 dB feedthrough of the amplifier's gate is left.
Lbreak copy_d copy_fb 1e15
Cbreak copy_fb copy_ac 1e6
Vac copy_ac 0 dc 0 ac 1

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
  ac dec 20 1e-3 1e9
  setplot previous
  let vout_point = v(vout)
  let fb_point = v(xdut.fb)
  let off_branch = abs(vout_point/1.2-1) gt 0.025 or abs(fb_point/0.6-1) gt 0.025
  let offset_point = 1e3*(v(copy_d)-v(xdut.xbody.vin_c))
  set copy_offset = "$&offset_point"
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
let copy_offset_mv = $copy_offset
print vout_op_v vout_op_error_pct copy_offset_mv
let holder_gain = -v(copy_d)/v(copy_fb)
wrdata holder_gain.txt holder_gain
.endc
.end
