PARQ loop gain, opened at the amplifier's fb gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin fb_div fb_ea parq_body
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
ac dec 20 1e-6 100meg
let loop_gain = -v(fb_div)/v(fb_ea)
wrdata loop_gain.txt loop_gain
.endc
.end
