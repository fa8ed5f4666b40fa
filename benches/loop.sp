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
.param iload=1m

Iload vout 0 dc {iload}

* the divider closes the loop at DC through Lbreak; the AC test signal enters through Cbreak.
* The sweep starts at 1 uHz, below the amplifier's own pole (Ro Cc near 10 mHz).
Lbreak fb_div fb_ea 1e15
Cbreak fb_ea fb_ac 1e6
Vac fb_ac 0 dc 0 ac 1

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
ac dec 20 1e-6 100meg
let loop_gain = -v(fb_div)/v(fb_ea)
wrdata loop_gain.txt loop_gain
.endc
.end
