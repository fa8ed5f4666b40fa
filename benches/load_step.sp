PARQ load step from 10 uA to 30 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* large steps with 1 us edges, each followed 50 us later by a 100 uA probe step
Iload vout 0 dc 10u pwl(0 10u 100u 10u 101u 30m 150u 30m 150.1u 30.1m 300u 30.1m 301u 10u 350u 10u 350.1u 110u
+ 500u 110u 500.1u 10u)

.save v(vout)
.tran 0.1u 1.3m
.meas tran vout_op_v find v(vout) at=0
.meas tran vout_op_error_pct param='abs(vout_op_v/1.2-1)*100'
.meas tran vout_pre find v(vout) at=99u
.meas tran vout_min min v(vout) from=100u to=150u
.meas tran undershoot_mv param='(vout_pre-vout_min)*1e3'
.meas tran vout_high find v(vout) at=299u
.meas tran vout_max max v(vout) from=300u to=350u
.meas tran overshoot_mv param='(vout_max-vout_high)*1e3'

* ringing left 20 to 50 us after each probe step
.meas tran probe1_pp pp v(vout) from=170u to=200u
.meas tran probe2_pp pp v(vout) from=370u to=400u
.meas tran probe_pp_mv param='max(probe1_pp,probe2_pp)*1e3'

* return 1 ms after the release, at the same 10 uA as before the first step
.meas tran vout_release find v(vout) at=1.3m
.meas tran release_error_mv param='abs(vout_release-vout_pre)*1e3'

* vout from 90 to 160 us for the datasheet's plot. Under -b a deck with a .control
* block runs its analyses again after the block, so the block ends in quit.
.control
run
let first = floor(length(time)*mean(time lt 90u)+0.5)
let last = floor(length(time)*mean(time le 160u)-0.5)
let step_time = time[$&first,$&last]
let step_vout = v(vout)[$&first,$&last]
setscale step_time
wrdata load_step_vout.txt step_vout
quit
.endc
.end
